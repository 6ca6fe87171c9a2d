# coltrimamp datasheet

coltrimamp is one column channel of a low-light CMOS image sensor readout on SKY130. An
auto-zeroed capacitive-feedback gain stage (x2, x4, x8, x12) sits behind a cascoded column sink.
A 5-bit capacitor trim DAC on its summing node and a StrongARM comparator let a SystemVerilog
successive-approximation search trim the channel's dark level at power-up, so that every column
hands its ADC the same dark level. The closed-loop bandwidth is just wide enough to settle the
row, which limits the thermal noise of the pixel's follower and of everything behind it. Analog
blocks run at 3.3 V on g5v0d10v5 devices, the logic at 1.8 V on sky130_fd_sc_hd. The core (OTA,
capacitor array and trim DAC) is drawn, and every bench that holds it simulates its extraction.

<!-- Written by `make datasheet` (scripts/datasheet.py) from doc/datasheet.md.in; edit the template, not this file. -->
Figures from the sign-off run `signoff run signoff/coltrimamp.toml` of 2026-12-23 12:43 UTC at commit 5a9d53c, verdict **OPEN**; its folder is build/signoff/coltrimamp, and each figure below names the run folder in it that made it.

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

## Pins

| pin | kind | level | what it does |
|---|---|---|---|
| vdda | supply | 3.3 V | analog supply |
| vddd | supply | 1.8 V | logic supply |
| vss | supply | 0 | one ground for both domains (one substrate tap net) |
| col | analog in | 3.3 V | column line: the pixel follower's output and the sink's drain |
| out | analog out | 3.3 V | to the ADC, 1 pF; dark level = vcm after calibration, signal up to vcm + 1.2 V |
| ibias | current in | 3.3 V | bias current from the bench, 2 uA, into a diode-connected NMOS |
| vcm | analog in | 3.3 V | the OTA's reference; tie it to vdark |
| vdark | analog in | 3.3 V | dark-level reference, seen by the comparator only |
| vtrimh | analog in | 3.3 V | upper trim reference (bench: 0.352 V) |
| vtrimm | analog in | 3.3 V | midpoint trim reference for the half step, (vtrimh + vtriml)/2 (bench: 0.326 V) |
| vtriml | analog in | 3.3 V | lower trim reference (bench: 0.300 V); vtrimh − vtriml sets the trim step |
| clk | in | 1.8 V | 10 MHz |
| rst_n | in | 1.8 V | asynchronous reset, synchronous release: code = reference code, codeh low, ready low; the AZ switch is held closed while rst_n is low |
| en | in | 1.8 V | while en is high and no calibration has completed since reset or since en last fell, one starts (en high through reset starts exactly one); en low clears ready and keeps the code |
| az | in | 1.8 V | auto-zero phase from the sensor's timing generator; ignored during calibration |
| gain1 | in | 1.8 V | gain, high bit: 00 x2, 01 x4, 10 x8, 11 x12; taken at the next auto-zero |
| gain0 | in | 1.8 V | gain, low bit |
| ready | out | 1.8 V | high when a calibration has ended, until en falls |
| code4 | out | 1.8 V | held trim code, MSB |
| code3 | out | 1.8 V | held trim code |
| code2 | out | 1.8 V | held trim code |
| code1 | out | 1.8 V | held trim code |
| code0 | out | 1.8 V | held trim code, LSB |
| codeh | out | 1.8 V | held half step: the held value is code − codeh/2 steps |
| sat | out | 1.8 V | a search ended at code 0 or 31: the offset is outside the trim range |

## Operating conditions

The corners at which every binding row is judged (the specification's locked corners):

| corner | devices | vdda | vddd | temperature | resistors, capacitors |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 1.8 V | 27 C | typical |
| ss_hot | ss | 2.97 V | 1.62 V | 85 C | high, high |
| ss_cold | ss | 2.97 V | 1.62 V | -20 C | high, high |
| ff_hot | ff | 3.63 V | 1.98 V | 85 C | low, low |
| ff_hot_chigh | ff | 3.63 V | 1.98 V | 85 C | high, high |

Your sensor's timing generator must meet these (the readout timing of the benches,
benches/include/readout.spice): with RS on, RST holds the floating diffusion for at least 0.4 us
before the 0.5 us of source-follower settling; az rises at the previous row's sample edge, so that
the OTA has 0.6 us to bring out back from a bright row before RST opens; the bias current is on at
least 2 us before en rises, or before rst_n's release when en is already high, so that the sink's
filtered mirror has settled by the end of the first auto-zero (3.2 us, the wait after reset); the
pixel stays in reset until ready. Calibrate at power-up, with the supplies ramping from zero (powerup.sp ramps them in 10 us): the AZ loop returns out from a rail at only 0.2 to 0.3 V/us, so an en that finds out at a rail with x stored far from its AZ level (az pulsed while the OTA was still starting) can leave the first search unsettled. A row takes 3.7 us: az falls at t0, TX from t0 + 0.1 to t0 + 1.1 us, the ADC samples
out at t0 + 2.6 us.

The references vcm, vdark, vtrimh, vtrimm and vtriml are the array's: no column draws static
current from any of them (at most 0.05 nA a column at the five corners, leakage; the refs bench),
but each column moves charge on them at every edge: the trim lines 6 to 13 fC a column when
the plates leave the reference code one clock after az falls and again when they return at az's
rise, and vcm several mV of dip on its line when az rises after a bright row and every OTA's input
pair draws its tail's charge. Drive each line from a buffer of at most 50 Ohm output resistance
with 1 nF of decoupling at the array's edge (rout cdec = 50 ns), over a line of at most 84 Ohm
(3 mm of metal 4, 2 um wide): the line must be back within a few microvolts when az falls, 1.1 us
after az rises. With 150 columns the dark level then moves by at most 0.1 uV between all columns
at code 0 and all at code 31, and by at most 0.07 mV (ff_hot_chigh) from vcm's movement in a
full-scale row (rows ref_code and ref_vcm). A source of 200 Ohm with 1 nF moved the dark level
2.5 mV in the second full-scale row at tt, and one of 1 kOhm with 1 nF 0.82 mV between codes 0
and 31. A gain change at one AZ loads vcm far harder: from x12 to x2 the disabled banks' plates
put 2.3 to 4.8 pC a column onto it (up to 720 pC for 150 columns, which lifts its far end up to
0.9 V), so the buffer must sink that and keep its output resistance over that swing; row ref_gain
judges the dark level in the row after a change in either direction.

