* Level shifter, 1.8 V to 3.3 V
* junctions: thick ad = as = W x 0.29, pd = ps = 2 (W + 0.29); thin W x 0.27, 2 (W + 0.27)
.subckt ls_up in out outb vddd vdda vss
* inb = not in, on vddd; load: one thick NMOS gate (W 4 L 0.5, about 8 fF).
* PMOS L 0.35: at L 0.15 it leaks 97 nA when off at ff_hot (W 2), 3.5 pA at 0.35.
xi1n inb in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xi1p inb in vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.54 as=0.54 pd=4.54 ps=4.54
* pull-downs W 4 L 0.5: with 1.62 V on the gate (ss_cold) each should sink
* about 4 x what the W 1 L 1 PMOS above it sources (hand estimate); the delay
* table shows the pair flipping at every corner.
xm1 a in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 b inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled PMOS: weak (W 1 L 1) so that the pull-downs win.
xm3 a b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 b a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a = not in, b = in, both 3.3 V; out = not a, outb = not b.
* out and outb each drive a CMOS switch pair (g5v0d10v5 gates, a few fF) or a
* trim DAC bottom-plate switch gate plus wire: up to 20 fF each, the table's
* load; W 2/4 L 0.5 (the table's delays above).
xo1n out a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo1p out a vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo2n outb b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2p outb b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ls_up
