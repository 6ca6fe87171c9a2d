// Model test run
`timescale 1ns / 1ps
module model_tb;
    logic az_i = 1'b1, dh = 1'b0, swap = 1'b0, strobe = 1'b0, cal = 1'b1;
    logic [4:0] d = 5'd16;
    logic [2:0] bank = 3'b111;
    real vin = 0.0, vcm = 0.9, vdark = 0.9, out;
    logic cmp;
    coltrim_chan u (.az_i, .d, .dh, .bank, .swap, .strobe, .cal, .vin, .vcm, .vdark, .out, .cmp);
    task automatic decide(input logic sw);
        swap = sw;
        #100 strobe = 1'b1;
        #10 $display("cmp_early %0d %b", sw, cmp);
        #40 $display("cmp %0d %b", sw, cmp);
        strobe = 1'b0;
    endtask
    initial begin
        u.set_column(2.0e-3, 0.0, 0.0);
        #1000 az_i = 1'b0;
        #2000 $display("dark %.6f", out);
        d = 5'd17;                          // one step down: out 0.4 mV above vdark
        #2000 $display("code17 %.6f", out);
        decide(1'b0);
        decide(1'b1);
        d = 5'd18;                          // 1.2 mV below vdark
        #2000 decide(1'b0);
        decide(1'b1);
        dh = 1'b1;
        #2000 $display("half %.6f", out);
        d = 5'd16; dh = 1'b0;
        vin = -1.0 / 12;                    // light: out 1 V up
        #100 $display("t100 %.6f", out);
        $display("t100x %.6f", u.v_at($realtime * 1.0e-9));
        #2900 $display("lit %.6f", out);
        $display("static %.6f", u.out_static(16, 1'b0, -1.0 / 12));
        bank = 3'b000;
        #3000 $display("x2 %.6f", out);
        $finish;
    end
endmodule
