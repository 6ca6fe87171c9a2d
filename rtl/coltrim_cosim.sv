// coltrim_cosim: coltrim_ctrl behind one input vector and one output vector, for ngspice's
// d_cosim with Icarus Verilog (simulation="ivlng"). Build: rtl/Makefile target vvp, which runs
// iverilog -g2012 -s coltrim_cosim and writes build/rtl/coltrim_cosim.vvp.
//
// Bit map (d_cosim lists a vector's nodes MSB first: i6 first, o19 first):
//   i[0] = clk     i[1] = rst_n   i[2] = en      i[3] = az
//   i[4] = gain[0] i[5] = gain[1] i[6] = cmp
//   o[0] = az_i    o[5:1] = d[4:0]    o[8:6] = bank[2:0]    o[9] = swap
//   o[10] = strobe o[11] = ready      o[16:12] = code[4:0]  o[17] = sat
//   o[18] = dh     o[19] = cal
// so i = {cmp, gain[1:0], az, en, rst_n, clk} and
//    o = {cal, dh, sat, code[4:0], ready, strobe, swap, bank[2:0], d[4:0], az_i}.
// Instance line in a deck (digital nodes, MSB first):
//   actrl [cmp g1 g0 az en rst_n clk]
//   + [cal dh sat c4 c3 c2 c1 c0 ready strobe swap b2 b1 b0 d4 d3 d2 d1 d0 az_i] ctrl
//   .model ctrl d_cosim simulation="ivlng" sim_args=["<root>/build/rtl/coltrim_cosim.vvp"]
// Outputs change at the Verilog time of the clk edge that makes them (no added delay);
// give the deck's bridges the delays they need.
`timescale 1ns / 1ps

module coltrim_cosim #(
    parameter logic [4:0] REF_CODE = 5'd16  // AZ reference code
) (
    input  logic [6:0]  i,
    output logic [19:0] o
);

    logic       az_i, swap, strobe, ready, sat, dh, cal;
    logic [4:0] d, code;
    logic [2:0] bank;

    coltrim_ctrl #(.REF_CODE(REF_CODE)) ctrl (
        .clk   (i[0]),
        .rst_n (i[1]),
        .en    (i[2]),
        .az    (i[3]),
        .gain  (i[5:4]),
        .cmp   (i[6]),
        .az_i, .d, .bank, .swap, .strobe, .ready, .code, .sat, .dh, .cal
    );

    assign o = {cal, dh, sat, code, ready, strobe, swap, bank, d, az_i};

    // Simulation only: each search's code as a `name = number` line in the deck's log, where the
    // startup bench reads c1..c4 (the rising edge that ends a search's LSB strobe).
    always @(posedge i[0])
        if (ctrl.busy && !ctrl.az_c && ctrl.strobe && ctrl.trial[0])
            $display("c%0d = %0d", ctrl.srch + 1, ctrl.c_end);

endmodule
