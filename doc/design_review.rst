.. Written by `make results` (scripts/results.py) from doc/design_review.rst.in and the sign-off run in build/signoff/coltrimamp; edit the template, not this file.

coltrimamp design review
========================

The project's review table: every finding of the design review of the plan (R1 to R14), every
case of the second review of the plan, every item of the review of the first cut and of the
model and the logic (M1 to M7), of the review of the drawn core and the residual
with mismatch (D1 to D13, with R17), of the review after the residual (R19, R20, R22 to R24) and of the
landed channel's review (L1 to L5), each with
its failing case, severity, fix (or the reason for none) and the test or run that covers it. The
plan's revisions after the first cut close the document.

Figures in double braces in the template are filled by ``make results`` from the last sign-off
run, ``signoff run signoff/coltrimamp.toml`` (``make test``): "worst" is the worst of the five
locked corners (tt, ss_hot, ss_cold, ff_hot, ff_hot_chigh) that the row is judged at. Figures
typed as text name their own run. Severity: *high* breaks a binding row or the product's
function, *medium* eats a binding row's margin or hides a failure from the benches, *low* is a
gap in a bench or a document.

Design review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - R1
     - TX inside the 1.5 us CDS window leaves 0.4 us to settle
     - high
     - sequential readout timing: az falls, TX 1 us, then the 1.5 us window; T_cds 2.6 us
     - settle.sp (settle_x12): 1.276 (ff_hot_chigh) us, limit 1.5; benches/include/readout.spice
   * - R2
     - AZ switch pole near the AZ crossover; its injection outside the trim range
     - high
     - CMOS switch with half-size dummies, Cf 300 fF, reference code centred on the corners
     - pm_az.sp (pm_az): 74.59 (ff_hot) deg; mismatch.sp: untrimmed sigma 1.883 (tt, sigma of 50 samples) mV
       over 50 samples at tt
   * - R3
     - kickback travels with the signal; NMOS input fails at ss_cold
     - high
     - PMOS-input StrongARM, vdark through R_b, C_b; inputs held on their own MIM in the strobe
     - comp.sp (comp_kick): 0.003906 (tt) mV; startup_mc.sp (offset_x12_mc) at tt and
       ss_hot, worst 2.005 (ff_hot_chigh sample 4) mV
   * - R4
     - rounding of the mean undefined; 1.5-step error
     - high
     - held code (c1 + c2 + c3 + c4 + 2) >> 2, all four searches after the same crossing
     - rtl/tb_coltrim_ctrl.sv (ctrl_held_code): 0 held codes differ from
       the model's rounded mean; worst residual 0.4876 step (ctrl_residual)
   * - R5
     - gain or az changed while x floats rails out or corrupts a search
     - high
     - bank follows gain only while az_i is high; the ctrl owns az_i in calibration
     - modes.sp: code change 0 (tt), out change 0.001 (ss_hot) mV, bank
       moves 0 (tt)
   * - R6
     - column headroom at ss_cold
     - high
     - hard reset of the bench pixel; sink compliance bounded
     - power.sp (col_dark) 1.517 V at ss_cold; ota_ol.sp (sink_compliance)
       0.3578 V
   * - R7
     - no bench gives the comparator an offset
     - medium
     - mismatch on the whole channel in startup_mc.sp
     - offset_x12_mc: worst 2.005 (ff_hot_chigh sample 4) mV over 5 seeds at tt and 5 at ss_hot
   * - R8
     - the noise estimate leaves out the OTA noise frozen on x
     - high
     - the AZ term from the charge that the AZ switch moves onto x (revised after the first cut)
     - noise.sp (noise_x12): 124.2 (ff_hot) uV rms, limit 150; at tt 109.6
   * - R9
     - one AZ sample frozen into the code
     - medium
     - four searches, each after its own AZ
     - ready 23.7 (tt) us; ``make fpn`` (rtl/tb_fpn.sv: 150 model columns, each with its
       own ctrl, mismatch from the mismatch and comp benches' samples, its own frozen AZ sample
       and comparator noise at every search; doc/fpn.md, tt, 2026-12-22): 0.670 mV rms column FPN
       after trim (1.828 before), worst column 1.95 mV (4.02 before), no saturated search
   * - R10
     - settling had no margin in its capacitance budget
     - high
     - C_Sigma budgeted with the input pair's Cgg; comparator off out in readout (first-cut item 7)
     - settle.sp: 1.276 (ff_hot_chigh) us against the target 1.35 us
   * - R11
     - the logic's power share
     - medium
     - clock gated after ready
     - power.sp (power_vddd) 4.071 uW, with the routed ctrl's readout power from
       its flow (0.00297 % from the include, ctrl_power_include); ctrl_gated
       0 edges
   * - R12
     - an AC source on vcm gives no phase margin at x2
     - medium
     - the core's OTA output is a pin of its own, oo, joined to out at the top level, so Tian's
       break survives the drawn core (benches/include/pm_loop.spice); the pin inp (the OTA's +
       input alone) stays
     - pm_x2.sp 87.04 (ff_hot) deg, pm_az.sp 74.59 (ff_hot) deg on the extracted core. On the
       schematic the break at the core's pins gives the same figures as the first cut's break
       inside the leaves to 0.001 deg (86.255 and 89.078 deg at tt, 85.603 and 89.474 at ss_hot,
       signoff sim --schematic, 2026-12-22), after which the leaf decks were removed. The
       closed-loop method through inp, tried first, read 1.4 to 2.0 deg high: the input pair's
       gate capacitance carries inp to x ahead of the loop
   * - R13
     - a half-step shift on every search rounds only with a zero comparator offset
     - medium
     - the shift on searches 3 and 4 only (one of each polarity), Ct/2 in the trim DAC
     - ctrl testbench around the channel model over the swept offsets (make -C rtl tb,
       2026-12-22): mean residual 0.61 mV before, 0.18 mV after; worst residual 1.00 step before,
       0.4876 after (ctrl_residual); 240 of 4207 cases hold a code one from the
       nearest, which no rounding of four codes removes where the comparator's offset is not a
       whole number of half steps; 224 cases fall on a tie of the 0.1 mV grid, where either
       decision is accepted
   * - R14
     - the noise deck reads devices by schematic name
     - medium
     - R_on, C_Sigma and Cin from one AC test on nets; fully-on devices found from the netlist
       by their operating point
     - noise.sp on the schematic agrees with the name-read figure within 0.1 % (tt 107.07 against
       106.97 uV, first form of the deck, 2026-12-22)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - case
     - failing case
     - severity
     - fix
     - test or run, result
   * - 1
     - the column cannot settle to x12 accuracy in 0.5 us
     - high
     - I_col 12 uA; RST 0.4 us with RS on; az rises at the previous row's sample
     - ghost.sp (ghost_x12): 0.0711 (ss_hot) mV, limit 1
   * - 2
     - a register between az and az_i leaves AZ on when TX opens
     - high
     - az passes to az_i through one gate
     - modes.sp (az_before_tx): 95.94 (ss_hot) ns
   * - 3
     - dropping en during calibration has two meanings
     - medium
     - en low aborts at the next clock and restores the code
     - ctrl testbench (logic_bench): 0 failing cases

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - item
     - failing case
     - severity
     - fix
     - test or run, result
   * - 1
     - the residual at ss_hot crept at the sample: TX's feedthrough and the column's tail after
       RST, which calibration (pixel in reset) never sees
     - high
     - I_col kept at 12 uA (10 uA left 3.45 mV at ff_hot_chigh, doc/failures.md 43); the
       comparator off out in readout (faster settling)
     - readrow.sp, row dark_drift (out's move in the 1 us after the sample, dark row, TX pulsed):
       0.0805 (ff_hot_chigh) mV, limit 0.3; the column's tail after az falls, reported as
       col_tail_uv; offset_x12 1.543 (ff_hot_chigh) mV (the first drawing gave 3.63 mV at
       ff_hot_chigh, items 2 and 3 below)
   * - 2
     - each search ends on the largest code above vdark: a half-step bias
     - medium
     - half step (Ct/2) on searches 3 and 4
     - see R13; offset_x12 at tt 0.3385 mV. On the drawn core the first half step (two
       Ct in series) read 0.39 mV at tt; now one Ct on a divided reference, 0.77-0.87 mV at the five
       corners (searches.sp, half_step_mv, doc/failures.md 55). The divider draws about 6 uA a
       column from vtrimh into vtriml: open for the system's reference buffer, longer resistors
       are the remedy
   * - 3
     - search 1 ended one code below searches 2 to 4 at ss_hot and ss_cold
     - medium
     - the StrongARM's tail clamped to vss in reset (it floated and drew 2 nA from the inputs, which
       the short AZs of searches 2 to 4 stored); at base the shift was 0.21 mV at ss_hot
     - searches.sp (search_match): 21.4 (ss_hot) uV. On the first drawing search 1 saw
       out 0.47 mV above searches 2 to 4 at tt (up to 1.16 mV): the half step's floating node
       drifted (doc/failures.md 55). A scratch run on that drawing also found az coupling about
       2 fF each onto nbias and the OTA's cascode bias (a 3.8 mV kick on nbias at each az rise,
       recovering in about 1 us); with the floating node gone the four searches agree within
       14 uV, so the 0.5 us AZs stay; a shield between az and the bias lines is noted for the
       next layout pass
   * - 4
     - ghost 2.69 mV at ff, 3.63 V, 85 C, res and cap high
     - high
     - az rises at the previous row's sample (0.6 us of AZ recovery before RST opens)
     - ghost_x12 at ff_hot_chigh 0.0539 mV; settle_x12 there
       1.276 us
   * - 5
     - the sink's input diode is 20 % of the noise row; the AZ term counted x's voltage
     - medium
     - 1 pF MIM on the mirror gate (the diode's 1/gm as R); AZ term from the charge through R_on
     - noise_x12 124.2 (ff_hot) uV rms against the 135 uV target
   * - 6
     - nan at ss, 3.63 V, -20 C
     - medium
     - every fully-on device gets charge-based noise; one bad point fails the deck
     - crossing ss_hi_cold below
   * - 7
     - the comparator loads out with 0.37 pF in readout
     - medium
     - input cal: both swap paths open outside calibration
     - comp.sp: 22 fF from out in readout at tt (cin_ro_ff); settle_x12 1.276 (ff_hot_chigh) us
   * - 8
     - no schematic carries wire loads
     - medium
     - estimated wire loads per net with their basis in ota, capnet, trimdac and comp; dropped on
       the drawn core
     - every row of this run carries them (schematic)
   * - 9
     - ghost.sp refused small true values
     - low
     - as_printed for ghost_mv (and drift_mv, vos_res_mv, s2_s1_uv)
     - ghost_x12 at tt 0.0266 mV is judged
   * - 10
     - the bench pixel's conversion gain and noise in electrons are not stated
     - low
     - noise.sp prints them
     - README, bench pixel
   * - 11
     - no bench reads a lit pixel through the channel at x2, x4, x8
     - medium
     - readrow.sp: lit rows at x2, x4, x8 and x12
     - gain_error 0.1415 (ff_hot) %, limit 0.5 (the drawn core first gave -0.74 % at
       ff_hot: the AZ switch's stubs put 2.1 fF more onto Cf; doc/failures.md 54)

Margin
------

Targets of 10 % at every locked corner. On the schematic with the estimated wire loads (sign-off
run of 2026-12-22 before the core was drawn, SIGNOFF OPEN with only the not-built rows open):
noise_x12 125.7 uV (ff_hot), settle_x12 1.246 us (ff_hot_chigh), power 167.0 uW at tt (then 161.6
uW after the OTA's tail reference was halved, signoff sim power), offset_x12 2.469 mV
(ff_hot_chigh), pm_az 85.8 and pm_x2 90.7 deg. On the extracted core, from this run:

.. list-table::
   :header-rows: 1

   * - row
     - target
     - worst
   * - noise_x12
     - at most 135 uV rms
     - 124.2 (ff_hot)
   * - settle_x12
     - at most 1.35 us
     - 1.276 (ff_hot_chigh)
   * - power
     - at most 162 uW
     - 160.4
   * - offset_x12
     - at most 2.7 mV
     - 1.543 (ff_hot_chigh)
   * - pm_az, pm_x2
     - at least 66 deg
     - 74.59 (ff_hot), 87.04 (ff_hot)

Crossings run once outside CI
-----------------------------

Each block's shortest bench once at each crossing that the specification's ranges allow, outside
CI: ``signoff sim signoff/crossings.toml BENCH --corner C``, where signoff/crossings.toml
includes signoff/coltrimamp.toml and adds the six crossings as corners (the runs used the same
file under build/); the core
extracted after the gain fix and before the half step's divider, 2026-12-22. The comparator's rows
come from an earlier pass of the same runs (the comparator has no layout, so the core's drawing does
not bear on them). offset_x12 and search_match were run again on the final drawing (half step on
its divider, the oo pin), 2026-12-22: those two rows show the new figures; on the earlier drawing
search_match missed at five crossings (125-587 uV), from the half step's floating node (first-cut
item 3). The other rows were not run again after those changes.

.. list-table::
   :header-rows: 1

   * - row
     - ff 2.97 V 85 C
     - ff 2.97 V -20 C
     - ss 3.63 V -20 C
     - ss 2.97 V 85 C, res and cap low
     - tt 3.3 V -20 C
     - tt 3.3 V 85 C
   * - noise_x12
     - 120.2
     - 103
     - 100.3
     - 120.4
     - 101.5
     - 118.1
   * - settle_x12
     - 1.135
     - 0.8638
     - 1.062
     - 1.156
     - 0.9339
     - 1.231
   * - pm_az
     - 79.47
     - 82.37
     - 79.98
     - 75.22
     - 82.05
     - 78.92
   * - pm_x2
     - 89.73
     - 89.84
     - 88.87
     - 89.45
     - 89.46
     - 89.29
   * - offset_x12
     - 0.6855
     - 0.3323
     - 0.1401
     - 0.599
     - 0.0498
     - 0.8363
   * - ready
     - 22.5
     - 22.5
     - 22.5
     - 22.5
     - 22.5
     - 22.5
   * - ghost_x12
     - 0.0944
     - 0.0031
     - 0.2729
     - 0.2354
     - 0.0273
     - 0.4374
   * - dark_drift
     - 0.0443
     - 0.0145
     - 0.0132
     - 0.0448
     - 0.0143
     - 0.0587
   * - gain_error
     - 0.1378
     - 0.1323
     - 0.08927
     - 0.1303
     - 0.112
     - 0.1119
   * - search_match
     - 10.3
     - 3.8
     - 1.1
     - 9.6
     - 2.1
     - 11.9
   * - ota_a0_lo
     - 83.59
     - 87.05
     - 91.39
     - 84.74
     - 89.08
     - 84.82
   * - ota_a0_hi
     - 88.62
     - 88.74
     - 99.06
     - 91.3
     - 94.5
     - 94.4
   * - sink_compliance
     - 0.4464
     - 0.3552
     - 0.3688
     - 0.4609
     - 0.3613
     - 0.4543
   * - comp_kick
     - 0.003906
     - 0.003906
     - 0.003906
     - 0.003906
     - 0
     - 0
   * - comp_noise
     - 229.9
     - 191.9
     - 179.5
     - 228.2
     - 184.7
     - 222.4
   * - comp_tdec
     - 18.16
     - 15.84
     - 12.25
     - 21.71
     - 13.62
     - 16.26

The model, the logic's verification and its place and route
-----------------------------------------------------------

Items on the model, the logic and the datasheet, each with its run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - M1
     - a model whose parameters are typed drifts from the transistors it stands for
     - medium
     - the model bench fits every parameter from block runs on the extracted core at the corner
       and checks the model against a separate transistor run
     - model_agreement 0.4803 (ff_hot_chigh) mV; model_settle 0.8816 (ss_hot) us
   * - M2
     - a circuit fault that slows the OTA leaves the drawing and LVS clean
     - medium
     - the model's settling is a row at every corner; the fault ota_tail_slip (tail at 4 of 14
       units, drawn) must fail it
     - the faults check (1.64 us at tt under the fault, a run on a patched copy, 2026-12-22); the
       fault now targets model_fit_broken (D11)
   * - M3
     - the swap's inversion of the decision dropped in the ctrl
     - high
     - the ctrl's bench closes the calibration loop on the channel model
     - logic_bench 0; the fault swap_inversion_dropped must fail it (faults check)
   * - M4
     - an output of the ctrl unknown after reset
     - medium
     - none needed in the ctrl: the reset test found no unknown output; it now guards it
     - logic_reset: 0 outputs unknown at any clock edge after the release
       (rtl/tb_ctrl_reset.sv); a planted register without reset gave 1 (2026-12-22)
   * - M5
     - the two latch clock gates are untimed cells of the netlist
     - medium
     - mapped onto sky130_fd_sc_hd__dlclkp_1 (rtl/ctrl_icg.sv, rtl/ctrl_icg_map.v), their
       enables timed by OpenSTA
     - flow_setup_slack 6.637 ns, flow_hold_slack 0.272 ns,
       flow_violations 0
   * - M6
     - the ctrl's readout power a fixed estimate (2.3 uW) without clock tree or gate cells
     - medium
     - power.sp adds the routed ctrl's readout power from its flow (include written by make flow)
     - power 160.4 uW, power_vddd 4.071 uW; a stale include fails
       ctrl_power_include
   * - M7
     - with the routed ctrl's power the power row keeps less than the 10 % margin that the
       project targets at every row
     - low
     - closed by D9 in the review of the drawn core below; when found: of the ctrl's 4.4 uW in readout, the clock tree's three buffers take 2.0 uW,
       the four always-clocked flops 1.6 uW and the two gates 0.5 uW (build/flow/power.log of
       make flow, 2026-12-22); one tree level less would save about 0.6 uW, not the 1.5 uW
       needed, and the OTA's current holds the noise and settling margins
     - power 160.4 uW at tt (limit 180): stated as a margin below target, not a miss

Review of the drawn core, and the residual with mismatch
--------------------------------------------------------

Items on the residual with mismatch and the drawn core's review repairs, and finding
R17 of the column array's review (design-review, "Review of the revisions for the column array"),
each with the run that shows its fix. Figures in braces are this sign-off run's; the others name
their run (2026-12-23).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - D1
     - offset_x12_mc ran at tt and ss_hot only; 36 seeds at ff_hot_chigh gave 1.25 to 3.26 mV
     - high
     - the row runs 16 seeds at tt, ss_hot and ff_hot_chigh, on the power-up order
       (benches/include/powerup_run.spice); the fixes of D2 and D3
     - offset_x12_mc 2.005 (ff_hot_chigh sample 4) mV (limit 3); another draw of 36 at ff_hot_chigh
       (``--samples 36 --seed 2``, scratch power-up deck): 0.83 to 2.59 mV, none saturated
   * - D2
     - the column's tail after RST opens (+1.45 mV at ff_hot_chigh) is a systematic part that
       calibration, with the pixel in reset, cannot see
     - high
     - I_col 12 to 14 uA, paid for by the sink's own cascode-bias branch (2 uA), now a resistor in
       the ibias branch (failures 76); the tail left at az fall 121 to 94 uV at ff_hot_chigh
     - offset_x12 1.543 (ff_hot_chigh) mV, target row offset_x12_target (1.5 mV):
       missed, pending: project target of 1.5 mV for the inserted sample, missed at ff_hot_chigh only (1.543 mV; the locked offset row's 3 mV is met): readout there sits at least 1.4 mV above what calibration sees with the pixel in reset, and the held code's error is -0.8 to +0.4 mV, so the inserted sample lands anywhere from about 0.6 to 1.8 mV; attempts in the review table's offset stretch section (best 0.736 mV with a 16 uA sink, not adopted for the power row's margin); target offset_x12_mc_target (2.5 mV): met (stretch)
       (2.005 (ff_hot_chigh sample 4) mV); attempts below
   * - D3
     - a first search ended 7 codes above the other three, or at code 0 with sat
     - high
     - the comparator's inputs held on vdf outside calibration (their power-up charge landed on
       out and C_b when cal rose); the first AZ 3.2 us; the AZ loop's slow return from a rail is
       D13
     - search_match 21.4 (ss_hot) uV; seed draw 2 at ff_hot_chigh: two first searches at 0
       before, none after (failures 75)
   * - D4
     - pm_az judged with the comparator on out (calibration's AZ, the heavier load)
     - medium
     - pm_loop.spice keeps the comparator off out in both phases (readout's AZ)
     - pm_az 74.59 (ff_hot) deg (limit 60)
   * - D5
     - no bench powered the channel up from zero supplies
     - medium
     - powerup.sp: vdda, vddd, the references and ibias ramp from zero in 10 us, rst_n after, en
       2 us after ibias is full
     - powerup_ready 23.7 (tt) us, powerup_offset 1.539 (ff_hot_chigh) mV
   * - D6
     - scripts/results.py judged met or missed from values and limits, a second judge
     - medium
     - results.py and datasheet.py read each row's status and text from the sign-off's
       report.json; a row it lacks, or a status they do not know, fails them
     - tests/test_results.py, tests/test_datasheet.py (pytest in make test)
   * - D7
     - decks and make tables ran ngspice without the sign-off's mode (hsa) and typed the kit's
       path
     - medium
     - the project's .spiceinit carries the sign-off's ngspice settings for decks run from the
       root; every deck and table loads the kit through $PDK_ROOT
     - tests/test_decks.py; startup's deck at ss_hot from this run's folder, run by hand with
       SPICE_USERINIT_DIR at the project's root: 0.5466 mV, the sign-off's 0.5466; with no
       start-up file 0.4950 mV (2026-12-23)
   * - D8
     - flow/signoff.tcl printed slew and capacitance violators without counting them
     - low
     - the script prints slew_violations and cap_violations over its four corners; rows bound them
     - flow_slew 0, flow_cap 0
   * - D9
     - the power row kept 9.2 % margin at tt (M7)
     - medium
     - the sink's bias branch removed (6.6 uW), which also pays for D2's 2 uA
     - power 160.4 uW at tt (limit 180)
   * - D10
     - the AZ loop returns out from above vcm at only 0.2 to 0.3 V/us at ff_hot_chigh, so a first
       AZ that starts with out at a rail (an operating point with x floating) can end unsettled
     - medium
     - none in the OTA: stated. The calibration runs at power-up, where the
       supplies ramp with x and out together; the startup bench's operating-point start
       calibrates at every corner on the inserted sample
     - one sample of 36 at ff_hot_chigh (failures 75); powerup_offset above
   * - R17
     - noise.sp held col at AC ground in the AZ analysis (AZ term 46.9 uV at tt; 75.4 with col
       free) and counted the amplify phase's white noise at both samples; the two errors cancelled
       (109.3 uV either way at tt); taking col free from 1 Hz would count its 1/f noise twice
     - medium
     - below the CDS corner (the first zero of the CDS weight) every source once through the
       amplify phase's CDS weight; above it the AZ instant with col free and the sample once each;
       the terms printed apart (vn_cds_uv, vn_az_uv, vn_smp_uv, vn_ktc_uv)
     - noise_x12 124.2 (ff_hot) uV (limit 150); noise_tran at tt, once outside CI (794 dark
       rows with seeded sources sized from noise.sp, 36 minutes): 100.5 +- 2.5 uV against the
       estimate's 101.7 uV for the same sampled terms; R17's double count would read 130.5
       (doc/benches.md, noise_tran)
   * - D11
     - the model's Cin/Cf were typed and its A0 fitted from the x12 gain, so A0 absorbed every gain
       error; the agreement read only x12 0.9 us after a step (tau x 0.5 or x 1.5 still passed);
       the fit accepted nonsense (a0 52 dB, a half step of the wrong sign)
     - medium
     - Cin/Cf at each gain and A0 from the core's own runs, each fitted value bounded against its
       block run and every read required settled (the bench fails otherwise); rows at x2, x4, x8,
       early in the step and on the settling time; the fault ota_tail_slip must fail model_agree_x4
     - model_agree_x2 0.1278 (ff_hot_chigh), x4 0.1242 (ff_hot_chigh), x8
       0.1347 (ff_hot) mV; model_agree_early 9.613 (ff_hot_chigh) mV;
       model_settle_match 1.081 (ff_hot) %; the faults check of this run
   * - D12
     - make fpn drew its 150 columns with replacement from 50 mismatch and 20 comparator samples
     - low
     - 150 independent samples of each bench; doc/fpn.md names the commit and the run
     - not shown: make fpn (150 mismatch and 150 comparator samples) has not been run to its end; doc/fpn.md is still the record of the draw with replacement (commit 9cb8512)

The six-bit held code, the third trim reference and the calibration's start
------------------------------------------------------------------------------

Findings R19, R20 and R22 to R24 of the plan's review (design-review, "Review of the revisions for
the column array" and "Review of the revisions after the residual's review") and the review of the
landed channel (L1 to L5), each with the run that shows its fix. Figures in braces are this
sign-off run's; the others name their run (2026-12-23). R21 (the model's readout term and the
150-column record at ff_hot_chigh) is not built yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - R19
     - the half step's plate sat on a poly divider that drew 6 uA a column from vtrimh; the trim
       lines and vcm had no budget with 150 columns on them, and a reference that settles only by
       the sample leaves its AZ-time error in every row
     - high
     - a third reference, vtrimm, in place of the divider (core pin; the drawn core lost the two
       resistors, 18,546 um2); no column draws static current from vtrimh, vtrimm, vtriml, vcm or
       vdark; the refs bench puts 150 columns on lines of the array's length (3 mm of metal 4,
       84 Ohm, 1 pF) from a buffer of 50 Ohm with 1 nF, which the datasheet states
     - ref_code 0.000145 (ff_hot_chigh) mV, ref_vcm 0.06867 (ff_hot_chigh) mV, ref_gain 0.04879 (ff_hot_chigh)
       mV (limits 0.1); gain_return 0.1798 (ff_hot_chigh) mV (limit 1); no static path from a
       reference (power.sp's i_refs_na is the plates' charge a row, doc/benches.md); a source of
       200 Ohm with 1 nF gave ref_vcm 2.49 mV at tt (failures 94); the gain change found the OTA's
       slow return from a kick of x, 69 mV at ff_hot_chigh, fixed by fold-node clamps (failures
       99) and the model's tanh law with them (failures 100)
   * - R20
     - the held code rounded (S + 2) >> 2 to a whole step: a comparator offset near a quarter step
       left up to three quarters of a step; 0.4 mV at the comparator's input took the inserted
       sample from 0.63 to 2.35 mV at ff_hot_chigh (startup_cmp, the previous ctrl)
     - high
     - the held value (S + 1)/4 rounded to a half step: code and codeh, the half step's plate on
       vtriml in readout when codeh is set, on vtrimm in every AZ (doc/ctrl.md); the sum register
       starts at 4 so that the code is (S + 4) >> 2 (failures 93)
     - ctrl_residual 0.4876 (tt), ctrl_residual_pos 0.2376 (tt),
       ctrl_residual_neg 0.4876 (tt) steps (bounds 0.5, 0.25, 0.5: the rule's own
       range, reached within the sweep's 1/80 step from a tie); ctrl_held_code
       0 (tt); offset_x12_cmp 1.931 (ff_hot_chigh dvt=0.0004 vins=0.003967) mV (limit 2.5): the held
       value does not move with the comparator's offset (16 runs at ff_hot_chigh)
   * - R22
     - each mismatch sample of offset_x12_mc is a power-up run, and every new row adds to CI
     - medium
     - make test runs the sign-off with one run a core, the ctrl's benches once (as ctrl_tb);
       each bench's run-seconds in doc/benches.md (make results); .ci/run prints make test's wall
       and CPU time; no corner, sample or row was dropped
     - the README's CI paragraph (make test's wall time and core-hours on a clean clone)
   * - R23
     - an en that rose 0.2 us after rst_n's release was dropped (no calibration, code 16, 6.2 mV
       off); en high through reset did the same
     - high
     - a calibration starts while en is high and none has completed since reset or since en fell
       (ready is that flag); az_i held high asynchronously while rst_n is low; the first AZ
       (3.2 us) is the wait after reset
     - ctrl_start 0 (tt) failing cases (en at every clock from 8 before to 8 after
       the release, en high through reset, rst_n pulses at every clock of a calibration and in
       readout); powerup_en_rst ready 23.7 (tt) us, residual
       1.543 (ff_hot_chigh) mV; powerup_en_ramp ready 23.7 (tt) us,
       residual 1.539 (ff_hot_chigh) mV
   * - R24
     - the ctrl's 200-cell budget was nearly full (198)
     - medium
     - the start flag is ready itself; the en edge flop is gone; the sum register's start value
       replaces an incrementer and a clamp
     - ctrl_cells 186 (tt) (limit 200)
   * - L1
     - sink_compliance was judged at ss_cold only (0.385 V), but read 0.469 V at ff_hot_chigh
       (6 % margin)
     - medium
     - cascodes 3.5 um, R_c 60 um (failures 96, 97); the row at every corner
     - sink_compliance 0.4435 (ss_hot) V (limit 0.5)
   * - L2
     - CI time: the project's bound of 30 minutes on 8 cores and 3 core-hours was not shown
     - medium
     - R22 above
     - the README's CI paragraph
   * - L3
     - the configuration, this table and the README spoke of the work's history, not of the
       project
     - low
     - reworded in the project's own terms
     - read in the diff
   * - L4
     - the README's results came from a run whose verdict was FAIL
     - medium
     - make results from a passing run
     - the README's results header names the run and its verdict
   * - L5
     - margin: every binding row to keep 10 % at every corner, offset_x12_mc too (2.732 mV, 8.9 %)
     - medium
     - the held code (R20) and the sink (L1)
     - offset_x12_mc 2.005 (ff_hot_chigh sample 4) mV (limit 3); the README's results table gives
       each row's margin at its worst corner

