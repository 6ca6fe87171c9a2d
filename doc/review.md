# coltrimamp: the project's review table

Each finding of the design review of the plan (R1-R11) and each case of the second review of the
plan, with the bench or test that shows its fix, the figure, and the result. Figures are from the
sign-off run `signoff run signoff/coltrimamp.toml` of 2026-12-22 (SIGNOFF PASS on the schematic)
unless another run is named; "all corners" means tt, ss_hot, ss_cold and ff_hot.

## Design review

| finding | bench or test | figure | result | run |
|---|---|---|---|---|
| R1 readout timing leaves no time to settle | benches/include/readout.spice (sequential timing: AZ, TX 1 us, 1.5 us window, T_cds 2.6 us) used by settle.sp, startup.sp and the others; settle_x12 | settling 1.177 us at tt, 1.454 us at ss_hot (limit 1.5) | fixed | sign-off run |
| R2 AZ switch pole and injection | pm_az.sp with the AZ switch as transistors (pm_az); mismatch.sp for the untrimmed offset | PM 84.4-89.0 deg over all corners; with no offset inserted (modes.sp) every corner holds code 16, the reference: the corners' systematic offset lies within one step of it; untrimmed offset at tt -0.39 mV mean, 2.03 mV sigma over 50 samples, worst +4.12 mV from the mean, which startup.sp inserts (codes 18-19) | fixed | sign-off run |
| R3 kickback not removed by the swap; NMOS input at ss_cold | comp.sp with out driven through the OTA's closed-loop output (100 kOhm, 1 pF + 0.28 pF) and vdark through R_b, C_b (comp_kick, comp_offset); startup_mc.sp with mismatch on the whole channel (offset_x12_mc) | kickback error at most 4 uV; comparator offset -5.58 to +4.78 mV as mean +- 3 sigma (20 samples); residual 0.20-1.59 mV over 5 seeds with every device mismatched | fixed | sign-off run |
| R4 rounding of the mean | rtl/tb_coltrim_ctrl.sv: channel offsets -30..+30 mV in 0.1 mV steps against comparator offsets 0, +-2, +-5, +-8 mV (ctrl_held_code, ctrl_residual) | 0 held codes that differ from the ideal rounded code with sat low; worst residual 0.94 step (1.50 mV); the 706 cases beyond the range all raise sat | fixed | sign-off run (ctrl_tb) |
| R5 gain or az changing while x floats | modes.sp: az pulsed three times mid-calibration, gain toggled to x2 and back mid-row (modes_code, modes_gain, modes_bank); the ctrl testbench's directed cases | code unchanged (16 and 16) and out unchanged within 0.001 mV at all corners; no bank line moves while az_i is low | fixed | sign-off run |
| R6 column headroom at ss_cold | power.sp prints the column's dark level (col_dark); ota_ol.sp the sink's compliance (sink_compliance) | col dark 1.525 V at ss_cold (1.858 V at tt); sink saturated down to 0.377 V at ss_cold | fixed | sign-off run |
| R7 no bench gives the comparator an offset | startup_mc.sp (offset_x12_mc), mismatch on every device at tt, 5 fixed seeds | 0.20-1.59 mV after calibration; the swapped searches differ from the others by up to 3 codes in a sample (sample 2: c1..c4 = 14, 17, 14, 17, held 16, 0.196 mV), which the mean removes | fixed | sign-off run |
| R8 OTA noise frozen on x | noise.sp prints each term of the noise formula (noise_x12) | tt: amplify 93.2, AZ 84.8, kT/C 37.2, total 131.4 uV; worst ff_hot: 104.3, 94.1, 43.6, total 147.0 uV (limit 150); the stretch 80 uV at tt is missed | fixed for the binding row; stretch open | sign-off run |
| R9 one AZ sample frozen into the code | four searches, each after its own AZ (rtl/coltrim_ctrl.sv); the 150-column model that shows the spread is not built | ready at 22.5 us with four searches | open: make fpn (signoff/pending: fpn_model) | sign-off run |
| R10 no margin in the settling capacitance budget | settle.sp steps at the end of TX, with TX's feedthrough, and prints slew time and tau | slew 0.52 us and tau 147 ns at tt; 0.59 us and 197 ns at ss_hot; C_Sigma 4.31 pF at tt with the OTA's input gate counted (noise.sp) | fixed: met at 1.454 of 1.5 us, thin | sign-off run |
| R11 logic power share | power.sp prints vddd's share (power_vddd); the ctrl testbench counts gated clock edges in readout (ctrl_gated) | 2.31 uW (shifters 0.01 uW simulated, the ctrl 2.3 uW an OpenSTA estimate made when it was written); 0 gated edges in readout | fixed | sign-off run |

