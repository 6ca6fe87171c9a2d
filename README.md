# coltrimamp

One column channel of a low-light CMOS image sensor readout on SKY130: an auto-zeroed
capacitive-feedback gain stage (x2, x4, x8, x12) behind a cascoded column sink, with a 5-bit
capacitor trim DAC on its summing node and a StrongARM comparator with which a SystemVerilog
successive-approximation search trims the channel's dark level at power-up, so that every column
hands its ADC the same dark level. Analog at 3.3 V on g5v0d10v5 devices, logic at 1.8 V on
sky130_fd_sc_hd. The core (OTA, capacitor array and trim DAC) is drawn, and every bench that holds
it simulates its extraction; the ctrl is placed and routed. The datasheet is doc/datasheet.md.

## Block diagram

```
 bench: 4T pixel + 200-row column RC                 coltrimamp
 ───────────────────────────────── col ──┬── csink: cascoded NMOS sink, 14 uA, filtered mirror of ibias
                                         │
                      gain[1:0] ─► capnet: Cin banks 4+4+8+8 Cu, bottom plates to col or vcm
                                         │ top plates
                                         x ── summing node ─────────────(−)┐
                            Cf = 2 Cu fixed, x ── out                       │ ota: folded cascode,
                            AZ switch (CMOS, dummies), x ── out (az_i)      │ PMOS input, 32 uA
                            trimdac: 1,2,4,8,16 Ct on vtrimh/vtriml, a half-step Ct (dh) on vtrimm
                                                          vcm ──────────(+)┘── out ──► ADC, 1 pF
  out ───────────────┐ swap ┌─► comp: swap, PMOS-input StrongARM, SR latch ─► ls_dn ─┐
 vdark ── R_b, C_b ──┘      └                                                      ▼
  ls_up ◄── az_i, d[4:0], dh, bank[2:0], swap, cal, strobe ◄── ctrl (SystemVerilog): SAR, swap, mean, ready
```

