# The benches

Each bench is a plain ngspice deck in benches/ that `signoff sim signoff/coltrimamp.toml BENCH
--corner CORNER` runs with the corner's models and the listed cells; the decks in
benches/include/ are bench parts that several decks share, and nothing in them is part of the IP.
The ctrl's benches run in Icarus from `make -C rtl tb`. A bench prints `name = number` lines,
which the sign-off reads as BENCH.name.

## Channel benches

| bench | rows | prints |
|---|---|---|
| noise | noise_x12, noise_x12_typ | vn_in_uv, vn_cds_uv, vn_az_uv, vn_smp_uv, vn_ktc_uv, vn_amp_uv, vn_chan_uv, cg_uv_e, vn_e, g_x12, f_split_khz, c_sigma_pf, c_in_pf, ron_az_kohm, n_explicit |
| noise_tran | none (a recorded run at tt) | vn_tran_uv, vn_tran_sigma_uv, n_pairs, vn_sampled_uv, vn_band_uv, vn_twice_uv, the terms by source |
| settle | settle_x12 | t_settle_us, step_v, t_slew_us, tau_ns |
| pm_az, pm_x2 | pm_az, pm_x2 | pm_deg, fu_mhz, t1k_db |
| inl | inl_x12 | inl_pct, swing_v, gain |
| startup | offset_x12, ready | vos_res_mv, t_ready_us, code, codeh, held, c1 .. c4, sat, vout_dark |
| startup_mc | offset_x12_mc, offset_x12_mc_target | as powerup |
| powerup | powerup_ready, powerup_offset | vos_res_mv, t_ready_us, t_bias_en_us, code, codeh, held, sat, vout_dark |
| powerup_en_rst | powerup_en_rst_ready, powerup_en_rst_offset | as powerup |
| powerup_en_ramp | powerup_en_ramp_ready, powerup_en_ramp_offset | as powerup |
| startup_cmp | offset_x12_cmp | as startup, and dvt_shift_mv |
| mismatch | offset_untrimmed | vos_out_mv |
| power | power, power_vddd, col_dark | p_active_uw, p_vdda_uw, p_vddd_uw, col_dark_v, i_vtrh_na .. i_vdark_na, i_refs_na |
| ghost | ghost_x12 | ghost_mv, vsig_v |
| readrow | dark_drift, gain_error | drift_mv, tx_offset_mv, col_tail_uv, gain_x2 .. gain_x12, gain_err_x2_pct .. gain_err_x12_pct, gain_err_max_pct |
| modes | modes_code, modes_gain, modes_bank, az_before_tx | code_delta, dout_mv, out_min_v, out_max_v, az_tx_margin_ns, bank_moves, code_a, code_b |
| searches | search_match | msb1_mv .. msb4_mv, vdf1_uv .. vdf4_uv, s2_s1_uv, s2_s1_signed_uv, half_step_mv |
| comp | comp_offset, comp_kick, comp_noise, comp_tdec | trip points, kickback, decision time, idle current, energy, noise, input capacitance |
| ota_ol | ota_a0_lo | a0_db_lo, a0_db_hi, gbw_mhz, pm_deg, pm_az_deg, ugf_az_mhz, fnd_over_ugf_az, i_ota_ua, vos_sys_uv, cin_inn_ff, vn_az_uv, i_col_ua, vcol_min_sat |
| core_op | | i_core_ua, vaz_mv |
| refs | ref_code, ref_vcm, ref_gain, gain_return | ref_code_mv, ref_vcm_mv, ref_gain_mv, e_c0_row1_mv .. e_c31h_row2_mv, f_row1_mv, f_row2_mv, q_CASE_LINE_fc, ncol_CASE_vtrimX, dvh_az_CASE_uv, dvl_az_CASE_uv, idc_CASE_LINE_na, idc_max_na, q_fs_vcm_fc, dvcm_az_fs_uv, dvcm_min_fs_mv, swing_v, g_x12_row1_mv, g_x12x2_row2_mv, g_x2x12_row3_mv, dark_twin_x2x12_mv, q_CHANGE_vcm_fc, ncol_x12x2_vcm, dvcm_max_CHANGE_mv, dvcm_min_CHANGE_mv, dvcm_az_CHANGE_uv, dvh_az_CHANGE_uv .. dvl_az_CHANGE_uv, daz_twin_CHANGE_uv |

**noise** (design review R8, R14, R17) gives the input-referred temporal noise at x12 with each
sampled term counted once, as the plan's revisions for the column array state it:

    vn_in^2 = int_1^f_c  S_out(f) 4 sin^2(pi f T_cds) df / G^2     vn_cds: below f_c, the CDS weight
            + int_f_c^1G S_d,az(f) / (2 pi f R_on Cin)^2 df        vn_az: the AZ instant, col free
            + int_f_c^1G S_out(f) df / G^2                         vn_smp: the ADC's sample
            + k T C_Sigma / Cin^2                                  vn_ktc: the AZ switch's kT/C

S_out is the .noise density of out in the amplify phase at x12 (pixel follower and row select,
column line, sink, OTA, switches, 1 pF), S_d,az that of v(x) - v(out) in the AZ configuration
with the AZ switch a noiseless R_on and col free, T_cds = 2.6 us and f_c = 1/(2 T_cds) =
192.3 kHz, both read from the readout timing, G the simulated x12 gain out/col at 10 kHz, T the
corner's temperature. The deck runs .noise three times: AZ from f_c to 1 GHz (50 points a
decade), amplify from 1 Hz to f_c and from f_c to 1 GHz (100 a decade), so f_c is a grid point
of each.

