* Calibration at power-up with mismatch
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vins = 0
* the power-up order of powerup.sp: an op point with x floating puts out at a rail, from which the
* AZ loop's slew (about 0.3 V/us at ff_hot_chigh) does not return within the first AZ
* rst_n releases 0.3 us after the ramps; en 2 us after ibias reaches 2 uA, the least the timing
* generator's rule allows (bias on 2 us before en)
.param trel_d = 300n
.param ten_d = 2u
ven en 0 pwl(0 0 {ten+1n} 0 {ten+2n} {vddd})
.include benches/include/powerup_run.spice
.end
