* Untrimmed output offset at x12
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/include/readout.spice
.include cells/csink.spice
.include cells/ota.spice
.include cells/capnet.spice
.include cells/trimdac.spice
.include cells/comp.spice
.include cells/core.spice

.include benches/include/core_bench.spice
* dark pixel: reset, then TX pulses with no charge (its feedthrough counts)
xpix colfar rs rst tx 0 vdda 0 benchpix
xline colfar col colrc
vrs rs 0 {vdd+vboost}
vrst rst 0 pwl(0 {vdd+vboost} {trst} {vdd+vboost} {trst+tedge} 0)
vtx tx 0 pwl(0 0 {ttxon} 0 {ttxon+tedge} {vdd} {ttxoff} {vdd} {ttxoff+tedge} 0)
vaz  az  0 pwl(0 {vdd} {t0row} {vdd} {t0row+tedge} 0)
vazb azb 0 pwl(0 0 {t0row} 0 {t0row+tedge} {vdd})
xcore col out out vcm vcm nbias az azb bon boff bon boff bon boff
+ boff bon boff bon boff bon boff bon bon boff boff bon vtrimh vtriml vdda 0 core
* the comparator as in calibration: cal high, out on its input
xcomp out vdark boff bon boff boff dec vdda 0 comp
.tran 1n {tsmp} 0 5n

.control
set num_threads=1
save v(out) v(vcm)
run
let vos = v(out)[length(v(out))-1] - v(vcm)[length(v(vcm))-1]
let vos_out_mv = vos*1e3
echo "vos_out_mv = $&vos_out_mv"
.endc
.end
