// ctrl_icg onto the kit's integrated clock gate (Yosys techmap)

module ctrl_icg (
    input  clk,
    input  en,
    output gclk
);

    sky130_fd_sc_hd__dlclkp_1 _TECHMAP_REPLACE_ (.CLK(clk), .GATE(en), .GCLK(gclk));

endmodule
