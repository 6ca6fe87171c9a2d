// Calibration and phase controller

module coltrim_ctrl #(
    parameter logic [4:0] REF_CODE = 5'd16  // AZ reference code: zero of the trim range (R2)
) (
    input  logic       clk,     // 10 MHz
    input  logic       rst_n,   // asynchronous reset, active low
    input  logic       en,      // calibration request: high starts one, low aborts it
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
    output logic       codeh,   // held half step: the held value is code - codeh/2
    output logic       sat,     // a search ended at 0 or 31
    output logic       dh,      // half-step plate: out half a step up (vtriml)
    output logic       cal      // comparator connected: a calibration runs
);

    // ---------------- always-clocked flops: en synchroniser, az flop ----------------

    logic [1:0] rst_s;   // reset synchroniser (on gclk, below)
    logic       srst_n;
    assign srst_n = rst_s[1];

    logic [1:0] en_s;    // en synchroniser, cleared while rst_n is low
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) en_s <= 2'b00;
        else        en_s <= {en_s[0], en};
    logic en_hi;
    assign en_hi = en_s[1];

    logic az_d;          // az_i one clock later: holds d at REF_CODE one clock after az_i falls
    always_ff @(posedge clk or negedge srst_n)
        if (!srst_n) az_d <= 1'b1;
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

    // everything else: open while reset is held or ends, while a calibration starts or runs,
    // and for the clock that clears ready when en falls (en_hi ^ ready: a start or that clock)
    logic busy;          // a calibration is running
    logic az_c;          // ctrl's az_i: AZ of the running search, and reset's AZ
    logic gate_en, gclk;
    assign gate_en = ~srst_n | busy | az_c | (en_hi ^ ready);
    ctrl_icg main_icg (.clk, .en(gate_en), .gclk);

    // reset synchroniser: asynchronous assert, release two clocks after rst_n rises
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) rst_s <= 2'b00;
        else        rst_s <= {rst_s[0], 1'b1};

    // ---------------- calibration sequencer (gclk) ----------------

    logic       gap;     // the clock after swap changed, before the next AZ
    logic [1:0] srch;    // search index 0..3 (search k = srch + 1); swap = srch[0]
    // datapath: loaded at every idle clock, the start's included, so it needs no reset
    logic [4:0] tmr;     // clocks left in this AZ or settling interval
    logic [4:0] trial;   // trial code: the bits decided so far, then a 1 at the bit being
                         // decided, which is its lowest 1 (the bits below are still 0)
    logic [6:0] sum;     // 4 + sum of the searches' codes so far (at most 97 before search 4)
    logic       sat_a;   // a finished search of this calibration ended at 0 or 31

    // decision, next trial, a search's end code, running sum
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

    // held value h/2 steps, h = (S + 2) >> 1 (R20), as the next whole code with the half-step
    // plate on vtriml when h is odd: code = (h + 1) >> 1 = (S + 4) >> 2, codeh = bit 1 of S + 2,
    // the inverse of bit 1 of S + 4; at S = 124 (a search at 31, sat) S + 4 carries out of 7 bits:
    // code 31, plate on vtrimm
    /* verilator lint_off UNUSEDSIGNAL */
    logic [7:0] s4;      // S + 4 after the last search, with its carry (bit 0 unused)
    /* verilator lint_on UNUSEDSIGNAL */
    logic [4:0] code_n;
    logic       codeh_n;
    assign s4      = {1'b0, sum} + {3'b000, c_end};
    assign code_n  = s4[7] ? 5'd31 : s4[6:2];
    assign codeh_n = ~s4[7] & ~s4[1];

    always_ff @(posedge gclk or negedge srst_n)
        if (!srst_n) begin                            // az_i high: x stays tied to out (R23)
            busy <= 1'b0; az_c <= 1'b1; gap <= 1'b0; strobe <= 1'b0; srch <= 2'd0;
            code <= REF_CODE; codeh <= 1'b0; sat <= 1'b0; ready <= 1'b0;
        end else if (!busy) begin
            if (en_hi && !ready) begin                // start: none done since reset or en fell;
                busy <= 1'b1; az_c <= 1'b1;           // AZ before search 1 (after reset, its wait)
            end else begin                            // idle clock: en low clears ready
                az_c <= 1'b0; ready <= 1'b0;
            end
        end else if (!en_hi) begin                    // abort: code and sat stay
            busy <= 1'b0; az_c <= 1'b0; gap <= 1'b0; strobe <= 1'b0; srch <= 2'd0;
        end else if (gap) begin                       // swap changed last clock: AZ
            gap <= 1'b0; az_c <= 1'b1;
        end else if (az_c) begin
            if (tmr == 5'd0) az_c <= 1'b0;            // AZ ends
        end else if (strobe) begin                    // rising edge that ends the strobe
            strobe <= 1'b0;
            if (trial[0]) begin                       // LSB decided: the search ends; swap = srch[0]
                srch <= srch + 2'd1;
                if (srch == 2'd3) begin               // last search: hold h/2
                    busy <= 1'b0; ready <= 1'b1;
                    code <= code_n; codeh <= codeh_n;
                    sat  <= sat_a | rail;
                end else gap <= 1'b1;
            end
        end else if (tmr == 5'd0) strobe <= 1'b1;     // settled: strobe for one clock

    always_ff @(posedge gclk)
        if (!busy) begin                              // idle or start: 32 clocks of AZ
            tmr <= 5'd31; sum <= 7'd4; sat_a <= 1'b0;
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

    // az_i = own ? az_c : az, without a dip when own changes; high while reset is held
    assign az_i = az_c | (~own & az);
    assign swap = srch[0];                            // searches 2 and 4
    assign d    = (az_i | az_d) ? REF_CODE : (own ? trial : code);
    // half-step plate: searches 3 and 4 in a calibration, the held half step in readout; on its
    // AZ level (vtrimm) in every AZ and the clock after it, as d is on REF_CODE
    assign dh   = ~(az_i | az_d) & (own ? (srch[1] & ~gap) : codeh);
    assign cal  = own;

endmodule