## Results

| row | limit | unit | typical (tt) | worst (where) | margin | simulated on | run folder |
|---|---|---|---|---|---|---|---|
| noise_x12 | ≤ 150 | uV rms | 109.6 | 124.2 (ff_hot) | 17 % | extracted core, schematic blocks | spec/noise/ff_hot |
| settle_x12 | ≤ 1.5 | us | 1.039 | 1.276 (ff_hot_chigh) | 15 % | extracted core, schematic blocks | spec/settle/ff_hot_chigh |
| pm_az | ≥ 60 | deg | 77.39 | 74.59 (ff_hot) | 24 % | extracted core, schematic blocks | spec/pm_az/ff_hot |
| pm_x2 | ≥ 60 | deg | 87.5 | 87.04 (ff_hot) | 45 % | extracted core, schematic blocks | spec/pm_x2/ff_hot |
| offset_x12 | ≤ 3 | mV | 0.3385 | 1.543 (ff_hot_chigh) | 49 % | extracted core, schematic blocks | spec/startup/ff_hot_chigh |
| ready | ≤ 30 | us | 23.7 | 23.7 (tt) | 21 % | extracted core, schematic blocks | spec/startup/tt |
| inl_x12 | ≤ 0.1 | % | — | 0.007322 (ss_cold vdd=3.0) | 93 % | extracted core, schematic blocks | spec/inl/ss_cold_vdd_3.0 |
| power | ≤ 180 | uW | 160.4 | 160.4 (tt) | 11 % | extracted core, schematic blocks | spec/power/tt |
| model_agreement | ≤ 2 | mV | 0.0695 | 0.4803 (ff_hot_chigh) | 76 % | model against extracted core | spec/model/ff_hot_chigh |
| logic_bench | ≤ 0 | cases | 0 | 0 (tt) | — | RTL in Icarus, around the model | spec/ctrl_tb/tt |
| logic_reset | ≤ 0 | outputs | 0 | 0 (tt) | — | RTL in Icarus, around the model | spec/ctrl_tb/tt |
| flow_setup_slack | ≥ 0 | ns | 6.637 | 6.637 (tt) | — | routed ctrl | spec/ctrl_flow/tt |
| flow_hold_slack | ≥ 0 | ns | 0.272 | 0.272 (tt) | — | routed ctrl | spec/ctrl_flow/tt |
| flow_violations | ≤ 0 | violations | 0 | 0 (tt) | — | routed ctrl | spec/ctrl_flow/tt |
| noise_x12_typ (stretch, missed) | ≤ 80 | uV rms | 109.6 | 109.6 (tt) | -37 % | extracted core, schematic blocks | spec/noise/tt |
| offset_x12_stretch (stretch, missed) | ≤ 1 | mV | 0.3385 | 1.543 (ff_hot_chigh) | -54 % | extracted core, schematic blocks | spec/startup/ff_hot_chigh |
| offset_untrimmed (stretch, reported) | — | mV | — | 1.883 (tt, sigma of 50 samples) | — | — | spec/mismatch |
| ghost_x12 | ≤ 1 | mV | 0.0266 | 0.0711 (ss_hot) | 93 % | extracted core, schematic blocks | spec/ghost/ss_hot |
| dark_drift | ≤ 0.3 | mV | 0.0083 | 0.0805 (ff_hot_chigh) | 73 % | extracted core, schematic blocks | spec/readrow/ff_hot_chigh |
| gain_error | ≤ 0.5 | % | 0.1134 | 0.1415 (ff_hot) | 72 % | extracted core, schematic blocks | spec/readrow/ff_hot |
| search_match | ≤ 100 | uV | 13 | 21.4 (ss_hot) | 79 % | extracted core, schematic blocks | spec/searches/ss_hot |
| col_dark | ≥ 1.3 | V | — | 1.517 (ss_cold) | 17 % | extracted core, schematic blocks | spec/power/ss_cold |
| power_vddd | ≤ 5 | uW | 4.071 | 4.071 (tt) | 19 % | extracted core, schematic blocks | spec/power/tt |
| modes_code | ≤ 0 | codes | 0 | 0 (tt) | — | extracted core, schematic blocks | spec/modes/tt |
| modes_gain | ≤ 1 | mV | 0 | 0.001 (ss_hot) | 100 % | extracted core, schematic blocks | spec/modes/ss_hot |
| modes_bank | ≤ 0 | lines | 0 | 0 (tt) | — | extracted core, schematic blocks | spec/modes/tt |
| az_before_tx | ≥ 0 | ns | 96.3 | 95.94 (ss_hot) | — | extracted core, schematic blocks | spec/modes/ss_hot |
| offset_x12_mc | ≤ 3 | mV | — | 2.005 (ff_hot_chigh sample 4) | 33 % | extracted core, schematic blocks | spec/startup_mc/ff_hot_chigh_sample_4 |
| offset_x12_mc_target (stretch, met) | ≤ 2.5 | mV | — | 2.005 (ff_hot_chigh sample 4) | 20 % | extracted core, schematic blocks | spec/startup_mc/ff_hot_chigh_sample_4 |
| offset_x12_cmp | ≤ 2.5 | mV | — | 1.931 (ff_hot_chigh dvt=0.0004 vins=0.003967) | 23 % | extracted core, schematic blocks | spec/startup_cmp/ff_hot_chigh_dvt_0.0004_vins_0.003967 |
| offset_x12_target **missed** | ≤ 1.5 | mV | 0.3385 | 1.543 (ff_hot_chigh) | -3 % | extracted core, schematic blocks | spec/startup/ff_hot_chigh |
| comp_offset | ≤ 8 | mV | — | 5.806 (tt, 3sigma of 20 samples) | 27 % | — | spec/comp |
| comp_kick | ≤ 0.3 | mV | 0.003906 | 0.003906 (tt) | 99 % | schematic | spec/comp/tt |
| comp_noise | ≤ 300 | uV rms | 202.1 | 240.4 (ff_hot) | 20 % | schematic | spec/comp/ff_hot |
| comp_tdec | ≤ 40 | ns | 14.94 | 23.42 (ss_hot) | 41 % | schematic | spec/comp/ss_hot |
| ota_a0_lo | ≥ 80 | dB | 87.57 | 84.75 (ss_hot) | 6 % | schematic | spec/ota_ol/ss_hot |
| ota_a0_hi | ≥ 80 | dB | 94.7 | 91.3 (ss_hot) | 14 % | schematic | spec/ota_ol/ss_hot |
| sink_compliance | ≤ 0.5 | V | 0.3915 | 0.4435 (ss_hot) | 11 % | schematic | spec/ota_ol/ss_hot |
| ctrl_held_code | ≤ 0 | cases | 0 | 0 (tt) | — | RTL in Icarus, around the model | spec/ctrl_tb/tt |
| ctrl_residual | ≤ 0.5 | steps | 0.4876 | 0.4876 (tt) | 2 % | RTL in Icarus, around the model | spec/ctrl_tb/tt |
| ctrl_residual_pos | ≤ 0.25 | steps | 0.2376 | 0.2376 (tt) | 5 % | RTL in Icarus, around the model | spec/ctrl_tb/tt |
| ctrl_residual_neg | ≤ 0.5 | steps | 0.4876 | 0.4876 (tt) | 2 % | RTL in Icarus, around the model | spec/ctrl_tb/tt |
| ctrl_start | ≤ 0 | cases | 0 | 0 (tt) | — | RTL in Icarus, around the model | spec/ctrl_tb/tt |
| ctrl_gated | ≤ 0 | edges | 0 | 0 (tt) | — | RTL in Icarus, around the model | spec/ctrl_tb/tt |
| ctrl_cells | ≤ 200 | cells | 186 | 186 (tt) | 7 % | synthesised netlist | spec/ctrl_synth/tt |
| ctrl_power_include | ≤ 5 | % | 0.00297 | 0.00297 (tt) | 100 % | routed ctrl | spec/ctrl_flow/tt |
| model_settle | ≤ 1.5 | us | 0.7477 | 0.8816 (ss_hot) | 41 % | model against extracted core | spec/model/ss_hot |
| model_agree_x2 | ≤ 0.5 | mV | 0.0667 | 0.1278 (ff_hot_chigh) | 74 % | model against extracted core | spec/model/ff_hot_chigh |
| model_agree_x4 | ≤ 0.5 | mV | 0.0709 | 0.1242 (ff_hot_chigh) | 75 % | model against extracted core | spec/model/ff_hot_chigh |
| model_agree_x8 | ≤ 0.5 | mV | 0.075 | 0.1347 (ff_hot) | 73 % | model against extracted core | spec/model/ff_hot |
| model_agree_early | ≤ 25 | mV | 2.933 | 9.613 (ff_hot_chigh) | 62 % | model against extracted core | spec/model/ff_hot_chigh |
| model_fit_broken | ≤ 0 | values | 0 | 0 (tt) | — | model against extracted core | spec/model/tt |
| model_settle_match | ≤ 5 | % | 0.982 | 1.081 (ff_hot) | 78 % | model against extracted core | spec/model/ff_hot |
| powerup_ready | ≤ 30 | us | 23.7 | 23.7 (tt) | 21 % | extracted core, schematic blocks | spec/powerup/tt |
| powerup_offset | ≤ 3 | mV | 0.3388 | 1.539 (ff_hot_chigh) | 49 % | extracted core, schematic blocks | spec/powerup/ff_hot_chigh |
| powerup_en_rst_ready | ≤ 30 | us | 23.7 | 23.7 (tt) | 21 % | extracted core, schematic blocks | spec/powerup_en_rst/tt |
| powerup_en_rst_offset | ≤ 3 | mV | 0.3385 | 1.543 (ff_hot_chigh) | 49 % | extracted core, schematic blocks | spec/powerup_en_rst/ff_hot_chigh |
| powerup_en_ramp_ready | ≤ 30 | us | 23.7 | 23.7 (tt) | 21 % | extracted core, schematic blocks | spec/powerup_en_ramp/tt |
| powerup_en_ramp_offset | ≤ 3 | mV | 0.3388 | 1.539 (ff_hot_chigh) | 49 % | extracted core, schematic blocks | spec/powerup_en_ramp/ff_hot_chigh |
| flow_slew | ≤ 0 | pins | 0 | 0 (tt) | — | routed ctrl | spec/ctrl_flow/tt |
| flow_cap | ≤ 0 | pins | 0 | 0 (tt) | — | routed ctrl | spec/ctrl_flow/tt |
| ref_code | ≤ 0.1 | mV | 4.34e-05 | 0.000145 (ff_hot_chigh) | 100 % | extracted core, schematic blocks | spec/refs/ff_hot_chigh |
| ref_vcm | ≤ 0.1 | mV | 0.02683 | 0.06867 (ff_hot_chigh) | 31 % | extracted core, schematic blocks | spec/refs/ff_hot_chigh |
| ref_gain | ≤ 0.1 | mV | 0.02824 | 0.04879 (ff_hot_chigh) | 51 % | extracted core, schematic blocks | spec/refs/ff_hot_chigh |
| gain_return | ≤ 1 | mV | 0.1031 | 0.1798 (ff_hot_chigh) | 82 % | extracted core, schematic blocks | spec/refs/ff_hot_chigh |

