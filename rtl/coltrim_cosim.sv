// Ctrl behind one vector pair for d_cosim
`timescale 1ns / 1ps

module coltrim_cosim #(
    parameter logic [4:0] REF_CODE = 5'd16  // AZ reference code
) (
    input  logic [6:0]  i,
    output logic [20:0] o
);

    logic       az_i, swap, strobe, ready, codeh, sat, dh, cal;
    logic [4:0] d, code;
    logic [2:0] bank;

    coltrim_ctrl #(.REF_CODE(REF_CODE)) ctrl (
        .clk   (i[0]),
        .rst_n (i[1]),
        .en    (i[2]),
        .az    (i[3]),
        .gain  (i[5:4]),
        .cmp   (i[6]),
        .az_i, .d, .bank, .swap, .strobe, .ready, .code, .codeh, .sat, .dh, .cal
    );

    assign o = {codeh, cal, dh, sat, code, ready, strobe, swap, bank, d, az_i};   // MSB first

    // simulation only: each search's code, c1..c4, for the startup bench
    always @(posedge i[0])
        if (ctrl.busy && !ctrl.az_c && ctrl.strobe && ctrl.trial[0])
            $display("c%0d = %0d", ctrl.srch + 1, ctrl.c_end);

endmodule