| block | file | what it is |
|---|---|---|
| csink | cells/csink.spice | cascoded NMOS column sink, I_col = 7 x ibias (13.75 uA at tt: its cascode sits 45 mV below the input diode's), cascoded input diode, cascode gate on the ibias pin through R_c, 1 pF on the mirror gate |
| ota | cells/ota.spice | single-ended folded cascode, 100 um PMOS input pair, 32 uA, diode clamps on its fold nodes for a fast return from a kick of x |
| capnet | cells/capnet.spice | Cin 24 Cu (4+4+8+8), Cf 2 Cu, Cu = 150 fF MIM; CMOS AZ switch with half-size dummies |
| trimdac | cells/trimdac.spice | 31 Ct of 9.2 fF, NMOS bottom-plate switches to vtrimh / vtriml: 1.6 mV a step; a half step, one Ct switched between vtriml and the midpoint reference vtrimm, for searches 3 and 4 |
| comp | cells/comp.spice | input swap (both paths open outside calibration), PMOS-input StrongARM with its tail clamped in reset, SR latch; vdark through R_b, C_b |
| ls_up, ls_dn | cells/ls_up.spice, cells/ls_dn.spice | level shifters 1.8 to 3.3 V (with complement) and 3.3 to 1.8 V, no static current |
| core | cells/core.spice, layout/core.py | ota + capnet + trimdac, drawn; the OTA's + input (inp) and output (oo) on pins of their own |
| coltrimamp | cells/coltrimamp.spice | the top with the ports of the architecture; ctrl through d_cosim |
| ctrl | rtl/coltrim_ctrl.sv, rtl/ctrl_icg.sv, flow/ | four 5-bit searches (3 and 4 half a step shifted), swap, the held value in half steps (code and codeh), the start rule, phase control, two clock gates on the kit's dlclkp; placed and routed by flow/ |
| model | rtl/coltrim_model.sv | the channel as real-number equations, its parameters fitted per corner by the model bench |

## Results

<!-- results:begin -->
From the sign-off run `signoff run signoff/coltrimamp.toml` whose report is build/signoff/coltrimamp/report.json (verdict OPEN); written by `make results`. Margin is the distance from the limit as a share of it. Every bench that holds the core simulates it extracted from its drawn layout; the cells with no layout (the sink, the comparator, the level shifters) are schematics, so the sign-off's netlist column says 'schematic' for any bench that holds one of them.

| row | limit | unit | at tt | worst (where) | margin | netlist | status |
|---|---|---|---|---|---|---|---|
| noise_x12 | ≤ 150 | uV rms | 109.6 | 124.2 (ff_hot) | 17 % | schematic | met |
| settle_x12 | ≤ 1.5 | us | 1.039 | 1.276 (ff_hot_chigh) | 15 % | schematic | met |
| pm_az | ≥ 60 | deg | 77.39 | 74.59 (ff_hot) | 24 % | schematic | met |
| pm_x2 | ≥ 60 | deg | 87.5 | 87.04 (ff_hot) | 45 % | schematic | met |
| offset_x12 | ≤ 3 | mV | 0.3385 | 1.543 (ff_hot_chigh) | 49 % | schematic | met |
| ready | ≤ 30 | us | 23.7 | 23.7 (tt) | 21 % | schematic | met |
| inl_x12 | ≤ 0.1 | % | — | 0.007322 (ss_cold vdd=3.0) | 93 % | schematic | met |
| power | ≤ 180 | uW | 160.4 | 160.4 (tt) | 11 % | schematic | met |
| model_agreement | ≤ 2 | mV | 0.0695 | 0.4803 (ff_hot_chigh) | 76 % | schematic | met |
| logic_bench | ≤ 0 | cases | 0 | 0 (tt) | — | configured | met |
| logic_reset | ≤ 0 | outputs | 0 | 0 (tt) | — | configured | met |
| flow_setup_slack | ≥ 0 | ns | 6.637 | 6.637 (tt) | — | configured | met |
| flow_hold_slack | ≥ 0 | ns | 0.272 | 0.272 (tt) | — | configured | met |
| flow_violations | ≤ 0 | violations | 0 | 0 (tt) | — | configured | met |
| noise_x12_typ | ≤ 80 | uV rms | 109.6 | 109.6 (tt) | -37 % | schematic | missed (stretch) |
| offset_x12_stretch | ≤ 1 | mV | 0.3385 | 1.543 (ff_hot_chigh) | -54 % | schematic | missed (stretch) |
| offset_untrimmed | — | mV | — | 1.883 (tt, sigma of 50 samples) | — | schematic | reported |
| ghost_x12 | ≤ 1 | mV | 0.0266 | 0.0711 (ss_hot) | 93 % | schematic | met |
| dark_drift | ≤ 0.3 | mV | 0.0083 | 0.0805 (ff_hot_chigh) | 73 % | schematic | met |
| gain_error | ≤ 0.5 | % | 0.1134 | 0.1415 (ff_hot) | 72 % | schematic | met |
| search_match | ≤ 100 | uV | 13 | 21.4 (ss_hot) | 79 % | schematic | met |
| col_dark | ≥ 1.3 | V | — | 1.517 (ss_cold) | 17 % | schematic | met |
| power_vddd | ≤ 5 | uW | 4.071 | 4.071 (tt) | 19 % | schematic | met |
| modes_code | ≤ 0 | codes | 0 | 0 (tt) | — | schematic | met |
| modes_gain | ≤ 1 | mV | 0 | 0.001 (ss_hot) | 100 % | schematic | met |
| modes_bank | ≤ 0 | lines | 0 | 0 (tt) | — | schematic | met |
| az_before_tx | ≥ 0 | ns | 96.3 | 95.94 (ss_hot) | — | schematic | met |
| offset_x12_mc | ≤ 3 | mV | — | 2.005 (ff_hot_chigh sample 4) | 33 % | schematic | met |
| offset_x12_mc_target | ≤ 2.5 | mV | — | 2.005 (ff_hot_chigh sample 4) | 20 % | schematic | met (stretch) |
| offset_x12_cmp | ≤ 2.5 | mV | — | 1.931 (ff_hot_chigh dvt=0.0004 vins=0.003967) | 23 % | schematic | met |
| offset_x12_target | ≤ 1.5 | mV | 0.3385 | 1.543 (ff_hot_chigh) | -3 % | schematic | missed, pending: project target of 1.5 mV for the inserted sample, missed at ff_hot_chigh only (1.543 mV; the locked offset row's 3 mV is met): readout there sits at least 1.4 mV above what calibration sees with the pixel in reset, and the held code's error is -0.8 to +0.4 mV, so the inserted sample lands anywhere from about 0.6 to 1.8 mV; attempts in the review table's offset stretch section (best 0.736 mV with a 16 uA sink, not adopted for the power row's margin) |
| comp_offset | ≤ 8 | mV | — | 5.806 (tt, 3sigma of 20 samples) | 27 % | schematic | met |
| comp_kick | ≤ 0.3 | mV | 0.003906 | 0.003906 (tt) | 99 % | schematic | met |
| comp_noise | ≤ 300 | uV rms | 202.1 | 240.4 (ff_hot) | 20 % | schematic | met |
| comp_tdec | ≤ 40 | ns | 14.94 | 23.42 (ss_hot) | 41 % | schematic | met |
| ota_a0_lo | ≥ 80 | dB | 87.57 | 84.75 (ss_hot) | 6 % | schematic | met |
| ota_a0_hi | ≥ 80 | dB | 94.7 | 91.3 (ss_hot) | 14 % | schematic | met |
| sink_compliance | ≤ 0.5 | V | 0.3915 | 0.4435 (ss_hot) | 11 % | schematic | met |
| ctrl_held_code | ≤ 0 | cases | 0 | 0 (tt) | — | configured | met |
| ctrl_residual | ≤ 0.5 | steps | 0.4876 | 0.4876 (tt) | 2 % | configured | met |
| ctrl_residual_pos | ≤ 0.25 | steps | 0.2376 | 0.2376 (tt) | 5 % | configured | met |
| ctrl_residual_neg | ≤ 0.5 | steps | 0.4876 | 0.4876 (tt) | 2 % | configured | met |
| ctrl_start | ≤ 0 | cases | 0 | 0 (tt) | — | configured | met |
| ctrl_gated | ≤ 0 | edges | 0 | 0 (tt) | — | configured | met |
| ctrl_cells | ≤ 200 | cells | 186 | 186 (tt) | 7 % | configured | met |
| ctrl_power_include | ≤ 5 | % | 0.00297 | 0.00297 (tt) | 100 % | configured | met |
| model_settle | ≤ 1.5 | us | 0.7477 | 0.8816 (ss_hot) | 41 % | schematic | met |
| model_agree_x2 | ≤ 0.5 | mV | 0.0667 | 0.1278 (ff_hot_chigh) | 74 % | schematic | met |
| model_agree_x4 | ≤ 0.5 | mV | 0.0709 | 0.1242 (ff_hot_chigh) | 75 % | schematic | met |
| model_agree_x8 | ≤ 0.5 | mV | 0.075 | 0.1347 (ff_hot) | 73 % | schematic | met |
| model_agree_early | ≤ 25 | mV | 2.933 | 9.613 (ff_hot_chigh) | 62 % | schematic | met |
| model_fit_broken | ≤ 0 | values | 0 | 0 (tt) | — | schematic | met |
| model_settle_match | ≤ 5 | % | 0.982 | 1.081 (ff_hot) | 78 % | schematic | met |
| powerup_ready | ≤ 30 | us | 23.7 | 23.7 (tt) | 21 % | schematic | met |
| powerup_offset | ≤ 3 | mV | 0.3388 | 1.539 (ff_hot_chigh) | 49 % | schematic | met |
| powerup_en_rst_ready | ≤ 30 | us | 23.7 | 23.7 (tt) | 21 % | schematic | met |
| powerup_en_rst_offset | ≤ 3 | mV | 0.3385 | 1.543 (ff_hot_chigh) | 49 % | schematic | met |
| powerup_en_ramp_ready | ≤ 30 | us | 23.7 | 23.7 (tt) | 21 % | schematic | met |
| powerup_en_ramp_offset | ≤ 3 | mV | 0.3388 | 1.539 (ff_hot_chigh) | 49 % | schematic | met |
| flow_slew | ≤ 0 | pins | 0 | 0 (tt) | — | configured | met |
| flow_cap | ≤ 0 | pins | 0 | 0 (tt) | — | configured | met |
| ref_code | ≤ 0.1 | mV | 4.34e-05 | 0.000145 (ff_hot_chigh) | 100 % | schematic | met |
| ref_vcm | ≤ 0.1 | mV | 0.02683 | 0.06867 (ff_hot_chigh) | 31 % | schematic | met |
| ref_gain | ≤ 0.1 | mV | 0.02824 | 0.04879 (ff_hot_chigh) | 51 % | schematic | met |
| gain_return | ≤ 1 | mV | 0.1031 | 0.1798 (ff_hot_chigh) | 82 % | schematic | met |

The bench pixel (benches/include/readout.spice), from noise.sp in the same run:

| figure | unit | tt | ss_hot | ss_cold | ff_hot | ff_hot_chigh |
|---|---|---|---|---|---|---|
| conversion gain at col | uV/e- | 6.704 | 6.505 | 6.545 | 6.795 | 6.795 |
| the noise row | uV rms | 109.6 | 111.5 | 96.65 | 124.2 | 116.3 |
| the noise row in electrons | e- rms | 16.35 | 17.14 | 14.77 | 18.28 | 17.11 |
| the channel's own noise, without the pixel's follower and row select | uV rms | 81.53 | 84.08 | 70.97 | 94.01 | 86.88 |
<!-- results:end -->

The run above is `.ci/run` on a clean clone with an empty HOME (8 cores, 2026-12-23; the commit
and times are under Tools). Its verdict is SIGNOFF OPEN: every row passed but one, and that one,
the project's target offset_x12_target (1.5 mV for the inserted sample), stands in
signoff/pending with its reason. At ff_hot_chigh readout sits at least 1.4 mV above what
calibration sees with the pixel held in reset (the column's tail after RST opens), and the
six-bit held code's error is -0.8 to +0.4 mV (startup_cmp), so the inserted sample lands between
about 0.6 and 1.8 mV: 1.543 mV there, against the locked offset row's 3 mV (49 % margin).

Open items stand in signoff/pending, which CI prints. The two stretch rows of the specification
are missed and stay printed above; the review table's sections on them record their attempts,
with the best figures of those scratch runs (87.66 uV at tt, at the cost of settling and area;
0.736 mV for the inserted sample at ff_hot_chigh with a 16 uA sink, at the cost of the power
row's margin) and why none was adopted. The target offset_x12_mc_target (2.5 mV on every
mismatch sample) is met. Every binding row keeps at least 10.9 % margin at its worst corner (power). The
design review table, with the run that covers each finding, is doc/design_review.rst (written by
`make results` from its template); design failures and their fixes are in doc/failures.md.

You can run a deck by hand: `signoff sim` leaves each run's deck (run.sp, with the corner's
models, temperature and supplies) in its run folder; `cd <run folder> && SPICE_USERINIT_DIR=<the
project's root> ngspice -b run.sp` reads the project's .spiceinit, which sets the sign-off's
ngspice mode (ngbehavior=hsa), and gives the sign-off's figure. ngspice run from the root (make
tables) reads it by itself; every deck loads the kit through $PDK_ROOT.

