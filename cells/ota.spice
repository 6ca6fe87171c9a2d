* Folded-cascode OTA
* sizes from the gm/ID tables (g5v0d10v5, tt, 27 C, |VDS| = 1 V): "table: device L gm/ID: ID/W"
* junctions: ad = as = W x 0.29, pd = ps = 2 (W + 0.29)

.subckt ota inp inn out nbias vdda vss

* ---- bias ----
XMB1 pb nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
* the mirror unit at twice its length: about 1 uA (power margin); full width, so no narrow-width
* error in the tail's reference
XMPB pb pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half a PMOS unit, table: pfet L=2 gm/ID=8: ID/W=0.51 uA/um (1 uA in 2 um)

* NMOS cascode bias vnc: 1.1 uA into a self-cascode stack; puts the fold nodes at 0.41-0.53 V,
* 0.16-0.2 V above the sinks' saturation voltage
XMPB2 vnc pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* equal to XMPB: about 1.1 uA
XMNCB vnc vnc na vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* diode at the NMOS cascodes' density (0.22-0.25 uA/um), so its VGS is theirs
XMNR na vnc vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
* triode bottom, W = 1 um at 1.1 uA: L = 10, 12, 16 gave A0 (out 0.9 V) 83.3, 83.2, 80.4 dB and GBW
* 20.4, 20.8, 21.2 MHz at ss_hot (ota_ol); 12 balances the two

* PMOS cascode bias vpc: 1 uA pulled through a self-cascode PMOS stack (tops at VSD 0.48-0.54 V,
* 0.17 V or more above their saturation voltage)
XMB3 vpc nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.75 L=4 ad=0.218 as=0.218 pd=2.08 ps=2.08
* half a mirror unit: 1 uA
XMPCB vpc vpc pa vdda sky130_fd_pr__pfet_g5v0d10v5 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* diode at the PMOS cascodes' density, so its VSG is theirs
XMPR pa vpc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* triode top of the stack: half the width at half the current keeps its drop

* ---- input pair and tail ----
* 14 units: 13 left A0 82.5 dB and GBW 20.3 MHz at ss_hot, 14 give 84.7 dB and 20.8 MHz (ota_ol)
* m with mult = m: the kit scales mismatch by sqrt(l w mult); m alone gave 8.4 mV rms of offset
XMPT tail pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 m=14 mult=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail: 14 PMOS units, about 23 uA at tt
XMP1 f1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 m=20 mult=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2 f2 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 W=5 L=1 m=20 mult=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* input pair, table: pfet L=1 gm/ID=17: ID/W=0.12 uA/um (11.8 uA in 100 um, 20 fingers of 5 um);
* 100 um2 of gate a side for 1/f noise; 100 um instead of 70 raised GBW 3 % at ss_hot; body on
* the common source (own n-well) so that VSG stays low for the tail

* ---- folded cascode ----
XMN1 f1 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=4 m=7 mult=7 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN2 f2 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1.5 L=4 m=7 mult=7 ad=0.435 as=0.435 pd=3.58 ps=3.58
* sinks: 7 mirror units, 14.3 uA; table: nfet L=4 gm/ID=6: ID/W=1.25 uA/um (gm 0.37 x the pair's)
* fold-node clamps: a kick of x in AZ (a gain change from x2 to x12 moves 20 Cu onto x) turns
* one input device off and lets its partner's fold node rise to the tail, which then follows x,
* and only 2 I_sink - I_tail (5.6 uA) pulls out down; a diode from each fold node takes the
* tail's excess so that the whole sink current slews out. W 1 L 1: off at the fold nodes' 0.39 to
* 0.47 V (0.15 nA at tt, 6.3 nA at ff_hot against 2.5 uA a cascode branch)
XMK1 f1 f1 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK2 f2 f2 vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC1 m1 vnc f1 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNC2 out vnc f2 vss sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* NMOS cascodes, table: nfet L=2 gm/ID=15: ID/W=0.25 uA/um (2.5 uA in 10 um); 10 um instead of 5
* raised A0 at out = 0.9 V by 2 dB (more gm against the fold node's resistance)
XMPC1 m1 vpc t1 vdda sky130_fd_pr__pfet_g5v0d10v5 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPC2 out vpc t2 vdda sky130_fd_pr__pfet_g5v0d10v5 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* PMOS cascodes, table: pfet L=1 gm/ID=13: ID/W=0.42 uA/um (2.5 uA in 6 um)
XMPM1 t1 m1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2.2 L=2 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMPM2 t2 m1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 W=2.2 L=2 ad=0.638 as=0.638 pd=4.98 ps=4.98
* wide-swing mirror tops, table: pfet L=2 gm/ID=5.5: ID/W=1.1 uA/um (2.5 uA in 2.2 um); low gm/ID
* so that their noise is small against the pair's
.ends ota
