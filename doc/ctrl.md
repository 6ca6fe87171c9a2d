# The ctrl

rtl/coltrim_ctrl.sv trims the channel's dark level at power-up and runs its phases in readout.
It is synthesisable SystemVerilog on sky130_fd_sc_hd at 1.8 V, clocked at 10 MHz (one clock is
0.1 us). Four 5-bit successive-approximation searches, two with the comparator's inputs
exchanged and two half a step shifted, are summed into a held value of whole and half steps, so
that the comparator's offset drops out: a 5-bit code and a sixth bit, codeh, that holds the
half-step plate on vtriml.

## Ports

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

## Readout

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

## Calibration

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

### The held value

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

### en to ready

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

## Abort and reset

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

## Clock gating

(R11) Only the en synchroniser (two flops) and the az flop see every clk edge. Two clock gates, rtl/ctrl_icg.sv (a latch transparent while clk is low, then an AND),
drive the rest; synthesis maps each onto the kit's integrated clock gate,
sky130_fd_sc_hd__dlclkp_1 (rtl/ctrl_icg_map.v), so that OpenSTA times their enables in the
ctrl's flow:

| gated clock | flops | open |
|---|---|---|
| bclk | bank | the first rising edge of each readout AZ |
| gclk | everything else, the reset synchroniser included | while reset is held or released, while a calibration starts or runs, and for the clock that clears ready when en falls: ~srst_n, busy, the ctrl's AZ, en_hi ^ ready |

After ready the held code and codeh are static, and those flops see no clock edge in readout.

## d_cosim wrapper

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

## The ctrl's bench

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

## Make targets

Everything is written under build/rtl/.

| command | what it does |
|---|---|
| `make -C rtl tb` | the reset test and the ctrl bench around the channel model, in Icarus (about 3.5 minutes) |
| `make -C rtl lint` | Verilator --lint-only -Wall on the RTL |
| `make -C rtl vvp` | build/rtl/coltrim_cosim.vvp for d_cosim |
| `make -C rtl synth` | Yosys onto sky130_fd_sc_hd (tt Liberty, no lpflow cells), the clock gates onto dlclkp_1; prints ctrl_cells = N |
| `make flow` (the project's root) | the ctrl placed and routed by OpenROAD-flow-scripts, its timing at the slow and fast corners and its readout power |
| `make -C rtl tb_gl` | the ctrl bench on the synthesised netlist, sky130_fd_sc_hd cell models with 1 ns a cell, outputs checked 5 ns after the edge that moves them |
