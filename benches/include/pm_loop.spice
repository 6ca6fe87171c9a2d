* Loop gain by Tian's break, bench part
.include benches/include/readout.spice
.include cells/csink.spice
.include cells/ota.spice
.include cells/capnet.spice
.include cells/trimdac.spice
.include cells/comp.spice
.include cells/core.spice

.include benches/include/core_bench.spice
xpix colfar rs 0 0 0 vdda 0 benchpix
xline colfar col colrc
vrs rs 0 {vdd+vboost}
vaz  az  0 {azon*vdd}
vazb azb 0 {(1-azon)*vdd}
vb0  bk0  0 {e0*vdd}
vb0b bk0b 0 {(1-e0)*vdd}
vb1  bk1  0 {e1*vdd}
vb1b bk1b 0 {(1-e1)*vdd}
vb2  bk2  0 {e2*vdd}
vb2b bk2b 0 {(1-e2)*vdd}
* Tian probe: v(out) - v(oo) = vinj; iinj flows into out
vinj out oo dc 0 ac 0
iinj 0 out dc 0 ac 0
xcore col out oo vcm vcm nbias az azb bk0 bk0b bk1 bk1b bk2 bk2b
+ boff bon boff bon boff bon boff bon bon boff boff bon vtrimh vtrimm vtriml vdda 0 core
* the comparator off out in both phases: readout's AZ is the lighter load, the lower margin for a
* one-stage OTA (calibration's AZ, with the comparator on out, reads about 2 deg higher)
vcalb calb 0 {vdd}
xcomp out vdark boff bon boff calb dec vdda 0 comp
* x's DC path with the AZ switch off: a noiseless 1 TOhm to out (pole near 0.04 Hz)
rdc xcore.x out 1T noisy=0

.control
set num_threads=1
alter vinj acmag=1
ac dec 40 10 1g
let tv = -v(oo)/v(out)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 10 1g
let ip = i(vinj)
let ti = ip/(1 - ip)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fu when tmag=1 fall=1
meas ac phu find tph at=$&fu
meas ac tm1k find tmag at=1e3
* phase unwrapped from 0 at low frequency: the margin is 180 deg plus the phase at crossover
let pm_deg = 180 + phu
let fu_mhz = fu/1e6
let t1k_db = db(tm1k)
* the datasheet's loop-gain plot
wrdata loop_gain.txt tmag tph
echo "pm_deg = $&pm_deg"
echo "fu_mhz = $&fu_mhz"
echo "t1k_db = $&t1k_db"
.endc