Stretch row noise_x12_typ: three attempts
-----------------------------------------

Each attempt is a change in a scratch copy of the project (not in the design), run with the
unchanged benches on the extracted core (``python3 layout/core.py`` redraws it from the changed
schematics; the sink has no layout) and ``signoff sim signoff/coltrimamp.toml BENCH --corner C``,
2026-12-22. The design as it stands gives 109.32 uV at tt (noise), 1.5698 mV (startup,
ff_hot_chigh), 163.54 uW (power, tt), 1.320 us (settle, ff_hot_chigh) and 19,817 um2 of core.

.. list-table::
   :header-rows: 1
   :widths: 8 30 16 10 26 10

   * - attempt
     - change
     - run
     - noise at tt
     - the endangered row
     - verdict
   * - 1
     - csink: the mirror's gate filtered through 16 NMOS in triode (W 0.42, L 20, gate at vdda)
       into the 1 pF: a time constant near 18 us at tt instead of the diode's 1/gm
     - noise, settle, ghost, startup at all five corners
     - 103.56 uV
     - offset_x12 2.538 mV at ss_hot (was 1.570 at ff_hot_chigh, limit 3); noise_x12 117.0 uV at
       ff_hot (was 123.9); settle_x12 1.309 us; I_col settles to 0.1 % 90 us after ibias (was
       1.2 us)
     - missed; keeps the binding rows, but eats offset_x12's margin and needs the bias on about
       90 us before en
   * - 2
     - capnet and trimdac: Cu 300 fF (was 150), Ct 18.4 fF (was 9.2), so gain and trim step stay
     - noise tt; settle ff_hot_chigh; the redrawn core's area
     - 92.92 uV
     - settle_x12 1.879 us at ff_hot_chigh (limit 1.5); core area 25,958 um2 (limit 20,000)
     - missed; breaks settle and area
   * - 3
     - ota: current x 9/7 (tail 18 units, fold sinks 9, input pair 26 fingers of 5 um)
     - noise tt; power tt
     - 111.66 uV
     - power 190.12 uW at tt (limit 180); core area 22,551 um2
     - missed; noise rises, breaks power and area
   * - 1 and 2
     - both
     - noise tt; settle ff_hot_chigh
     - 87.66 uV
     - settle_x12 1.891 us at ff_hot_chigh; core area 25,958 um2
     - the best figure; breaks settle and area

