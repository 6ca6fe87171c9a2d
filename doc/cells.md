# The cells

The analog side runs at 3.3 V on g5v0d10v5 devices, the logic at 1.8 V. Every device is given
its junctions: ad = as = W x 0.29 um, pd = ps = 2 (W + 0.29) for thick-oxide devices, W x 0.27 and
2 (W + 0.27) for thin-oxide ones. An instance with m also gives mult = m: the kit scales a
device's mismatch by sqrt(l w mult), and m alone leaves it at one finger's.

## coltrimamp (cells/coltrimamp.spice)

The top of the column channel (architecture: Ports of the top cell, block diagram). It holds no
devices of its own: the sink, the core, the comparator and the level shifters are the leaf cells'
(decks include their files ahead of this one), and the ctrl (rtl/coltrim_ctrl.sv) runs through
ngspice's d_cosim with Icarus. The deck defines the model coltrim_ctrl_cosim (d_cosim,
simulation "ivlng", sim_args the compiled image build/rtl/coltrim_cosim.vvp), because only the
deck knows the project's path.

| port | what it is |
|---|---|
| vdda, vddd, vss | 3.3 V analog, 1.8 V logic, ground |
| col | column line (the sink's drain, Cin's input) |
| out | output to the ADC |
| ibias | bias current in, 2 uA |
| vcm, vdark, vtrimh, vtrimm, vtriml | references, the array's: no static current a column |
| clk, rst_n, en, az, gain1, gain0 | ctrl inputs |
| ready, code4 .. code0, codeh, sat | ctrl outputs (codeh: the held half step) |

Port order: vdda vddd vss col out ibias vcm vdark vtrimh vtrimm vtriml clk rst_n en az gain1
gain0 ready code4 code3 code2 code1 code0 codeh sat. The ctrl's output vector (rtl/coltrim_cosim.sv)
is 21 bits, MSB first: codeh, cal, dh, sat, code[4:0], ready, strobe, swap, bank[2:0], d[4:0],
az_i; the bridge out takes codeh to its pin.

The logic's edges are set on purpose (XSPICE defaults to 1 ns): into the ctrl an adc_bridge at
vddd/2 with 0.1 ns, an input buffer's delay at tt; out of the ctrl dac_bridge edges of 1 ns from
0 to vddd, about a sky130_fd_sc_hd flop's clock-to-Q plus its output edge into a shifter's few fF
(chosen, not compared with the Liberty); d_cosim itself adds no delay. The shifters and the
comparator are transistors: their delays are simulated, not set.

## core (cells/core.spice)

The drawn core, ota + capnet + trimdac (architecture: Blocks, core), with no devices of its own.
x is the summing node: the OTA's inverting input and the MIM top plates of Cin, Cf and the trim
units. The OTA's non-inverting input is its own pin, inp, which the top level joins to vcm
(0.9 V, tied to vdark by the application); vcm itself holds the disabled banks' bottom plates, and
the phase-margin benches put their AC source on inp alone (R12). The OTA's output is its own pin,
oo; out holds Cf's bottom plates and the AZ switch, and the top level joins them, so that a bench
can break the loop between them by Tian's method (R12).

Ports: col out oo vcm inp nbias az azb bank0 bank0b bank1 bank1b bank2 bank2b d0 d0b .. d4 d4b
dh dhb vtrimh vtrimm vtriml vdda vss.

## capnet (cells/capnet.spice)

The switched-capacitor gain network (architecture: Blocks, capnet): input-side auto-zero with
correlated double sampling. x sits on the MIM top plates (c0, the less parasitic plate). Gain is
set by Cin, not Cf: Cf = 2 Cu stays fixed, so there is no switch in the feedback path and C_Sigma
on x is the same at every gain.

| bank | units | on col when |
|---|---|---|
| A | 4 Cu | always (x2) |
| B | 4 Cu | bank0 = 1 (x4) |
| C | 8 Cu | bank1 = 1 (x8) |
| D | 8 Cu | bank2 = 1 (x12) |

A disabled bank has its bottom plate on vcm in both phases; x2, x4, x8, x12 are 4, 8, 16, 24 Cu
over Cf = 2 Cu. The AZ switch (x to out) is a CMOS pair with half-size dummies on x (R2). Control
inputs are 3.3 V levels from ls_up, each with its complement; bank bits change only while az is
high, so a bank switch never moves charge onto a floating x (R5). Cu = 150 fF (R8):
cap_mim_m3_1 at 2 fF/um^2 with 0.15 um edge growth, W = L = 8.5 um, (8.65 um)^2 x 2 fF/um^2 =
149.6 fF; every unit is its own instance (the kit's mult does not multiply a MIM, and separate
instances draw mismatch apart). Switches are at minimum L = 0.5 um (least channel charge).

