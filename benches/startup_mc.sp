* Calibration at power-up with mismatch
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vins = 0
* the power-up order of powerup.sp: an op point with x floating puts out at a rail, from which the
* AZ loop's slew (about 0.3 V/us at ff_hot_chigh) does not return within the first AZ
.include benches/include/powerup_run.spice
.end
