* Phase margin in auto-zero
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param azon = 1
.param e0 = 1
.param e1 = 1
.param e2 = 1
.include benches/include/pm_loop.spice
.end
