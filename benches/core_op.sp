* Core operating point in auto-zero
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/csink.spice
.include cells/ota.spice
.include cells/capnet.spice
.include cells/trimdac.spice
.include cells/core.spice

vcore vdda 0 pwl(0 0 1u {vdd})
vcs vdda_cs 0 pwl(0 0 1u {vdd})
ib vdda_cs ibias 2u
vcol col 0 1.3
xcs col ibias nbias vdda_cs 0 csink

vcm vcm 0 0.9
vinp inp 0 0.9
vth vtrimh 0 0.352
vtm vtrimm 0 0.326
vtl vtriml 0 0.30
* 3.3 V logic levels: az on, banks and trim bits off
vaz az 0 pwl(0 0 1u {vdd})
vazb azb 0 0
vhi hi 0 pwl(0 0 1u {vdd})
xcore col out out vcm inp nbias az azb 0 hi 0 hi 0 hi 0 hi 0 hi 0 hi 0 hi 0 hi 0 hi
+ vtrimh vtrimm vtriml vdda 0 core
cl out 0 1p

.control
set num_threads=1
save out inp vcore#branch
tran 10n 21u 0 50n uic
meas tran i_core find vcore#branch at=21u
meas tran vout find v(out) at=21u
meas tran vin find v(inp) at=21u
let i_core_ua = -i_core * 1e6
let vaz_mv = abs(vout - vin) * 1e3
echo "i_core_ua = $&i_core_ua"
echo "vaz_mv = $&vaz_mv"
.endc
.end
