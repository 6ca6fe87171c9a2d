// coltrim_ctrl: the calibration and phase controller of one coltrimamp column channel.
// sky130_fd_sc_hd at 1.8 V, clk 10 MHz (one clock = 0.1 us).
//
// Readout (no calibration running): az_i follows the az pin through a gate with no clock of
// latency; its select (own) changes only on a falling clk edge, when both sources are stable,
// and in a form that cannot glitch (second review, case 2). d = REF_CODE while az_i is high; at
// the first rising clk edge after az_i falls, d moves to the held code and stays there until
// az_i rises again. bank[2:0] is loaded from gain at the first rising edge of every readout AZ
// (az_i high), never while x floats (design review R5):
//   gain 00 x2 -> 000, 01 x4 -> 001, 10 x8 -> 011, 11 x12 -> 111
//   (bank0: the second 4-unit bank, bank1: the first 8-unit bank, bank2: the second 8-unit bank).
// Reset sets bank to 111 (x12) until the first readout AZ.
//
// Calibration starts at the third rising clk edge after en rises (two synchroniser flops, then
// the start edge). ctrl owns az_i and ignores the az pin; bank is frozen. Four 5-bit
// successive-approximation searches k = 1..4, each after a fresh AZ:
//   AZ: az_i high for 20 clocks (2 us) before search 1, 5 clocks (0.5 us) before searches 2-4,
//       with d = REF_CODE;
//   one clock after az_i falls the MSB trial code is applied (the readout's own order);
//   each decision: trial code applied, 8 clocks of settling (0.8 us), strobe high for one clock;
//       cmp is sampled at the rising edge that ends the strobe, which also applies the next trial;
//   swap = 0 for searches 1 and 3, 1 for searches 2 and 4; it changes at the edge that ends a
//       search, one clock before the next AZ starts.
// Decisions: a higher code moves out down by one step (1.6 mV). With swap = 0, cmp = 1 means
// out > vdark: the code is too small, keep the trial bit. With swap = 1 the comparator inputs are
// exchanged and the decision is inverted (keep = cmp ^ swap), so all four searches look for the
// same output crossing and the comparator's offset enters them with opposite signs.
// Half step (architecture, revisions: rounding; R13): each search ends on the largest code that
// leaves out above vdark, a residual of 0 to 1 step. Searches 3 and 4 (one of each polarity)
// compare with out half a step higher: dh is high while they apply their trial codes and strobe,
// from the edge that applies the MSB trial to the edge that ends the LSB strobe, and low in every
// AZ, in the clock after it, in the swap clock and in readout. Those two searches end on the
// largest code that leaves out above vdark - 1/2 step, and the four resolve half steps.
// Held code = (c1 + c2 + c3 + c4 + 2) >> 2 (R4): the nearest code where the comparator's offset is
// zero; with an offset that is not a whole number of half steps it can be one code below the
// nearest (worst residual 0.69 step over the ctrl testbench's sweep); sat = a search ended at
// code 0 or 31. The held code, sat and ready change together at the
// edge that ends search 4.
// cal (architecture, revisions: comparator load) is high while ctrl owns az_i, from the falling
// clk edge after a calibration starts to the falling edge after it ends or aborts; while it is low
// the comparator's inputs are disconnected from out and vdark.
// en to ready: ready rises at the 225th rising clk edge after en rises, 22.4-22.5 us at 10 MHz:
//   edges 1 and 2 synchronise en, edge 3 starts the first AZ, then 20 + 3 x 5 AZ clocks,
//   3 swap clocks and 4 x (1 + 5 x 9) decision clocks (3 + 222 = 225). The plan's 22 us has
//   no swap clock and no clock between the fall of az_i and the first trial.
//
// en low during a calibration aborts it at the next clock: the previous held code and sat stay,
// az_i returns to the pin, ready stays low; the next en rise runs a full calibration (second
// review, case 3). en low otherwise clears ready and keeps the code. rst_n (asynchronous assert,
// release through two flops) sets code = REF_CODE, ready and sat low, calibration idle; it sets
// the en synchroniser high, so an en held high through reset starts nothing: a calibration needs
// an en rise after the reset's release.
//
// Clock gating (R11): only the en synchroniser (three flops with its edge flop) and the az flop
// see every clk edge. The bank register runs on bclk, a latch-based clock gate (latch transparent
// while clk is low, then an AND) that passes the first rising edge of each readout AZ; every
// other flop, the reset synchroniser included, runs on gclk, a second such gate that is open
// while reset is released, while a calibration starts or runs, and for the clock that clears
// ready when en falls. After ready the held code is static and those flops see no clock edge
// in readout.