How the split is chosen and why nothing is counted twice. A source reaches the CDS difference
through two instants: the charge that the AZ switch freezes on x when az falls (transfer H_a) and
out at the ADC's sample T_cds later (H_s). Its share is int S |H_s - H_a e^(-j 2 pi f T_cds)|^2 df
= int S (|H_s|^2 + |H_a|^2 - 2 Re(H_s H_a* e^(j 2 pi f T_cds))) df. Below f_c the AZ loop (about 4
MHz) and the amplify loop (about 1 MHz) follow every source, H_a = H_s, and the integrand is S
|H_s|^2 4 sin^2(pi f T_cds): the CDS weight of the amplify density, which takes each source once,
the column's 1/f noise included. (For the OTA's own noise the AZ instant takes (C_Sigma -
Cf)/C_Sigma = 14/15 of the sample's transfer; the unweighted remainder, (1/15)^2 of its noise below
f_c, is about 1 uV^2 at tt (0.01 % of the row) and left out.) Above f_c the cross term turns with
period 1/T_cds in f and the split drops it; what remains is each instant's own power once, the AZ
analysis (col free, so the column's wideband noise frozen with the reset sample is in it) for the
first and the amplify analysis for the second. f_c sits at the first zero of sin(2 pi f T_cds),
where the dropped cross term, -2 int_f_c^inf S cos(2 pi f T_cds) df, is zero for a flat density;
for a 1/f density K/f it is 2 Ci(pi) K = 0.15 K, against the K ln(f_c/1 Hz) = 12 K that counting it
again below f_c would add. So the column's 1/f noise enters only through the CDS weight, and the
amplify phase's white noise once, at the sample. The first cut's form did both wrong, and the
errors nearly cancelled (design review R17): it held col at AC ground in the AZ analysis (dropping
the column's noise at the reset sample) and weighted S_out with the CDS weight over the whole band
(counting its white noise at both samples); it gave 109.3 uV at tt and 123.9 at ff_hot against
108.2 and 123.0 now. R17's failing case, the AZ term with col free from 1 Hz beside S_out at both
samples, would read 135.6 uV at tt (noise_tran's vn_twice_uv, 130.5, with kT/C).

vn_amp_uv is the amplify analysis' share, vn_cds and vn_smp together, which the model bench
reads. When the AZ switch opens, x keeps the charge that has flowed through it; its current is
(v(x) - v(out))/R_on, so the frozen charge has the spectrum S_d/(2 pi f R_on)^2, with the switch
a noiseless R_on (its own noise is the kT/C term). Nothing is read by a device's schematic name
(R14): R_on, C_Sigma and Cin come from one 10 kHz AC test in the AZ phase with x and out held at
their operating point (Re(Y_x) = 1/R_on, Im(Y_x) = 2 pi f C_Sigma, and the current into x from
an AC source on col is 2 pi f Cin v(col)). Every g5v0d10v5 device fully on in the analysed phase
(overdrive above 0.1 V, |vds| below a tenth of it, from an .op) gets BSIM4's charge-based
thermal noise (tnoimod 0, 4kT g_ds at V_DS = 0) through altermod on its own model copy, since
the kit's holistic model reads negative or nan there; devices in saturation keep the kit's
model. One negative or nan point in any of the three spectra voids the figure: the deck then
prints an error and no figure (without the explicit noise: 84 such points at ss, 3.63 V,
-20 C). On the schematic the first form of this deck gave the figure of the same formula read
by device names within 0.1 % at tt, ss_hot and ff_hot; its R_on is 5 % higher, since the AC test
sees the switch's diffusion resistance, which gds leaves out (signoff sim noise, 2026-12-22).
The comparator hangs on out through its swap gates as in readout, and its devices are found by
their operating point. The bench pixel is the one part read by name, as a bench part:
vn_chan_uv, the channel's own, leaves out its follower and row select from all three spectra.
x has no DC path in the amplify phase: a noiseless 1 TOhm from x to out sets its operating
point (pole near 0.04 Hz, below the band). cg_uv_e is the pixel's conversion gain at col and
vn_e the row in electrons at the pixel; n_explicit counts the devices given explicit noise in
the amplify phase. noise_out_density.txt, the datasheet's density plot, holds out's density in
amplify from 1 Hz to 1 GHz (the two amplify runs, f_c in both). Two elements carry nothing in
the row's run: a 0 V source between vcm and the OTA's + input (vinp) and 0 A into the sink's
mirror gate (inb); with `ngspice -D noise_tran` the deck also writes its three spectra (binary
rawfiles) and the transfers from vcolac, vinp and inb for the transient check.

At the five corners (`signoff sim signoff/coltrimamp.toml noise --corner
tt,ss_hot,ss_cold,ff_hot,ff_hot_chigh -j 2`, 2026-12-23, the core extracted; the first cut's
figures from the same command on the deck before this form), uV rms at the input:

| corner | vn_cds | vn_az | vn_smp | vn_ktc | vn_in | first cut: amplify, AZ, kT/C, vn_in |
|---|---|---|---|---|---|---|
| tt | 47.61 | 71.96 | 53.90 | 36.83 | 108.2 | 90.99, 48.11, 36.83, 109.3 |
| ss_hot | 50.73 | 71.98 | 54.51 | 37.78 | 110.2 | 93.44, 49.42, 37.78, 112.3 |
| ss_cold | 42.52 | 62.55 | 48.18 | 31.72 | 95.12 | 81.32, 41.29, 31.72, 96.56 |
| ff_hot | 53.46 | 82.58 | 59.96 | 43.10 | 123.0 | 101.5, 56.44, 43.10, 123.9 |
| ff_hot_chigh | 53.39 | 74.46 | 56.68 | 37.79 | 114.2 | 97.53, 50.13, 37.79, 116.0 |

**noise_tran** (R17) checks the estimate once at tt against a transient run with seeded noise
sources; scripts/noise_tran.py (a command bench, cell core, csink, comp) runs it through the
sign-off's header and netlist: `signoff sim signoff/coltrimamp.toml noise_tran --corner tt -j 2`.
No row reads it, so `signoff run` and CI leave it out: its 800 rows took 28 minutes on two cores,
far over the two minutes a CI bench may take at one corner. The script

- runs noise.sp with `-D noise_tran` and groups every device's contribution by where its noise
  enters, from its name's bench part or the nets on its drain and source: the column (pixel,
  column line, the sink's output and cascode bias, the bank and trim switches on col or a
  capacitor plate), the sink's mirror gate nbias (its input diode and cascode) and the OTA (any
  device on a net of xota). The comparator and the AZ switch, the rest, carry 0.01 uV. The
  resistors, which ngspice's noise plot does not list one by one, enter as the remainder of
  the total, on the column (its line is 600 Ohm in series with col). The groups' terms must add
  up to the deck's own within 0.2 %, or the check fails;
- sizes one equivalent source a group from the amplify density and the AC transfer at its
  place: a voltage in series with col (where vcolac sits), a voltage in series with the OTA's +
  input (vinp) and a current into nbias (inb), S_e = S_out,group / |H_amp|^2. The same source
  through the AZ transfer gives the group's AZ term within 0.03 % for the column and nbias, and
  5 % high for the OTA (its inner nodes), 0.5 % of the sampled power in all;
- draws the three sources with one fixed seed (20261223) as one circular series each, shaped
  in frequency to S_e on 2.5 ns samples over all 800 rows (2.96 ms, so from 338 Hz up), rolled
  off above 50 MHz (fourth order) and pre-emphasised for the filesource's linear interpolation;
- runs the bench of noise.sp through 800 readout rows as two transients of 400 rows side by
  side, each on its half of the series: RS on, RST for 0.4 us at each row's start, az falling
  at t0 and rising 1 ns after the ADC's sample, no TX and no charge (a dark pixel), the sources
  on a filesource, largest step 2.5 ns;
- takes out at each row's ADC sample, leaves out the first three rows of each run (the sink's
  mirror filter settling), and refers the samples' spread about their mean to the input by G:
  each sample is one CDS pair (reset level frozen when az falls, signal at the sample). A run
  of eight rows without noise gives the dark level's own spread from row to row.

