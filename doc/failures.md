# Design failures

Each failure met while building the first cut: what was seen, its cause, and the fix. Runs are
`signoff sim signoff/coltrimamp.toml BENCH --corner C` of 2026-12-22 unless a scratch run is named.

## Channel and benches

1. **.noise read nan with any fully-on switch.** The kit's g5v0d10v5 models use BSIM4's holistic
   thermal noise (tnoimod 1), which is nan at V_DS = 0 (a scratch deck with one switch at 0, 10
   and 100 mV). Fix: noise.sp gives each switch that is on in the analysed phase the charge-based
   model (tnoimod 0, 4kT g_ds at V_DS = 0) through `altermod` on that device's own model copy, and
   says so. The model copy is named by device, not by bin: under the sign-off's HSPICE behaviour
   the bins are numbered otherwise and a bin name was not found.
2. **The dark readout drifted 20 mV at out in one row.** ngspice's default gmin (1 pS across every
   junction) leaked about 3 pA from the floating diffusion and about 1 pA from the summing node:
   col fell 1.7 mV over the row. Fix: `gmin=1e-15` for every simulation ([spice] in
   signoff/coltrimamp.toml); real leakage there is femtoamperes.
3. **The first bench pixel left 57 mV at out after calibration (startup, tt).** RST (W 0.5 um at
   a 4.8 V gate) pulled a 2 fF floating diffusion down 270 mV when it opened; with a 1 um source
   follower the column had not settled when az fell, and went on falling. Fix: RST at minimum
   size, 5 fF on fd, and an 8 um follower at minimum length, chosen by a scratch sweep of the
   follower's width (2-8 um), fd (3-10 fF) and the sink current (8-16 uA) at ss_hot: 15 uV of
   column drift after az falls at 8 uA.
4. **A 2 um x 1 um follower made the ghost worse (179 mV at ss_hot).** Its gate capacitance,
   bootstrapped onto the floating diffusion, took most of its conductance out of the column's
   settling. Fix as in 3; the ghost row is still open (signoff/pending).
5. **C_Sigma came out 5.5 pF in noise.sp.** The deck multiplied the OTA input device's cgg by its
   finger count, but ngspice reports cgg for all fingers. Fix: cgg alone; C_Sigma 4.31 pF at tt.
