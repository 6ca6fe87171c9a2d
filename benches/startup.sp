* Calibration at power-up, worst core sample
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* the core's worst sample: seed 11, 4.447 mV above the mean of 50 at tt
.param vins = 4.447m
.include benches/include/startup_run.spice
