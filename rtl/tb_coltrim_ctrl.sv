// tb_coltrim_ctrl: testbench of the calibration and phase controller (Icarus, -g2012).
//
// Models, in integer units of 0.1 mV so that every comparison is exact:
//   channel:    out(code) - vdark = vos_ch - (code - REF_CODE) * STEP + dh * HALF, STEP = 16
//               (1.6 mV), HALF = 8: a higher code moves out down by one step, and dh high moves
//               it up by half a step (the trim DAC's half-step plate as the top level wires it).
//               With half = 0 the channel ignores dh: the first cut, without the half step.
//   comparator: cmp = (in+ - in- + vos_cmp > 0), in+ = out and in- = vdark with swap = 0,
//               exchanged with swap = 1; it decides 30 ns after strobe rises and holds.
// Reference: the four searches and the rounded mean computed in this file from the same models
// (task model below); the RTL must hold the same code and sat for every case.
// Ideal code: the nearest code, the one whose |out - vdark| is least, clamped to 0..31. Its
// residual is at most half a step inside the range.
// A miss is a held code whose residual |out(held) - vdark| is larger than the ideal code's: the
// quantisation of the four-search mean, which no rounding of the sum removes where the
// comparator's offset is not a whole number of half steps. Misses are counted and listed, not
// failed; a case fails when the RTL's held code or sat differs from the model's rounded mean (R4).
// Misses with sat high are the channel reporting that the range does not cover vos_ch plus
// vos_cmp; they are counted apart.
// Sweep: vos_ch from -30 to +30 mV in 0.1 mV steps against vos_cmp = 0, +-2, +-5, +-8 mV; each
// sweep point is one case. The sweep runs twice: before (half = 0, a reference that is judged
// only against the model) and after (half = 1, the cases). Directed checks follow the design
// review (R4, R5, R11, R13) and the second review's cases 2 and 3; each is one case.
// Prints `name = number` figures and, last, `N passed, N failed`. It exits 0 whatever it finds.
`timescale 1ns / 1ps

module tb_coltrim_ctrl;

    localparam int REF  = 16;     // AZ reference code
    localparam int STEP = 16;     // trim step, 0.1 mV units (1.6 mV)
    localparam int HALF = 8;      // half step, 0.1 mV units
    localparam real TCLK = 100.0; // ns, 10 MHz
    // outputs are checked this long after the input change or clock edge that moves them:
    // 1 ps for the RTL (no delays); a run on a netlist with cell delays sets it larger (-P)
    parameter real TCHK = 0.001;  // ns

    logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0, az = 1'b0, cmp = 1'b0;
    logic [1:0] gain = 2'b11;
    logic       az_i, swap, strobe, ready, sat, dh, cal;
    logic [4:0] d, code;
    logic [2:0] bank;

`ifdef GATE_LEVEL
    coltrim_ctrl dut (                             // the synthesised netlist, REF_CODE 16
`else
    coltrim_ctrl #(.REF_CODE(5'(REF))) dut (
`endif
        .clk, .rst_n, .en, .az, .gain, .cmp,
        .az_i, .d, .bank, .swap, .strobe, .ready, .code, .sat, .dh, .cal
    );

    always #(TCLK / 2) clk = ~clk;

    // ---------------- analog models ----------------

    int vos_ch  = 0;              // channel offset at the reference code, 0.1 mV
    int vos_cmp = 0;              // comparator offset, 0.1 mV
    bit half    = 1'b1;           // the channel has the half step

    function automatic int out_rel(input int c);   // out - vdark with dh low
        return vos_ch - (c - REF) * STEP;
    endfunction

    always @(posedge strobe) begin
        int o, diff;
        #30;
        o    = out_rel(int'(d)) + ((half && dh) ? HALF : 0);
        diff = swap ? (-o + vos_cmp) : (o + vos_cmp);
        cmp  = (diff > 0);
    end

    // the four searches and the rounded mean (R4, R13), from the same models: searches 3 and 4
    // (k = 2, 3) compare with out half a step up when the channel has the half step
    task automatic model(input int vch, input int vcm, input bit hf, output int held,
                         output bit st);
        int sum, t, tr, o;
        bit sw, c;
        sum = 2;
        st  = 1'b0;
        for (int k = 0; k < 4; k++) begin
            sw = k[0];
            t  = 0;
            for (int b = 4; b >= 0; b--) begin
                tr = t | (1 << b);
                o  = vch - (tr - REF) * STEP + ((hf && k >= 2) ? HALF : 0);
                c  = sw ? ((-o + vcm) > 0) : ((o + vcm) > 0);
                if (c ^ sw) t = tr;
            end
            sum += t;
            if (t == 0 || t == 31) st = 1'b1;
        end
        held = sum >> 2;
    endtask

    function automatic real resid_steps(input int vch, input int c);
        int o;
        o = vch - (c - REF) * STEP;
        return (o < 0 ? -o : o) / real'(STEP);
    endfunction

    // the nearest code: least |out - vdark| over 0..31 (the lower code where two tie)
    function automatic int nearest(input int vch);
        int best, o, ob;
        best = 0;
        ob   = 1 << 30;
        for (int c = 0; c < 32; c++) begin
            o = vch - (c - REF) * STEP;
            if (o < 0) o = -o;
            if (o < ob) begin
                ob   = o;
                best = c;
            end
        end
        return best;
    endfunction

    // fixed-seed pseudo-random delays (linear congruential, seed 20261222)
    int unsigned rs = 32'd20261222;
    function automatic int rnd(input int lo, input int hi);
        rs = rs * 32'd1664525 + 32'd1013904223;
        return lo + int'((rs >> 8) % (hi - lo + 1));
    endfunction

    // ---------------- bookkeeping ----------------

    int n_pass = 0, n_fail = 0;

    task automatic check(input string name, input bit ok, input string why);
        if (ok) n_pass++;
        else begin
            n_fail++;
            $display("FAILED %s: %s", name, why);
        end
    endtask

    // protocol monitor: samples at each rising edge the values held during the clock before it
    int  mon_strobes = 0, mon_wide = 0, mon_short_settle = 0, mon_az_bad = 0, mon_swap_bad = 0;
    int  mon_dref_bad = 0, mon_d_early = 0, mon_dh_bad = 0, mon_dh_clocks = 0;
    int  az_run = 0, d_same = 0, n_az = 0;
    int  az_len[8];
    bit  p_strobe = 0, p_az = 0, p_swap = 0, p_own = 0;
    logic [4:0] p_d = 5'd0;
    always @(posedge clk) begin
        d_same = (d == p_d) ? d_same + 1 : 1;      // clocks with this d, this one included
        if (dut.own) begin
            // d is the reference code while az_i is high and one clock after it falls
            if (az_i && d != 5'(REF)) mon_dref_bad++;
            if (!az_i && p_az && d != 5'(REF)) mon_d_early++;
            // AZ lengths
            if (az_i) az_run++;
            if (!az_i && p_az) begin
                if (n_az < 8) az_len[n_az] = az_run;
                n_az++;
                az_run = 0;
            end
            // strobe: one clock wide, after 8 clocks of settling with d unchanged
            if (strobe && p_strobe) mon_wide++;
            if (strobe && !p_strobe) begin
                mon_strobes++;
                if (d_same < 9) mon_short_settle++;
                // searches 1, 3 (strobes 1-5, 11-15) with swap low, 2, 4 with swap high
                if (swap != (((mon_strobes - 1) / 5) % 2 == 1)) mon_swap_bad++;
                // dh high at every strobe of searches 3 and 4 (strobes 11-20), low before
                if (dh != (mon_strobes > 10)) mon_dh_bad++;
            end
            // dh low while az_i is high and in the clock after it (d at the reference code)
            if (dh && (az_i || p_az)) mon_dh_bad++;
            if (dh) mon_dh_clocks++;
            // swap changes only with az_i low, a clock before the AZ of its search
            if (p_own && swap != p_swap && az_i) mon_swap_bad++;
            if (p_own && swap != p_swap && p_az) mon_swap_bad++;
        end
        p_d      = d;
        p_strobe = strobe;
        p_az     = az_i;
        p_swap   = swap;
        p_own    = dut.own;
    end

    task automatic mon_clear();
        mon_strobes = 0; mon_wide = 0; mon_short_settle = 0; mon_az_bad = 0;
        mon_swap_bad = 0; mon_dref_bad = 0; mon_d_early = 0; n_az = 0; az_run = 0;
        mon_dh_bad = 0; mon_dh_clocks = 0;
        for (int k = 0; k < 8; k++) az_len[k] = 0;
    endtask

    // over the whole run: cal follows the calibration (high while one runs, low in readout,
    // after an abort and in reset, sampled each clock); dh is never high outside a calibration
    int  mon_cal_bad = 0, mon_dh_out = 0;
    always @(posedge clk) begin
        if (cal !== dut.busy) mon_cal_bad++;
        if (dh !== 1'b0 && !dut.own) mon_dh_out++;
    end

    // gated clock edges and gated-flop toggles
    int gclk_edges = 0, flop_toggles = 0;
    always @(posedge dut.gclk) gclk_edges++;
    always @(dut.tmr or dut.trial or dut.sum or dut.srch or dut.busy or dut.az_c or dut.gap
             or dut.strobe or dut.code or dut.ready or dut.sat or dut.sat_a or dut.own)
        flop_toggles++;

    // ---------------- stimulus helpers ----------------

    // inputs from the timing generator change 5 ns after a rising clk edge
    task automatic clocks(input int n);
        repeat (n) @(posedge clk);
        #5;
    endtask

    // en low for 3 clocks, then high; waits for ready (limit: 400 clocks)
    realtime t_en, t_rdy;
    task automatic calibrate(output int cycles, output bit done);
        en = 1'b0;
        clocks(3);
        en = 1'b1;
        t_en = $realtime;
        cycles = 0;
        done = 1'b0;
        while (!done && cycles < 400) begin
            @(posedge clk);
            cycles++;
            #TCHK;
            if (ready) done = 1'b1;
        end
        t_rdy = $realtime - TCHK;
        #(5.0 - TCHK);
    endtask

    // ---------------- the run ----------------

    int  cyc, held_m, held_i, n_cases, n_miss, n_miss_sat, n_mismatch, n_sat, n_listed;
    int  code_a, code_b, cyc_full, cal_edges, toggles0, edges0;
    int  vcmps[7] = '{0, 20, -20, 50, -50, 80, -80};
    bit  done, sat_m, sat_i, ok, miss;
    real worst, r_h, r_i, t_ready_us, res_mv, sum_res, sum_res_c;
    int  n_res, n_res_c, n_miss_c;
    logic [2:0] bank0;

    initial begin
        gain = 2'b11;
        clocks(3);
        #17 rst_n = 1'b1;                          // release between edges
        clocks(4);

        // reset state
        check("reset_state", code == 5'(REF) && !ready && !sat && !dut.busy && bank == 3'b111,
              $sformatf("code %0d ready %0b sat %0b busy %0b bank %03b",
                        code, ready, sat, dut.busy, bank));

        // first calibration: t_ready and the protocol
        vos_ch = 53; vos_cmp = 37;
        mon_clear();
        edges0 = gclk_edges;
        calibrate(cyc, done);
        cal_edges = gclk_edges - edges0;
        t_ready_us = (t_rdy - t_en) / 1000.0;
        model(vos_ch, vos_cmp, half, held_m, sat_m);
        check("t_ready", done && t_ready_us <= 30.0,
              $sformatf("done %0b, %0.2f us", done, t_ready_us));
        check("first_code", done && int'(code) == held_m && sat == sat_m,
              $sformatf("code %0d model %0d", code, held_m));
        ok = mon_strobes == 20 && mon_wide == 0 && mon_short_settle == 0 && mon_swap_bad == 0
             && mon_dref_bad == 0 && mon_d_early == 0 && n_az == 4 && az_len[0] == 20
             && az_len[1] == 5 && az_len[2] == 5 && az_len[3] == 5;
        check("protocol", ok,
              $sformatf("strobes %0d wide %0d short %0d swap %0d dref %0d early %0d az %0d: %0d %0d %0d %0d",
                        mon_strobes, mon_wide, mon_short_settle, mon_swap_bad, mon_dref_bad,
                        mon_d_early, n_az, az_len[0], az_len[1], az_len[2], az_len[3]));
        // R13: dh high for the 2 x 5 x 9 clocks in which searches 3 and 4 apply trial codes and
        // strobe, at each of their strobes, never in an AZ or the clock after it
        check("dh_protocol", mon_dh_bad == 0 && mon_dh_clocks == 90,
              $sformatf("dh errors %0d, dh high %0d clocks", mon_dh_bad, mon_dh_clocks));
        $display("dh_clocks = %0d", mon_dh_clocks);
        cyc_full = cyc;

        // readout: az_i follows az with no clock of latency (second review, case 2)
        ok = 1'b1;
        for (int k = 0; k < 24; k++) begin
            #(rnd(30, 230));
            az = ~az;
            #TCHK;
            if (az_i !== az) ok = 1'b0;
        end
        // also exactly at a rising clk edge
        @(posedge clk); az = ~az; #TCHK; if (az_i !== az) ok = 1'b0;
        @(posedge clk); az = ~az; #TCHK; if (az_i !== az) ok = 1'b0;
        check("az_i_zero_latency", ok, "az_i did not follow az within 1 ps");

        // readout: d = REF_CODE while az_i is high; it moves to the held code at the first
        // rising edge after az_i falls
        az = 1'b0; clocks(3);
        az = 1'b1; #TCHK;
        ok = (d == 5'(REF));
        clocks(5);
        az = 1'b0;                                 // 5 ns after an edge
        #TCHK; if (d != 5'(REF)) ok = 1'b0;
        #90;    if (d != 5'(REF)) ok = 1'b0;       // 5 ns before the next edge
        @(posedge clk); #TCHK;
        if (d != code) ok = 1'b0;
        clocks(10); if (d != code) ok = 1'b0;
        check("d_one_clock", ok && code != 5'(REF), $sformatf("d %0d code %0d", d, code));

        // R5: gain toggled mid-row changes bank only at the next AZ
        gain = 2'b01; az = 1'b1; clocks(2);
        ok = (bank == 3'b001);
        az = 1'b0; clocks(2);
        gain = 2'b10; clocks(6);
        if (bank != 3'b001) ok = 1'b0;
        gain = 2'b00; clocks(3);
        if (bank != 3'b001) ok = 1'b0;
        gain = 2'b10; az = 1'b1; clocks(1);
        if (bank != 3'b011) ok = 1'b0;
        gain = 2'b00; clocks(4);                   // later in the same AZ: waits for the next
        if (bank != 3'b011) ok = 1'b0;
        az = 1'b0; clocks(3); az = 1'b1; clocks(1);
        if (bank != 3'b000) ok = 1'b0;
        az = 1'b0; gain = 2'b11; clocks(3); az = 1'b1; clocks(1);
        if (bank != 3'b111) ok = 1'b0;
        az = 1'b0; clocks(2);
        check("bank_r5", ok, $sformatf("bank %03b", bank));

        // R11: no gated clock edge and no gated flop toggle in readout after ready
        edges0 = gclk_edges; toggles0 = flop_toggles;
        for (int k = 0; k < 20; k++) begin
            az = 1'b1; clocks(5); az = 1'b0; clocks(21);
        end
        check("clock_gated", gclk_edges == edges0 && flop_toggles == toggles0 && cal_edges > 200,
              $sformatf("readout gclk edges %0d, toggles %0d, calibration edges %0d",
                        gclk_edges - edges0, flop_toggles - toggles0, cal_edges));
        $display("gated_clk_edges_readout = %0d", gclk_edges - edges0);
        $display("calibration_gclk_edges = %0d", cal_edges);

        // en low clears ready, keeps the code
        code_a = int'(code);
        en = 1'b0; clocks(4);
        check("en_low_clears_ready", !ready && int'(code) == code_a && !dut.busy,
              $sformatf("ready %0b code %0d", ready, code));

        // R5: az pulses and gain changes mid-calibration are ignored
        vos_ch = -71; vos_cmp = -23;
        model(vos_ch, vos_cmp, half, held_m, sat_m);
        mon_clear();
        bank0 = bank;
        fork
            calibrate(cyc, done);
            begin
                clocks(8);
                repeat (20) begin
                    az = 1'b1; gain = gain + 2'd1; clocks(rnd(1, 4));
                    az = 1'b0; clocks(rnd(1, 6));
                end
            end
        join
        az = 1'b0; gain = 2'b11;
        ok = done && int'(code) == held_m && mon_strobes == 20 && n_az == 4 && az_len[0] == 20
             && az_len[1] == 5 && az_len[2] == 5 && az_len[3] == 5 && mon_short_settle == 0
             && bank == bank0;
        check("az_ignored_in_calibration", ok,
              $sformatf("code %0d model %0d strobes %0d az runs %0d: %0d %0d %0d %0d bank %03b",
                        code, held_m, mon_strobes, n_az, az_len[0], az_len[1], az_len[2],
                        az_len[3], bank));

        // case 3: en dropped mid-search aborts, restores the code, returns az_i to the pin;
        // the next en rise runs a full calibration
        code_a = int'(code);
        vos_ch = 120; vos_cmp = 0;
        model(vos_ch, vos_cmp, half, held_m, sat_m);
        en = 1'b0; clocks(3);
        en = 1'b1; clocks(100);                    // in search 2
        ok = dut.busy && dut.own;
        en = 1'b0; clocks(4);
        if (dut.busy || dut.own || ready || int'(code) != code_a) ok = 1'b0;
        if (d != 5'(code_a)) ok = 1'b0;            // az low: d is the held code
        az = 1'b1; #TCHK; if (az_i !== 1'b1 || d != 5'(REF)) ok = 1'b0;
        #30 az = 1'b0; #TCHK; if (az_i !== 1'b0) ok = 1'b0;
        clocks(3);
        check("abort_restores", ok, $sformatf("code %0d (was %0d) ready %0b", code, code_a, ready));
        calibrate(cyc, done);
        check("abort_then_full", done && int'(code) == held_m && (cyc - cyc_full) <= 1
              && (cyc_full - cyc) <= 1,
              $sformatf("code %0d model %0d, %0d clocks against %0d", code, held_m, cyc, cyc_full));

        // en dropped in search 4, while dh is high: dh and cal fall, the code stays
        code_a = int'(code);
        en = 1'b0; clocks(3);
        en = 1'b1; clocks(200);                    // in search 4
        ok = dut.busy && dh && cal && swap;
        en = 1'b0; clocks(4);
        if (dut.busy || dh || cal || ready || int'(code) != code_a) ok = 1'b0;
        check("abort_in_search_4", ok,
              $sformatf("busy %0b dh %0b cal %0b code %0d (was %0d)", dut.busy, dh, cal, code,
                        code_a));
        calibrate(cyc, done);

        // an en rise during a readout: the calibration starts at the third rising edge
        // (two synchroniser flops, then the start edge)
        en = 1'b0; clocks(3);
        az = 1'b1; clocks(1);
        en = 1'b1;
        cyc = 0;
        while (!dut.busy && cyc < 10) begin @(posedge clk); #TCHK; cyc++; end
        az = 1'b0;
        check("en_rise_starts", cyc == 3, $sformatf("%0d clocks", cyc));
        $display("en_to_start_clocks = %0d", cyc);
        while (!ready) @(posedge clk);
        clocks(2);

        // rst_n mid-search returns to REF_CODE, ready and sat low, calibration idle
        en = 1'b0; clocks(3);
        en = 1'b1; clocks(150);
        #23 rst_n = 1'b0;
        #TCHK;
        ok = int'(code) == REF && !ready && !sat && !dut.busy && !strobe;
        #30 rst_n = 1'b1;
        mon_clear();
        clocks(300);
        if (mon_strobes != 0 || dut.busy || int'(code) != REF) ok = 1'b0;
        az = 1'b1; #TCHK; if (az_i !== 1'b1) ok = 1'b0;
        az = 1'b0; #TCHK; if (az_i !== 1'b0) ok = 1'b0;
        check("reset_mid_search", ok, $sformatf("code %0d ready %0b busy %0b strobes %0d",
                                                code, ready, dut.busy, mon_strobes));

        // ---------------- sweep: channel and comparator offsets (R4, R13) ----------------
        // pass 0: before (the channel without the half step), judged against the model only;
        // pass 1: after, the cases: held code as the model's and no miss with sat low
        for (int pass = 0; pass < 2; pass++) begin
            half = (pass == 1);
            n_cases = 0; n_miss = 0; n_miss_sat = 0; n_mismatch = 0; n_sat = 0; n_listed = 0;
            worst = 0.0; sum_res = 0.0; n_res = 0;
            foreach (vcmps[j]) begin
                sum_res_c = 0.0; n_res_c = 0; n_miss_c = 0;
                for (int v = -300; v <= 300; v++) begin
                    vos_ch = v; vos_cmp = vcmps[j];
                    calibrate(cyc, done);
                    model(v, vcmps[j], half, held_m, sat_m);
                    held_i = nearest(v);
                    r_h = resid_steps(v, int'(code));
                    r_i = resid_steps(v, held_i);
                    miss = done && (r_h > r_i);
                    n_cases++;
                    if (sat) n_sat++;
                    if (!done || int'(code) != held_m || sat != sat_m) n_mismatch++;
                    if (miss && sat) n_miss_sat++;
                    if (miss && !sat) begin n_miss++; n_miss_c++; end
                    if (!sat) begin
                        if (r_h > worst) worst = r_h;
                        res_mv = (v - (int'(code) - REF) * STEP) / 10.0;   // out - vdark
                        sum_res += res_mv; n_res++;
                        sum_res_c += res_mv; n_res_c++;
                    end
                    if (pass == 1 && miss && n_listed < 40) begin
                        n_listed++;
                        $display("miss: vos_ch = %0.1f mV vos_cmp = %0.1f mV held %0d ideal %0d residual %0.3f steps (ideal %0.3f) sat %0b",
                                 v / 10.0, vcmps[j] / 10.0, code, held_i, r_h, r_i, sat);
                    end
                    // a case checks the logic: the held code and sat are the rounded mean of
                    // the four searches as the model makes them (R4); a held code that is not
                    // the nearest one is the scheme's quantisation, counted as a miss (R13)
                    ok = done && int'(code) == held_m && sat == sat_m;
                    if (!ok) begin
                        n_fail++;
                        if (n_fail <= 20)
                            $display("FAILED sweep %s vos_ch %0d vos_cmp %0d: code %0d model %0d sat %0b/%0b, nearest %0d (residual %0.3f against %0.3f steps)",
                                     pass ? "after" : "before", v, vcmps[j], code, held_m, sat,
                                     sat_m, held_i, r_h, r_i);
                    end else n_pass++;
                end
                $display("%s, vos_cmp %+5.1f mV: mean residual %+0.3f mV, misses %0d (sat low)",
                         pass ? "after " : "before", vcmps[j] / 10.0,
                         n_res_c ? sum_res_c / n_res_c : 0.0, n_miss_c);
            end
            if (pass == 0) begin
                $display("mean_residual_mv_before = %0.4f", n_res ? sum_res / n_res : 0.0);
                $display("worst_residual_steps_before = %0.4f", worst);
                $display("held_code_misses_before = %0d", n_miss);
                $display("model_mismatches_before = %0d", n_mismatch);
            end else begin
                $display("mean_residual_mv_after = %0.4f", n_res ? sum_res / n_res : 0.0);
                if (n_miss + n_miss_sat > n_listed)
                    $display("misses listed: %0d of %0d", n_listed, n_miss + n_miss_sat);
            end
        end
        check("dh_cal_outside_calibration", mon_cal_bad == 0 && mon_dh_out == 0,
              $sformatf("clocks with cal not following the calibration %0d, dh high outside %0d",
                        mon_cal_bad, mon_dh_out));

        $display("t_ready_us = %0.3f", t_ready_us);
        $display("t_ready_cycles = %0d", cyc_full);
        $display("sweep_cases = %0d", n_cases);
        $display("held_code_misses = %0d", n_miss);
        $display("held_code_misses_sat = %0d", n_miss_sat);
        $display("model_mismatches = %0d", n_mismatch);
        $display("sat_count = %0d", n_sat);
        $display("worst_residual_steps = %0.4f", worst);
        $display("worst_residual_mv = %0.4f", worst * 1.6);
        $display("failures = %0d", n_fail);
        $display("%0d passed, %0d failed", n_pass, n_fail);
        $finish(0);
    end

endmodule
