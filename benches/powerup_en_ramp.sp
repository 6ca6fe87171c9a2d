* Power-up with en high through the ramp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* the core's worst sample: seed 11, 4.447 mV above the mean of 50 at tt
.param vins = 4.447m
* en rises with vddd and stays high through reset; ibias on 2 us before rst_n's release, from
* which ready is timed
.param trel_d = 2u
.param ten_d = 2u
ven en 0 pwl(0 0 {tramp} {vddd})
.include benches/include/powerup_run.spice
.end
