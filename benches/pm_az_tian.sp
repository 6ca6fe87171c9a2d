* pm_az.sp: phase margin of the OTA loop in the auto-zero configuration (row pm_az; design review R2)
*
* Auto-zero: the AZ switch (transistors, on) closes the OTA in unity gain; out carries the ADC's
* 1 pF, the comparator's input and Cf, x carries C_Sigma (Cin at x12 on the column, trim units
* on their references). The pixel is in its reset state, row select on.
* Loop gain by Tian's method: the loop is broken between the OTA's output (po) and out by a
* 0 V source and a current injection; two .ac runs give the voltage and current return ratios
* Tv = -v(po)/v(out) and Ti = i_p/i_q, and the loop gain T = (Tv Ti - 1)/(Tv + Ti + 2), which
* holds whatever the impedances on either side of the break. The deck instantiates the core's
* leaf cells so that the break sits on the OTA's output.
* Prints: pm_deg, fu_mhz (loop-gain crossover), t1k_db (loop gain at 1 kHz)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/include/readout.spice
.include cells/csink.spice
.include cells/ota.spice
.include cells/capnet.spice
.include cells/trimdac.spice
.include cells/comp.spice

vdda vdda 0 {vdd}
ibias vdda ibias 2u
vcm vcm 0 0.9
vinp inp 0 0.9
vdark vdark 0 0.9
vtrh vtrimh 0 0.352
vtrl vtriml 0 0.3
xpix colfar rs 0 0 0 vdda 0 benchpix
xline colfar col colrc
vrs rs 0 {vdd+vboost}
vaz  az  0 {vdd}
vazb azb 0 0
vb1 bon 0 {vdd}
vb0 boff 0 0
xsink col ibias nbias vdda 0 csink
xota inp x po nbias vdda 0 ota
* Tian probe: v(out) - v(po) = vinj; iinj flows into out
vinj out po dc 0 ac 0
iinj 0 out dc 0 ac 0
xcap x out col vcm az azb bon boff bon boff bon boff vdda 0 capnet
xtrim x vtrimh vtriml boff bon boff bon boff bon boff bon bon boff boff bon az 0 trimdac
cadc out 0 1p
xcomp out vdark boff bon boff boff dec vdda 0 comp


.control
set num_threads=1
alter vinj acmag=1
ac dec 40 10 1g
let tv = -v(po)/v(out)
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
let t0 = db(tm1k)
let pm = 180 + phu
* phase unwrapped from 0 at low frequency: the margin is 180 deg plus the phase at crossover
let pm_deg = pm
let fu_mhz = fu/1e6
let t1k_db = t0
echo "pm_deg = $&pm_deg"
echo "fu_mhz = $&fu_mhz"
echo "t1k_db = $&t1k_db"
.endc
.end
