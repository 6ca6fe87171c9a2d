* pm_az.sp: phase margin in auto-zero (row pm_az; design review R2)
*
* The AZ switch (transistors, on) closes the OTA in unity gain; out carries the ADC's 1 pF, the
* comparator's input and Cf, x carries C_Sigma (Cin at x12 on the column, trim units on their
* references). The pixel is in reset, row select on. Loop gain: benches/include/pm_loop.spice.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param azon = 1
.param e0 = 1
.param e1 = 1
.param e2 = 1
.include benches/include/pm_loop.spice
.end