Ports: x out col vcm az azb bank0 bank0b bank1 bank1b bank2 bank2b vdda vss.

## trimdac (cells/trimdac.spice)

The 5-bit binary-weighted capacitor trim DAC on the summing node (architecture: Blocks, trimdac;
R4, R9). Bit k has 2^k unit capacitors Ct, top plates on x, bottom plates switched to vtrimh
(d_k = 1) or vtriml (d_k = 0). Moving one unit's plate by (vtrimh - vtriml) puts Ct (vtrimh -
vtriml) on x, which the loop moves to Cf: one step at out is Ct (vtrimh - vtriml)/Cf, and a
higher code moves out down. The plan: Ct (vtrimh - vtriml) = 0.48 fC, a step of 1.6 mV at Cf =
300 fF. During AZ the plates sit at the reference code; the code's difference from it is the
trim. Ct is cap_mim_m3_1 W = L = 2 um, (2.15 um)^2 x 2 fF/um^2 = 9.2 fF (plan 9 fF); with
vtrimh - vtriml = 52 mV (the bench's references) the step is 0.48 fC / 299 fF = 1.6 mV, and 31
units put 287 fF on x (plan: at most 0.3 pF). The references sit low (bench: vtriml 0.30 V,
vtrimh 0.352 V), so NMOS switches with about 2.9 V of gate drive suffice: minimum size, W =
0.42 um, L = 0.5 um for every bit; even the MSB's 147 fF charges through a few kOhm in about
1 ns, and the channel charge lands on the reference side, not on x.

Half step (architecture: revisions, rounding and trim references; R13, R19): one Ct whose plate
bh is switched between vtriml and vtrimm, the array's midpoint reference of vtrimh and vtriml
(0.326 V in the benches), puts Ct (vtrimh - vtriml)/2 on x. Every plate is driven, so wiring on
bh adds no error; the first cut's two Ct in series left a floating node whose wiring (about 30 fF
to vss, vtriml and b0) and, when hot, whose junction leakage took half the step or more on the
extracted core. The poly divider that made the midpoint in each column (two 4 um high-po units,
6 uA from vtrimh to vtriml a column, 0.9 mA for 150 columns) is gone: no column draws static
current from a reference now (the refs bench reads at most 0.05 nA a line at the five corners),
and the core is 18,546 um2 (19,817 with the divider). dh high puts bh on vtrimm, half a step down
at out. The top level drives dh with the complement of the ctrl's half-step bit, so bh rests on
vtrimm and drops to vtriml while searches 3 and 4 compare and, with codeh, in readout: they see
out half a step higher, and the mean of four resolves half steps. az is no longer used here. The
half step on the extracted core (model bench, tt): 0.8214 mV, its capacitance run 0.8214 mV; with
the divider 0.8170 mV.

Ports: x vtrimh vtrimm vtriml d0 d0b .. d4 d4b dh dhb az vss (d_k, d_kb, dh, dhb, az: 3.3 V from
ls_up).

## ota (cells/ota.spice)

A single-ended folded-cascode OTA with a PMOS input pair, biased from nbias (the sink's diode
gate: the mirror unit, nfet W = 1.5 um, L = 4 um, carries 2 uA). Sizes come from the gm/ID tables
(make tables: g5v0d10v5, tt, 27 C, |VDS| = 1 V), quoted beside each device as "table: device L
gm/ID: ID/W".

