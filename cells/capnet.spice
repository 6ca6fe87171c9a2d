* Switched-capacitor gain network

.subckt capnet x out col vcm az azb bank0 bank0b bank1 bank1b bank2 bank2b vdda vss

* ---- Cf = 2 Cu, x to out (fixed; top plate on x)
* Cu 150 fF (R8): W = L = 8.5 um, (8.65 um)^2 x 2 fF/um^2; one instance a unit (mult does not
* multiply a MIM, and units must mismatch apart)
XCF1 x out sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCF2 x out sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5

* ---- AZ switch, x to out, on while az = 1 (unity-gain OTA stores its offset on x).
* NMOS W = 1 um: with the PMOS, R_on is 3.05 kOhm at tt and 5.19 kOhm at ss_hot (noise.sp, which
* reads it from an .op in the AZ phase). C_s = out's 1.37 pF (ADC and comparator) in series with
* C_Sigma 4.3 pF is about 1.04 pF: the pole 1/(2 pi R_on C_s) is near 50 MHz at tt and 29 MHz at
* ss_hot, 9 and 6 x the OTA's AZ unity-gain frequency (5.5 and 4.7 MHz, ota_ol.sp): over the 5 x
* of R2.
* PMOS W = 2 um: barely on at x = 0.9 V; it takes over if x sits high and its injection is of the
* opposite sign. Dummies: half-size, drain and source on x, driven by the complement, take up
* the half of each channel charge that would land on x when az falls.
* every switch at L = 0.5 um: least channel charge
* junctions: ad = as = W x 0.29, pd = ps = 2 (W + 0.29)
XMAZN  x az  out vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAZP  x azb out vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDN   x azb x vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDP   x az  x vdda sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- bank A: 4 Cu, bottom plates on col (no switch: no noise, no injection)
XCA1 x col sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCA2 x col sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCA3 x col sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCA4 x col sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5

* ---- bank B: 4 Cu on node pb
XCB1 x pb sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCB2 x pb sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCB3 x pb sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCB4 x pb sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
* col-side pass gate (col spans about 0.7 to 2.6 V, so CMOS): NMOS 2 um / PMOS 4 um, twice the
* AZ switch's NMOS, so a few kOhm over that range (an estimate, scaled from the AZ switch's
* 3 kOhm); with 0.6 pF the RC is a few ns, far inside a clock.
XSBN pb bank0  col vss  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSBP pb bank0b col vdda sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vcm-side switch: vcm = 0.9 V leaves an NMOS 2.4 V of gate drive; 1 um is plenty.
XSBV pb bank0b vcm vss  sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- bank C: 8 Cu on node pc
XCC1 x pc sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCC2 x pc sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCC3 x pc sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCC4 x pc sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCC5 x pc sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCC6 x pc sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCC7 x pc sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCC8 x pc sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
* 8-unit banks: switches twice bank B's, same RC
XSCN pc bank1  col vss  sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSCP pc bank1b col vdda sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSCV pc bank1b vcm vss  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- bank D: 8 Cu on node pd
XCD1 x pd sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCD2 x pd sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCD3 x pd sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCD4 x pd sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCD5 x pd sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCD6 x pd sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCD7 x pd sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCD8 x pd sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XSDN pd bank2  col vss  sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSDP pd bank2b col vdda sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSDV pd bank2b vcm vss  sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends capnet