## The bench pixel

The bench pixel is a 4T cell (benches/include/readout.spice); its conversion gain and the noise row in electrons, from noise.sp (`spec/noise/CORNER`):

| figure | unit | tt | ss_hot | ss_cold | ff_hot | ff_hot_chigh |
|---|---|---|---|---|---|---|
| conversion gain at col | uV/e- | 6.704 | 6.505 | 6.545 | 6.795 | 6.795 |
| the noise row | uV rms | 109.6 | 111.5 | 96.65 | 124.2 | 116.3 |
| the noise row in electrons | e- rms | 16.35 | 17.14 | 14.77 | 18.28 | 17.11 |
| the channel's own noise, without the pixel's follower and row select | uV rms | 81.53 | 84.08 | 70.97 | 94.01 | 86.88 |

## Curves

![Input-referred noise density of the amplify phase at x12](noise_density.png)

Input-referred noise density of the amplify phase at x12; from the run folders `spec/noise/tt`, `spec/noise/ff_hot`.

![Settling of the 1 V output step at x12](settle_step.png)

Settling of the 1 V output step at x12; from the run folders `spec/settle/tt`, `spec/settle/ff_hot_chigh`.

![Loop gain and phase margin, auto-zero and x2](loop_gain.png)

Loop gain and phase margin, auto-zero and x2; from the run folders `spec/pm_az/ff_hot`, `spec/pm_x2/ff_hot`.

