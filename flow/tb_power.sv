// tb_power: the routed ctrl in readout
`timescale 1ns / 1ps

module tb_power;
    localparam real TCLK = 100.0;    // 10 MHz
    localparam real TROW = 3700.0;   // one row
    localparam real TAZ  = 500.0;    // az high at the start of a row
    localparam real T0   = 25000.0;  // first readout row, after ready (22.5 us from en)
    localparam int  ROWS = 4;

    logic clk = 1'b1, rst_n = 1'b0, en = 1'b0, az = 1'b0, cmp = 1'b0;
    logic [1:0] gain = 2'b11;
    logic az_i, swap, strobe, ready, codeh, sat, dh, cal;
    logic [4:0] d, code;
    logic [2:0] bank;

    coltrim_ctrl dut (.clk, .rst_n, .en, .az, .gain, .cmp, .az_i, .d, .bank, .swap, .strobe,
                      .ready, .code, .codeh, .sat, .dh, .cal);

    always #(TCLK / 2) clk = ~clk;                   // rising edges at whole 100 ns
    // comparator stand-in: the decision alternates with each strobe
    always @(posedge strobe) #20 cmp = ~cmp;

    string vcd;
    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) vcd = "power.vcd";
        #(2 * TCLK + 1) rst_n = 1'b1;
        #(TCLK) az = 1'b1;                          // 0.3 us: AZ loads gain
        #(6 * TCLK) az = 1'b0;
        #(1001.0 - $realtime) en = 1'b1;            // 1 us: calibration
        #(T0 - 1.0 - $realtime);
        if (!ready) $fatal(1, "tb_power: ready low at %0.1f us", $realtime / 1000.0);
        #1 $dumpfile(vcd);                          // readout rows only
        $dumpvars(0, dut);
        for (int r = 0; r < ROWS; r++) begin         // rows start on a rising edge, az 1 ns later
            #1 az = 1'b1;
            #(TAZ) az = 1'b0;
            #(TROW - TAZ - 1.0);
        end
        $dumpflush;
        $display("readout_us = %0.1f", ROWS * TROW / 1000.0);
        $finish;
    end
endmodule
