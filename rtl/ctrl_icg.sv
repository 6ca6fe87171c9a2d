// Latch-based clock gate (sky130_fd_sc_hd__dlclkp in synthesis)

module ctrl_icg (
    input  logic clk,
    input  logic en,
    output logic gclk
);

    logic en_q;
    always_latch
        if (!clk) en_q = en;
    assign gclk = clk & en_q;

endmodule