![INL over the 1.2 V swing at x12](inl.png)

INL over the 1.2 V swing at x12; from the run folders `spec/inl/ss_cold_vdd_3.0`.


## The model and 150 columns

The model bench fits the model's parameters from block runs on the extracted core at each corner and compares it with a separate transistor run (rtl/coltrim_model.sv, scripts/model_bench.py; run folders `spec/model/CORNER`):

| figure | tt | ss_hot | ss_cold | ff_hot | ff_hot_chigh |
|---|---|---|---|---|---|
| fit_broken | 0 | 0 | 0 | 0 | 0 |
| level0_xtor_v | 0.9003 | 0.9013 | 0.9002 | 0.9005 | 0.9017 |
| level0_model_v | 0.9002 | 0.9009 | 0.9002 | 0.9004 | 0.9013 |
| level1_xtor_v | 1.201 | 1.194 | 1.194 | 1.206 | 1.207 |
| level1_model_v | 1.201 | 1.193 | 1.194 | 1.206 | 1.206 |
| level2_xtor_v | 1.502 | 1.487 | 1.487 | 1.512 | 1.513 |
| level2_model_v | 1.502 | 1.487 | 1.487 | 1.513 | 1.513 |
| level3_xtor_v | 1.802 | 1.78 | 1.78 | 1.818 | 1.819 |
| level3_model_v | 1.802 | 1.78 | 1.78 | 1.818 | 1.819 |
| level4_xtor_v | 2.102 | 2.072 | 2.072 | 2.124 | 2.125 |
| level4_model_v | 2.102 | 2.072 | 2.072 | 2.124 | 2.124 |
| swing_v | 1.202 | 1.171 | 1.172 | 1.223 | 1.223 |
| agree_mv | 0.0695 | 0.4154 | 0.0698 | 0.0689 | 0.4803 |
| agree_x2_mv | 0.0667 | 0.0851 | 0.0394 | 0.1168 | 0.1278 |
| swing_x2_v | 1.177 | 1.143 | 1.141 | 1.204 | 1.204 |
| agree_x4_mv | 0.0709 | 0.09 | 0.0349 | 0.1222 | 0.1242 |
| swing_x4_v | 1.194 | 1.162 | 1.161 | 1.218 | 1.218 |
| agree_x8_mv | 0.075 | 0.0605 | 0.0331 | 0.1347 | 0.0875 |
| swing_x8_v | 1.2 | 1.169 | 1.17 | 1.222 | 1.222 |
| early_mv | 2.933 | 5.496 | 3.32 | 8.63 | 9.613 |
| early_300ns_mv | 2.933 | 5.496 | -3.32 | 8.63 | 9.613 |
| early_400ns_mv | 2.859 | 3.487 | -0.585 | 4.97 | 5.742 |
| settle_xtor_us | 1.018 | 1.234 | 0.958 | 1.11 | 1.234 |
| settle_model_us | 1.008 | 1.224 | 0.954 | 1.098 | 1.222 |
| settle_err_pct | 0.982 | 0.81 | 0.418 | 1.081 | 0.972 |
| t_settle_us | 0.7477 | 0.8816 | 0.7108 | 0.819 | 0.8711 |
| a0_db | 87.57 | 84.75 | 89.05 | 84.78 | 84.85 |
| beta | 0.06768 | 0.06774 | 0.06792 | 0.0673 | 0.0677 |
| csig_ff | 4640 | 5253 | 5239 | 4091 | 5257 |
| cf_ff | 314.1 | 355.9 | 355.8 | 275.3 | 355.9 |
| gain_x2 | 1.999 | 1.999 | 1.999 | 1.999 | 1.999 |
| cin_cf_x2 | 2 | 2.001 | 2 | 2.001 | 2.001 |
| cin_cf_x2_ac | 2 | 2 | 2 | 1.999 | 2 |
| cin_cf_x2_dev_pct | 0.0377 | 0.061 | 0.0266 | 0.0671 | 0.0614 |
| gain_x4 | 3.997 | 3.997 | 3.997 | 3.996 | 3.997 |
| cin_cf_x4 | 3.999 | 4 | 3.999 | 4 | 4 |
| cin_cf_x4_ac | 3.998 | 3.998 | 3.998 | 3.997 | 3.998 |
| cin_cf_x4_dev_pct | 0.038 | 0.0603 | 0.0243 | 0.0663 | 0.0611 |
| gain_x8 | 7.991 | 7.991 | 7.992 | 7.99 | 7.991 |
| cin_cf_x8 | 7.996 | 7.998 | 7.996 | 7.997 | 7.998 |
| cin_cf_x8_ac | 7.993 | 7.993 | 7.994 | 7.991 | 7.993 |
| cin_cf_x8_dev_pct | 0.0372 | 0.0604 | 0.0243 | 0.066 | 0.0613 |
| gain_x12 | 11.99 | 11.99 | 11.99 | 11.98 | 11.99 |
| cin_cf_x12 | 11.99 | 12 | 11.99 | 11.99 | 12 |
| cin_cf_x12_ac | 11.99 | 11.99 | 11.99 | 11.99 | 11.99 |
| cin_cf_x12_dev_pct | 0.0371 | 0.0605 | 0.0243 | 0.0662 | 0.0611 |
| tau_ns | 101.3 | 120.3 | 96.38 | 111.9 | 119.3 |
| tau_ac_ns | 102.6 | 121 | 96.99 | 112.5 | 119.7 |
| tau_ratio | 0.9877 | 0.9944 | 0.9937 | 0.9953 | 0.9965 |
| slew_v_us | 5.6 | 5.029 | 5.929 | 5.482 | 5.243 |
| peak_slope_v_us | 5.379 | 4.635 | 5.678 | 5.041 | 4.771 |
| slew_ratio | 1.041 | 1.085 | 1.044 | 1.088 | 1.099 |
| tau_az_ns | 37.64 | 42.4 | 37.63 | 37.17 | 28.05 |
| tau_az_ac_ns | 11.18 | 10.04 | 8.11 | 13.4 | 16.32 |
| tau_az_ratio | 3.368 | 4.223 | 4.641 | 2.774 | 1.718 |
| vos_u_mv | 0.0163 | 0.0297 | 0.0013 | 0.0596 | 0.0676 |
| v_az_mv | 0.0239 | 0.0223 | 0.0152 | 0.0348 | 0.0349 |
| w0_mv | 1.618 | 1.718 | 1.719 | 1.518 | 1.718 |
| w0_ac_mv | 1.618 | 1.718 | 1.719 | 1.518 | 1.718 |
| w0_dev_pct | -0 | 0 | 0 | -0 | 0 |
| w1_mv | 3.244 | 3.445 | 3.446 | 3.047 | 3.445 |
| w1_ac_mv | 3.244 | 3.445 | 3.446 | 3.047 | 3.445 |
| w1_dev_pct | -0 | -0.001 | -0 | -0.001 | -0.001 |
| w2_mv | 6.55 | 6.944 | 6.947 | 6.165 | 6.944 |
| w2_ac_mv | 6.55 | 6.944 | 6.947 | 6.165 | 6.944 |
| w2_dev_pct | -0.001 | -0.001 | -0 | -0.002 | -0.001 |
| w3_mv | 13.05 | 13.84 | 13.85 | 12.27 | 13.84 |
| w3_ac_mv | 13.05 | 13.84 | 13.85 | 12.27 | 13.84 |
| w3_dev_pct | -0.002 | -0.003 | -0.001 | -0.003 | -0.003 |
| w4_mv | 26.19 | 27.77 | 27.78 | 24.65 | 27.77 |
| w4_ac_mv | 26.19 | 27.77 | 27.78 | 24.65 | 27.77 |
| w4_dev_pct | 0.003 | 0.007 | 0.002 | 0.006 | 0.006 |
| w_half_mv | 0.8214 | 0.8703 | 0.8707 | 0.7737 | 0.8703 |
| w_half_ac_mv | 0.8214 | 0.8703 | 0.8707 | 0.7737 | 0.8703 |
| w_half_dev_pct | -0.001 | -0 | -0.001 | -0.001 | -0.001 |
| vos_c_mv | -0 | -0 | -0 | -0 | -0 |
| sig_c_uv | 202.1 | 206.2 | 170.4 | 240.4 | 217.8 |
| sig_az_uv | 976.6 | 981.1 | 849.5 | 1124 | 1015 |
| sig_amp_uv | 878 | 908 | 787.4 | 975.9 | 955.3 |
| t_dec_ns | 14.94 | 23.42 | 20.97 | 12.19 | 13.11 |
| drift_uv | -0.3 | 40.64 | -0.21 | 52.38 | 40.53 |
| step_fit_rms_mv | 2.189 | 2.12 | 2.619 | 1.701 | 1.846 |