module coltrim_ctrl #(
    parameter logic [4:0] REF_CODE = 5'd16  // AZ reference code: zero of the trim range (R2)
) (
    input  logic       clk,     // 10 MHz
    input  logic       rst_n,   // asynchronous reset, active low
    input  logic       en,      // calibration request, rising edge starts one
    input  logic       az,      // auto-zero phase from the timing generator
    input  logic [1:0] gain,    // 00 x2, 01 x4, 10 x8, 11 x12
    input  logic       cmp,     // comparator decision, in+ > in-
    output logic       az_i,    // AZ switch control
    output logic [4:0] d,       // trim DAC bottom plates: 1 = vtrimh
    output logic [2:0] bank,    // Cin bank enables
    output logic       swap,    // comparator input exchange
    output logic       strobe,  // comparator clock
    output logic       ready,   // calibration done, until en falls
    output logic [4:0] code,    // held trim code
    output logic       sat,     // a search ended at 0 or 31
    output logic       dh,      // half-step plate: out half a step up in searches 3 and 4
    output logic       cal      // comparator connected: a calibration runs
);

    // ---------------- always-clocked flops: en synchroniser, az flop ----------------

    logic [1:0] rst_s;   // reset synchroniser (on gclk, below)
    logic       srst_n;
    assign srst_n = rst_s[1];

    logic [2:0] en_s;    // en synchroniser (two flops) and the flop that finds its rising edge
    always_ff @(posedge clk or negedge srst_n)
        if (!srst_n) en_s <= 3'b111;
        else         en_s <= {en_s[1:0], en};
    logic en_hi, en_rise;
    assign en_hi   = en_s[1];
    assign en_rise = en_s[1] & ~en_s[2];

    logic az_d;          // az_i one clock later: holds d at REF_CODE one clock after az_i falls
    always_ff @(posedge clk or negedge srst_n)
        if (!srst_n) az_d <= 1'b0;
        else         az_d <= az_i;

    logic own;           // ctrl owns az_i and d (negative-edge flop on gclk, below)

    // ---------------- clock gates: latch transparent while clk is low, then an AND ----------------

    // bank: one clock edge at the first rising edge of each readout AZ
    logic bank_load, bclk;
    assign bank_load = az_i & ~az_d & ~own;
    ctrl_icg bank_icg (.clk, .en(bank_load), .gclk(bclk));
    always_ff @(posedge bclk or negedge srst_n)
        if (!srst_n) bank <= 3'b111;         // x12 until the first readout AZ loads the pins
        else         bank <= {gain[1] & gain[0], gain[1], gain[1] | gain[0]};

    // everything else: open while reset is being released, a calibration starts or runs, and for
    // the clock that clears ready when en falls
    logic busy;          // a calibration is running
    logic gate_en, gclk;
    assign gate_en = ~srst_n | busy | en_rise | (ready & ~en_hi);
    ctrl_icg main_icg (.clk, .en(gate_en), .gclk);

    // reset synchroniser: asynchronous assert, release two clocks after rst_n rises
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) rst_s <= 2'b00;
        else        rst_s <= {rst_s[0], 1'b1};

    // ---------------- calibration sequencer (gclk) ----------------

    logic       az_c;    // ctrl's az_i: AZ phase of the running search
    logic       gap;     // the clock after swap changed, before the next AZ
    logic [1:0] srch;    // search index 0..3 (search k = srch + 1); swap = srch[0]
    // datapath: loaded when a calibration starts or an AZ ends, so it needs no reset
    logic [4:0] tmr;     // clocks left in this AZ or settling interval
    logic [4:0] trial;   // trial code: the bits decided so far, then a 1 at the bit being
                         // decided, which is its lowest 1 (the bits below are still 0)
    logic [6:0] sum;     // 2 + sum of the searches' codes so far
    logic       sat_a;   // a finished search of this calibration ended at 0 or 31

    // decision on the bit under test (keep it when out is above vdark), the next trial code,
    // the code a search holds after its LSB decision, and the running sum with that code
    logic       keep;
    logic [4:0] bitm, trial_n, c_end;
    logic [6:0] sum_n;
    logic       rail;
    assign keep    = cmp ^ swap;
    assign bitm    = trial & ~(trial - 5'd1);        // lowest 1 of the trial code
    assign trial_n = (keep ? trial : (trial & ~bitm)) | (bitm >> 1);
    assign c_end   = {trial[4:1], keep};
    assign sum_n   = sum + {2'b00, c_end};
    assign rail    = (c_end == 5'd0) | (c_end == 5'd31);

    always_ff @(posedge gclk or negedge srst_n)
        if (!srst_n) begin
            busy <= 1'b0; az_c <= 1'b0; gap <= 1'b0; strobe <= 1'b0; srch <= 2'd0;
            code <= REF_CODE; sat <= 1'b0; ready <= 1'b0;
        end else if (busy && !en_hi) begin            // abort: code and sat stay
            busy <= 1'b0; az_c <= 1'b0; gap <= 1'b0; strobe <= 1'b0; srch <= 2'd0;
        end else if (en_rise) begin                   // start: AZ before search 1. A running
                                                      // calibration saw en low and aborted first
            busy <= 1'b1; az_c <= 1'b1; ready <= 1'b0;
        end else if (!busy) begin                     // idle clock: en low clears ready
            ready <= 1'b0;
        end else if (gap) begin                       // swap changed last clock: AZ
            gap <= 1'b0; az_c <= 1'b1;
        end else if (az_c) begin
            if (tmr == 5'd0) az_c <= 1'b0;            // AZ ends
        end else if (strobe) begin                    // rising edge that ends the strobe
            strobe <= 1'b0;
            if (trial[0]) begin                       // LSB decided: the search ends; swap = srch[0]
                srch <= srch + 2'd1;
                if (srch == 2'd3) begin               // last search: hold the rounded mean
                    busy <= 1'b0; ready <= 1'b1;
                    code <= sum_n[6:2];
                    sat  <= sat_a | rail;
                end else gap <= 1'b1;
            end
        end else if (tmr == 5'd0) strobe <= 1'b1;     // settled: strobe for one clock

    always_ff @(posedge gclk)
        if (en_rise) begin                            // start (never while busy): 20 clocks of AZ
            tmr <= 5'd19; sum <= 7'd2; sat_a <= 1'b0;
        end else if (gap) begin                       // 5 clocks of AZ
            tmr <= 5'd4;
        end else if (az_c) begin
            if (tmr == 5'd0) begin                    // MSB trial one clock after az_i falls,
                tmr <= 5'd8; trial <= 5'b10000;       // then 8 clocks of settling
            end else tmr <= tmr - 5'd1;
        end else if (strobe) begin                    // decide; next trial, 8 clocks of settling
            trial <= trial_n; tmr <= 5'd7;
            if (trial[0]) begin
                sum <= sum_n; sat_a <= sat_a | rail;
            end
        end else if (tmr != 5'd0) tmr <= tmr - 5'd1;

    // ownership of az_i and d changes on the falling edge, while az, az_c and d are stable
    always_ff @(negedge gclk or negedge srst_n)
        if (!srst_n) own <= 1'b0;
        else         own <= busy;

    // ---------------- outputs to the analog side ----------------

    // az_i = own ? az_c : az, written as az_c | (~own & az): az_c is high only while ctrl owns
    // az_i or in the half clock before own rises at a start, so the two agree, and az_i cannot
    // dip when own changes with both sources high (a readout AZ running when a calibration
    // starts, whose first AZ then continues it)
    assign az_i = az_c | (~own & az);
    assign swap = srch[0];                            // searches 2 and 4
    assign d    = (az_i | az_d) ? REF_CODE : (own ? trial : code);
    assign dh   = own & srch[1] & ~gap & ~(az_i | az_d); // searches 3, 4: trial codes, strobes
    assign cal  = own;

endmodule
