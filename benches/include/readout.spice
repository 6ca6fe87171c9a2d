* Bench pixel, column line and readout timing, bench part
* row timing (R1): RST off, az falls (t0), TX on, TX off, ADC sample, row end, CDS interval
.param tclk   = 100n
.param trst   = 400n
.param t0row  = 900n
.param ttxon  = 1.0u
.param ttxoff = 2.0u
.param tsmp   = 3.5u
.param trow   = 3.7u
.param tcds   = 2.6u
.param tedge  = 2n
* The same times as nodes, so that a deck's .control reads them (v(p_ttxoff)[0]) instead of
* repeating numbers: .control cannot see .param values.
vp_trst   p_trst   0 {trst}
vp_t0row  p_t0row  0 {t0row}
vp_ttxon  p_ttxon  0 {ttxon}
vp_ttxoff p_ttxoff 0 {ttxoff}
vp_tsmp   p_tsmp   0 {tsmp}
vp_trow   p_trow   0 {trow}
vp_tcds   p_tcds   0 {tcds}
* bench levels: RST and RS gates are driven above vdda (hard reset, R6)
.param vboost = 1.5

* ---- 4T bench pixel: charge-source photodiode, 5 V source follower and row select
* fd: floating diffusion, 5 fF of junction and wiring plus the SF gate. Sizes: a 10 um pitch
* leaves room for a source follower of two 8 um fingers at L = 1 um, which keeps it near weak
* inversion at the column current (gm high for the column's 0.5 us of settling) and gives 16 um2
* of gate against its 1/f noise, the largest term of the noise row. Its gate capacitance (about
* 32 fF against 5 fF on fd) makes a floating fd follow col, which slows the column's settling
* several times: hence RST held 0.4 us (timing above). RST is minimum size, which keeps the step
* its release puts on the column near 28 mV. Sized by scratch sweeps at ss_hot (2026-12-22) of the
* follower's W (2-16 um) and L (0.5-2 um), fd (3-10 fF) and the sink current (8-16 uA): at
* 12 uA, W 16 L 1 with 5 fF left 6 uV of column drift after az falls, L 2 left 64 uV; an 8 um
* follower at L 0.5 um, the first choice, gave 121 uV of the noise row at ff_hot from its 1/f
* noise alone (noise.sp). The pinned photodiode is a charge
* source: a current of 1 uA per volt on port ph flows out of fd, so a bench moves a charge of
* qsig fC into fd with a pulse of height qsig*1e-15/(1e-6*width) V on ph inside the TX window.
* TX's gate overlap onto fd is a 0.15 fF coupling capacitor. Reset drain on vdda (hard reset: RST
* gate at vdda + 1.5 V) puts fd at vdda and col near vdda - VGS(SF), which keeps the column's dark
* level high at ss_cold (R6).
* ports: col rs rst tx ph vdda vss
.subckt benchpix col rs rst tx ph vdda vss
XRST vdda rst fd vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSF  vdda fd sfo vss sky130_fd_pr__nfet_g5v0d10v5 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XRS  sfo rs col vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
cfd  fd vss 5f
ctx  tx fd 0.15f
gph  fd vss ph vss 1u
* a noiseless 1 TOhm keeps fd's DC level defined for .op and .noise while RST is off; it moves
* 0.1 pA at a 0.1 V signal, about 3e-4 fC over a row
rfd  fd vdda 1T noisy=0
.ends benchpix

* ---- column line: 200 rows at 10 um pitch = 2 mm of metal 2, as 10 RC sections.
* 0.125 Ohm/sq over a 0.4 um wide line: about 600 Ohm; 1 pF with the 199 idle row-select drains.
* ports: far near
.subckt colrc far near
r1 far n1 60
c1 n1 0 100f
r2 n1 n2 60
c2 n2 0 100f
r3 n2 n3 60
c3 n3 0 100f
r4 n3 n4 60
c4 n4 0 100f
r5 n4 n5 60
c5 n5 0 100f
r6 n5 n6 60
c6 n6 0 100f
r7 n6 n7 60
c7 n7 0 100f
r8 n7 n8 60
c8 n8 0 100f
r9 n8 n9 60
c9 n9 0 100f
r10 n9 near 60
c10 near 0 100f
.ends colrc
