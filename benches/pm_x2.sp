* pm_x2.sp: phase margin at x2 (row pm_x2)
*
* Amplify at x2: the AZ switch is off, banks B, C, D have their bottom plates on vcm and bank A on
* the column; out carries the ADC's 1 pF and Cf. Loop gain: benches/include/pm_loop.spice.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param azon = 0
.param e0 = 0
.param e1 = 0
.param e2 = 0
.include benches/include/pm_loop.spice
.end
