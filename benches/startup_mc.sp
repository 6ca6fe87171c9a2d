* Calibration at power-up with mismatch
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vins = 0
.include benches/include/startup_run.spice
