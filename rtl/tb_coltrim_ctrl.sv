// Ctrl testbench around the channel model
`timescale 1ns / 1ps

module tb_coltrim_ctrl;

    localparam int REF  = 16;      // AZ reference code
    localparam int STEP = 16;      // trim step, 0.1 mV units (1.6 mV)
    localparam int HALF = 8;       // half step, 0.1 mV units
    localparam real VSTEP = 1.6e-3; // trim step, V
    localparam real VDARK = 0.9;   // V, as the benches' channel
    localparam real TIE   = 20e-6; // V: a decision this near zero may go either way (the 8 tau
                                   // settling tail is 4.3 uV; off-tie inputs are 100 uV apart)
    localparam real TCLK = 100.0;  // ns, 10 MHz
    // outputs are checked this long after the input change or clock edge that moves them:
    // 1 ps for the RTL (no delays); a run on a netlist with cell delays sets it larger (-P)
    parameter real TCHK = 0.001;   // ns

    logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0, az = 1'b0;
    logic [1:0] gain = 2'b11;
    logic       az_i, swap, strobe, ready, sat, dh, cal, cmp;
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

    // ---------------- channel model ----------------

    bit  half = 1'b1;              // the half-step plate is wired (0: the first cut)
    real vin  = 0.0;               // dark
    real vcm  = VDARK;
    real vdark = VDARK;
    real out;
    logic dh_c;
    assign dh_c = dh & half;

    coltrim_chan #(.REF_CODE(REF)) chan (
        .az_i, .d, .dh(dh_c), .bank, .swap, .strobe, .cal, .vin, .vcm, .vdark, .out, .cmp
    );

    always #(TCLK / 2) clk = ~clk;

    int vos_ch  = 0;               // out - vdark at the reference code, 0.1 mV
    int vos_cmp = 0;               // comparator offset, 0.1 mV

    task automatic column(input int vch, input int vcp);
        vos_ch  = vch;
        vos_cmp = vcp;
        chan.set_column(vch * 1.0e-4, vcp * 1.0e-4, 0.0);
    endtask

    // out - vdark, settled, dark
    function automatic real rel(input int c, input bit h);
        return chan.out_static(c, h, 0.0) - vdark;
    endfunction

    // end codes of search k: se[k][0 .. sn[k]-1]; a decision within TIE of zero branches
    int se[4][8];
    int sn[4];
    task automatic search_ends(input int k, input real vc, input bit hf);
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
                o  = rel(tr, hf && k >= 2);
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

    // the four searches and the rounded mean (R4, R13) from the model's out_static: every
    // (held, sat) the tie branches allow, m_held[0 .. m_n-1]
    int m_held[4096];
    bit m_sat[4096];
    int m_n;
    task automatic model(input int vcp, input bit hf);
        for (int k = 0; k < 4; k++) search_ends(k, vcp * 1.0e-4, hf);
        m_n = 0;
        for (int a = 0; a < sn[0]; a++) for (int b = 0; b < sn[1]; b++)
        for (int c = 0; c < sn[2]; c++) for (int e = 0; e < sn[3]; e++) begin
            m_held[m_n] = (se[0][a] + se[1][b] + se[2][c] + se[3][e] + 2) >> 2;
            m_sat[m_n]  = rail(se[0][a]) | rail(se[1][b]) | rail(se[2][c]) | rail(se[3][e]);
            m_n++;
        end
    endtask

    // the ctrl's code and sat among the model's
    function automatic bit agrees(input int c, input bit s);
        for (int i = 0; i < m_n; i++) if (m_held[i] == c && m_sat[i] == s) return 1'b1;
        return 1'b0;
    endfunction

    function automatic bit tied();
        for (int i = 1; i < m_n; i++) if (m_held[i] != m_held[0] || m_sat[i] != m_sat[0]) return 1'b1;
        return 1'b0;
    endfunction

    function automatic real resid_steps(input int c);
        real o;
        o = rel(c, 1'b0);
        return (o < 0.0 ? -o : o) / VSTEP;
    endfunction

    // the nearest code: least |out - vdark| over 0..31 (the lower code where two tie)
    function automatic int nearest();
        int  best;
        real o, ob;
        best = 0;
        ob   = 1.0e9;
        for (int c = 0; c < 32; c++) begin
            o = rel(c, 1'b0);
            if (o < 0.0) o = -o;
            if (o < ob - TIE) begin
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

    // ---------------- the run ----------------

    int  fd, cyc, held_n, held_i, n_cases, n_ties, n_miss, n_miss_sat, n_mismatch, n_sat;
    int  n_listed, held_q, n_flip;
    logic dec_q[20];
    int  code_a, code_b, cyc_full, cal_edges, toggles0, edges0;
    int  vcmps[7] = '{0, 20, -20, 50, -50, 80, -80};
    bit  done, ok, miss;
    real worst, r_h, r_i, t_ready_us, res_mv, sum_res, sum_res_c;
    int  n_res, n_res_c, n_miss_c;
    logic [2:0] bank0;

    initial begin
        chan.t_upd = 0.0;                          // out on changes only: the comparator reads it exactly
        gain = 2'b11;
        clocks(3);
        #17 rst_n = 1'b1;                          // release between edges
        clocks(4);

        // reset state
        check("reset_state", code == 5'(REF) && !ready && !sat && !dut.busy && bank == 3'b111,
              $sformatf("code %0d ready %0b sat %0b busy %0b bank %03b",
                        code, ready, sat, dut.busy, bank));

        // first calibration: t_ready and the protocol
        column(53, 37);
        mon_clear();
        edges0 = gclk_edges;
        calibrate(cyc, done);
        cal_edges = gclk_edges - edges0;
        t_ready_us = (t_rdy - t_en) / 1000.0;
        model(vos_cmp, half);
        check("t_ready", done && t_ready_us <= 30.0,
              $sformatf("done %0b, %0.2f us", done, t_ready_us));
        check("first_code", done && agrees(int'(code), sat),
              $sformatf("code %0d model %0d", code, m_held[0]));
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
        column(-71, -23);
        model(vos_cmp, half);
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
        ok = done && agrees(int'(code), sat) && mon_strobes == 20 && n_az == 4 && az_len[0] == 32
             && az_len[1] == 5 && az_len[2] == 5 && az_len[3] == 5 && mon_short_settle == 0
             && bank == bank0;
        check("az_ignored_in_calibration", ok,
              $sformatf("code %0d model %0d strobes %0d az runs %0d: %0d %0d %0d %0d bank %03b",
                        code, m_held[0], mon_strobes, n_az, az_len[0], az_len[1], az_len[2],
                        az_len[3], bank));

        // case 3: en dropped mid-search aborts, restores the code, returns az_i to the pin;
        // the next en rise runs a full calibration
        code_a = int'(code);
        column(120, 0);
        model(vos_cmp, half);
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
        check("abort_then_full", done && agrees(int'(code), sat) && (cyc - cyc_full) <= 1
              && (cyc_full - cyc) <= 1,
              $sformatf("code %0d model %0d, %0d clocks against %0d", code, m_held[0], cyc, cyc_full));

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

        // noise on, fixed seed: the held code within one code of the noiseless one, and some
        // decision moved by the noise; sigmas are the README's tt comp_noise and noise_x12
        column(52, 3);
        model(vos_cmp, half);
        n_dec = 0;
        calibrate(cyc, done);
        ok = done && agrees(int'(code), sat);
        held_q = int'(code);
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
        held_n = int'(code);
        n_flip = 0;
        for (int i = 0; i < 20; i++) if (dec_log[i] !== dec_q[i]) n_flip++;
        ok = ok && done && n_dec == 20 && n_flip > 0 && held_n - held_q <= 1 && held_q - held_n <= 1;
        check("noise_held_code", ok,
              $sformatf("code %0d, noiseless %0d, decisions moved by noise %0d of %0d",
                        held_n, held_q, n_flip, n_dec));
        $display("noise_code_delta = %0d", held_n - held_q);
        $display("noise_decisions_moved = %0d", n_flip);

        // ---------------- sweep: channel and comparator offsets (R4, R13) ----------------
        // pass 0: before (the channel without the half step), judged against the model only;
        // pass 1: after, the cases: held code as the model's and no miss with sat low
        for (int pass = 0; pass < 2; pass++) begin
            half = (pass == 1);
            n_cases = 0; n_miss = 0; n_miss_sat = 0; n_mismatch = 0; n_sat = 0; n_listed = 0;
            n_ties = 0;
            worst = 0.0; sum_res = 0.0; n_res = 0;
            foreach (vcmps[j]) begin
                sum_res_c = 0.0; n_res_c = 0; n_miss_c = 0;
                for (int v = -300; v <= 300; v++) begin
                    column(v, vcmps[j]);
                    calibrate(cyc, done);
                    model(vcmps[j], half);
                    held_i = nearest();
                    r_h = resid_steps(int'(code));
                    r_i = resid_steps(held_i);
                    miss = done && (r_h > r_i + TIE / VSTEP);
                    n_cases++;
                    if (tied()) n_ties++;
                    if (sat) n_sat++;
                    if (!done || !agrees(int'(code), sat)) n_mismatch++;
                    if (miss && sat) n_miss_sat++;
                    if (miss && !sat) begin n_miss++; n_miss_c++; end
                    if (!sat) begin
                        if (r_h > worst) worst = r_h;
                        res_mv = rel(int'(code), 1'b0) * 1.0e3;            // out - vdark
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
                    ok = done && agrees(int'(code), sat);
                    if (!ok) begin
                        n_fail++;
                        if (n_fail <= 20)
                            $display("FAILED sweep %s vos_ch %0d vos_cmp %0d: code %0d model %0d sat %0b/%0b, nearest %0d (residual %0.3f against %0.3f steps)",
                                     pass ? "after" : "before", v, vcmps[j], code, m_held[0], sat,
                                     m_sat[0], held_i, r_h, r_i);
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
        $display("sweep_ties = %0d", n_ties);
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
