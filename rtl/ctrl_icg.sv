// ctrl_icg: latch-based clock gate
// The behaviour of sky130_fd_sc_hd__dlclkp: a latch transparent while clk is low holds en
// through the high phase, then an AND. Synthesis maps it onto the kit cell
// (rtl/ctrl_icg_map.v), so that OpenSTA times en against clk's rising edge.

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
