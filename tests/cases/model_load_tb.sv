// Model load test run
`timescale 1ns / 1ps
module model_load_tb;
    logic az_i = 1'b1, dh = 1'b0, swap = 1'b0, strobe = 1'b0, cal = 1'b0;
    logic [4:0] d = 5'd16;
    logic [2:0] bank = 3'b111;
    real vin = 0.0, vcm = 0.9, vdark = 0.9, out;
    logic cmp;
    string pfile;
    coltrim_chan u (.az_i, .d, .dh, .bank, .swap, .strobe, .cal, .vin, .vcm, .vdark, .out, .cmp);
    initial begin
        if (!$value$plusargs("params=%s", pfile)) $fatal(1, "no +params=");
        u.load_fit(pfile);
        for (int k = 0; k < 8; k++) $display("g%0d %.6f", k, u.gain(k));
        $finish;
    end
endmodule
