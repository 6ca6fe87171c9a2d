* Calibration comparator
* junctions: ad = as = W x 0.29, pd = ps = 2 (W + 0.29)
.subckt comp out vdark swap swapb strobe calb dec vdda vss

* --- estimated wire loads (no layout yet; dropped when one is extracted) ----
* basis: the kit's Magic tech, metal 2 over substrate 17.5 aF/um2 and 37.8
* aF/um of edge, 0.08 fF/um for a minimum line; taken as 0.2 fF/um for its
* neighbours and crossings.
* out: 100 um of metal 2 from the core's out to the swap, 20 fF.
cwo out vss 20f
* vdark: 100 um of metal 2 from the row's vdark line to R_b, 20 fF.
cwd vdark vss 20f
* vdf, inp, inn: 20 um each inside the cell, 4 fF each (inp, inn alike).
cwf vdf vss 4f
cwp inp vss 4f
cwn inn vss 4f

* --- balanced vdark input (design review R3) -------------------------------
* out is the OTA's closed-loop output: about 1/(beta*gm) = 15/150 uS = 100 kOhm
* at low frequency behind 1 pF of ADC load plus Cf in series with C_sigma
* (0.3 pF with 4.5 pF: 0.28 pF), 1.28 pF in all. vdark sees the same R and C,
* so the charge that the inputs take and return settles alike on both sides
* (what a decision leaves on out - vdf 0.8 us later: 8 uV tt, 25 uV ff_hot).
* R_b 100 kOhm: res_high_po (325 ohm/sq; res_xhigh_po avoided), w 1 um,
* l 306 um: 99.8 kOhm at tt, and its .noise is the thermal noise of that
* resistance (scratch op and .noise run, tt, 2026-12-22).
* C_b 1.28 pF: MIM 25.15 x 25.15 um (2 fF/um2 on the kit's 0.15 um grown plate).
xrb vdark vdf vss sky130_fd_pr__res_high_po w=1 l=306
xcb vdf vss sky130_fd_pr__cap_mim_m3_1 w=25.15 l=25.15

* --- swap enables: a path conducts only while strobe=0 ------------------------
* While strobe=1 both paths are open and inp, inn hold their samples on C_l plus
* the gates: the StrongARM's common kick (tens of mV on 1.28 pF by the
* decision in the first cut, tt) then lands on matched on-cell capacitance, not on C_o
* against C_b, whose MIM-against-ideal mismatch (about 9 % at the cap corners)
* turns it into error that travels with the signal: 1.15 mV at ss_cold with
* the gates driven by swap alone, 0.004 mV held (kickback error, comp bench).
* e0 = nor(swap, strobe, s4, calb): out->inp, vdf->inn;
* e1 = nor(swapb, strobe, s4, calb); calb=1 holds both low (readout).
* s4 is strobe delayed by four stages: the gates open as soon as strobe rises,
* before the tail turns on, and close again only after the reset has pulled
* p, q, x, y low, so the held inputs come back near their samples.
xe0p1 e0m swap vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xe0p2 e0n strobe e0m vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xe0p3 e0c s4 e0n vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* calb: a fourth series PMOS and a fourth NMOS, as the others
xe0p4 e0 calb e0c vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xe0n4 e0 calb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe0n1 e0 swap vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe0n2 e0 strobe vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe0n3 e0 s4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe0in e0b e0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe0ip e0b e0 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xe1p1 e1m swapb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xe1p2 e1n strobe e1m vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xe1p3 e1c s4 e1n vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xe1p4 e1 calb e1c vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xe1n4 e1 calb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1n1 e1 swapb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1n2 e1 strobe vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1n3 e1 s4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1in e1b e1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xe1ip e1b e1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- input swap: four CMOS transmission gates, W 1/1 um ----------------------
* R_on a few kOhm at 0.9 V (hand estimate): a few ns of tracking on 0.37 pF
* against 0.8 us of settling; small, so that their charge injection at opening
* is small and alike on both sides.
xt1n out e0 inp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1p out e0b inp vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2n vdf e0 inn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2p vdf e0b inn vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3n vdf e1 inp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3p vdf e1b inp vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4n out e1 inn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4p out e1b inn vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* C_l 0.3 pF (MIM 12.1 x 12.1 um) each: the kT/C of the held sample,
* sqrt(2kT/C_hold) with C_hold 0.37 pF, is 150 uV of the noise estimate at tt.
xcl1 inp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcl2 inn vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
* inputs held on vdf outside calibration (calb high), so that cal's rise puts no charge from a
* power-up level onto out and vdf: held inputs at 1.95 and 2.34 V pushed out 0.7 V up in the
* first AZ (startup_mc, ff_hot_chigh). NMOS W 1 um: vdf = 0.9 V leaves it 2 V of gate drive.
xhp inp calb vdf vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn inn calb vdf vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- strobe delay: strb = not strobe, three stages, so that the tail turns on
* after the swap gates are open (e0/e1 take one stage, e0b/e1b two).
xs1n s1 strobe vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p s1 strobe vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2n s2 s1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p s2 s1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* last stage drives the tail and four reset gates (about 15 fF, estimate).
xs3n strb s2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3p strb s2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* s4 = not strb: holds the swap gates open until the reset has acted.
xs4n s4 strb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4p s4 strb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- StrongARM, PMOS input (inputs near 0.9 V, R3) ----------------------------
* tail: a switch (no bias pin), so its size sets the current: W 2.5 L 2 gives
* about 44 uA during integration at tt; it sets t_int (6.6 ns tt, 10.6 ns
* ss_hot, with s starting from the clamp's 0 V) and so the decision time,
* 14.9 ns tt, 23.4 ns ss_hot (budget 40 ns).
xm0 s strb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* tail clamp: s to vss while strobe=0, so the pair is off in reset. Left
* floating, s fell from 3 V through the pair's subthreshold current for tens
* of microseconds, and the pair's gates drew about 2 nA from both inputs:
* 0.24 mV on out and on vdf at ss_hot. The short AZ of searches 2-4 stored
* out's share and those searches saw out 0.19 mV higher than search 1 did
* (a startup run with vins -4.06 mV at ss_hot, 2026-12-22). Minimum size:
* it discharges s in a few ns; t_dec 23.4 ns at ss_hot (21.1 without), and
* the idle current falls to 0.33 nA at tt.
xms s strb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair: offset. sigma(Vt) = 12 mV um / sqrt(WL) (kit, pfet_g5v0d10v5):
* W 48 L 2 gives 1.73 mV for the pair; the comparator's offset over 20 samples
* at tt had sigma 1.73 mV before the tail clamp, 2.13 mV with it (3 sigma
* 6.0 mV about the mean, budget 8 mV): with s rising from 0 V the pair's Vt
* mismatch also sets which side starts to conduct first. At W 32 it was
* 2.49 mV sigma over 10 samples, too close to the budget.
* in+ > in- makes xm2 (gate inn) conduct more: q rises first, y goes high.
xm1 p inp s vdda sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm2 q inn s vdda sky130_fd_pr__pfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
* integration capacitors on p, q, 53 fF each (MIM 5 x 5 um) beside about
* 14 fF of devices: the integration noise falls as 1/sqrt(C_p) and t_int grows
* with it; noise estimate 211 uV tt, 252 uV ff_hot (budget 300 uV).
xcp1 p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcp2 q vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* cross-coupled PMOS: 3 mV sigma(Vt) each at W 8 L 2, divided at the input by
* the integration gain (about 7).
xm3 x y p vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 y x q vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cross-coupled NMOS: W 4 L 1, 4.1 mV sigma(Vt) each, after more gain still.
xm5 x y vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 y x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reset: p, q, x, y to vss while strobe=0; minimum size, they only discharge.
xr1 p strb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 q strb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 x strb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 y strb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- buffers: x, y (low in reset) -> xb, yb (high in reset), equal loads ------
xbxn xb x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbxp xb x vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbyn yb y vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbyp yb y vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- NAND SR latch: yb low sets dec, xb low clears it; both high hold --------
* dec = nand(yb, decb); decb = nand(xb, dec)
xl1p dec yb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2p dec decb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1n dec yb n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2n n1 decb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3p decb xb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4p decb dec vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3n decb xb n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4n n2 dec vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends comp
