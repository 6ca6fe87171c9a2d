* Supplies, references and loads around the core, bench part
vdda vdda 0 {vdd}
ibias vdda ibias 2u
vcm vcm 0 0.9
vdark vdark 0 0.9
vtrh vtrimh 0 0.352
vtrm vtrimm 0 0.326
vtrl vtriml 0 0.3
vhi bon 0 {vdd}
vlo boff 0 0
xsink col ibias nbias vdda 0 csink
cadc out 0 1p