The transient holds what the estimate's split approximates: the real switched AZ, the frozen
charge, the amplify phase's settling from it and the correlation of the two instants below and
above f_c. It does not hold the AZ switch's kT/C, which both take as the computed term, and
vn_sampled_uv = sqrt(vn_cds^2 + vn_az^2 + vn_smp^2) is what it must match; vn_band_uv is the same
estimate from the three equivalent sources within the generated band. The uncertainty of the
transient figure is that of an rms from N independent Gaussian pairs, sigma/sqrt(2 (N - 1)).

The run (`signoff sim signoff/coltrimamp.toml noise_tran --corner tt -j 2`, 2026-12-23, 28 minutes
on two cores, the core extracted): 794 pairs give vn_tran_uv = 100.5 uV rms, plus or minus 2.5 uV
(one sigma, 2.5 %), against 101.7 uV for the estimate's sampled terms (vn_band_uv 101.8): 1.2 %
low, half a sigma. The two runs gave 97.8 +- 3.5 and 103.2 +- 3.7 uV; successive pairs correlate by
-0.012 and pass a normality test (p = 0.43); without noise the dark level moved 0.28 uV from row to
row. With the computed kT/C the transient's row is 107.0 uV against vn_in_uv 108.2. R17's failing
case (the AZ term with col free from 1 Hz and S_out at both samples) gives 130.5 uV sampled, 135.6
with kT/C: 12 sigma above the transient. The first cut's form, 102.9 uV sampled at tt, also lies
within one sigma: its two errors cancel at tt to 1 %, so the run cannot tell it from this form.
What the run shows is that this form, whose terms follow from the split above, agrees with the time
domain within one sigma (2.5 %) at tt.

Numerical settings: with the sources rolled off above 50 MHz, out at the samples of a four-row
scratch run moved by at most 9 uV (0.7 uV at the input) between reltol 1e-3, 1e-4, 1e-5 and
1e-6; with sources up to 200 MHz it moved by 0.17 mV, a tenth of the noise.

**settle** (R1, R10) runs one readout row in the timing of R1: hard reset, AZ, then TX for 1 us,
with the pixel's charge arriving in the last 50 ns of TX, the worst case for settling (R10), for
a step of about 1 V at out. t_settle_us is the time from the end of TX to the last exit of out
from the band of +-0.1 % of the step (1 mV) about its final value, taken 5 us after TX. step_v is
the final value less the dark level before TX, t_slew_us the time from the charge's start to
within 10 % of the step, and tau_ns comes from the 10 mV and 1 mV crossings of the error's tail.
TX's own feedthrough onto fd pulls out below the dark level while TX is high (the OTA leaves its
linear range); the settling counted includes the recovery from it.

**pm_az** (R2) and **pm_x2** measure the loop's phase margin in auto-zero and at x2. In pm_az the
AZ switch (transistors, on) closes the OTA in unity gain; out carries the ADC's 1 pF, the
comparator's input and Cf, x carries C_Sigma (Cin at x12 on the column, trim units on their
references); the pixel is in reset, row select on. In pm_x2 the AZ switch is off, banks B, C, D
have their bottom plates on vcm and bank A on the column; out carries the ADC's 1 pF and Cf. Both
take the loop gain from pm_loop (below).

**inl** gives the INL at x12 over a 1.2 V output swing (row inl_x12, judged at ss_cold and vdd
3.0 V). After one auto-zero, 12 equal charge packets from the bench pixel, 1 us apart, step out
from the dark level (0.9 V) up by about 1.2 V: 13 levels. The first packet comes 1.1 us after az
falls, so that the dark level is read settled, not 50 ns after the AZ switch opens (on the
extracted core that early read alone gave 0.72 %). Each level is read 50 ns before the next
packet, at col and at out. The INL is the largest distance of out from the least-squares line of
out against col, as a share of the swing; reading col itself leaves the pixel's own
nonlinearity out. gain is the slope of that line.

