// Modulator with N fixed at 23.94, for co-simulation in ngspice (d_cosim)

`timescale 1ns / 1ps

module mash_cosim (
    input  logic       ref_clk,
    input  logic       rst_n,
    output logic [3:0] p
);

    // 0.94 * 2^24 = 15770583.04
    mash111 modulator (
        .clk  (ref_clk),
        .rst_n(rst_n),
        .n_int(5'd23),
        .frac (24'd15770583),
        .p    (p)
    );

endmodule