6. **The AZ noise term counted the column's noise.** S_x,az summed every source, the pixel's source
   follower and the sink's output devices too, whose noise reaches x only through col; x is a
   virtual ground in both phases, so the amplify-phase term already counts that noise in both CDS
   samples. Fix: the AZ term sums every source but the pixel, the column line and the sink's
   output devices (R8 names the OTA's noise); the sink's diode, which also biases the OTA, stays.
7. **modes.sp's second run stopped: "This VVP simulation has already run".** The ctrl's Icarus
   image runs once a deck. Fix: one transient with two calibrations (en falls and rises again).
8. **A vector named code1 hid the node code1** in `meas ... v(code1)`. Fix: other names.
9. **The settle and INL steps shrank after the pixel change,** and in the INL staircase TX held
   high shifted fd so far that the first levels left the OTA's range (INL 8 % at ss_cold). Fix:
   charges set for a 1 V step and for 100 mV packets on the new fd; TX stays low in inl.sp.
10. **A measure at the transient's last point failed ("out of interval").** Fix: the transients run
    100 ns past the last sample.
11. **A .control section cannot read .param values.** Fix: the timing include also sets each time
    on a node (vp_t0row and the like), which the decks read.
12. **12 uA after 8 uA in the column sink.** At 8 uA the column was still moving when az fell at
    ss_hot: startup left 3.80 mV after calibration and the ghost row 10.5 mV (signoff run). With
    12 uA: 1.87 mV and 3.2 mV with the first pixel (signoff sim startup and ghost, ss_hot).
13. **A large source follower slowed the column after a bright row.** To cut its 1/f noise the
    bench pixel's follower grew to 16 um x 1 um; its gate capacitance (about 32 fF against 5 fF
    on fd) makes fd follow col, so the follower drives the column with a fraction of its gm. The
    ghost row rose from 3.2 to 9.5 mV at ss_hot while the noise row fell from 172.6 to 150.0 uV at
    ff_hot (before item 6's second step). Fix: item 14.
14. **RST released while the column was still climbing.** With RST off 0.2 us into the row, fd
    floated while the column was still returning from a full-scale row, and from then on the
    follower's gate capacitance slowed it (ghost 9.5 mV at ss_hot). Fix: the bench's timing
    generator holds RST for 0.4 us before the 0.5 us of source-follower settling (0.57 mV); the
    datasheet states it as a requirement on the sensor's timing.

## OTA and column sink

15. **Plain diode mirror.** The input diode sat at 1.0 V and the sink at 0.33 V, and at L = 2 um the
    drain-voltage effect put I_col 6 % low. Fix: a cascoded input diode (0.3 % at tt).
16. **First cascode-bias stack (W 1.5, L 2).** It put the sink's drain at 0.13 V, in triode: I_col
    5.8 uA. Fix: the stack's bottom device swept down to W 0.5, L 5.
17. **OTA output branches at 0.86 uA instead of 2.** The PMOS reference unit ran 9 % high (its
    NMOS puller at 2.07 V), so 12 tail units gave 26.4 uA against two 14 uA sinks. Fix: 11 units.
18. **A0 73.5 dB at out = 0.9 V (tt).** Sinks 0.14 V above saturation had 270 kOhm of output
    resistance. Fix: fold nodes near 0.45 V, L = 2 um cascodes at double width: 82.5 dB at ss_hot.
19. **AZ noise 55 uV at out (ss_hot).** The NMOS sinks at L = 2, gm/ID 8 gave 31 uV each against
    the pair's 22 uV. Fix: unit L = 4 um (gm/ID 6) and a 100 um input pair: 46 uV.
20. **Mismatch with m= alone gave 8.4 mV rms of OTA offset.** The kit scales mismatch by
    sqrt(l w mult), and m does not set mult. Fix: mult = m on every multi-finger instance: 2.6 mV.
21. **Open-loop bench: an AC source coupled through 1 F into inn** gave +-2 dB and +-40 deg of
    ripple at ss_cold and a false phase margin. Fix: the AC source in series with the servo node.
22. **Measures lost after `reset`** (they live in the analysis plot). Fix: copied into variables.
23. **Plain ngspice runs differed from the sign-off's by 0.4 dB of A0.** The sign-off's start-up
    file sets HSPICE behaviour. Fix: scratch runs use a copy of that file.

## Comparator and level shifters

24. **Tail as a switch.** A wide tail (W 8, L 0.5) pulled the tail node near vdda: 138 mV of common
    kick on 1.28 pF (tt). Fix: a long, narrow tail (W 2.5, L 2), which sets about 44 uA.
25. **Kickback with the inputs tied straight to out and vdark.** C_b (MIM) and the ADC's ideal 1 pF
    differ by about 9 % at the capacitor corners: 1.15 mV of kickback error at ss_cold. Fix: the
    swap gates open during the strobe, so each input is held on its own matched MIM: 4 uV.
26. **First noise estimate 501 uV.** Only 14 fF of device capacitance on the integration nodes. Fix:
    53 fF MIM on them and 0.3 pF hold capacitors: 178-252 uV.
27. **Offset near its budget.** Pair W 32: sigma 2.49 mV over 10 samples. Fix: W 48 and cross
    PMOS at L 2: sigma 1.73 mV over 20 samples (3 sigma 5.2 mV).
28. **Thin-oxide PMOS leakage in the shifters.** At L 0.15 an off device leaked 97 nA at ff_hot.
    Fix: L 0.35 (3.5 pA).
29. **Bench traps.** In ngspice's control language `>` redirects output (`let up = d > x` wrote a
    file): use `gt`. `circbyline` lowercases its lines, which broke the kit's path: the netlist
    goes to a file that is sourced. A 2 ns step moved trip points by 70 uV: 0.1 ns for decisions.
    The SR latch is metastable at .op: idle current comes from a transient.

## ctrl

30. **233 cells in the first RTL.** Enable flops with asynchronous reset mapped to a flop and a mux
    each, and the search had two 5-bit registers. Fix: datapath registers without reset (loaded at
    a start), swap from the search counter, the trial code's lowest 1 as the bit under test: 193.
31. **Yosys `check -assert` saw every output undriven after mapping.** The cells were unknown to it.
    Fix: `read_liberty -lib` first.
32. **ABC used the library's power-gating cells for plain logic.** Fix: `-dont_use *lpflow*`.
33. **The synthesised az_i mux could glitch low** when its select changed with both sources high (a
    readout AZ running when a calibration starts). Fix: az_i = az_c | (~own & az), one gate.
34. **Readout power of the ctrl estimated at 4.0 uW against a 3 uW share.** Fix: the reset
    synchroniser on the gated clock and the bank register behind its own gate: about 2.3 uW.
35. **Testbench traps in Icarus.** Functions cannot have output arguments, `$urandom` refuses a
    constant seed, and a pipe through `tee` hid vvp's exit code. Fix: a task, a fixed-seed
    generator written in the testbench, and a Makefile that keeps the exit code and requires the
    closing count line.
36. **The protocol monitor counted settling clocks before updating its counter** and reported a
    short settling that did not exist. Fix: update first.
37. **d_cosim with Icarus maps a vector's first listed node to its top bit,** and the image needs a
    single top module. Fix: nodes listed MSB first; `iverilog -s coltrim_cosim`.

## Second stage: margin, crossings and the drawn core

