* Calibration at power-up, worst core sample
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* the core's worst sample: seed 34, 5.005 mV above the mean of 50 at tt
.param vins = 5.005m
.include benches/include/startup_run.spice
