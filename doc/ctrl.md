# The ctrl

rtl/coltrim_ctrl.sv trims the channel's dark level at power-up and runs its phases in readout.
It is synthesisable SystemVerilog on sky130_fd_sc_hd at 1.8 V, clocked at 10 MHz (one clock is
0.1 us). Four 5-bit successive-approximation searches, two with the comparator's inputs
exchanged and two half a step shifted, are averaged into the held code, so that the comparator's
offset drops out and the code resolves half steps.

## Ports

| port | dir | width | what it is |
|---|---|---|---|
| clk | in | 1 | 10 MHz |
| rst_n | in | 1 | asynchronous reset, active low; released through two flops |
| en | in | 1 | calibration request: a rising edge starts one, low aborts it |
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
| sat | out | 1 | a search ended at code 0 or 31 |
| dh | out | 1 | half-step plate: out half a step up in searches 3 and 4 |
| cal | out | 1 | comparator connected: a calibration runs |

REF_CODE (parameter, 16) is the AZ reference code, the zero of the trim range (R2).

## Readout

With no calibration running, az_i follows the az pin through a gate with no clock of latency.
The gate's select (own) changes only on a falling clk edge, when both sources are stable, and in
a form that cannot glitch (second review, case 2). d is REF_CODE while az_i is high; at the
first rising clk edge after az_i falls it moves to the held code, and stays there until az_i
rises again. The gate is written az_c | (~own & az): the ctrl's own AZ (az_c) is high only while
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

A calibration starts at the third rising clk edge after en rises (two synchroniser flops, then
the start edge). The ctrl then owns az_i and ignores the az pin; bank is frozen. Each of the four
searches k = 1..4 follows a fresh AZ:

| step | length | what happens |
|---|---|---|
| AZ | 32 clocks (3.2 us) before search 1, 5 clocks (0.5 us) before searches 2-4 | az_i high, d = REF_CODE |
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
the edge that ends their LSB strobe, and low in every AZ, in the clock after it, in the swap
clock and in readout. Those two searches end on the largest code that leaves out above
vdark - 1/2 step, and the four together resolve half steps.

The held code is (c1 + c2 + c3 + c4 + 2) >> 2 (R4): the nearest code where the comparator's
offset is zero. With an offset that is not a whole number of half steps it can be one code below
the nearest (see the ctrl bench's worst residual). sat is high when a search ended at code 0 or
31. The held code, sat and ready change together at the edge that ends search 4.

cal (architecture, revisions: comparator load) is high while the ctrl owns az_i, from the
falling clk edge after a calibration starts to the falling edge after it ends or aborts; while it
is low the comparator's inputs are disconnected from out and vdark.

### en to ready

ready rises at the 237th rising clk edge after en rises, 23.6 to 23.7 us at 10 MHz:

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

en low during a calibration aborts it at the next clock: the previous held code and sat stay,
az_i returns to the pin, ready stays low, and the next en rise runs a full calibration (second
review, case 3). en low otherwise clears ready and keeps the code.

rst_n asserts asynchronously and is released through two flops. It sets code to REF_CODE, ready
and sat low and the calibration idle. It sets the en synchroniser high, so an en held high
through reset starts nothing: a calibration needs an en rise after the reset's release.

## Clock gating

(R11) Only the en synchroniser (three flops with its edge flop) and the az flop see every clk
edge. Two clock gates, rtl/ctrl_icg.sv (a latch transparent while clk is low, then an AND),
drive the rest; synthesis maps each onto the kit's integrated clock gate,
sky130_fd_sc_hd__dlclkp_1 (rtl/ctrl_icg_map.v), so that OpenSTA times their enables in the
ctrl's flow:

| gated clock | flops | open |
|---|---|---|
| bclk | bank | the first rising edge of each readout AZ |
| gclk | everything else, the reset synchroniser included | while reset is released, while a calibration starts or runs, and for the clock that clears ready when en falls |

After ready the held code is static, and those flops see no clock edge in readout.

## d_cosim wrapper

rtl/coltrim_cosim.sv puts the ctrl behind one input vector and one output vector for ngspice's
d_cosim with Icarus (simulation="ivlng"); `make -C rtl vvp` writes build/rtl/coltrim_cosim.vvp.
d_cosim lists a vector's nodes MSB first:

| vector | bits, MSB first |
|---|---|
| i[6:0] | cmp, gain[1], gain[0], az, en, rst_n, clk |
| o[19:0] | cal, dh, sat, code[4:0], ready, strobe, swap, bank[2:0], d[4:0], az_i |

A deck's instance (digital nodes, MSB first):

```
actrl [cmp g1 g0 az en rst_n clk]
+ [cal dh sat c4 c3 c2 c1 c0 ready strobe swap b2 b1 b0 d4 d3 d2 d1 d0 az_i] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["<root>/build/rtl/coltrim_cosim.vvp"]
```

Outputs change at the Verilog time of the clk edge that makes them, with no added delay: give
the deck's bridges the delays they need. In simulation the wrapper also prints each search's end
code as `c1 = N` .. `c4 = N` at the rising edge that ends its LSB strobe, which the startup bench
reads from the deck's log.

## Make targets

Everything is written under build/rtl/.

| command | what it does |
|---|---|
| `make -C rtl tb` | the reset test and the ctrl bench around the channel model, in Icarus |
| `make -C rtl lint` | Verilator --lint-only -Wall on the RTL |
| `make -C rtl vvp` | build/rtl/coltrim_cosim.vvp for d_cosim |
| `make -C rtl synth` | Yosys onto sky130_fd_sc_hd (tt Liberty, no lpflow cells), the clock gates onto dlclkp_1; prints ctrl_cells = N |
| `make flow` (the project's root) | the ctrl placed and routed by OpenROAD-flow-scripts, its timing at the slow and fast corners and its readout power |
| `make -C rtl tb_gl` | the ctrl bench on the synthesised netlist, sky130_fd_sc_hd cell models with 1 ns a cell, outputs checked 5 ns after the edge that moves them |
