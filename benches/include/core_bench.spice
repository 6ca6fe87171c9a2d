* core_bench.spice: supplies, references and loads around the core
* Bench parts shared by the decks that hold the core without the top level: the analog supply, the
* bench's 2 uA bias, vcm and vdark at 0.9 V, the trim references, the 3.3 V control levels bon and
* boff, the column sink, and the ADC's 1 pF on out.
vdda vdda 0 {vdd}
ibias vdda ibias 2u
vcm vcm 0 0.9
vdark vdark 0 0.9
vtrh vtrimh 0 0.352
vtrl vtriml 0 0.3
vhi bon 0 {vdd}
vlo boff 0 0
xsink col ibias nbias vdda 0 csink
cadc out 0 1p
