* Untrimmed output offset at x12
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/include/readout.spice
.include cells/csink.spice
.include cells/ota.spice
.include cells/capnet.spice
.include cells/trimdac.spice
.include cells/comp.spice
.include cells/core.spice

.include benches/include/core_bench.spice
* dark pixel: reset, then TX pulses with no charge (its feedthrough counts)
xpix colfar rs rst tx ph vdda 0 benchpix
* the gain packet: 1.23 fC in 50 ns, 0.1 us after the sample
.param qg = 1.23
vph ph 0 pwl(0 0 {tsmp} 0 {tsmp+100n} 0 {tsmp+101n} {qg*1e-15/(1e-6*50n)} {tsmp+150n} {qg*1e-15/(1e-6*50n)} {tsmp+151n} 0)
xline colfar col colrc
vrs rs 0 {vdd+vboost}
vrst rst 0 pwl(0 {vdd+vboost} {trst} {vdd+vboost} {trst+tedge} 0)
vtx tx 0 pwl(0 0 {ttxon} 0 {ttxon+tedge} {vdd} {ttxoff} {vdd} {ttxoff+tedge} 0)
vaz  az  0 pwl(0 {vdd} {t0row} {vdd} {t0row+tedge} 0)
vazb azb 0 pwl(0 0 {t0row} 0 {t0row+tedge} {vdd})
xcore col out out vcm vcm nbias az azb bon boff bon boff bon boff
+ boff bon boff bon boff bon boff bon bon boff boff bon vtrimh vtrimm vtriml vdda 0 core
* the comparator as in calibration: cal high, out on its input
xcomp out vdark boff bon boff boff dec vdda 0 comp
.tran 1n {tsmp+1.6u} 0 5n

.control
set num_threads=1
save v(out) v(vcm) v(col) v(p_tsmp)
run
let ts = v(p_tsmp)[0]
let tg = ts + 1.6e-6
meas tran vo_s find v(out) at=$&ts
meas tran vc_s find v(vcm) at=$&ts
meas tran co_s find v(col) at=$&ts
meas tran vo_g find v(out) at=$&tg
meas tran co_g find v(col) at=$&tg
let vos = vo_s - vc_s
let vos_out_mv = vos*1e3
let gain_x12 = abs((vo_g - vo_s)/(co_g - co_s))
echo "vos_out_mv = $&vos_out_mv"
echo "gain_x12 = $&gain_x12"
.endc
.end