## Set-up

You need the tools under Tools on PATH and the sky130A kit under $PDK_ROOT. Two commands set you
up and run all that CI runs (`.ci/run` does both):

    make setup     # the Python packages: pytest, gdstk, numpy, scipy, matplotlib
    make test      # pytest, the ctrl's lint, the core's layout, then the sign-off (with the ctrl's benches)

`make test` ends with `signoff run signoff/core.toml` and `signoff run signoff/coltrimamp.toml`;
read the last line of each. Then `make results` writes the results above and the review table
from that run, and `make datasheet` writes doc/datasheet.md with its curves.

## Using it

| you type | you get |
|---|---|
| `make sim CORNER=ss TEMP=85` | every bench at one locked corner (or `CORNER=ff_hot_chigh`; an unknown corner is an error) |
| `make startup` | the whole channel with its ctrl through d_cosim at tt: calibration, then a dark row |
| `make model` | the model bench at tt: the fit, the model against the transistors, the model's settling |
| `make fpn` | 150 columns through the model before and after the power-up trim: doc/fpn.md and its plot (about 1.5 hours on a quiet 8-core machine, estimated from a partial run) |
| `make datasheet` | doc/datasheet.md and its curves, from the last sign-off run and the fpn record |
| `make layout`, `make extract` | the drawn core (build/layout/core.gds, doc/core_layout.png); its extraction and LVS |
| `make flow` | the ctrl placed and routed; renews benches/include/ctrl_power.spice and doc/ctrl_layout.png |
| `make tables` | the gm/ID tables of the g5v0d10v5 devices and the shifters' delays, in build/tables/ |

