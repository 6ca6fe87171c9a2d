* Settling of a 1 V step at x12
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/include/readout.spice
.include cells/csink.spice
.include cells/ota.spice
.include cells/capnet.spice
.include cells/trimdac.spice
.include cells/comp.spice
.include cells/core.spice

* charge for about 1 V at out at x12 (about 83 mV at col): qsig fC moved in the last 50 ns of TX
* (fd carries 5 fF plus the source follower's bootstrapped gate)
.param qsig = 2.05
.param tq = 50n
.param vph = {qsig*1e-15/(1e-6*tq)}
.param tfin = {ttxoff + 5u}

.include benches/include/core_bench.spice
* pixel at the far end of the 200-row column, channel at the near end
xpix colfar rs rst tx ph vdda 0 benchpix
xline colfar col colrc
vrs rs 0 {vdd+vboost}
vrst rst 0 pwl(0 {vdd+vboost} {trst} {vdd+vboost} {trst+tedge} 0)
vtx tx 0 pwl(0 0 {ttxon} 0 {ttxon+tedge} {vdd} {ttxoff} {vdd} {ttxoff+tedge} 0)
vph ph 0 pwl(0 0 {ttxoff-tq} 0 {ttxoff-tq+1n} {vph} {ttxoff-1n} {vph} {ttxoff} 0)
* az as ls_up drives it (3.3 V, with its complement)
vaz  az  0 pwl(0 {vdd} {t0row} {vdd} {t0row+tedge} 0)
vazb azb 0 pwl(0 0 {t0row} 0 {t0row+tedge} {vdd})
* x12: all banks on; trim at the reference code 16 in both phases (no trim step in this row)
xcore col out out vcm vcm nbias az azb bon boff bon boff bon boff
+ boff bon boff bon boff bon boff bon bon boff boff bon vtrimh vtrimm vtriml vdda 0 core
* the comparator as in readout: cal low, both swap paths open
xcomp out vdark boff bon boff bon dec vdda 0 comp

.tran 1n {tfin} 0 2n
vp_tq p_tq 0 {ttxoff-tq}

.control
set num_threads=1
save v(out) v(col) v(p_ttxoff) v(p_ttxon) v(p_tq)
run
* final value 5 us after TX; the error's last crossings of 1 mV, 10 mV and 10 % of the step
let ttxoff = v(p_ttxoff)[0]
let tq0 = v(p_tq)[0]
let vf = v(out)[length(v(out))-1]
* the step: final value less the dark level held before TX (t0 + 50 ns)
let tdk = v(p_ttxon)[0] - 50e-9
meas tran vdk find v(out) at=$&tdk
let step_v = vf - vdk
let err = abs(v(out) - vf)
let e10pct = 0.1*abs(step_v)
meas tran t1 when err=1m cross=last
meas tran t10 when err=10m cross=last
meas tran tsl when err=$&e10pct cross=last
let t_settle_us = (t1 - ttxoff)*1e6
let t_slew_us = (tsl - tq0)*1e6
let tau_ns = (t1 - t10)/ln(10)*1e9
* the datasheet's settling plot
wrdata settle_out.txt v(out)
echo "t_settle_us = $&t_settle_us"
echo "step_v = $&step_v"
echo "t_slew_us = $&t_slew_us"
echo "tau_ns = $&tau_ns"
.endc
.end