## Second review of the plan

Three cases found by reading the plan; each was run here as the shortest simulation that shows it.

| case | what was found here | bench or test | figure | result |
|---|---|---|---|---|
| 1. the column cannot settle to x12 accuracy in 0.5 us | Held. A dark row after a full-scale row left 179 mV at out at ss_hot in the first cut (4 uA plan, 8 uA first sink, small follower). Three causes: sink current, the follower's gate capacitance bootstrapped onto fd, and RST releasing fd while the column was still climbing. Fixes: I_col 12 uA; the bench pixel resized; RST held 0.4 us before the 0.5 us of settling (a requirement on the sensor's timing) | benches/ghost.sp, project row ghost_x12 (at most 1 mV) | 0.073 mV at tt, 0.571 mV at ss_hot | fixed |
| 2. a register between az and az_i leaves AZ on when TX opens | Held for the plan, which gave no latency. The ctrl passes az to az_i through one gate (az_c OR (NOT own AND az)) with its select moved on the falling clock edge: no clock of latency, no glitch | rtl/tb_coltrim_ctrl.sv (zero-latency case); modes.sp times the AZ switch's 3.3 V gate against TX with a lit pixel (az_before_tx) | AZ switch open 96.1-96.5 ns before TX rises at all corners | fixed |
| 3. dropping en during calibration has two meanings | Held for the plan. The ctrl now defines en low during calibration as an abort at the next clock: the previous code and sat stay, az_i returns to the pin, ready stays low; the next en rise runs a full calibration | rtl/tb_coltrim_ctrl.sv (abort, restore, second calibration) | 0 failing cases of 4221 | fixed |

## Plan figures changed by the first cut

| plan | now | why, and the run that shows it |
|---|---|---|
| I_col 4 uA; sink 13 uW of the power budget | 12 uA, about 40 uW | second review case 1 and offset_x12 at ss_hot: 8 uA left 3.80 mV after calibration and a 10.5 mV ghost (sign-off run, first pixel); see docs/failures.md |
| power budget 150 uW at tt | 175.8 uW (limit 180) | power.sp in the sign-off run: the larger sink |
| calibration 21-22 us | 22.5 us | one clock before each swapped search's AZ and one between the AZ and the first trial (the ctrl testbench) |
| readout: RST length not given | RST 0.4 us with RS on, then 0.5 us of settling; a row is 3.7 us | ghost_x12: 9.5 mV at ss_hot with RST at 0.2 us, 0.57 mV at 0.4 us (signoff sim ghost, ss_hot, 2026-12-22) |
| noise formula: S_x,az over every source | S_x,az over every source but those that reach x only through col (pixel, column line, the sink's output devices) | x is a virtual ground in both phases: the column's noise has one spectrum in both CDS samples, which the first term counts; R8 names the OTA's noise |
| trim references: difference 53 mV | vtriml 0.30 V, vtrimh 0.352 V (52 mV) with Ct 9.2 fF | Ct of a 2 um MIM; low references let NMOS switches serve |
| comparator load on out: not budgeted | 0.33-0.41 pF (inputs held on their own MIM during the strobe) | comp.sp (cin_ff); every bench on out carries the comparator cell |