The best figure is 87.66 uV at tt (attempts 1 and 2 together); no change that keeps the binding
rows gets below 103.56 uV (attempt 1), and the design keeps its 109.3 uV. The row is out of reach
with this bench pixel: its source follower alone puts 66.4 uV at the input (on the schematic 4,536
of the 12,190 uV2 at tt, 3,240 of them its 1/f noise, which a narrower bandwidth cuts only by the
log of the ratio), which leaves 44.6 uV for the channel against its own 86.8 uV, and the AZ
switch's kT/C at Cu = 150 fF is 36.8 uV of that on its own. The OTA's terms are set by
capacitance, not by its gm (attempt 3: more current widened the bandwidth and raised the noise),
and capacitance is what the settling and the core's area have no room for.

Stretch row offset_x12_stretch: three attempts
----------------------------------------------

Each attempt is a change in a scratch copy of the project (not in the design), run with the
unchanged benches on the extracted core: ``signoff sim signoff/coltrimamp.toml BENCH --corner C``
after ``make -C rtl vvp`` and ``make layout``, 2026-12-22. A scratch deck that calibrates, then
reads a dark row with the pixel held in reset (A), with RST opened and no TX (B), and with RST and
TX as startup does (C) splits the 1.57 mV at ff_hot_chigh into the held code as calibration sees
it (A, -0.42 mV), the column's tail after RST opens (B - A, +2.04 mV: the column is still 122 uV
above its final level when az falls, times 12, plus the AZ loop's lag) and TX (C - B, -0.05 mV);
droop and the comparator add less than 0.02 mV.

