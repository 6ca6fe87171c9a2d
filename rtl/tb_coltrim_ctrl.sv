// Ctrl testbench around the channel model
`timescale 1ns / 1ps

module tb_coltrim_ctrl;

    localparam int REF  = 16;      // AZ reference code
    localparam real VSTEP = 1.6e-3; // trim step, V
    localparam real VDARK = 0.9;   // V, as the benches' channel
    localparam real TIE   = 10e-6; // V: a decision this near zero may go either way (the settling
                                   // tail at a strobe is below 4.3 uV; the sweeps' inputs stay
                                   // 1/80 step, 20 uV, off every decision)
    localparam real TCLK = 100.0;  // ns, 10 MHz
    // outputs are checked this long after the input change or clock edge that moves them:
    // 1 ps for the RTL (no delays); a run on a netlist with cell delays sets it larger (-P)
    parameter real TCHK = 0.001;   // ns
    // the residual sweep's grid: GRID points a step for the ideal code and the comparator's
    // offset (a netlist run may set it coarser)
    parameter int GRID = 40;

    logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0, az = 1'b0;
    logic [1:0] gain = 2'b11;
    logic       az_i, swap, strobe, ready, codeh, sat, dh, cal, cmp;
    logic [4:0] d, code;
    logic [2:0] bank;

`ifdef GATE_LEVEL
    coltrim_ctrl dut (                             // the synthesised netlist, REF_CODE 16
`else
    coltrim_ctrl #(.REF_CODE(5'(REF))) dut (
`endif
        .clk, .rst_n, .en, .az, .gain, .cmp,
        .az_i, .d, .bank, .swap, .strobe, .ready, .code, .codeh, .sat, .dh, .cal
    );

    // ---------------- channel model ----------------

    real vin  = 0.0;               // dark
    real vcm  = VDARK;
    real vdark = VDARK;
    real out;

    coltrim_chan #(.REF_CODE(REF)) chan (
        .az_i, .d, .dh, .bank, .swap, .strobe, .cal, .vin, .vcm, .vdark, .out, .cmp
    );

    always #(TCLK / 2) clk = ~clk;

    real t_col = 0.0;              // ideal code: out = vdark at code t_col with the plate on vtrimm
    real o_col = 0.0;              // comparator offset, steps (added to in+ - in-)

    // a column by its ideal code and comparator offset, in steps: a higher code moves out down
    // a step, so out - vdark = (t - code) steps at the plate's AZ level
    task automatic column(input real t, input real o);
        t_col = t;
        o_col = o;
        chan.set_column((t - REF) * VSTEP, o * VSTEP, 0.0);
    endtask

    // out - vdark, settled, dark
    function automatic real rel(input int c, input bit h);
        return chan.out_static(c, h, 0.0) - vdark;
    endfunction

    // end codes of search k: se[k][0 .. sn[k]-1]; a decision within TIE of zero branches
    int se[4][8];
    int sn[4];
    task automatic search_ends(input int k, input real vc);
        int  part[8], nxt[16], np, nn, tr;
        real o, df;
        bit  sw, dup;
        sw      = k[0];
        part[0] = 0;
        np      = 1;
        for (int b = 4; b >= 0; b--) begin
            nn = 0;
            for (int i = 0; i < np; i++) begin
                tr = part[i] | (1 << b);
                o  = rel(tr, k >= 2);                // searches 3, 4: the plate on vtriml
                df = sw ? (-o + vc) : (o + vc);
                if (df > -TIE) begin nxt[nn] = sw ? part[i] : tr; nn++; end   // cmp 1
                if (df < TIE)  begin nxt[nn] = sw ? tr : part[i]; nn++; end   // cmp 0
            end
            np = 0;
            for (int i = 0; i < nn; i++) begin
                dup = 1'b0;
                for (int j = 0; j < np; j++) if (part[j] == nxt[i]) dup = 1'b1;
                if (!dup && np < 8) begin part[np] = nxt[i]; np++; end
            end
        end
        for (int i = 0; i < np; i++) se[k][i] = part[i];
        sn[k] = np;
    endtask

    function automatic bit rail(input int c);
        return c == 0 || c == 31;
    endfunction

    // the held value from the four searches (R20): S their sum, h = (S + 2) >> 1 half steps,
    // code = (h + 1) >> 1 at most 31, codeh = h odd below the clamp
    function automatic int hold_code(input int s);
        int h;
        h = (s + 2) >> 1;
        return ((h + 1) >> 1) > 31 ? 31 : (h + 1) >> 1;
    endfunction
    function automatic bit hold_half(input int s);
        int h;
        h = (s + 2) >> 1;
        return h[0] && ((h + 1) >> 1) <= 31;
    endfunction

    // the four searches and the held value from the model's out_static: every (code, codeh, sat)
    // the tie branches allow, m_code[0 .. m_n-1]
    int m_code[4096];
    bit m_half[4096];
    bit m_sat[4096];
    int m_n;
    task automatic model();
        int s;
        for (int k = 0; k < 4; k++) search_ends(k, o_col * VSTEP);
        m_n = 0;
        for (int a = 0; a < sn[0]; a++) for (int b = 0; b < sn[1]; b++)
        for (int c = 0; c < sn[2]; c++) for (int e = 0; e < sn[3]; e++) begin
            s = se[0][a] + se[1][b] + se[2][c] + se[3][e];
            m_code[m_n] = hold_code(s);
            m_half[m_n] = hold_half(s);
            m_sat[m_n]  = rail(se[0][a]) | rail(se[1][b]) | rail(se[2][c]) | rail(se[3][e]);
            m_n++;
        end
    endtask

    // the ctrl's code, codeh and sat among the model's
    function automatic bit agrees(input int c, input bit h, input bit s);
        for (int i = 0; i < m_n; i++)
            if (m_code[i] == c && m_half[i] == h && m_sat[i] == s) return 1'b1;
        return 1'b0;
    endfunction

    function automatic bit tied();
        for (int i = 1; i < m_n; i++)
            if (m_code[i] != m_code[0] || m_half[i] != m_half[0] || m_sat[i] != m_sat[0])
                return 1'b1;
        return 1'b0;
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
    int  mon_cal_bad = 0, mon_dh_out = 0;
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
        if (!dut.own && rst_n && dh !== (codeh & ~az_i & ~p_az)) mon_dh_out++;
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

    // over the whole run, sampled each clock: cal follows the calibration (high while one runs,
    // low in readout, after an abort and in reset); outside a calibration dh is the held half
    // step, low while az_i is high and in the clock after it falls, as d is REF_CODE then
    always @(posedge clk) if (cal !== dut.busy) mon_cal_bad++;

    // reset: az_i high (x tied to out) from TCHK after rst_n falls until it rises (R23)
    int  rst_az_bad = 0, rst_az_mark = 0;
    bit  rst_held = 1'b0;
    always @(negedge rst_n) begin
        #TCHK;
        if (!rst_n) begin
            rst_held = 1'b1;
            if (az_i !== 1'b1) rst_az_bad++;
        end
    end
    always @(posedge rst_n) rst_held = 1'b0;
    always @(az_i) if (rst_held && !rst_n && az_i !== 1'b1) rst_az_bad++;
    always @(posedge clk) if (!rst_n && rst_held && az_i !== 1'b1) rst_az_bad++;

    // calibrations begun (busy rises) and completed (ready rises)
    int  n_started = 0, n_done = 0;
    always @(posedge dut.busy) n_started++;
    always @(posedge ready) n_done++;

    // gated clock edges and gated-flop toggles
    int gclk_edges = 0, flop_toggles = 0;
    always @(posedge dut.gclk) gclk_edges++;
    always @(dut.tmr or dut.trial or dut.sum or dut.srch or dut.busy or dut.az_c or dut.gap
             or dut.strobe or dut.code or dut.codeh or dut.ready or dut.sat or dut.sat_a
             or dut.own)
        flop_toggles++;

    // decisions as the ctrl takes them, at the end of each strobe
    logic dec_log[20];
    int   n_dec = 0;
    always @(negedge strobe) begin
        if (n_dec < 20) dec_log[n_dec] = cmp;
        n_dec++;
    end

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

    // a readout row's AZ (5 clocks), then 12 clocks (12 tau) of amplify: out - vdark, in steps,
    // through the model with the plate in the state that the ctrl holds
    task automatic readout_residual(output real r);
        az = 1'b1; clocks(5);
        az = 1'b0; clocks(12);
        r = (chan.v_at(chan.now_s()) - vdark) / VSTEP;
    endtask

    // ---------------- the start rule (R23) ----------------

    int start_rule_fails = 0, start_cases = 0;
    int sr_listed = 0;

    task automatic start_case(input string name, input bit ok, input string why);
        start_cases++;
        if (!ok) begin
            start_rule_fails++;
            if (sr_listed < 20) begin
                sr_listed++;
                $display("start rule: %s: %s", name, why);
            end
        end
    endtask

    // after rst_n's release with en high: exactly one calibration begins and completes, its held
    // value the model's, none after it within 300 clocks; from the release (clocks waited)
    task automatic expect_one(input string name, input int waited);
        int  s0, d0, n;
        bit  ok;
        s0 = n_started;
        d0 = n_done;
        n  = waited;
        while (!ready && n < 400) begin clocks(1); n++; end
        clocks(300);
        ok = ready && n_started - s0 == 1 && n_done - d0 == 1 && rst_az_bad == rst_az_mark
             && agrees(int'(code), codeh, sat);
        start_case(name, ok,
                   $sformatf("%0d begun, %0d completed after the release, ready %0b, code %0d/%0b (model %0d/%0b), az_i low in reset %0d",
                             n_started - s0, n_done - d0, ready, code, codeh, m_code[0],
                             m_half[0], rst_az_bad - rst_az_mark));
    endtask

    // after rst_n's release with en low: nothing starts (300 clocks); then en rises and exactly
    // one calibration completes
    task automatic expect_none_then_one(input string name);
        int  s0, d0;
        bit  ok;
        s0 = n_started;
        d0 = n_done;
        clocks(300);
        ok = n_started == s0 && !dut.busy && !ready && int'(code) == REF && !codeh && !sat
             && rst_az_bad == rst_az_mark;
        start_case({name, ", en low"}, ok,
                   $sformatf("%0d begun with en low, busy %0b ready %0b code %0d/%0b",
                             n_started - s0, dut.busy, ready, code, codeh));
        en = 1'b1;
        expect_one({name, ", then en rises"}, 0);
    endtask

    // a pulse on rst_n: low at a random point within the present clock, for 4 ns to 3 clocks;
    // drop: en falls while rst_n is low
    task automatic rst_pulse(input bit drop);
        #(rnd(1, 90));
        rst_az_mark = rst_az_bad;
        rst_n = 1'b0;
        #(rnd(2, 150));
        if (drop) en = 1'b0;
        #(rnd(2, 150));
        rst_n = 1'b1;
    endtask

    // ---------------- the run ----------------

    int  fd, cyc, held_n, held_i, n_cases, n_ties, n_mismatch, n_sat, n_plate, n_listed;
    int  held_q, n_flip, code_a, cyc_full, cal_edges, toggles0, edges0, n_t, n_o;
    bit  codeh_a;
    logic dec_q[20];
    bit  done, ok;
    real r, r_s, r_pos, r_neg, r_abs, t_pos, o_pos, t_neg, o_neg, sum_r, t_ready_us, t, o;
    int  n_r;
    logic [2:0] bank0;

    initial begin
        chan.t_upd = 0.0;                          // out on changes only: the comparator reads it exactly
        gain = 2'b11;
        clocks(3);
        #17 rst_n = 1'b1;                          // release between edges
        clocks(4);

        // reset state: code REF_CODE on vtrimm, idle; with en low nothing starts
        check("reset_state", code == 5'(REF) && !codeh && !ready && !sat && !dut.busy
              && bank == 3'b111 && rst_az_bad == 0,
              $sformatf("code %0d codeh %0b ready %0b sat %0b busy %0b bank %03b, az_i low in reset %0d",
                        code, codeh, ready, sat, dut.busy, bank, rst_az_bad));

        // first calibration: t_ready and the protocol; t = 19.3, offset 0.35 step: searches
        // 19, 18, 20, 19, S = 76, h = 39, held 20 with the plate on vtriml (19.5)
        column(19.3, 0.35);
        model();
        mon_clear();
        edges0 = gclk_edges;
        calibrate(cyc, done);
        cal_edges = gclk_edges - edges0;
        t_ready_us = (t_rdy - t_en) / 1000.0;
        check("t_ready", done && t_ready_us <= 30.0,
              $sformatf("done %0b, %0.2f us", done, t_ready_us));
        check("first_code", done && agrees(int'(code), codeh, sat) && code == 5'd20 && codeh,
              $sformatf("code %0d codeh %0b, model %0d/%0b", code, codeh, m_code[0], m_half[0]));
        ok = mon_strobes == 20 && mon_wide == 0 && mon_short_settle == 0 && mon_swap_bad == 0
             && mon_dref_bad == 0 && mon_d_early == 0 && n_az == 4 && az_len[0] == 32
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

        // readout: d = REF_CODE and dh low while az_i is high; both move to the held code and
        // half step at the first rising edge after az_i falls
        az = 1'b0; clocks(3);
        az = 1'b1; #TCHK;
        ok = (d == 5'(REF)) && !dh;
        clocks(5);
        az = 1'b0;                                 // 5 ns after an edge
        #TCHK; if (d != 5'(REF) || dh) ok = 1'b0;
        #90;    if (d != 5'(REF) || dh) ok = 1'b0; // 5 ns before the next edge
        @(posedge clk); #TCHK;
        if (d != code || dh !== codeh) ok = 1'b0;
        clocks(10); if (d != code || dh !== codeh) ok = 1'b0;
        check("d_one_clock", ok && code != 5'(REF) && codeh,
              $sformatf("d %0d dh %0b code %0d codeh %0b", d, dh, code, codeh));

        // the held value in readout: out - vdark = t - (code - codeh/2) steps = -0.2
        readout_residual(r);
        check("readout_half_step", r > -0.2 - 1.0e-3 && r < -0.2 + 1.0e-3,
              $sformatf("out - vdark %0.4f steps, expected -0.2", r));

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

        // en low clears ready, keeps the held value
        code_a = int'(code); codeh_a = codeh;
        en = 1'b0; clocks(4);
        check("en_low_clears_ready", !ready && int'(code) == code_a && codeh == codeh_a
              && !dut.busy, $sformatf("ready %0b code %0d codeh %0b", ready, code, codeh));

        // R5: az pulses and gain changes mid-calibration are ignored
        column(11.2375, -0.4125);
        model();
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
        ok = done && agrees(int'(code), codeh, sat) && mon_strobes == 20 && n_az == 4
             && az_len[0] == 32 && az_len[1] == 5 && az_len[2] == 5 && az_len[3] == 5
             && mon_short_settle == 0 && bank == bank0;
        check("az_ignored_in_calibration", ok,
              $sformatf("code %0d/%0b model %0d/%0b strobes %0d az runs %0d: %0d %0d %0d %0d bank %03b",
                        code, codeh, m_code[0], m_half[0], mon_strobes, n_az, az_len[0],
                        az_len[1], az_len[2], az_len[3], bank));

        // case 3: en dropped mid-search aborts, keeps the held value, returns az_i to the pin;
        // the next en rise runs a full calibration
        code_a = int'(code); codeh_a = codeh;
        column(23.5125, 0.1);
        model();
        en = 1'b0; clocks(3);
        en = 1'b1; clocks(100);                    // in search 2
        ok = dut.busy && dut.own;
        en = 1'b0; clocks(4);
        if (dut.busy || dut.own || ready || int'(code) != code_a || codeh != codeh_a) ok = 1'b0;
        if (d != 5'(code_a) || dh !== codeh_a) ok = 1'b0;     // az low: the held value
        az = 1'b1; #TCHK; if (az_i !== 1'b1 || d != 5'(REF) || dh) ok = 1'b0;
        #30 az = 1'b0; #TCHK; if (az_i !== 1'b0) ok = 1'b0;
        clocks(3);
        check("abort_restores", ok, $sformatf("code %0d/%0b (was %0d/%0b) ready %0b", code, codeh,
                                              code_a, codeh_a, ready));
        calibrate(cyc, done);
        check("abort_then_full", done && agrees(int'(code), codeh, sat) && (cyc - cyc_full) <= 1
              && (cyc_full - cyc) <= 1,
              $sformatf("code %0d/%0b model %0d/%0b, %0d clocks against %0d", code, codeh,
                        m_code[0], m_half[0], cyc, cyc_full));

        // en dropped in search 4, while dh is high: cal falls, dh returns to the held half step
        code_a = int'(code); codeh_a = codeh;
        en = 1'b0; clocks(3);
        en = 1'b1; clocks(200);                    // in search 4
        ok = dut.busy && dh && cal && swap;
        en = 1'b0; clocks(4);
        if (dut.busy || dh !== codeh_a || cal || ready || int'(code) != code_a) ok = 1'b0;
        check("abort_in_search_4", ok,
              $sformatf("busy %0b dh %0b cal %0b code %0d/%0b (was %0d/%0b)", dut.busy, dh, cal,
                        code, codeh, code_a, codeh_a));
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

        // noise on, fixed seed: the held value within a step of the noiseless one, and some
        // decision moved by the noise; sigmas are the README's tt comp_noise and noise_x12;
        // t = 19.25, offset 0.1875 step: the last decisions 100 uV off their ties
        column(19.25, 0.1875);
        model();
        n_dec = 0;
        calibrate(cyc, done);
        ok = done && agrees(int'(code), codeh, sat);
        held_q = 2 * int'(code) - int'(codeh);     // half steps
        for (int i = 0; i < 20; i++) dec_q[i] = dec_log[i];
        fd = $fopen("tb_coltrim_noise.par", "w");
        $fdisplay(fd, "sig_c 202e-6");
        $fdisplay(fd, "sig_amp 109e-6");
        $fdisplay(fd, "sig_az 109e-6");
        $fclose(fd);
        chan.load("tb_coltrim_noise.par");
        chan.set_noise(1'b1, 20261222);
        n_dec = 0;
        calibrate(cyc, done);
        chan.set_noise(1'b0, 20261222);
        held_n = 2 * int'(code) - int'(codeh);
        n_flip = 0;
        for (int i = 0; i < 20; i++) if (dec_log[i] !== dec_q[i]) n_flip++;
        ok = ok && done && n_dec == 20 && n_flip > 0 && held_n - held_q <= 2
             && held_q - held_n <= 2;
        check("noise_held_code", ok,
              $sformatf("held %0d half steps, noiseless %0d, decisions moved by noise %0d of %0d",
                        held_n, held_q, n_flip, n_dec));
        $display("noise_held_delta_half_steps = %0d", held_n - held_q);
        $display("noise_decisions_moved = %0d", n_flip);

        // ---------------- start rule and reset (R23) ----------------
        column(14.6875, -0.2875);                  // searches 14, 14, 14, 15: S = 57, h = 29
        model();
        sr_listed = 0;

        // en rising k clocks before or after rst_n's release, the ctrl ready before the reset
        for (int k = -8; k <= 8; k++) begin
            while (!ready) begin clocks(1); en = 1'b1; end
            @(posedge clk); #(rnd(10, 80));
            rst_az_mark = rst_az_bad;
            rst_n = 1'b0;
            clocks(3);
            en = 1'b0;
            if (k < 0) begin
                clocks(8 + k);
                en = 1'b1;
                clocks(-k);
                #(rnd(10, 80)) rst_n = 1'b1;
                expect_one($sformatf("en rising %0d clocks before the release", -k), 0);
            end else begin
                clocks(8);
                #(rnd(10, 80)) rst_n = 1'b1;
                clocks(k);
                en = 1'b1;
                expect_one($sformatf("en rising %0d clocks after the release", k), k);
            end
        end

        // en held high through reset, released at each point of a clock
        for (int k = 0; k < 10; k++) begin
            while (!ready) clocks(1);
            @(posedge clk); #(rnd(1, 99));
            rst_az_mark = rst_az_bad;
            rst_n = 1'b0;
            clocks(rnd(1, 40));
            #(k * 10 + 2) rst_n = 1'b1;
            expect_one($sformatf("en high through a reset released %0d ns after an edge",
                                 k * 10 + 7), 0);
        end

        // a rst_n pulse at every clock of a calibration (each AZ, settling, strobe, gap and
        // search), with en kept high and with en dropped with the pulse
        for (int k = 0; k < 238; k++) begin
            for (int e = 0; e < 2; e++) begin
                en = 1'b0; clocks(3);
                en = 1'b1; clocks(k);
                rst_pulse(e == 1);
                if (e == 0) expect_one($sformatf("reset %0d clocks after en rose, en high", k), 0);
                else expect_none_then_one($sformatf("reset %0d clocks after en rose", k));
            end
        end

        // a rst_n pulse in a readout after ready: az high, az low, at its edges; en high and low
        for (int k = 0; k < 8; k++) begin
            for (int e = 0; e < 2; e++) begin
                while (!ready) clocks(1);
                if (e == 1) begin en = 1'b0; clocks(3); end
                az = 1'b1; clocks(k % 4 == 0 ? 0 : k % 4);
                if (k >= 4) begin az = 1'b0; clocks(k - 4); end
                rst_pulse(1'b0);
                clocks(2); az = 1'b0;
                if (e == 0) expect_one($sformatf("reset in readout (%0d), en high", k), 2);
                else expect_none_then_one($sformatf("reset in readout (%0d)", k));
            end
        end
        check("start_rule", start_rule_fails == 0,
              $sformatf("%0d of %0d cases", start_rule_fails, start_cases));
        check("az_i_high_in_reset", rst_az_bad == 0,
              $sformatf("az_i low %0d times while rst_n was low", rst_az_bad));

        // ---------------- the residual sweep (R20) ----------------
        // the ideal code t over the whole range and past both rails, the comparator's offset o
        // over half a step of either sign (the held value repeats in o every half step), then
        // o to 4 steps of either sign over one step of t; both grids at 1/GRID step, t shifted
        // by half a grid step so that no decision is a tie. A case checks the logic: code, codeh
        // and sat from the model's four searches (R20); the residual is out - vdark in a readout
        // row after ready, through the model with the plate as the ctrl holds it.
        n_cases = 0; n_mismatch = 0; n_sat = 0; n_ties = 0; n_plate = 0; n_listed = 0;
        r_pos = -1.0e9; r_neg = 1.0e9; sum_r = 0.0; n_r = 0;
        t_pos = 0.0; o_pos = 0.0; t_neg = 0.0; o_neg = 0.0;
        for (int part = 0; part < 2; part++) begin
            n_t = part == 0 ? 34 * GRID : GRID;
            n_o = part == 0 ? GRID / 2 : 4 * GRID;
            for (int j = -n_o; j <= n_o; j++) begin
                if (part == 1 && j >= -GRID / 2 && j <= GRID / 2) continue;
                for (int i = 0; i < n_t; i++) begin
                    t = (part == 0 ? -1.0 : 15.0) + (i + 0.5) / GRID;
                    o = real'(j) / GRID;
                    column(t, o);
                    calibrate(cyc, done);
                    model();
                    readout_residual(r);
                    n_cases++;
                    if (tied()) n_ties++;
                    if (sat) n_sat++;
                    ok = done && agrees(int'(code), codeh, sat);
                    if (!ok) begin
                        n_mismatch++;
                        n_fail++;
                        if (n_listed < 20) begin
                            n_listed++;
                            $display("FAILED sweep t %0.4f o %+0.4f: code %0d/%0b sat %0b, model %0d/%0b sat %0b",
                                     t, o, code, codeh, sat, m_code[0], m_half[0], m_sat[0]);
                        end
                    end else n_pass++;
                    // the readout against the static model at the held code and half step
                    r_s = rel(int'(code), codeh) / VSTEP;
                    if (r - r_s > 1.0e-3 || r_s - r > 1.0e-3) n_plate++;
                    if (!sat) begin
                        if (r > r_pos) begin r_pos = r; t_pos = t; o_pos = o; end
                        if (r < r_neg) begin r_neg = r; t_neg = t; o_neg = o; end
                        sum_r += r; n_r++;
                    end
                end
            end
        end
        check("sweep_readout_plate", n_plate == 0,
              $sformatf("%0d readouts off the model's out at the held code and half step", n_plate));
        check("sweep_residual_bounds", n_r > 0 && r_pos <= 0.25 && r_neg >= -0.5,
              $sformatf("residual %+0.4f to %+0.4f steps, plan -1/2 to +1/4", r_neg, r_pos));
        check("dh_cal_outside_calibration", mon_cal_bad == 0 && mon_dh_out == 0,
              $sformatf("clocks with cal not following the calibration %0d, dh not the held half step outside %0d",
                        mon_cal_bad, mon_dh_out));

        if (r_pos < 0.0) r_pos = 0.0;             // no positive residual: its largest is 0
        if (r_neg > 0.0) r_neg = 0.0;
        r_abs = (r_pos > -r_neg) ? r_pos : -r_neg;
        $display("worst residual: %+0.4f steps at t %0.4f o %+0.4f; %+0.4f steps at t %0.4f o %+0.4f",
                 r_pos, t_pos, o_pos, r_neg, t_neg, o_neg);
        $display("t_ready_us = %0.3f", t_ready_us);
        $display("t_ready_cycles = %0d", cyc_full);
        $display("start_cases = %0d", start_cases);
        $display("start_rule_fails = %0d", start_rule_fails);
        $display("sweep_cases = %0d", n_cases);
        $display("sweep_ties = %0d", n_ties);
        $display("model_mismatches = %0d", n_mismatch);
        $display("readout_plate_errors = %0d", n_plate);
        $display("sat_count = %0d", n_sat);
        if (n_r > 0) begin                          // no case with sat low: no figure
            $display("mean_residual_steps = %0.4f", sum_r / n_r);
            $display("worst_residual_pos_steps = %0.4f", r_pos);
            $display("worst_residual_neg_steps = %0.4f", -r_neg);
            $display("worst_residual_steps = %0.4f", r_abs);
            $display("worst_residual_mv = %0.4f", r_abs * 1.6);
        end
        $display("failures = %0d", n_fail);
        $display("%0d passed, %0d failed", n_pass, n_fail);
        $finish(0);
    end

endmodule
