// Ctrl reset test
`timescale 1ns / 1ps

module tb_ctrl_reset;

    localparam int  REF  = 16;
    localparam real TCLK = 100.0;  // ns, 10 MHz
    localparam real TCHK = 0.001;  // ns after each edge

    logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0, az = 1'b0;
    logic [1:0] gain = 2'b11;
    logic       az_i, swap, strobe, ready, codeh, sat, dh, cal, cmp;
    logic [4:0] d, code;
    logic [2:0] bank;

    coltrim_ctrl #(.REF_CODE(5'(REF))) dut (
        .clk, .rst_n, .en, .az, .gain, .cmp,
        .az_i, .d, .bank, .swap, .strobe, .ready, .code, .codeh, .sat, .dh, .cal
    );

    real vin = 0.0, vcm = 0.9, vdark = 0.9, out;
    coltrim_chan #(.REF_CODE(REF)) chan (
        .az_i, .d, .dh, .bank, .swap, .strobe, .cal, .vin, .vcm, .vdark, .out, .cmp
    );

    always #(TCLK / 2) clk = ~clk;

    // ---------------- x and z at every clock edge after the first release ----------------

    localparam int NOUT = 11;
    string names[NOUT] = '{"az_i", "d", "bank", "swap", "strobe", "ready", "code", "sat", "dh", "cal",
                            "codeh"};
    int    bad[NOUT];
    int    n_edges = 0, n_bad = 0;
    bit    armed = 1'b0;

    always @(posedge rst_n) armed = 1'b1;

    always @(clk) if (armed) begin
        #TCHK;
        n_edges++;
        if ($isunknown(az_i))   bad[0]++;
        if ($isunknown(d))      bad[1]++;
        if ($isunknown(bank))   bad[2]++;
        if ($isunknown(swap))   bad[3]++;
        if ($isunknown(strobe)) bad[4]++;
        if ($isunknown(ready))  bad[5]++;
        if ($isunknown(code))   bad[6]++;
        if ($isunknown(sat))    bad[7]++;
        if ($isunknown(dh))     bad[8]++;
        if ($isunknown(cal))    bad[9]++;
        if ($isunknown(codeh))  bad[10]++;
    end

    // ---------------- the run ----------------

    // inputs change 5 ns after a rising edge
    task automatic clocks(input int n);
        repeat (n) @(posedge clk);
        #5;
    endtask

    task automatic readout(input int rows);
        repeat (rows) begin
            az = 1'b1; gain = gain + 2'd1; clocks(5);
            az = 1'b0; clocks(21);
        end
    endtask

    int n_cal = 0, n_wait;
    task automatic calibrate();
        en = 1'b0; clocks(3);
        en = 1'b1;
        n_wait = 0;
        while (!ready && n_wait < 400) begin clocks(1); n_wait++; end
        if (ready) n_cal++;
    endtask

    int n_out;
    initial begin
        for (int k = 0; k < NOUT; k++) bad[k] = 0;
        chan.t_upd = 0.0;                          // out on changes only
        chan.set_column(5.3e-3, 3.7e-3, 0.0);
        clocks(3);
        #17 rst_n = 1'b1;                          // first release, between edges
        clocks(5);
        calibrate();                               // a full calibration
        readout(6);                                // readout rows
        en = 1'b0; clocks(3);
        en = 1'b1; clocks(100);                    // abort in search 2
        en = 1'b0; clocks(4);
        readout(4);
        en = 1'b1; clocks(150);                    // second reset, mid-calibration
        #23 rst_n = 1'b0;
        clocks(3);
        #31 rst_n = 1'b1;
        clocks(5);
        readout(2);
        calibrate();                               // and a calibration after it
        clocks(5);

        n_out = 0;
        for (int k = 0; k < NOUT; k++) if (bad[k] > 0) begin
            n_out++;
            n_bad += bad[k];
            $display("unknown: %s at %0d of %0d edges", names[k], bad[k], n_edges);
        end
        $display("reset_edges_checked = %0d", n_edges);
        $display("reset_calibrations = %0d", n_cal);
        $display("unknown_samples = %0d", n_bad);
        if (n_cal == 2) $display("unknown_outputs = %0d", n_out);
        else $display("reset test: %0d of 2 calibrations reached ready, no figure", n_cal);
        $finish(0);
    end

endmodule