38. **Ghost 2.76 mV at ff_hot_chigh (limit 1).** With az rising at the row's start, the OTA had
    0.4 us to bring out back from a full-scale row's 2.1 V in unity gain before RST released; x
    still slewed, its current through Cin (3.6 pF) pulled col 16 mV off the follower, and the
    floating diffusion kept the error once RST opened (scratch run of ghost.sp's deck with col and
    fd saved, ff_hot_chigh). Fix: az rises at the previous row's sample edge, 0.2 us before the row
    ends (a requirement on the timing generator, benches/include/readout.spice): 0.13 mV.
39. **Halving the OTA's tail reference left A0 at 72 dB (ss_hot).** XMB1 at W = 0.75 um gave less
    than half a unit's current (narrow-width effect), so the tail fell and the output branches
    carried more. Fix: the tail's reference stays a whole 2 uA unit; only the two cascode-bias
    stacks run at half current.
40. **A0 80.4 dB at ss_hot with the half-current vnc stack at L = 16 (ota_ol).** The larger drop
    raised the fold nodes and starved the NMOS cascodes at out = 0.9 V. Fix: L = 12 (83.2 dB).
41. **Settling 1.53 us at ss_hot with the estimated wire loads** (x 30 fF, out 20 fF): the
    comparator's 0.37 pF sat on out in readout too. Fix: the comparator's swap paths open outside
    calibration (input cal); 1.26 us with it off out (settle.sp, comparator removed, ss_hot).
42. **The gain bench printed a largest error of 0.14 % against four errors of at most 0.055 %.**
    ngspice's `compose ... values` read "-0.050 -0.053" as one subtraction. Fix: the largest
    magnitude is taken in a loop over the printed values.