The 150-column record below is the one make fpn last wrote (it names its own date): from before
the six-bit held code and the 14 uA sink, with the held code of that time and columns drawn with
replacement. Its renewal with independent samples, at tt and at ff_hot_chigh with the model's
readout term, stands open in signoff/pending.

You see 150 columns of the channel model (rtl/coltrim_model.sv), each with its own ctrl
(rtl/coltrim_ctrl.sv), through one power-up calibration at x12 (rtl/tb_fpn.sv). Each column
draws its untrimmed offset and its gain from one of the mismatch bench's 50 samples, and its
comparator offset from one of the comp bench's 20 samples (seed 2026, with replacement,
deviations about the samples' means); each has its own frozen AZ sample at every AZ and its own
comparator and amplify noise at every decision (seeds 1000 + column), design review R9.
The model's other parameters are the model bench's fit at tt. Offsets are out - vdark
without temporal noise, at the reference code (before) and at the held code (after).

![150 columns' offsets before and after trim](fpn_offsets.png)

| figure | before trim | after trim | after, no temporal noise |
|---|---|---|---|
| column FPN, mV rms | 1.828 | 0.670 | 0.470 |
| column FPN, % of the 1.2 V swing | 0.1524 | 0.0558 | 0.0392 |
| worst column, mV | 4.019 | 1.946 (column 94) | 1.263 |
| held codes | 16 | 13 to 18, 1.17 rms | 14 to 18, 1.16 rms |
| saturated searches (sat) | — | 0 | 0 |
| column gain spread, % rms | 0.0374 | 0.0374 | 0.0374 |
| column gain span, % | 0.2003 | 0.2003 | 0.2003 |

The trim moves the offset, not the gain: the gain spread is the same before and after.

### The fitted parameters (model bench, tt)

| parameter | value |
|---|---|
| gain at x12 | 11.98580 |
| tau, ns | 100.1 |
| slew, V/us | 3.935 |
| vos_u (systematic), mV | 0.0170 |
| trim step w0, mV | 1.6173 |
| half step, mV | 0.8170 |
| frozen AZ sample sig_az, uV rms at out | 726 |
| amplify sample sig_amp, uV rms at out | 771 |
| comparator noise sig_c, uV rms | 202 |

### The samples

| bench | samples | spread | wall time |
|---|---|---|---|
| mismatch (untrimmed offset, gain) | 50 | 1.800 mV, 0.0403 % | 43 s |
| comp (comparator offset) | 20 | 2.127 mV | 584 s |
| model (the fit) | 1 | — | 69 s |

Each sign-off run uses two cores (-j 2). The per-column table is build/fpn/columns.csv.

The record's first line: Generated by make fpn on 2026-12-22 23:13 UTC, corner tt; do not edit.

## The calibration logic

rtl/coltrim_ctrl.sv trims the channel's dark level at power-up and runs its phases in readout.
It is synthesisable SystemVerilog on sky130_fd_sc_hd at 1.8 V, clocked at 10 MHz (one clock is
0.1 us). Four 5-bit successive-approximation searches, two with the comparator's inputs
exchanged and two half a step shifted, are summed into a held value of whole and half steps, so
that the comparator's offset drops out: a 5-bit code and a sixth bit, codeh, that holds the
half-step plate on vtriml.

### Ports

| port | dir | width | what it is |
|---|---|---|---|
| clk | in | 1 | 10 MHz |
| rst_n | in | 1 | asynchronous reset, active low; released through two flops |
| en | in | 1 | calibration request: high starts one if none has completed since reset or since en fell; low aborts it |
| az | in | 1 | auto-zero phase from the timing generator |
| gain | in | 2 | 00 x2, 01 x4, 10 x8, 11 x12 |
| cmp | in | 1 | comparator decision, in+ > in- |
| az_i | out | 1 | AZ switch control |
| d | out | 5 | trim DAC bottom plates, 1 = vtrimh |
| bank | out | 3 | Cin bank enables |
| swap | out | 1 | comparator inputs exchanged |
| strobe | out | 1 | comparator clock |
| ready | out | 1 | calibration done, until en falls |
| code | out | 5 | held trim code |
| codeh | out | 1 | held half step: the held value is code - codeh/2 steps |
| sat | out | 1 | a search ended at code 0 or 31 |
| dh | out | 1 | half-step plate, 1 = vtriml (out half a step up): searches 3 and 4, codeh in readout |
| cal | out | 1 | comparator connected: a calibration runs |

REF_CODE (parameter, 16) is the AZ reference code, the zero of the trim range (R2).

### Readout

With no calibration running and rst_n high, az_i follows the az pin through a gate with no clock
of latency.
The gate's select (own) changes only on a falling clk edge, when both sources are stable, and in
a form that cannot glitch (second review, case 2). d is REF_CODE while az_i is high; at the
first rising clk edge after az_i falls it moves to the held code, and stays there until az_i
rises again. dh does the same with the held half step: low (the plate on its AZ level, vtrimm)
while az_i is high and in the clock after it falls, then codeh until az_i rises. The gate is written az_c | (~own & az): the ctrl's own AZ (az_c) is high only while
the ctrl owns az_i or in the half clock before own rises at a start, so the two agree, and az_i
cannot dip when own changes with both sources high (a readout AZ running when a calibration
starts, whose first AZ then continues it).

bank is loaded from gain at the first rising edge of every readout AZ (az_i high), never while
x floats (design review R5); reset sets it to 111 (x12) until the first readout AZ.

| gain | gain | bank[2:0] |
|---|---|---|
| 00 | x2 | 000 |
| 01 | x4 | 001 |
| 10 | x8 | 011 |
| 11 | x12 | 111 |

bank0 is the second 4-unit bank, bank1 the first 8-unit bank, bank2 the second 8-unit bank.

### Calibration

A calibration starts when en, synchronised, is high and none has completed since reset or since
en last fell (R23): at the third rising clk edge after en rises (two synchroniser flops, then the
start edge), and just as well after an en that rose a few clocks before rst_n's release or was
held high through reset, which starts exactly one. The flag is ready itself: it is low after
reset and after en falls, and high from the end of a calibration until en falls. The ctrl then
owns az_i and ignores the az pin; bank is frozen. Each of the four searches k = 1..4 follows a
fresh AZ:

| step | length | what happens |
|---|---|---|
| AZ | 32 clocks (3.2 us) before search 1, 5 clocks (0.5 us) before searches 2-4 | az_i high, d = REF_CODE, dh low |
| after AZ | 1 clock | d stays REF_CODE (the readout's own order) |
| each of 5 decisions | 8 clocks settling + 1 clock strobe | trial code applied, strobe high for one clock; cmp is sampled at the rising edge that ends the strobe, which also applies the next trial |
| swap | 1 clock | swap = 0 in searches 1 and 3, 1 in 2 and 4; it changes at the edge that ends a search, one clock before the next AZ |

A higher code moves out down by one step (1.6 mV). With swap = 0, cmp = 1 means out > vdark:
the code is too small, and the trial bit stays. With swap = 1 the comparator's inputs are
exchanged and the decision is inverted (keep = cmp ^ swap), so all four searches look for the
same crossing and the comparator's offset enters them with opposite signs.

Half step (architecture, revisions: rounding; R13): each search ends on the largest code that
leaves out above vdark, a residual of 0 to 1 step. Searches 3 and 4, one of each polarity,
compare with out half a step higher: dh is high from the edge that applies their MSB trial to
the edge that ends their LSB strobe, and low in every AZ, in the clock after it and in the swap
clock; in readout it is codeh (above). Those two searches end on the largest code that leaves
out above vdark - 1/2 step, and the four together resolve half steps.

#### The held value

With u and v the ideal code t plus and minus the comparator's offset (in steps), searches 1 and 3
end on c1 + c3 = floor(2u) and searches 2 and 4 on c2 + c4 = floor(2v), so t lies in
[S/4, (S + 2)/4) for S = c1 + c2 + c3 + c4, whatever the offset (the plan's section "Revisions
after the residual's review", held code; R20). The ctrl holds h/2 steps, h = (S + 2) >> 1: the
next whole code with the half-step plate on vtriml when h is odd, which moves out up by half a
step.

| quantity | rule |
|---|---|
| h | (S + 2) >> 1, half steps |
| code | (h + 1) >> 1, at most 31 |
| codeh | h odd, except at h = 63 |
| held value | code - codeh/2 = h/2 steps |

| S | h | code | codeh | held value |
|---|---|---|---|---|
| 0 | 1 | 1 | 1 | 0.5 |
| 1 | 1 | 1 | 1 | 0.5 |
| 2 | 2 | 1 | 0 | 1 |
| 64 | 33 | 17 | 1 | 16.5 |
| 65 | 33 | 17 | 1 | 16.5 |
| 66 | 34 | 17 | 0 | 17 |
| 67 | 34 | 17 | 0 | 17 |
| 121 | 61 | 31 | 1 | 30.5 |
| 122, 123 | 62 | 31 | 0 | 31 |
| 124 | 63 | 31 (clamped) | 0 | 31, sat high |

The residual, out - vdark after ready, is then t - h/2 steps: -1/2 to 0 step for even S and
-1/4 to +1/4 for odd S, so at most a quarter step (0.4 mV) above vdark and half a step below it,
for any comparator offset. S = 124 needs a search at 31, so sat is high there.

The sum register starts at 4 at each start and adds each search's end code, so after search 4
it holds S + 4 and code = (S + 4) >> 2 = (h + 1) >> 1 needs no incrementer; codeh is the
inverse of bit 1 of S + 4 (bit 1 of S + 2). S + 4 reaches 128 only at S = 124, where it carries
out of the register's 7 bits: that carry sets code to 31 and codeh to 0. Before search 4 the
register holds at most 97. The register's offset of 4 in place of the plan's S + 2 saves the
incrementer of (h + 1) >> 1 (207 cells with it in a trial synthesis, 186 without); the held
value is the plan's. sat is high when a search ended at code
0 or 31. The held code, codeh, sat and ready change together at the edge that ends search 4.

cal (architecture, revisions: comparator load) is high while the ctrl owns az_i, from the
falling clk edge after a calibration starts to the falling edge after it ends or aborts; while it
is low the comparator's inputs are disconnected from out and vdark.

#### en to ready

ready rises at the 237th rising clk edge after en rises (en low before it), 23.6 to 23.7 us at
10 MHz:

| clocks | what |
|---|---|
| 2 | en synchroniser |
| 1 | start edge |
| 32 + 3 x 5 | AZ |
| 3 | swap clocks |
| 4 x (1 + 5 x 9) | the clock after each AZ, then five decisions of 9 clocks |
| 237 | in all |

The plan's 22 us has no swap clock and no clock between the fall of az_i and the first trial.

### Abort and reset

en low during a calibration aborts it at the next clock: the previous held code, codeh and sat
stay, az_i returns to the pin, ready stays low, and the next en rise runs a full calibration
(second review, case 3). en low otherwise clears ready and keeps the code and codeh.

rst_n asserts asynchronously and is released through two flops. It sets code to REF_CODE, codeh,
ready and sat low and the calibration idle, and holds az_i high (R23): the reset synchroniser's
output sets the ctrl's own AZ flop asynchronously, so az_i rises within two flops' delay of
rst_n falling, from a flop and an OR, without a glitch, and stays high until the first clock
after the release. x stays tied to out while the bank lines return to x12.

| after the release | what follows |
|---|---|
| en high (held through reset, or rising before the release) | the calibration starts at the first clock after the release; az_i stays high into its first AZ (32 clocks), which is the wait after reset |
| en low | az_i returns to the pin at the first clock after the release; nothing starts until en rises |
| en rising after the release | the calibration starts at the third edge after en rises |

The en synchroniser is cleared by rst_n itself (not by the synchronised reset), so an en held
high through reset is seen at the release; its flops then start from 0, so a short en pulse
before the release starts nothing it did not see.

### Clock gating

(R11) Only the en synchroniser (two flops) and the az flop see every clk edge. Two clock gates, rtl/ctrl_icg.sv (a latch transparent while clk is low, then an AND),
drive the rest; synthesis maps each onto the kit's integrated clock gate,
sky130_fd_sc_hd__dlclkp_1 (rtl/ctrl_icg_map.v), so that OpenSTA times their enables in the
ctrl's flow:

| gated clock | flops | open |
|---|---|---|
| bclk | bank | the first rising edge of each readout AZ |
| gclk | everything else, the reset synchroniser included | while reset is held or released, while a calibration starts or runs, and for the clock that clears ready when en falls: ~srst_n, busy, the ctrl's AZ, en_hi ^ ready |

After ready the held code and codeh are static, and those flops see no clock edge in readout.

### d_cosim wrapper

rtl/coltrim_cosim.sv puts the ctrl behind one input vector and one output vector for ngspice's
d_cosim with Icarus (simulation="ivlng"); `make -C rtl vvp` writes build/rtl/coltrim_cosim.vvp.
d_cosim lists a vector's nodes MSB first:

| vector | bits, MSB first |
|---|---|
| i[6:0] | cmp, gain[1], gain[0], az, en, rst_n, clk |
| o[20:0] | codeh, cal, dh, sat, code[4:0], ready, strobe, swap, bank[2:0], d[4:0], az_i |

A deck's instance (digital nodes, MSB first):

```
actrl [cmp g1 g0 az en rst_n clk]
+ [codeh cal dh sat c4 c3 c2 c1 c0 ready strobe swap b2 b1 b0 d4 d3 d2 d1 d0 az_i] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["<root>/build/rtl/coltrim_cosim.vvp"]
```

Outputs change at the Verilog time of the clk edge that makes them, with no added delay: give
the deck's bridges the delays they need. In simulation the wrapper also prints each search's end
code as `c1 = N` .. `c4 = N` at the rising edge that ends its LSB strobe, which the startup bench
reads from the deck's log.

### The ctrl's bench

rtl/tb_coltrim_ctrl.sv closes the loop on the channel model (rtl/coltrim_model.sv) with an ideal
channel, and rtl/tb_ctrl_reset.sv checks that no output is unknown after reset. Besides the
protocol, readout, bank, gating and abort cases, the bench runs:

| part | cases | what a case checks |
|---|---|---|
| residual sweep | the ideal code t from -1 to 33 at 1/40 step with the comparator's offset from -1/2 to +1/2 step at 1/40 step; then offsets to ±4 steps at 1/40 over one step of t; t half a grid step off, so that no decision ties | code, codeh and sat against the hold rule on the model's four searches (model_mismatches); out - vdark in a readout row after ready, through the model with the plate as codeh holds it, against the model's static out at the held value |
| start rule | en rising from 8 clocks before to 8 after rst_n's release; en held high through reset; a rst_n pulse at every clock of a calibration with en kept high and with en dropped while rst_n is low; rst_n pulses in readout after ready, az high and low, en high and low | one calibration begins and completes after the release with en high, its held value the model's, and none after it; none with en low until en rises, then one; az_i high whenever rst_n is low (start_rule_fails) |

Its figures: worst_residual_steps (largest magnitude, sat low), worst_residual_pos_steps
(largest positive), worst_residual_neg_steps (most negative, as a magnitude), model_mismatches,
start_rule_fails, failures, and the closing line 'N passed, N failed'. GRID (parameter, 40)
sets the sweep's points a step; with the grid half a step off the decisions, the sweep's worst
residuals sit 1/80 step inside the bounds' edges (+0.2375 and -0.4875 on an exact grid).

### Make targets

Everything is written under build/rtl/.

| command | what it does |
|---|---|
| `make -C rtl tb` | the reset test and the ctrl bench around the channel model, in Icarus (about 3.5 minutes) |
| `make -C rtl lint` | Verilator --lint-only -Wall on the RTL |
| `make -C rtl vvp` | build/rtl/coltrim_cosim.vvp for d_cosim |
| `make -C rtl synth` | Yosys onto sky130_fd_sc_hd (tt Liberty, no lpflow cells), the clock gates onto dlclkp_1; prints ctrl_cells = N |
| `make flow` (the project's root) | the ctrl placed and routed by OpenROAD-flow-scripts, its timing at the slow and fast corners and its readout power |
| `make -C rtl tb_gl` | the ctrl bench on the synthesised netlist, sky130_fd_sc_hd cell models with 1 ns a cell, outputs checked 5 ns after the edge that moves them |

From the sign-off run (run folders `spec/ctrl_tb/tt`, `spec/ctrl_synth/tt`, `spec/ctrl_flow/tt`):

| figure | value |
|---|---|
| ctrl_tb.reset_edges_checked | 2134 |
| ctrl_tb.reset_calibrations | 2 |
| ctrl_tb.unknown_samples | 0 |
| ctrl_tb.unknown_outputs | 0 |
| ctrl_tb.dh_clocks | 90 |
| ctrl_tb.gated_clk_edges_readout | 0 |
| ctrl_tb.calibration_gclk_edges | 235 |
| ctrl_tb.en_to_start_clocks | 3 |
| ctrl_tb.noise_held_delta_half_steps | -1 |
| ctrl_tb.noise_decisions_moved | 1 |
| ctrl_tb.t_ready_us | 23.7 |
| ctrl_tb.t_ready_cycles | 237 |
| ctrl_tb.start_cases | 765 |
| ctrl_tb.start_rule_fails | 0 |
| ctrl_tb.sweep_cases | 6.696e+04 |
| ctrl_tb.sweep_ties | 0 |
| ctrl_tb.model_mismatches | 0 |
| ctrl_tb.readout_plate_errors | 0 |
| ctrl_tb.sat_count | 8220 |
| ctrl_tb.mean_residual_steps | -0.1274 |
| ctrl_tb.worst_residual_pos_steps | 0.2376 |
| ctrl_tb.worst_residual_neg_steps | 0.4876 |
| ctrl_tb.worst_residual_steps | 0.4876 |
| ctrl_tb.worst_residual_mv | 0.7802 |
| ctrl_tb.failures | 0 |
| ctrl_synth.ctrl_cells | 186 |
| ctrl_flow.setup_slack_ns | 6.637 |
| ctrl_flow.hold_slack_ns | 0.272 |
| ctrl_flow.route_violations | 0 |
| ctrl_flow.drc_violations | 0 |
| ctrl_flow.antenna_violations | 0 |
| ctrl_flow.slew_violations | 0 |
| ctrl_flow.cap_violations | 0 |
| ctrl_flow.p_readout_uw | 4.043 |
| ctrl_flow.p_include_err_pct | 0.00297 |

## Where to read more

The design of each block, with the reasons for its sizes: The cells (doc/cells.md). What each
bench does and how it measures: The benches (doc/benches.md). Every review finding with the test
or run that covers it: the design review table (doc/design_review.rst). Design failures and their
fixes: doc/failures.md.

## Layout

![the drawn core](core_layout.png)

The core: `make layout` draws it (layout/core.py, gdstk over the kit's Magic device generators,
sized from the schematics by instance name), `signoff run signoff/core.toml` judges its drc, lvs
and pex. The input pair is interdigitated ABBA with dummies in its own n-well; the capacitor array
is common-centroid with a dummy ring and Cf at the centre, the trim units in the same array.

![the routed ctrl](ctrl_layout.png)

The ctrl, placed and routed by its OpenROAD flow (flow/, the ctrl_flow bench).