.. list-table::
   :header-rows: 1
   :widths: 8 30 16 14 22 10

   * - attempt
     - change
     - run
     - residual, ff_hot_chigh / tt (mV)
     - the endangered row
     - verdict
   * - 1
     - column sink 12 to 14 uA (7 units, the cascode at the same current density)
     - startup at all five corners; power tt; noise; power at ss_cold (col_dark)
     - 0.906 / 0.081 (worst 0.906, ff_hot_chigh)
     - power 170.15 uW at tt (was 163.5, limit 180); noise_x12 125.8 uV at ff_hot; col_dark
       1.516 V at ss_cold
     - met for the inserted sample at every corner; not adopted: the power row's margin falls to
       5.5 %
   * - 2
     - half step held: the held code (c1 + c2 + c3 + c4 + 4) / 4 to the half step, searches 3
       and 4 half a step down
     - startup at ff_hot_chigh and tt; ctrl_synth
     - 1.569 / 0.225
     - ctrl_cells 193 of 200; the ctrl's bench would need its reference reworked
     - missed: only ff_hot moves (1.04 to 0.27 mV)
   * - 3
     - az falls at 0.95 us, not 0.9 (0.55 us of follower settling, 50 ns before TX)
     - startup at all five corners; modes, settle, ghost, power
     - 0.731 / 0.052 (worst 0.790, ff_hot)
     - az_before_tx 45.9 ns (was 95.9); settle 1.320 us; ghost 0.556 mV
     - met for the inserted sample at every corner; not adopted: it changes the specification's
       0.5 us of follower settling, and a sweep of the mismatch sample at ff_hot_chigh reaches
       1.85 mV (5 of 9 points over 1 mV)