43. **10 uA in the sink left 3.45 mV after calibration at ff_hot_chigh (limit 3).** The column was
    still 150 uV from its final level when az fell (the follower's bootstrapped gate slows its
    tail after RST opens); calibration, with the pixel in reset, cannot see it, and x12 puts
    1.8 mV of it on out (readrow.sp's col_tail_uv, startup.sp). Fix: back to 12 uA (2.47 mV),
    at 6.6 uW of the power row.
44. **Half step on the wrong side.** The trim DAC's dh moves out down, which would have held the
    floor of the code, not the nearest. Fix: the top level drives the core's dh from the
    shifter's complement, so out moves up in searches 3 and 4 (startup: c3, c4 one above c1, c2).
45. **Searches 2-4 saw out 0.19 mV higher than search 1 (ss_hot).** The StrongARM's tail node
    floated in reset and kept falling for tens of microseconds after the first strobe; the input
    pair drew about 2 nA from both inputs and the 0.5 us AZ of searches 2-4 stored out's share.
    Fix: a minimum NMOS clamps the tail to vss in reset (searches.sp: 213 to 1.6 uV); cost:
    comparator offset sigma 2.13 mV (was 1.7) and t_dec 23.4 ns at ss_hot (was 21.1).
46. **The AZ noise term counted v(x), not charge.** C_Sigma v(x) took in the bank and trim
    switches' wideband noise that x follows capacitively, and the sink diode's noise through col.
    Fix: the charge through R_on, col at AC ground (AZ term 84.7 to 46.8 uV at tt, noise.sp).
47. **nan at ss, 3.63 V, -20 C in noise.sp.** Only the signal-path switches had explicit noise; the
    comparator's fully-on NMOS devices read negative or nan. Fix: every device fully on at its
    operating point gets charge-based noise, found from the netlist's listing, and the deck fails
    on any bad point.
48. **R_on read from gds was 5 % low.** It leaves out the drain and source diffusion resistance.
    Fix: R_on, C_Sigma and Cin from one AC test on nets (R14).
49. **INL 0.72 % on the extracted core (0.016 % on the schematic).** The bench read its first
    level 50 ns after az fell, before out had settled from the AZ switch's opening on the slower
    extracted loop; that one point made the figure. Fix: the packets start 1.1 us after az falls
    (inl.sp): 0.0043 % extracted, 0.0061 % schematic at ss_cold, 3.0 V.
50. **Magic's MIM spacing (layout).** Magic wants another net's metal 3 at least 1.34 um from a
    MIM (KLayout's deck asks 0.5 um): trim units at 3.5 um pitch with wires between them gave
    563 violations. Fix: 1.6 um between MIMs, and each trim group leaves its slot through the
    slot's top or bottom row, with no wire between units.
51. **The core's current read from an operating point failed at ff_hot_chigh.** The loop's
    operating point converged only through ngspice's transient fallback and read 33.6-36.3 uA.
    Fix: core_op.sp reads it from a 21 us transient.
52. **A duplicated track shorted out to the OTA's vpc (layout).** A net used by both rows of a
    channel got a second track that crossed other stubs; lvs caught it. Fix: tracks are keyed by
    net and side, and the script stops if two nets' stubs meet.
53. **Gaps between shared guard rings (layout).** The generator's ring metal 1 stops 0.025 um short
    of the cell's edge, leaving 0.05 um gaps between abutted units (m1.2). Fix: a metal-1 bar
    joins them.
54. **Gain 0.5-0.74 % low on the extracted core.** The AZ switch's x and out stubs ran side by
    side for 13 um, about 2.1 fF onto Cf (1 fF a unit against Cin's units). Fix: x's track
    nearest the switch row (6 um stubs) and an equal metal-4 tab of x over each Cin unit's stub:
    worst -0.13 % at ff_hot (readrow.sp). Cost: 13.6 fF more on x, settle_x12 7-9 ns slower.
55. **The half step read 0.39 mV on the extracted core at tt, not 0.8 mV (0.08 at ff_hot_chigh).**
    Its two Ct in series met at a floating node, bhm, whose wiring (about 33 fF to vss, vtriml
    and bit 0's plate) divided the charge, and whose junction leakage drifted it when hot; the
    same drift made search 1 see out up to 1.16 mV away from searches 2 to 4 (search_match) and
    left 3.63 mV after calibration at ff_hot_chigh. Fix: one whole Ct switched between vtriml and
    the midpoint of two kit poly resistors across the trim references, every plate driven:
    0.77-0.87 mV at the five corners, search_match 1-14 uV, 1.57 mV at ff_hot_chigh (searches.sp,
    startup.sp). Cost: about 6 uA a column through the divider from vtrimh into vtriml.
56. **The closed-loop phase margin through the core's inp pin read 1.4 to 2.0 deg above Tian's
    break (schematic, tt and ss_hot).** The input pair's gate capacitance carries inp to x ahead
    of the loop, so H = v(x)/v(inp) is not T/(1 + T). Fix: the OTA's output on its own core pin,
    oo, joined to out at the top level; the benches break the loop there (same figures as the
    break inside the leaves to 0.001 deg).
57. **Routing stopped on the ctrl's tie net (DRT-0305).** The synthesised netlist ties a reset
    synchroniser flop's D to 1'h1 with no tie cell, and OpenROAD made it a power net. Fix: the
    flow's run-time copy of the netlist puts the constant on a conb_1 tie cell (Yosys hilomap).
58. **The stock clock tree took 22 of the ctrl's 24 uW in readout.** CTS built the always-on 10 MHz
    clock with clkbuf_16, latency-balancing delay buffers and a dummy load. Fix: clkbuf_2 only,
    no insertion delay, no dummy load: 4.3 uW in readout (ctrl_flow.p_readout_uw).
59. **Outputs launched on the falling edge failed by 21 ns.** Output delays were set against the
    rising edge only, and own, cal, dh and az_i move on the falling edge. Fix: outputs are checked
    against both clock edges (flow/constraint.sdc).
60. **opt_clean -purge in synthesis broke the gate-level bench.** It removed dut.own and dut.trial,
    which the bench probes. Fix: rtl/synth.ys keeps the plain opt_clean; only the flow's run-time
    copy is purged.
61. **The ctrl's readout power was estimated low (2.3 uW).** The synthesis-level estimate left out
    the clock tree and the two clock-gate cells. Fix: power.sp adds the routed figure from make
    flow (benches/include/ctrl_power.spice), about 4.4 uW; a row fails when the include is stale.
62. **Hold slack of 90 ps after routing.** The flow repaired hold to 100 ps. Fix: HOLD_SLACK_MARGIN
    0.3 ns: 0.271 ns worst hold slack (ff, -40 C), setup unchanged.
63. **Icarus 13 mis-compares a case on a string.** The model's load() matched only its first label
    ("%cmp/u operand width mismatch"), so the noise parameters stayed zero and the bench's noise
    case moved no decision. Fix: an if/else chain with ==.
64. **Icarus 13 crashes on a queue as a task output and has no .unique().** Fix: fixed arrays with
    counts in the ctrl bench.
65. **The model's AZ relaxation rings at ss_cold** (the AZ loop has beta = 1), so a first-order tail
    fit found no decay. Fix: tau_az is the equivalent time constant from the 1 % settling time.
66. **The model's settling check read a stale target.** The model takes a new vin in another
    process, so a read in the same time step saw the old target and t_settle hit its 2 us cap.
    Fix: wait 1 ns after the step.
67. **The model's out port lagged by up to 40 mV during a step.** It was refreshed every 10 ns.
    Fix: refreshed every 1 ns where a bench reads the port, on changes only where the comparator
    alone reads it (v_at() is exact).
68. **signoff sim --samples used about 5 cores** on the mismatch run. Fix: -j 2 in make fpn and
    make model.
69. **Noise stretch, attempt 1: the sink mirror's gate behind 16 triode NMOS gave 103.56 uV at tt
    (target 80).** It removes only the mirror diode's share (2,894 to 1,651 uV2); the pixel's
    follower and the OTA stay. The chain came out near 18 MOhm, so I_col settles 90 us after ibias
    and offset_x12 rose to 2.538 mV at ss_hot. Fix: none for the stretch row; not adopted.
70. **Noise stretch, attempt 2: Cu 300 fF gave 92.92 uV but settle_x12 1.879 us and 25,958 um2.**
    Doubling Cin loads the column and the feedback network (tau 172 to 248 ns at ff_hot_chigh).
    Fix: none within the settle and area limits; not adopted.
71. **Noise stretch, attempt 3: the OTA at 9/7 of its current raised the noise to 111.66 uV** (power
    190.12 uW, area 22,551 um2). The OTA's terms are set by capacitance, and the wider bandwidth
    let more of the pixel's and the sink's noise through. Fix: none; not adopted.
72. **Offset stretch, attempt 1: 14 uA in the sink met 1 mV for the inserted sample but took the
    power row to 170.2 uW (5.5 % margin).** The column's tail shrinks only as its current grows.
    Fix: none adopted.
73. **Offset stretch, attempt 2: holding the half step left ff_hot_chigh at 1.569 mV.** The residual
    there is the column's tail after RST opens (+2.04 mV), which calibration never sees. Fix: none
    in the ctrl; not adopted.
74. **Offset stretch, attempt 3: az 50 ns later met 1 mV for the inserted sample, but a sweep of the
    sample at ff_hot_chigh reached 1.85 mV.** A whole-step held code on top of the 1.15 mV tail
    left; the change also leaves the specification's 0.5 us of follower settling. Fix: none
    within the specification; not adopted.

## The residual with mismatch and the drawn core's review (2026-12-23)

Runs are `signoff sim signoff/coltrimamp.toml BENCH --corner C` on the extracted core, or the
named scratch run, on 2026-12-23.

75. **A first search ended at code 0 and set sat in 2 of 36 mismatch samples at ff_hot_chigh**
    (seed draw 2, samples 20007 and 20027: residual 9.70 and 8.27 mV; in 18 more the first search
    ended 1 to 5 codes from the third). Two causes. The comparator's held inputs float outside
    calibration; from the bench's operating point they sat at 1.95 and 2.34 V, and cal's rise put
    their charge on out and on C_b (out 0.7 V up, vdf 0.26 V up, inside the first AZ). And the
    first AZ began with x about 0.6 V above its AZ level (stored by the bench's az pulse while the
    OTA's output was still at the rail of its operating point), which the AZ loop brings back at
    only 0.2 to 0.3 V/us at ff_hot_chigh, so 2 us ended 43 mV short. Fix: comp holds inp and inn
    on vdf while calb is high (xhp, xhn); the first AZ is 32 clocks (3.2 us; ready 22.5 to 23.7
    us). The same draw then gave every first search within 2 codes of the third, but one sample
    (20029) still ended search 1 at 0 from the operating-point start (its out fell at 0.2 V/us
    through the whole first AZ, even with az held high from 0.2 us). With the supplies ramped from
    zero (powerup_run.spice) the same sample calibrates (2.41 mV). offset_x12_mc now runs that
    power-up order; the AZ loop's slow recovery from an output at a rail stays a stated limit
    (review table, item D10).
76. **The column's tail after RST opens left 1.45 mV at ff_hot_chigh.** The follower drives the
    column with its floating gate following col (fd moves 0.63 of col) into 1 pF of line and Cin's
    3.6 pF, and the AZ loop lets x move against col (x 0.42 of col, opposite), so the column settles
    with tau near 88 ns and is still 121 uV above its level when az falls, 0.5 us after RST opens
    (scratch deck without TX, 2026-12-23). Fix: I_col 14 uA (m = 7), paid for by dropping the
    sink's own 2 uA cascode-bias branch: the cascodes' gate is now the ibias pin, 2 uA x R_c
    (res_high_po, w 0.35, l 120) above the diode's gate. Tail 94 uV, offset_x12 1.11 mV at
    ff_hot_chigh (was 1.57), power 161.3 uW at tt (was 163.5), compliance 0.385 V at ss_cold (was
    0.366). Costs: ghost_x12 0.78 to 0.84 mV at ff_hot_chigh; noise_x12 +1.1 uV at ff_hot.
77. **A 0.5 pF capacitor on the sink's cascode gate (the ibias pin, now behind R_c) changed
    nothing** (tail 99 against 94 uV at ff_hot_chigh): the gate's coupling from col is not the
    tail. Not adopted.
78. **startup's sat was the raw voltage, not a bit.** `let sat = sk > vh` in `.control` is a
    redirection in ngspice: it wrote a file named vh and set sat to sk (the corner's vddd when
    high). Fix: `gt`.
79. **Residual targets, attempt 1 (adopted): I_col 14 uA with the sink's bias branch dropped
    (item 76), comparator inputs held and a 3.2 us first AZ (item 75).** offset_x12 1.11 mV at
    ff_hot_chigh, under the 1.5 mV target at every corner; offset_x12_mc 0.07 to 2.73 mV over
    16 seeds at tt, ss_hot and ff_hot_chigh, two samples at ff_hot_chigh over the 2.5 mV target
    (signoff sim startup_mc, the sign-off's draw). With mismatch the residual at ff_hot_chigh is
    +1.05 to +2.73 mV, every sample positive: the tail (+1.1 mV) on top of the held code's
    quantisation (a step is 1.6 mV, so +-0.8 mV) and the samples' own spread.
80. **Residual targets, attempt 2: I_col 16 uA** left 56 uV of tail at ff_hot_chigh (0.67 mV at
    out; scratch tail deck with the first cut's bias stack, 2026-12-23), but 2 uA more costs
    6.6 uW: about 167.9 uW at tt, 6.7 % margin against the 10 % the power row keeps. Not adopted.
81. **Residual targets, attempt 3: the OTA at twice its current** (tail and folding sinks
    doubled, schematic scratch at ff_hot_chigh) cut the tail from 74 to 48 uV by holding x
    against col, for about 75 uW more. Not adopted. What is left is a shift of the calibration's
    target by a fraction of a step (a plate smaller than Ct moved only while the comparator
    decides): new hardware in the drawn core, left to the next drawing.
82. **The noise check's sources drove the wrong nodes.** scripts/noise_tran.py wrote its source
    columns in one order (col, mirror gate, OTA) and the deck read them in another (col, OTA
    input, mirror gate): the OTA's volts went into nbias as amperes, and a 10-row run had not
    ended after 10 minutes. Fix: one ordered source table, and a test that each source sits on
    the nodes of the noise.sp element whose transfer sized it.
83. **The noise check's out moved 0.17 mV between reltol settings.** The OTA's input-referred
    source reached 200 MHz, which 2.5 ns steps not landing on the samples follow poorly. Fix: the
    sources roll off above 50 MHz and the estimate in the same band is printed beside the result;
    out then agrees within 9 uV from reltol 1e-3 to 1e-6.
84. **ngspice's noise plot lists MOSFETs only.** The resistors (the 600 Ohm column line above all)
    are in the total but not listed, so the device sum came up short. Fix: the remainder goes to
    the column's source, and the check fails unless the groups add up to the deck's own terms
    within 0.2 %.
85. **The model's fit read unsettled outputs.** Trim codes were read 0.9 us after each change and
    the step's final value 2 us after it; under ota_tail_slip (tail tau 315 ns) out still moved
    up to 0.96 mV per 100 ns there, which gave a0 = 52 dB and a half step of the wrong sign. Fix:
    every read moves at most 5 uV in the 0.3 us before it; codes held 3 us, the step 5 us.
86. **A0 absorbed the capacitor ratio's error** (fitted from the x12 gain: 81.9 dB against the
    OTA's 87.6). Fix: A0 from the OTA's open loop inside the core, beta and Cin/Cf from an AC run
    of the capacitances on x.
87. **The model's beta changed with gain.** beta_at() counted only the enabled banks, but a
    disabled bank's plates sit on vcm and still load x. Fix: one measured beta.
88. **The capacitance holds were shorted by the loop break's servo** (out = sx + vac with sx on
    1 F: Cf read 0.08 fF, C_Sigma 7 pF). Fix: the servo's capacitor drops to 1 aF after the
    open-loop run, and oo is tied to out for the holds.
89. **The agreement's input was read inside the AZ switch's kick on col** (col 1 ns after az
    fell), which put the model 3.9 mV low at every level. Fix: col where az's edge starts.
90. **make fpn would have found no comparator samples:** the second draw (--seed 2) names its runs
    tt_sample_20001 and on. Fix: the runs are found in seed order and counted.
91. **ota_tail_slip crashed the model bench instead of failing a row.** The bench exited at its
    first broken bound or unsettled read, so every model row had no figure and the faults check
    counted no catch (make test at e7b1f53). Fix: broken bounds and unsettled reads are counted
    and printed as fit_broken (row model_fit_broken, at most 0); under the fault it reads 2 to 7
    at the five corners and model_agree_x4 1.6 to 4.0 mV (faults-only run, 2026-12-23).
92. **The power-up deck's check printed no figure.** `<` and `>` in a `let` line of `.control` are
    redirections, so its `ok` was never set. Fix: `gt` and `lt`, and a product for the logical and.
93. **The held half step as first written broke the ctrl's cell budget.** With the sum register
    holding S + 2 as the plan words it, code = (h + 1) >> 1 needs an incrementer and a clamp after
    the adder: `make -C rtl synth` gave 207 cells (205 with the 2 added after the adder), against
    200 (R24). Fix: the register starts at 4, so after search 4 it holds S + 4 and code =
    (S + 4) >> 2 with codeh the inverse of its bit 1; the adder's carry out of 7 bits (S = 124
    only) clamps code at 31. 186 cells, the same held value (the ctrl bench's model_mismatches 0
    over 66,960 cases).
94. **vcm from a source of 200 Ohm with 1 nF moved the dark level 2.5 mV.** The first form of the
    reference-line bench (refs.sp, tt) drove all five lines from 200 Ohm with 1 nF at the array's
    edge: ref_code read 0.008 mV, but ref_vcm 2.49 mV in the second full-scale row. When az rises
    after a bright row, out falls 1.2 V with x on out and every OTA's input pair draws its tail's
    charge from vcm; with 150 columns the line dipped 8 mV and was still 0.1 mV off when az fell
    1.1 us later, and the noise gain of about 14 took it to out. A larger decoupling made it worse
    (50 Ohm with 10 nF: 1.3 mV, the slower tau). Fix: rout cdec = 50 ns, 50 Ohm with 1 nF, which
    the datasheet states as the sources' requirement: ref_vcm 0.027 mV at tt, 0.067 mV at
    ff_hot_chigh (`signoff sim signoff/coltrimamp.toml refs --corner C`, each corner).
95. **Two runs' outputs differed by the simulator's own error.** The loaded line against a stiff
    source in a second run gave ref_vcm 0.067, 0.127 and 0.049 mV at ff_hot_chigh with reltol
    1e-3, 1e-4 and 1e-5: the two runs take their own time steps, and 1.2 V at out carries tens of
    microvolts of integration error. Fix: the column on the lines and a stiff twin (its own
    pixel, line, sink, core and comparator on ideal sources) in one run, read as v(out) - v(outs)
    at the same instants: 0.0674, 0.0671 and 0.0671 mV at the three tolerances (hand runs of the
    sign-off's deck).
96. **The column sink's compliance kept 6 % margin at ff_hot_chigh.** sink_compliance was judged
    at ss_cold only (0.385 V), but read 0.458 V at ff_hot and 0.469 V at ff_hot_chigh against
    0.5 V: the cascodes (W 2.5 um, L 1 um, 0.8 uA/um) ran near moderate inversion when hot, and
    the 120 um R_c set their sources higher than needed with the high resistor corner. A shorter
    R_c alone reached 0.456 V, and L below 1 um lost output resistance (sweeps of R_c's length,
    the cascodes' W and L at ss_cold and ff_hot_chigh, scratch deck, 2026-12-23). Fix: the column's
    cascodes 3.5 um, R_c 80 um and the input cascode 10 um (item 98); the row at every corner:
    0.358 to 0.443 V (ota_ol, five corners).
97. **A wider cascode lengthened the column's tail.** The first fix (cascodes 5 um, R_c 70 um)
    reached 0.43 V, but the power-up residual at ff_hot_chigh rose from 1.11 to 1.25 mV: the
    cascodes' gate sits on the ibias pin, and their larger gate-drain overlap moves it with col
    when RST opens, which the mirror's filtered gate carries into I_col for longer. W 2.5 um
    with R_c 70 um gave 1.04 mV, 3.5 um with 60 um 1.12 mV, 4 um with 60 um 1.16 mV, 5 um with
    120 um 1.30 mV (scratch copies of the cells, `signoff sim` of powerup at ff_hot_chigh). Fix:
    3.5 um, the widest that keeps the tail of 2.5 um; a 0.5 pF capacitor on the cascodes' gate
    made it worse (1.15 mV on startup against 1.09).
98. **Matched cascodes at R_c 60 um took the power row's margin.** With XMCI as wide as XMC's
    unit, R_c also set XMD's drain: 0.27 V at tt against 0.36 V, and nbias rose with it, so the
    OTA's mirrors, sized on nbias at 0.36 V, drew 32.56 uA against 31.45 (ota_ol) and power read
    165.17 uW at tt (8.2 % margin, limit 180; power.sp). Fix: the input cascode 10 um wide, so
    its lower VGS keeps XMD's drain at 0.37 V while XMS's drain sits 45 mV lower, with R_c 80 um:
    the OTA 31.38 uA, power 160.44 uW (scratch copy of the cells, power at tt), compliance 0.44 V
    at worst. I_col is 1.8 % under 7 x ibias (13.75 uA at tt), and the power-up residual at
    ff_hot_chigh 1.199 mV against 1.080 with the first sink (`signoff sim` of powerup, scratch
    copies of the cells, inserted sample +5.005 mV).
99. **A gain change from x2 to x12 moved the next row's dark level 0.34 mV against the stiff twin,
    and 2.6 mV on its own.** The refs bench's gain run (all 150 columns x12, then x2 from one AZ,
    x12 again from the next; the bank lines one clock after az's rise, as the ctrl loads them) gave
    ref_gain 0.338 mV at tt, 0.513 at ss_hot, 0.021 at ss_cold, 2.95 at ff_hot and 37.0 at
    ff_hot_chigh against 0.1 mV, on the stated 50 Ohm with 1 nF source over the 84 Ohm line: 3.4,
    5.1, 30 and 370 times the limit where it is missed (`signoff sim signoff/coltrimamp.toml refs
    --corner C -j 2`, each corner). The twin on stiff sources moved by itself: its dark level in
    the row after the change to x12 less in a row at x12 after rows at x12 was 2.57, 2.70, 0.62,
    6.53 and -69.0 mV (dark_twin_x2x12_mv). The 2.3 to 4.8 pC a column that x12 to x2 puts on vcm
    settle within the AZ at tt and the ss corners; the failing change is x2 to x12, which moves 5
    fC. Cause: the change kicks x up 0.5 to 0.65 V, and the OTA returns out in AZ at 0.86 V/us (tt)
    to 0.75 V/us (ff_hot_chigh): the vcm-side input device's fold node rises to the tail (2.17 V
    against a tail of 2.18 V at ff_hot_chigh, from 0.45 V), the tail follows x and the x-side
    device keeps conducting, so only 2 I_sink - I_tail (about 5.6 uA nominal) pulls out down. For
    those 0.5 to 1 us each OTA draws about 0.25 uA from vcm (3.5 mV at the far end on 50 Ohm over
    84 Ohm), and x's slope holds col 14 mV low (tt) through Cin until the return ends, after RST
    has released the pixel; col's tail then runs past az's fall into the sample. At ff_hot_chigh
    the return is not done when az falls (the twin's out 1.1 mV off its AZ level). Tried (hand runs
    of the sign-off's deck): vcm alone from 10 Ohm over 21 Ohm (a line 8 um wide) gave ref_gain
    0.034, 0.064, 0.005, 0.31 and 5.7 mV (an earlier two-row form of the run: 20 Ohm over 21 Ohm
    0.101 mV and 10 Ohm with 4.7 nF 0.088 mV at ss_hot), and no source moves the channel's own 2.6
    to 69 mV. Proposed fix, not made: clamp the OTA's fold nodes f1 and f2 (a diode-connected
    nfet_g5v0d10v5, W 1 um L 1 um, from each to vss), so that the tail's excess goes to the clamp
    and the full sink current slews out; added to the extracted core in a scratch copy it gave
    ref_gain 0.026, 0.039, 0.019, 0.033 and 0.027 mV and the twin's own move 0.067, 0.079, 0.044,
    0.047 and 0.013 mV at tt, ss_hot, ss_cold, ff_hot and ff_hot_chigh, with ref_code and ref_vcm
    as before, on the present 50 Ohm source. At the operating point each clamp leaks 0.15 nA at tt,
    2.0 nA at ss_hot and 6.3 nA at ff_hot (an .op of the same scratch copy, fold nodes at 0.39 to
    0.47 V), against the 2.5 uA of a cascode branch. Not yet checked with the clamps: the OTA's
    gain, noise, settling and phase margin rows, and the drawn core. The sources' requirement
    stays. Fix: the clamps as proposed, in cells/ota.spice and drawn in the core (19,449 um2,
    core sign-off PASS): ref_gain 0.021 to 0.049 mV and the twin's own move 0.061 to 0.180 mV
    at the five corners (refs on the extracted core), and ghost_x12 fell from 0.80 to 0.071 mV
    at its worst corner, the same slow return after a bright row (`signoff sim`, five corners).
100. **The fold-node clamps broke the model's early agreement.** With XMK1 and XMK2 the input pair
    slews harder at the start of a step and rounds into the tail more gradually; the model's
    hard-clamp law (dv/dt = clamp((target - v) / tau, -slew, slew)) then read model_agree_early
    18.8, 26.2, 10.2, 26.7 and 30.1 mV at tt, ss_hot, ss_cold, ff_hot and ff_hot_chigh against
    25 (`signoff sim signoff/coltrimamp.toml model`, five corners). Fix: the pair's own law,
    dv/dt = slew tanh((target - v) / (slew tau)), solved exactly (rtl/coltrim_model.sv,
    scripts/model_fit.py): 2.9 to 9.6 mV, and the x2, x4, x8 and settling rows a little closer.
    Its slew is the tanh's asymptote, which a 1 V step's steepest slope stays below (1.04 to 1.10
    of it at the five corners), so the slew's bound against that slope moved with the law from
    0.6-0.9 (the clamp law's 0.72-0.75) to 0.85-1.3, about the same spread about the fits.
