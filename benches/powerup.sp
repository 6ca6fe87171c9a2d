* Power-up from zero supplies, worst core sample
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* the core's worst sample: seed 11, 4.447 mV above the mean of 50 at tt
.param vins = 4.447m
* rst_n releases 0.3 us after the ramps; en 2 us after ibias reaches 2 uA, the least the timing
* generator's rule allows (bias on 2 us before en)
.param trel_d = 300n
.param ten_d = 2u
ven en 0 pwl(0 0 {ten+1n} 0 {ten+2n} {vddd})
.include benches/include/powerup_run.spice
.end