**startup** (offset_x12, ready) runs the whole channel on transistors (sink, OTA, capacitor
network, trim DAC, comparator, level shifters) with its ctrl through d_cosim, in the run of
startup_run (below). The core's worst mismatch sample is inserted as vcm - vdark = vins
(architecture: Benches): vins = worst - mean of the mismatch bench's 50 samples at tt in
`signoff run signoff/coltrimamp.toml` (make test on a clean clone, 2026-12-22; the same to
0.001 mV before the RST change): mean -0.394 mV, worst sample seed 14 at +3.729 mV, so vins =
+4.124 mV (the other extreme, seed 49, lies 4.062 mV below the mean).
Without the half step's divider the core has two mismatch devices fewer, and the same seeds draw
other values for the rest: the mismatch bench's 50 samples at tt (`signoff sim
signoff/coltrimamp.toml mismatch --corner tt -j 2`, 2026-12-23) give sigma 1.846 mV (1.919
before), mean +0.152 mV, the worst sample seed 34 at +5.158 mV (5.005 mV above the mean) and the
other extreme seed 19 3.925 mV below it; seed 14 now reads +2.238 mV. The OTA's fold-node
clamps add two devices more, and the draw moved again: sigma 1.883 mV, mean -0.043 mV, the worst
sample seed 11 at +4.405 mV (4.447 mV above the mean), the other extreme seed 36 at -4.434 mV
(4.391 mV below it) (`signoff sim signoff/coltrimamp.toml mismatch --corner tt -j 8`,
2026-12-23). vins is now +4.447 mV, and the searches bench's -4.391 mV.

**powerup** runs the channel up from zero: vdda, vddd, the references, the row driver's levels
and ibias ramp linearly in 10 us (powerup_run, the bench part); the clock starts at the ramp's
end, rst_n releases 0.3 us later, the timing generator's AZ (gain 11) runs from 0.2 to 0.8 us
after the ramp, en rises 2 us after ibias is full (the least the bias rule allows), and the dark
row starts 25.2 us after en. The core's worst sample is inserted as in startup. The deck prints
no figure unless ready rises after en, before the row, and holds to the sample. d_cosim's bridges
drive at the corner's vddd from the start, so in reset the shifters' inputs sit above the ramping
vddd until the ramp ends.

**powerup_en_rst** and **powerup_en_ramp** (R23) run powerup's ramp with the calibration's start
moved: rst_n releases 2 us after the ramps (ibias on 2 us before the release, the sensor's rule
when en is high at the release), and en rises 0.2 us after the release (within the ctrl's two-flop
synchroniser of it), or is high from the start of the ramp through reset. Each must calibrate
once: ready is timed from en's edge or the release, the later, and the dark row after it must
meet the offset row. The decks set trel_d, ten_d and the source ven; benches/include/powerup_run.spice
holds the rest.

**startup_cmp** (R20) runs startup at ff_hot_chigh with the comparator's offset set by a threshold
shift of its input device xm1, added to the corner's own delvto of that device (read first, since
`alter` replaces it): a quarter and three quarters of a step (0.4 and 1.2 mV at out), both signs,
with the inserted sample at four points of one step (3.967 to 5.167 mV, the worst sample 4.447 mV
among them). The row's `at` sets dvt and vins, 16 runs. The four searches then end on other codes,
but the held value must not move with the comparator's offset, and the residual stays within the
hold's error (-1/2 to +1/4 step) of the readout's own shift.

**startup_mc** (R3, R7) is the powerup run with nothing inserted (vins = 0): the sign-off's
fixed-seed samples at tt, ss_hot and ff_hot_chigh put mismatch on every device, the comparator's
included, so each sample's residual shows whether the swapped searches remove the comparator's
offset. It runs the power-up order, not startup's operating-point start: from an operating point
with x floating, out sits at a rail, and the AZ loop's slow return from there (0.2 to 0.3 V/us at
ff_hot_chigh) left one first search of 36 at code 0 (doc/failures.md, item 75).

**mismatch** (offset_untrimmed, R2) reads one dark readout row in the timing of R1 with the trim
held at the reference code: the output offset out - vcm at the ADC's sample (t0 + 2.6 us) is what
calibration must trim. Without mismatch it is the corner's systematic offset (the AZ switch's
charge injection left over by its dummies, the OTA's finite gain, TX's feedthrough); with the
sign-off's mismatch samples at tt, its spread, and the worst sample that startup inserts.
vos_out_mv is signed: the row takes its sigma over the samples. After the sample, one charge
packet (about 0.6 V at out) gives the column's gain, read 1.5 us later as out against col
(gain_x12): make fpn takes each sample's gain error from it. The packet starts after the sample,
which stays a time point of the run.

**power** (R6, R11) runs the whole channel with its ctrl through d_cosim at the typical corner:
reset, one AZ that loads gain 11 (x12), the calibration from en at 1 us, then two dark readout
rows in the timing of R1 from 25 us. Power is averaged over the two rows (25 to 32.4 us), after
ready, with the clock gated. vdda carries the OTA, sink, bias (the bench's ibias is drawn from
vdda), the comparator (idle: no strobe in readout; counted, though the row leaves it out) and the
shifters' 3.3 V side. vddd carries the shifters' 1.8 V side, simulated, plus the ctrl's own
power, which d_cosim cannot give: p_ctrl from benches/include/ctrl_power.spice, which `make flow`
writes from OpenSTA on the routed ctrl (tt, 1.8 V, extracted parasitics, the activity of a
gate-level readout at 10 MHz after ready); the ctrl_power_include row fails when it is stale. The column's dark level (R6) is read at
the first row's sample. Each reference's mean current over the same two rows (i_vtrh_na .. i_vdark_na, the largest
i_refs_na) shows that the whole channel draws none statically: at tt (2026-12-23, the held
code 17 with codeh after the calibration to 16.5) at most 2.33 nA, on vtriml, which is the trim
plates' charge moved at each row's AZ and back (about 8.6 fC a 3.7 us row), the refs bench's
charge evidence; with the reference code held (the earlier ctrl's 16) it read 0.063 nA. The poly
divider for the half step drew 6 uA from vtrimh before vtrimm.

**ghost** (second review, case 1) reads two rows of the same column in the timing of R1: row n
(pixel A) about 1.2 V above dark, then row n+1 (pixel B) dark. The column must climb back from
row n's level within the 0.5 us of source-follower settling before az falls, or a ghost of row n
stays in row n+1. The deck runs the pair twice, with row n bright and with row n dark, and
ghost_mv is the magnitude of the difference of out at row n+1's sample (t0 + 2.6 us); vsig_v is
row n's output step.

**readrow** runs one readout row in the timing of R1, RS held on 1 us past the ADC's sample. Dark
row at x12 with TX pulsed and no charge: drift_mv = |out 1 us after the sample - out at the
sample|, how far out still moves after the ADC has taken it (in the first cut the column kept
falling after TX's feedthrough, which calibration, with the pixel in reset, never sees);
tx_offset_mv is out at the sample with TX pulsed less without, TX's net feedthrough; col_tail_uv
is col at the sample less col when az falls, without TX: the column's own tail after RST, which
the AZ sample misses and calibration never sees (x12 times it lands on out). Lit rows at x2, x4,
x8, x12 carry the charge for about 1 V at out, moved in the first 100 ns of TX: gain = (out lit -
out dark) / (col lit - col dark) at the sample, both runs TX pulsed; gain_err_pct = 100 (gain /
(Cin/Cf) - 1) with Cin/Cf = 4, 8, 16, 24 Cu over 2 Cu, and gain_err_max_pct is the largest
magnitude of the four.

**modes** (R5; second review, case 2) runs the whole channel with its ctrl through d_cosim in one
transient with two calibrations (the ctrl's Icarus image runs once a deck). Calibration A (en at
1 us): the timing generator pulses az three times in the middle of searches 1, 2 and 4, which the
ctrl must ignore; in the lit readout row A after it (from 25 us) the gain pins drop to 00 (x2)
and back while x floats, and bank must not move before the next AZ. en falls at 29 us and rises
at 30 us: calibration B without pulses, then the same lit row B (from 54 us) without the gain
toggle. Both rows carry about 0.5 V of signal, so an AZ switch still closed when TX rises would
also show as a short signal; the deck times the AZ switch's 3.3 V gate (falling through vdd/2)
against TX (rising through vdd/2) in row A. code_delta is |held code after A - after B|, dout_mv
|out in row A - row B| at the sample, bank_moves the bank lines that move while az_i is low in
row A.

**searches** (R13) runs the whole channel of startup with vins = -4.391 mV (the other extreme of
the mismatch bench's samples, seed 36, 4.391 mV below the mean) to the first strobe of search 4.
The first strobe of every search compares the MSB trial, code 16, so out - vdf there (vdf: the
comparator's vdark input behind R_b, C_b) differs between searches only by what is still
settling, by what an AZ stored, and by the half step of searches 3 and 4. msb1_mv .. msb4_mv are
out - vdf 2 ns before each search's first strobe rises, vdf1_uv .. vdf4_uv are vdf - vdark there,
s2_s1_uv is |msb2 - msb1| (search 1 against a search after a short AZ, neither with the half
step), and half_step_mv is (msb3 + msb4 - msb1 - msb2) / 2, the half step as the comparator sees
it.

**comp** measures the comparator with cal high (calb = 0): trip points with swap 0 and 1 (offset
and kickback error), decision time at 0.5 mV overdrive, idle current, energy a strobe and a noise
estimate, and the capacitance that out sees in calibration and in readout (cal low, calb = 1, both
swap paths open). The out side is driven as the OTA drives it in amplify (R3): R_o = 1/(beta gm)
= 15 / 150 uS = 100 kOhm, the OTA's closed-loop output resistance at low frequency, and C_o = the
1 pF ADC load (ideal, as the specification states it) plus Cf in series with C_Sigma, 0.3 pF with
4.5 pF = 0.28 pF, a kit MIM so that it follows the capacitor corner as Cf does. R_o C_o = 128 ns,
the loop's settling time constant. vdark is a stiff 0.9 V. The trip points come by bisection, the
noise from the standard StrongARM estimate with figures from the waveforms.

**ota_ol** is the open-loop bench of the OTA with the column sink that biases it. The OTA's
inverting input is DC-servoed so that out sits at vt (0.9 V, then 2.1 V): a unity copy of (out -
vt) reaches node sx through 1 GH, sx is held by 1 F to ground, and the AC test source sits in
series between sx and inn, so the loop is closed at DC only (its corner is near 5 uHz). T =
-v(out)/v(inn, sx) is then the loop gain of the OTA in unity feedback. a0_db_lo and a0_db_hi are
|T| at 1 Hz with out at 0.9 V and at 2.1 V; gbw_mhz and pm_deg the unity-gain frequency and phase
margin into 1.15 pF (the lower of the two output levels); pm_az_deg and ugf_az_mhz the same into
5.5 pF (1 pF + C_Sigma, auto-zero) without the AZ switch (pm_az has it); fnd_over_ugf_az lumps
the non-dominant poles into one, its frequency over ugf_az_mhz from the excess phase there, 1 /
tan(90 - pm_az_deg). i_ota_ua is the OTA's current from vdda with its bias branches (out at
0.9 V), vos_sys_uv the magnitude of the systematic input offset, cin_inn_ff the capacitance into
inn at 100 kHz (the input pair's share of C_Sigma), vn_az_uv the rms noise at out of a second OTA
in unity gain into 5.5 pF, 1 Hz to 1 GHz (the auto-zero noise that freezes on x, R8, before the
C_Sigma/Cin factor), i_col_ua the sink's current at col = 1.3 V and vcol_min_sat its compliance,
the col voltage at which I_col has fallen 1 % below its value at 1.3 V. The OTA and the sink have
separate supplies so that the OTA's current is read alone; ibias (2 uA) is the bench's.

**core_op** settles the drawn core in its auto-zero phase, oo and out joined as at the top level:
the AZ switch closes the OTA in unity gain (x to out), every bank and trim bit is low, and the
sink's diode gives nbias from the bench's 2 uA. The supplies ramp in 1 us and the figures are
read 20 us later, from a transient (ngspice's operating point of this loop needs its transient
fallback): i_core_ua is the current from the core's vdda (the OTA and its bias branches), vaz_mv
the magnitude of out - inp, the offset that auto-zero stores on x.

**refs** (the plan's revisions for the column array, trim references; R19) puts the channel's five
references on lines of the array's length with 150 columns on them. One column is on transistors:
the bench pixel, column line, sink, the extracted core (at x12 but in the gain run) and the
comparator as in readout (cal low). Each line (benches/include/reflines.spice) runs from a
reference source, a buffer of output resistance rout = 50 Ohm decoupled by cdec = 1 nF at the
array's edge, over 3 mm of metal 4, 2 um wide (150 columns x 20 um; 1,500 squares at 0.056 Ohm/sq,
the kit's high sheet resistance, at every corner: 84 Ohm; 1 pF of wire), in ten sections of 15
columns, and the transistor column sits at the far end. The other 149 columns are lumped: a
current-controlled current source at each section's end draws 15 times (14 at the far end) the
transistor column's own current on that line, read through a 0 V source at its pin, so each lumped
column draws the transistor column's charge with its time course at every edge, the switches'
charge and the wiring's coupling in the extracted core included. The evidence is printed: the
transistor column's charge from each line in the 0.9 us after the code edge (q_CASE_LINE_fc: 6.3 to
9.7 fC on vtriml at code 0, 10.5 to 13.4 fC on vtrimh at code 31 over the five corners), and the
trim sources' charge over it in the same window (ncol: 150.5 to 153.7 for those two, 2026-12-23),
150 columns within the charge that stays on the line. The disabled banks' switches sit on the
core's vcm pin, behind the same 0 V source, so the copy carries their charge too: at a change from
x12 to x2 the transistor column gives vcm 2.31 to 4.82 pC (q_x12x2_vcm_fc) and the vcm source takes
150.10 to 150.19 times it (ncol_x12x2_vcm) from the bank edge to az's fall. A second column, its
twin (its own pixel, line, sink, core and comparator), sits on stiff sources of the same levels in
the same run; each figure is v(out) - v(outs) at one instant, so both take the same time steps
(doc/failures.md, item 95).

The timing is two rows of the readout timing after a lead-in in which the row before held the
same code; the trim plates sit at the reference code 16 in AZ and move to the held code one clock
after az falls, as the ctrl moves them, and return when az rises at the sample. ref_code runs
three transients with every column holding code 0, code 31, and code 31 with the half step held
(its plate on vtriml in readout), dark rows with TX pulsed; e_CASE_rowN_mv is the dark level on
the lines less the twin's, and ref_code_mv the largest |e(31) - e(0)| of the two rows and both
31 cases. ref_vcm has every column read two full-scale rows (2.45 fC, 1.19 to 1.25 V at out) at
code 16 with vcm and vdark on their lines and the trim lines stiff; ref_vcm_mv is the larger
|v(out) - v(outs)| at the two samples. The second row's AZ follows the first row's az rise, at
which out falls 1.2 V with x on out and every OTA's input pair draws its tail's charge from vcm:
the line dips 6.0 to 7.3 mV (dvcm_min_fs_mv), and whatever is left when az falls reaches out with
the noise gain of about 14 (dvcm_az_fs_uv: vcm at the column then). The bench also prints each
reference's mean current into the transistor column over the 0.4 us before row 2's sample, where
nothing moves (idc_CASE_LINE_na; idc_max_na at most 0.044 nA over the five corners).

ref_gain (R19's gain change) runs a fifth transient of three dark rows at code 16 with all five
lines on: x12 in row 1 and the rows before it, x2 from row 2's AZ, x12 again from row 3's AZ. The
bank lines move as the ctrl moves them, at the first clock edge with az_i high, one clock after az
rises at the previous row's sample, 1.0 us before az falls and 0.1 us before RST rises; every
column changes together. g_x12_row1_mv, g_x12x2_row2_mv and g_x2x12_row3_mv are v(out) - v(outs) at
each row's sample, and ref_gain_mv the larger magnitude of rows 2 and 3. Both directions are
needed: they load the lines differently, and both miss at the ff corners. From x12 to x2 the 20 Cu
of each column's disabled banks leave col (1.9 to 2.2 V in a dark row) for vcm, 2.31 to 4.82 pC a
column, 350 to 720 pC for 150 columns (more than R19's 270 pC, which took col at about 1.5 V), and
vcm's far end rises 420 to 900 mV (dvcm_max_x12x2_mv); from x2 to x12 the plates leave vcm and the
column's net charge from vcm is 5 to 6 fC (q_x2x12_vcm_fc), but x is kicked up 0.5 to 0.65 V and
the OTA must bring out back within the AZ. Row 1, a row at x12 after rows at x12, also gives the
channel's own move, whatever its references: dark_twin_x2x12_mv is the twin's dark level in row 3
less in row 1. daz_twin_CHANGE_uv is the twin's out when the changed row's az falls less when row
1's az fell, what its AZ has not brought back; dvcm_az_CHANGE_uv and dvh_az .. dvl_az_CHANGE_uv are
the lines at the column then. The run costs one transient of three rows (5.6 s of ngspice's
analysis at tt, against 3.9 to 4.2 s for each two-row run): the run folder at tt spans 24.3 s,
against 19.7 s without it (`signoff sim` at tt, one after the other, 2026-12-23).

At the five corners before the OTA's fold-node clamps (`signoff sim signoff/coltrimamp.toml refs
--corner C -j 2`, one corner at a time, 2026-12-23; the figures of the design are the sign-off's,
in the README):

| corner | ref_code, mV | ref_vcm, mV (row 1, row 2) | ref_gain, mV (x12 to x2, x2 to x12) | the twin's own move, x2 to x12, mV | dark level less the twin's, code 0, row 1 | idc_max, nA |
|---|---|---|---|---|---|---|
| tt | 0.0000669 | 0.0250 (-0.0239, -0.0250) | 0.338 (0.026, 0.338) | 2.57 | -0.0264 mV | 0.0099 |
| ss_hot | 0.000113 | 0.0489 (-0.0489, -0.0295) | 0.513 (0.012, 0.513) | 2.70 | -0.0481 mV | 0.033 |
| ss_cold | 0.0000911 | 0.0193 (-0.0191, -0.0193) | 0.0206 (-0.0066, 0.0206) | 0.62 | -0.0193 mV | 0.0063 |
| ff_hot | 0.0000834 | 0.0305 (-0.0303, -0.0305) | 2.95 (0.244, 2.95) | 6.53 | -0.0343 mV | 0.017 |
| ff_hot_chigh | 0.0000939 | 0.0655 (-0.0655, -0.0290) | 37.0 (3.27, 37.0) | -69.0 | -0.0673 mV | 0.044 |

The trim lines' edges are gone within the AZ at rout cdec = 50 ns, so ref_code is tenths of a
microvolt; what the lines leave on every row is vcm's kick at az's fall, the same at every code
and in a dark or a bright row (the dark level less the twin's above), which ref_vcm takes. The
source was sized on vcm: at tt 200 Ohm with 1 nF gave ref_vcm 2.49 mV and ref_code 0.008 mV, and
1 kOhm with 1 nF (R19's failing case, tau 1 us) ref_code 0.82 mV and ref_vcm 13.2 mV (hand runs
of the sign-off's deck with rout changed). The line's width hardly matters: 84 against 21 Ohm
moved ref_vcm by 3 uV (a scratch sweep at tt).

ref_gain was missed at four corners before the OTA's fold-node clamps (0.34 mV at tt, 0.51 at ss_hot, 2.95 at ff_hot, 37 at
ff_hot_chigh; 0.021 mV at ss_cold), and the change that misses it is x2 to x12, which moves almost
no charge on vcm (design failures, item 99). The 720 pC of the other direction are gone from vcm
within the AZ at tt and the ss corners (vcm at most 4.4 uV off at the column when az falls); at the
ff corners both directions miss because the channel itself is not back. After the kick the OTA
returns out at only 0.86 V/us at tt and 0.75 V/us at ff_hot_chigh: the vcm-side input device's
drain, the fold node, rises to the tail and the x-side device takes part of the tail's current,
which leaves 2 I_sink - I_tail (about 5.6 uA at the nominal currents) to pull out down. For those
0.5 to 1 us every OTA draws about 0.25 uA from vcm (the far end sits 3.5 mV low on 50 Ohm over 84
Ohm at tt), and x's slope pulls col down through Cin (14 mV at tt); col comes back only after RST
has released the pixel, and its tail runs on past az's fall into the sample: 2.6 mV of the twin's
own dark level at tt, and 69 mV at ff_hot_chigh, where the return is not done when az falls. A
source of 10 Ohm over a 21 Ohm line (8 um wide) for vcm alone brings ref_gain to 0.034 mV at tt and
0.064 mV at ss_hot, but leaves 0.31 and 5.7 mV at the ff corners and the channel's own move as it
was. Clamps on the OTA's fold nodes (a diode-connected NMOS, W 1 um L 1 um, on each, added to the
extracted core in a scratch copy) gave ref_gain 0.019 to 0.039 mV and the twin's own move 0.013 to
0.079 mV at the five corners on the present 50 Ohm source (hand runs of the sign-off's deck,
2026-12-23). That fix is made (cells/ota.spice, XMK1 and XMK2, drawn in the core): ref_gain 0.021 to 0.049 mV
and the twin's own move (row gain_return) 0.061 to 0.180 mV at the five corners (`signoff sim
signoff/coltrimamp.toml refs`, 2026-12-23, the drawn core extracted); the requirement on the
sources stays as the datasheet states it.

## Shared bench parts

**readout** (architecture: Operation, Readout; R1, R6) holds the bench's pixel, column line and
readout timing. A row of 3.7 us on the 10 MHz grid, from its start:

| time | what happens |
|---|---|
| 0 | RS on, RST on (hard reset); az high since the previous row's sample, the OTA in unity gain |
| 0.4 us | RST off: fd holds the reset level (its kT/C is correlated and cancels in CDS) |
| 0.9 us = t0 | az falls after 0.5 us of source-follower settling; the reset level is held on Cin |
| t0 + 0.1 us | trim plates move to the held code (one clock after az falls); TX rises |
| t0 + 1.1 us | TX falls (1 us of charge transfer) |
| t0 + 2.6 us | the ADC samples out (T_cds = 2.6 us); az rises 1 ns later for the next row |
| t0 + 2.8 us | row ends (RS off) |

Two of these times are requirements on the sensor's timing generator. RST is held 0.4 us with RS
on: while RST holds fd the column swings with the follower at its full gm, but once fd floats
the follower's gate capacitance makes fd follow col and the column settles several times slower;
with RST off at 0.2 us the column was still climbing after a full-scale row when az fell (ghost
9.5 mV at ss_hot), at 0.4 us 0.57 mV (signoff sim ghost, ss_hot, 2026-12-22). az rises at the
ADC's sample, not at the row start: the OTA then has 0.6 us, not 0.4, to bring out back from the
previous row's level before RST releases; with az rising at the row start x still slewed when fd
was released, pulled col through Cin, and fd kept the error (ghost 3.7 mV at ff_hot_chigh, 0.18
mV with az at the sample; scratch runs of ghost.sp, 2026-12-22).

**channel** is the whole channel on transistors with its ctrl through d_cosim, as the startup,
power and modes benches drive it; the ctrl is rtl/coltrim_ctrl.sv behind rtl/coltrim_cosim.sv,
compiled by `make -C rtl vvp`. The including deck sets .param vins (an offset inserted as vcm -
vdark) and the timing generator's en, az, gain, RS, RST, TX and charge sources.

**startup_run** is the calibration at power-up and one dark readout at x12 on the whole channel,
shared by startup and startup_mc; the including deck sets .param vins. rst_n releases at 0.3 us;
the timing generator gives one AZ (0.2 to 0.8 us) in which gain 11 (x12) loads the bank; en rises
at 1 us with the pixel held at reset (RS and RST on); four searches; ready. Then one dark readout
row in the timing of R1 from 25 us: RST off at 25.4 us, az falls at t0 = 25.9 us, TX (no charge)
from 26.0 to 27.0 us, and the ADC's sample at t0 + 2.6 us = 28.5 us. vos_res_mv is |out - vdark|
at the sample, t_ready_us en to ready, code the held code, and c1 .. c4 each search's code as the
ctrl's image prints it.

**core_bench** holds the supplies, references and loads around the core for the decks that hold
the core without the top level: the analog supply, the bench's 2 uA bias, vcm and vdark at
0.9 V, the trim references, the 3.3 V control levels bon and boff, the column sink, and the ADC's
1 pF on out.

**pm_loop** gives the OTA loop's gain by Tian's break for pm_az and pm_x2. The core is one block
(drawn and extracted) with the OTA's output on a pin of its own, oo, apart from out (Cf, the AZ
switch); the top level joins them (R12). The bench breaks the loop there: a 0 V source and a
current injection between oo and out, two .ac runs for the voltage and current return ratios Tv
= -v(oo)/v(out) and Ti = i_p/i_q, and T = (Tv Ti - 1)/(Tv + Ti + 2), which holds whatever the
impedances on either side of the break. The including deck sets .param azon (1: AZ switch on) and
the bank levels e0 e1 e2; it prints pm_deg, fu_mhz (the loop gain's crossover) and t1k_db (the
loop gain at 1 kHz).

## Tables

**gmid** (`ngspice -b tables/gmid.sp` from the project root) writes build/tables/nfet_g5v0d10v5_tt.csv
and build/tables/pfet_g5v0d10v5_tt.csv: one row a (L, VGS) point of a W = 5 um, one-finger device
(diffusion extension 0.29 um) at tt, 27 C, |VDS| = 1 V, VSB = 0, L = 0.5, 1, 2, 4 um, with columns
l_um, vgs_v (|VGS|), id_w_ua_um (ID/W), gm_id, ft_mhz and gm_gds. ft = gm / (2 pi Cgg,total),
Cgg,total = cgg + cgso + cgdo (the model's cgg leaves out the overlap capacitances; an AC probe of
the gate current matched this sum within 1 %). A run with the sign-off tool's start-up file
(ngbehavior=hsa) gave the same table to the sixth digit.

**ls_delay** (`ngspice -b tables/ls_delay.sp` from the project root, for make tables) builds, for
each corner of the sign-off limits (process, analog and logic supply, temperature), a small
circuit that drives ls_up and ls_dn, and appends one line a corner to build/tables/ls_delay.csv:
the rise and fall delays (50 % to 50 %) of ls_up's out and outb into 20 fF each (a CMOS switch
pair or a trim DAC bottom-plate switch gate, with wire), of ls_dn's out into 10 fF (a
sky130_fd_sc_hd input with wire), and the largest idle supply current (vdda or vddd) in either
input state. ls_up is driven by a 1.8 V edge of 0.2 ns (a sky130_fd_sc_hd driver), ls_dn by a
3.3 V edge of 0.5 ns (the comparator's latch).

## The ctrl's benches

**ctrl_tb** (`make -s -C rtl tb`, rtl/tb_coltrim_ctrl.sv) runs the ctrl's RTL around the
channel's real-number model (rtl/coltrim_model.sv, module coltrim_chan) in Icarus: the ctrl's
az_i, d, dh, bank, swap, strobe and cal drive the model, and the model's cmp closes the
calibration loop. The bench sets each case's ideal code t (out = vdark at code t with the
half-step plate on vtrimm; the model's set_column vos_u = (t - 16) steps, with vdark = vcm =
0.9 V) and comparator offset o (steps); the model's noise is off except in one case. The
reference is the four searches computed in the bench from the model's own settled output,
out_static, and the hold rule on their sum S: h = (S + 2) >> 1, code = (h + 1) >> 1 at most 31,
codeh = h odd below the clamp (R4, R13, R20); a decision whose comparator input lies within
10 uV of zero may go either way (the settling tail at a strobe is below 4.3 uV), and the
reference takes both; sweep_ties counts the cases with such a tie. A case fails when the ctrl's
code, codeh or sat is not one the reference allows (model_mismatches). After each calibration a
readout row (AZ of 5 clocks, then 12 clocks of amplify) gives out - vdark in steps through the
model with the plate as the ctrl holds it; it must match the model's static out at the held code
and half step within 0.001 step (readout_plate_errors), and over the cases with sat low its
largest, most negative and largest-magnitude values are worst_residual_pos_steps,
worst_residual_neg_steps (a magnitude) and worst_residual_steps (the plan's bound: -1/2 to +1/4
step). The sweep runs t from -1 to 33 (past both rails) at 1/40 step against o from -1/2 to +1/2
step at 1/40 step (the held value repeats in o every half step), then o out to 4 steps of either
sign at 1/40 step over one step of t: 66,960 cases. t sits half a grid step off the grid of o,
so every decision is at least 1/80 step (20 uV) from its tie and none ties; the worst residuals
are then 1/80 step inside the bounds' edges. The start-rule cases (R23, start_rule_fails): en
rising at each clock from 8 before to 8 after rst_n's release; en held high through resets
released at ten points of a clock; a rst_n pulse (4 ns to 3 clocks, at a seeded point of the
clock) at every clock of a calibration, with en kept high and with en dropped while rst_n is
low; pulses in readout after ready with az high and low, en high and low. With en high after the
release exactly one calibration must begin and complete, with the model's held value, and none
follow it in 300 clocks; with en low none may begin in 300 clocks, and one must complete once en
rises; az_i must be high from 1 ps after rst_n falls until it rises. The directed cases follow
the design review (R4, R5, R11, R13, R20) and the second review's cases 2 and 3: protocol,
zero-latency az_i, d and dh one clock after az falls, the held half step in a readout row, bank
loading, clock gating in readout, en low, az ignored in calibration, aborts in searches 2 and 4,
the start latency, and one calibration with the model's noise on (seed 20261222, sigmas the
README's tt comp_noise and noise_x12, 202 and 109 uV rms) whose held value must lie within a
step of the noiseless one with at least one decision moved by the noise. It prints `name =
number` figures, `failures = N` and, last, `N passed, N failed`; a run without that line fails
the make target. It takes about 3.5 minutes.

**reset test** (`make -s -C rtl tb`, rtl/tb_ctrl_reset.sv) runs the ctrl around the same model
from reset through a full calibration, readout rows with gain changes, an abort in search 2, a
second reset in the middle of a calibration, readout and a calibration after it. From the first
release of rst_n on, every output is checked for x or z 1 ps after every clock edge, both edges.
It prints each output found unknown with its count and `unknown_outputs = N`, the number of
outputs ever unknown; it prints no figure unless both calibrations reached ready, and the make
target fails without that line.

**model** (model_agreement, model_settle, model_agree_x2, _x4, _x8, model_agree_early,
model_settle_match, model_fit_broken; scripts/model_bench.py, a command bench) simulates the
extracted core at the corner through the sign-off's header and netlist. Block runs: the OTA's
open-loop gain A0 with the loop broken between oo and out, an AC run of the capacitances on x (Cin
at each gain, Cf, C_Sigma, each trim unit) and the bandwidths of the x12 loop and the AZ loop.
Fit runs: trim codes held 3 us each and a 1 V step held 5 us at x12, and a col-driven run at x2,
x4 and x8; every read must have moved at most 5 uV in the 0.3 us before it. Each fitted value is
bounded against its block run (Cin/Cf within 0.3 % of the capacitance ratio, the trim weights 1 %,
the half step 2 % with its sign, tau 0.9 to 1.1 of the closed loop's, slew 0.85 to 1.3 of the
step's steepest 10 ns slope, the AZ tau 0.5 to 10); a broken bound or an unsettled read is named
on stderr and counted in fit_broken, which the row model_fit_broken bounds at 0. noise.sp gives
the frozen AZ and amplify noise from its terms, comp.sp the comparator's offset, noise and
decision time. The model's settling law is the input pair's tanh, dv/dt = slew tanh((target - v) / (slew
tau)), solved exactly from each segment's start (e = a asinh(sinh(e0 / a) exp(-t / tau)), a =
slew tau): linear with tau for small steps, at slew for large ones, with the knee between that
the pair gives. The hard-clamp law before it (dv/dt at most slew) read model_agree_early 26 to
30 mV at ss_hot, ff_hot and ff_hot_chigh once the OTA's fold-node clamps let the pair slew
harder at the start of a step; the tanh law reads 3 to 10 mV, and its slew, the asymptote, lies
1.04 to 1.10 of the step's steepest slope, where the clamp law's lay 0.72 to 0.75 (bound 0.6 to
0.9 then; `signoff sim signoff/coltrimamp.toml model`, five corners, 2026-12-23; failures 100).
The agreement runs drive the bench pixel at each gain and the model with the
transistors' own col; at x12 a second AZ is followed by a packet of about 1 V at out, read 0.3 and
0.4 us into the step (model_agree_early) and to its 0.1 % settling (model_settle_match).
`python3 scripts/model_bench.py --rescore RUN tau=1.5` scores a finished run again with one fitted
value scaled. It writes model_params.txt in its run folder, which make fpn reads, and exits
non-zero when a simulation or a figure fails.

**fpn** (`make fpn`, scripts/fpn.py and rtl/tb_fpn.sv) takes the model bench's fit at tt, 150
mismatch bench samples (untrimmed offsets and gains, seeds 1 to 150) and 150 comp bench samples
of another draw (comparator offsets, seeds 20001 to 20150); column k takes sample k of each, and
150 ctrls run one calibration each, with each column's frozen AZ samples and comparator noise.
tb_fpn prints a line a column (col k, its offsets, gain error, gain, out - vdark before, the held
code, sat, out - vdark after); `+noise=0` runs the same columns without temporal noise.

## What each bench costs

`make results` writes the table below from the last sign-off run (scripts/bench_time.py): each
run folder's span, from its deck, written when the run is prepared, to its log, closed when it
ends. make test runs the sign-off with `-j` of nproc, but the clean-clone run of 2026-12-23 (8
cores, 1,070 s of make test) shows 12.2 hours of spans: the sign-off prepares runs ahead of
starting them and runs a row's samples and `at` points together, so spans overlap and count a
run's wait. They rank the benches by cost; they are not each bench's core-seconds, which are not
measured here (ngspice on this machine prints no CPU time with `rusage`). `.ci/run` prints make
test's own wall time and CPU time (bash's `times` over everything that make test waited for),
the figure that the project bounds at 3 core-hours, so that a 2-core machine finishes within
CI's 120 minutes.

<!-- bench-time:begin -->
From build/signoff/coltrimamp: 32.03 hours of run spans in all. The spans overlap and include a run's wait behind the others, so they rank the benches and overstate their core-seconds:

| bench | runs | span seconds | longest span (s) | share |
|---|---|---|---|---|
| startup_mc | 48 | 57657 | 1201 | 50.0 % |
| startup_cmp | 16 | 19219 | 1201 | 16.7 % |
| powerup_en_ramp | 5 | 6006 | 1201 | 5.2 % |
| powerup_en_rst | 5 | 6006 | 1201 | 5.2 % |
| powerup | 5 | 6006 | 1201 | 5.2 % |
| modes | 5 | 6006 | 1201 | 5.2 % |
| searches | 5 | 6006 | 1201 | 5.2 % |
| startup | 5 | 6005 | 1201 | 5.2 % |
| power | 2 | 2402 | 1201 | 2.1 % |
| model | 5 | 0 | 0 | 0.0 % |
| mismatch | 50 | 0 | 0 | 0.0 % |
| noise | 5 | 0 | 0 | 0.0 % |
| comp | 25 | 0 | 0 | 0.0 % |
| settle | 5 | 0 | 0 | 0.0 % |
| pm_x2 | 5 | 0 | 0 | 0.0 % |
| pm_az | 5 | 0 | 0 | 0.0 % |
| readrow | 5 | 0 | 0 | 0.0 % |
| ghost | 5 | 0 | 0 | 0.0 % |
| refs | 5 | 0 | 0 | 0.0 % |
| ota_ol | 5 | 0 | 0 | 0.0 % |
| inl | 1 | 0 | 0 | 0.0 % |
| ctrl_flow | 1 | 0 | 0 | 0.0 % |
| ctrl_tb | 1 | 0 | 0 | 0.0 % |
| ctrl_synth | 1 | 0 | 0 | 0.0 % |
| all | 220 | 115315 | | 100 % |

From build/signoff/core: 0.00 hours of run spans in all. The spans overlap and include a run's wait behind the others, so they rank the benches and overstate their core-seconds:

| bench | runs | span seconds | longest span (s) | share |
|---|---|---|---|---|
| core_op | 5 | 0 | 0 | 100.0 % |
| all | 5 | 0 | | 100 % |
<!-- bench-time:end -->
