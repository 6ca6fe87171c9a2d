* Phase margin at x2
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param azon = 0
.param e0 = 0
.param e1 = 0
.param e2 = 0
.include benches/include/pm_loop.spice
.end