Your sensor's timing generator must meet these (the readout timing, benches/include/readout.spice):
with RS on, RST holds the floating diffusion for at least 0.4 us before the 0.5 us of
source-follower settling; az rises at the previous row's sample edge, so that the OTA has 0.6 us
to bring out back from a bright row before RST opens; the bias current is on at least 2 us before
en rises, or before rst_n's release when en is already high, so that the sink's filtered mirror
has settled by the end of the first AZ (3.2 us, the wait after reset); the pixel stays in reset
until ready. A calibration starts while en is high and none has completed since reset or since en
last fell, so en may rise at any time after rst_n or stay high through reset (powerup_en_rst,
powerup_en_ramp); while rst_n is low the AZ switch is held closed. Calibrate at power-up, with the supplies ramping from zero (powerup.sp ramps them in 10 us): the AZ loop returns out from a rail at only 0.2 to 0.3 V/us, so an en that finds out at a rail with x stored far from its AZ level (az pulsed while the OTA was still starting) can leave the first search unsettled.

## The drawn core

![core layout](doc/core_layout.png)

`make layout` draws it (layout/core.py, gdstk over the kit's Magic device generators, sized from
the schematics by instance name); `signoff run signoff/core.toml` judges drc (KLayout and Magic),
lvs and pex, and its row bounds the area at 20,000 um2. The input pair is interdigitated ABBA with
dummies in its own n-well; the capacitor array is common-centroid with a dummy ring and Cf at the
centre, the trim units in the same array, x on metal 4 only over the top plates and shielded by vss
tracks in the transistor area.

