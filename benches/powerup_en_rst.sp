* Power-up with en just after reset's release
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* the core's worst sample: seed 11, 4.447 mV above the mean of 50 at tt
.param vins = 4.447m
* ibias on 2 us before rst_n's release (the sensor's rule with en high at the release); en
* 0.2 us after it, within the ctrl's two-flop synchroniser of the release
.param trel_d = 2u
.param ten_d = 2.2u
ven en 0 pwl(0 0 {ten+1n} 0 {ten+2n} {vddd})
.include benches/include/powerup_run.spice
.end
