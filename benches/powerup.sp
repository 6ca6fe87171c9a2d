* Power-up from zero supplies, worst core sample
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* the core's worst sample: seed 14, 4.124 mV above the mean of 50 at tt (as startup)
.param vins = 4.124m
.include benches/include/powerup_run.spice
.end