| current from vdda (tt) | uA |
|---|---|
| tail | 23 |
| PMOS tops, 2 x 2.5 | 5 |
| bias branches, 3 x about 1 | 3 |
| all (budget 36; the first cut's whole bias branches took 35) | 31.8 |

Each input device carries about 11.5 uA and each NMOS sink 14.3 uA (7 units), so about 2.5 uA
runs in each output branch: small, so that the PMOS tops add little noise, while slewing still
has the sinks' 14.3 uA at either edge. The tail's reference XMB1 is the mirror unit at twice its
length (about 0.85 uA); 14 tail units of twice XMPB give the tail. ota_ol (2026-12-22): A0 84.7 dB
(ss_hot, out 0.9 V) to 95.6 dB (ff_hot, out 2.1 V); GBW into 1.15 pF 20.8 MHz at ss_hot; 31.7 to
31.8 uA. The first cut (whole bias branches) had A0 82.5 dB at ss_hot and 35 uA; its input offset
with mismatch (12 samples, tt) was 0.09 to 5.3 mV, 2.6 mV rms, and m without mult had left the
20-finger input devices at one finger's mismatch (8.4 mV rms).

Fold-node clamps. A step of x in AZ, where x is tied to out, turns one input device off: a gain
change from x2 to x12 moves the 20 Cu of the disabled banks from vcm onto col and kicks x up 0.5
to 0.65 V, and a bright row does the same when az rises. The other device's fold node then rose
to the tail, the tail followed x, and only 2 I_sink - I_tail (about 5.6 uA) pulled out down: out
returned at 0.75 to 0.86 V/us and at ff_hot_chigh was not back when az fell (the next row's dark
level 69 mV off; failures 99). A diode-connected nfet (W 1 um, L 1 um) from each fold node to vss,
XMK1 and XMK2, takes the tail's excess, so the whole sink current slews out. At the fold nodes'
0.39 to 0.47 V it is off (0.15 nA at tt, 6.3 nA at ff_hot, against 2.5 uA a cascode branch). With
them the row after a gain change moves 0.06 to 0.18 mV (gain_return) and ghost_x12 fell from 0.80
to 0.07 mV at its worst corner (`signoff sim` of refs and ghost, five corners, 2026-12-23).

Ports: inp (vcm, 0.9 V), inn (x), out, nbias, vdda (3.3 V), vss.

## csink (cells/csink.spice)

A cascoded NMOS column sink. I_col = 7 x ibias = 14 uA (13.75 uA at tt, see Cascode bias), not the plan's 4 uA: a dark row after a
full-scale row must settle col (the pixel's follower into Cin 3.6 pF plus about 1 pF of line) to
about 80 uV (1 mV at out, x12) before az falls, and the column's own tail after RST opens must be
small when az falls, since calibration (pixel in reset) never sees it. With az rising at the
previous row's sample, 8, 10 and 12 uA gave ghost_x12 0.47, 0.18 and 0.13 mV at ff_hot_chigh
(signoff sim ghost, 2026-12-22, before the core was drawn). The tail sets the current: the
follower's floating gate follows col (fd moves 0.63 of col) and the AZ loop lets x move against
col (0.42 of it), so the column settles with tau near 88 ns at ff_hot_chigh and is still 121 uV
above its level when az falls at 12 uA, 94 uV at 14 uA and 56 uV at 16 uA (1.45, 1.13 and 0.67 mV
at out; scratch runs of the tail alone, 2026-12-23). 14 uA is what the power row's margin pays
for. The multiplier is m = 7 on XMS against the single unit XMD, under 7 cascode units of XMCI's
size (so XMC's VGS is XMCI's).

Cascode bias. The cascodes' gate is the ibias pin itself: ibias flows through R_c (res_high_po,
w 0.35 um, l 80 um, about 76 kOhm) into XMCI's drain, which is the diode's gate, so the gate
sits 2 uA x R_c above nbias and puts XMS's drain near its saturation voltage at every corner.
The column's cascodes are 3.5 um wide (0.57 uA/um, near weak inversion), so that their own
saturation voltage is small: with 2.5 um and 120 um the column's compliance reached 0.469 V at
ff_hot_chigh and 0.472 V at ss_hot (6 % from the 0.5 V budget), and 5 um, which reached 0.43 V,
lengthened the column's tail after RST opens through the cascodes' gate-drain overlap (failures
96, 97). The input cascode XMCI is 10 um, wider than XMC's unit: its lower VGS keeps XMD's drain
near 0.37 V at tt, where the OTA's mirrors were sized on nbias, while XMS's drain sits 45 mV
lower; matched cascodes at a shorter R_c lowered XMD's drain too and drew 1.1 uA more in the OTA
(failures 98). The price is I_col 1.8 % under 7 x ibias (13.75 uA at tt), XMS at a lower drain
voltage than XMD. The first cut's self-cascode stack with its PMOS mirror drew 2 uA of its own (6.6 uW):
dropping it pays for the 2 uA more of I_col (power 161.3 uW at tt, 163.5 before). A 0.5 pF on
the gate node changed nothing (the gate's coupling from col is not the tail).

The mirror unit, shared with the OTA, is an nfet W = 1.5 um, L = 4 um at 2 uA (table: nfet L=4
gm/ID=6: ID/W=1.25 uA/um). The low gm/ID keeps the sinks' noise current small (the OTA's sinks
dominated its noise at gm/ID 8, L = 2) and L = 4 gives them area against 1/f noise; the price is
a saturation voltage near 0.28 V (tt), which the cascode bias leaves room for. The input diode
is cascoded like the output (XMCI over XMD), so XMD and XMS sit at the same drain voltage: a
plain diode at 1 V against the sink's 0.33 V made the ratio 6 % low (L = 2). The diode's gate
reaches the nbias pin through a one-square metal-1 resistor, the kit's net separator, so that
the bench's current pin and the exported gate stay two named nets.

Mirror-gate filter. The mirror copies its input diode's noise current into the column x6 (in
power x36): at tt XMD gave 54 of the 93 uV of the noise row's amplify term, spread from 100 kHz
to 3 MHz. XCF on nbias filters it with the diode's own 1/gm as the R: a resistor in series adds
its own 4kTR, and a trial with 40 kOhm of res_high_po and 1 pF feeding XMS alone gave 108.3 uV at
tt against 107.1 with XCF on nbias, the resistor alone 22 uV of it (scratch noise runs,
2026-12-22). The filter feeds XMS and the OTA's mirrors alike: they stay on one node, and for the
OTA nbias noise is common mode in its folding sinks and tail. Its size is set by start-up, not by
noise: ibias must charge every gate on nbias and XCF, and the small-signal time constant is 0.115
to 0.153 us at the five corners (1.18 to 1.42 pF on nbias against the diode's 82 to 108 kOhm).
I_col comes within 1e-4 of its final value 0.85 us after ibias steps on without XCF, 1.8 to
2.15 us with it (scratch transient, reltol 1e-6, 2026-12-22): past the 1 us before en, inside the
first AZ (en + 2 us). The noise row with 0, 0.5, 1 and 2 pF: 110.9, 108.7, 107.1, 105.0 uV at tt;
a larger C needs the sink settled later than the first AZ, or a bypass of the filter at power-up
driven from the ctrl.

ota_ol (2026-12-23, cascodes 3.5 um and 10 um, R_c 80 um): I_col 13.72 to 13.81 uA, the OTA
31.20 to 31.67 uA; compliance (I_col 1 % below its value at col = 1.3 V) 0.392 V at tt, 0.443 V
at ss_hot, 0.358 V at ss_cold, 0.432 V at ff_hot, 0.439 V at ff_hot_chigh (`signoff sim signoff/coltrimamp.toml
ota_ol --corner C`); the earlier sink (2.5 um, 120 um) gave 0.42, 0.38 and 0.47 V at tt, ss_cold
and ff_hot_chigh. At 12 uA (2026-12-22), XCF moved settle_x12 at ss_hot from 1.455 to 1.460 us and
ghost_x12 from 0.575 to 0.607 mV.

Ports: col (column line, the sink's drain), ibias (bench bias current in, 2 uA), nbias (the
input diode's gate, filtered by XCF, to the OTA's mirrors), vdda (3.3 V; no device of the cell
draws from it now), vss.

## comp (cells/comp.spice)

The calibration comparator (3.3 V domain): an input swap of CMOS transmission gates that also
hold the inputs while strobe = 1, a PMOS-input StrongARM and a NAND SR latch. strobe = 1
evaluates, strobe = 0 resets, and the latch holds dec through reset. dec = 1 when in+ > in-; with
swap = 0 in+ = out and in- = vdark, with swap = 1 they are exchanged. calb = 1 (readout, cal low)
opens both swap paths: out sees only the open gates and the wire (architecture, revisions:
comparator load), and two NMOS switches hold inp and inn on vdf, so that the held inputs come
back to vdark's level between calibrations: left floating, they sat at 1.95 and 2.34 V from the
bench's operating point, and cal's rise put that charge on out and C_b in the first AZ. No static path in either strobe state: the comp bench's transient average from
0.5 us after a reset was 1.7 nA at tt and 3.8 nA at ff_hot before the tail clamp (xms), 0.59 nA
at ss_hot and 0.23 nA at ss_cold with it. The input capacitance seen from out with calb = 0 is
391 fF at tt (434 ss_hot, 436 ss_cold) with the estimated wire loads, mostly C_l; with calb = 1
out sees the open gates and its wire, 22.4 fF at tt and 22.5 at ss_hot (cin_ro_ff). Figures in
the cell: comp bench, 2026-12-22, corner as named; mismatch from 20 samples at tt.

## ls_up, ls_dn (cells/ls_up.spice, cells/ls_dn.spice)

ls_up shifts 1.8 V logic to 3.3 V, out = in and outb = not in: a thin-oxide inverter on vddd makes
the complement of in; two thick-oxide NMOS pull-downs (1.8 V on their gates) flip a
cross-coupled thick-oxide PMOS pair on vdda; thick-oxide inverters drive the outputs. ls_dn
shifts 3.3 V to 1.8 V logic, out = in: in reaches only a thick-oxide gate, a g5v0d10v5 inverter
on vddd (its PMOS source and well on vddd, so its output never exceeds vddd), then a thin-oxide
inverter on vddd restores the sense and the edge; with in at 3.3 V the thick PMOS sees +1.5 V
gate to source and is off. When settled, every path from a supply to vss has a device off: no
static current (leakage at most 0.71 nA for both shifters, ff_hot).

| shifter | load | worst delay (shifter delay table, 2026-12-22) | budget |
|---|---|---|---|
| ls_up | 20 fF on each output | 1.25 ns (out fall, ss_hot); 1.12 ns out fall, 0.50 ns outb rise at ss_cold | 20 ns |
| ls_dn | 10 fF | 0.46 ns (fall, ss_cold) | 20 ns |