The design keeps 1.57 mV at ff_hot_chigh. The best figure is 0.731 mV at ff_hot_chigh (0.790 mV
at its worst corner) with attempt 3, for the inserted sample only. The residual is the column's
tail after RST opens, which calibration cannot see with the pixel held in reset; meeting 1 mV for
every mismatch sample needs that tail below about 1 mV at ff_hot_chigh, which costs column
current and so the power row's margin (attempt 1), or more follower settling than the
specification's timing gives (attempt 3).

With the six-bit held code (R20) and vtrimm, three more attempts on the inserted sample,
2026-12-23: attempt 4 is the design in this sign-off run; attempts 5 and 6 are scratch copies of
the cells with the sink of failures 96 (before failures 98 and the OTA's fold-node clamps) and the
inserted sample of that draw (+5.005 mV), ``signoff sim`` of startup at ff_hot_chigh and power at
tt; the same copy without a change gave 1.088 mV at ff_hot_chigh:

.. list-table::
   :header-rows: 1
   :widths: 8 30 16 14 22 10

   * - attempt
     - change
     - run
     - residual, ff_hot_chigh / tt (mV)
     - the endangered row
     - verdict
   * - 4
     - the six-bit held code (the design, this sign-off run)
     - startup at all five corners
     - 1.543 / 0.3385 (ss_hot 0.9658, ss_cold
       0.0491, ff_hot 0.5089)
     - none
     - missed (stretch): at ff_hot_chigh the four searches end on 19 (held 19.5),
       and readout sits at least 1.4 mV above what calibration saw (startup_cmp's 16 runs with
       the sink of failures 96: 1.81 mV where S is odd and the hold's error is at most +0.4 mV)
   * - 5
     - column sink 14 to 16 uA (8 units; with the sink of failures 96)
     - startup at ff_hot_chigh; power at tt
     - 0.736 / not run
     - power 171.78 uW at tt (limit 180, 4.6 % margin)
     - met at ff_hot_chigh; not adopted: the power row's margin
   * - 6
     - 0.5 pF MIM on the sink's cascode gate (the ibias pin), against col's coupling through the
       cascodes' overlap (failures 97)
     - startup at ff_hot_chigh
     - 1.146 / not run
     - none
     - missed: worse

The design keeps 1.543 mV at ff_hot_chigh, the stretch row's only miss
(1.088 mV in the copy of attempts 5 and 6); the best figure of the three is 0.736 mV
(attempt 5), for 10 uW of power margin. What is left is the readout's shift from
what calibration sees, at least 1.4 mV at ff_hot_chigh; a hold biased
against it would need a shift of the comparator's target that the swap does not cancel (a plate
smaller than Ct moved while the comparator decides), which the plan does not have.

The plan's revisions after the first cut
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - revision
     - what was built
     - run
   * - fifth corner ff_hot_chigh
     - in the lock; every row runs there
     - this run
   * - rounding: half step on searches 3 and 4
     - trim DAC half step, ctrl dh
     - R13 above
   * - readout dark sample settles at the sample
     - row dark_drift
     - item 1 above
   * - comparator off out outside calibration
     - comp input cal
     - item 7 above
   * - noise: AZ term from charge; sink mirror filtered
     - noise.sp, csink XCF
     - item 5 above
   * - wire loads on the schematic
     - estimated per net
     - item 8 above
   * - margin before drawing
     - the table above
     - this run
   * - the core as one leaf; phase margin from its pins
     - core pins inp and oo, pm_loop.spice (Tian's break between oo and out)
     - R12 above
   * - benches probe nets
     - noise.sp's AC test (R14)
     - R14 above