## The routed ctrl

![ctrl layout](doc/ctrl_layout.png)

`make flow` runs OpenROAD-flow-scripts ($FLOW_HOME, platform sky130hd) on the netlist of
`make -C rtl synth` into build/flow/, then reads the routed ctrl in OpenSTA; the sign-off's bench
ctrl_flow runs the same script (flow/run.sh) without renewing any file, and its figures are the
rows flow_setup_slack, flow_hold_slack, flow_violations and ctrl_power_include above.

| setting | value | why |
|---|---|---|
| clock | 10 MHz, 0.25 ns uncertainty, 5 % derate | the specification's clock |
| az, gain | 0.5 to 10 ns after the rising edge | the timing generator's flops on the same die |
| cmp | 60 ns after the strobe's edge | strobe out, ls_up, 40 ns decision (comp_tdec), ls_dn |
| en, rst_n | false paths | synchronised in two flops each |
| outputs | settled 20 ns after either clock edge | own, cal, dh and az_i move on the falling edge |
| flow corners | ss_n40C_1v60, ff_n40C_1v95 | slowest and fastest of 1.8 V ±10 %, -20 to 85 C |
| sign-off corners | ss at 1.60 V, -40 and 100 C; ff at 1.95 V, -40 and 100 C | the derate covers 1.98 V |
| clock gates | sky130_fd_sc_hd__dlclkp_1 (rtl/ctrl_icg.sv, mapped in synthesis) | their enables are timed |
| clock tree | clkbuf_2 only, no delay buffers, no dummy loads | the stock tree took 22 of 24 uW in readout |
| repair | after the tree, both corners, hold margin 0.3 ns | margin for the corners between the kit's files |

## Tools

The project needs the sign-off command `signoff` (`signoff help`), which judges the rows; its last
line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with XSPICE and
d_cosim's Icarus interface (ivlng), Icarus Verilog, Verilator, Yosys with sky130_fd_sc_hd, Magic,
netgen, KLayout's Python ($PYTHON_EXE), OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME,
Python 3.11 with the packages of `make setup`, and the sky130A kit.

`.ci/run` on a clean clone of commit 5a9d53c with an empty HOME (this machine, 8 cores,
2026-12-23, nothing else running) took 1,034 s; make test took 1,033 s (17.2 minutes) and used
7,048 CPU-seconds (1.96 core-hours), which it prints. The project's bounds are 30 minutes on 8
cores and 3 core-hours, so that a 2-core machine stays within CI's 120 minutes; the channel's
sign-off is most of it, and doc/benches.md ranks its benches by their runs' spans (the mismatch
runs of offset_x12_mc and the 16 points of offset_x12_cmp lead). The commits after 5a9d53c change
documents and scripts/bench_time.py's wording only.

## Files

cells/ (one block a file), layout/ (the core's layout script, Magic's generator call, the plot),
rtl/ (the ctrl, its clock gate and synthesis map, the channel model, the d_cosim wrapper, the
ctrl's benches, the 150-column bench, Makefile, synthesis script), flow/ (the ctrl's OpenROAD
configuration, constraints, hooks, sign-off and power scripts), benches/ (one deck a row or review
run; benches/include/ holds the bench pixel, column line, readout timing, the core's bench supplies
and loads, the loop-gain deck, the whole-channel stimulus and the routed ctrl's power),
scripts/ (results, datasheet, model bench and fpn) with their tests in tests/, tables/ (table
generators), signoff/ (configurations, locked limits, pending list), tests/faults/ (planted
faults), doc/ (datasheet and its template and curves, the cells, benches and ctrl, the fpn record,
review table, failures, layout plots).
