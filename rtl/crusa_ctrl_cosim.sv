// Crusa phase logic for d_cosim

`timescale 1ns / 1ns

module crusa_ctrl_cosim (
    input  logic [5:0] in,
    output logic [6:0] out
);

    // Keep one vector each way, in the order of the subcircuit's bracketed lists
    crusa_ctrl ctrl (
        .clk(in[5]),
        .rst_n(in[4]),
        .test(in[3]),
        .corner(in[2:1]),
        .bias_good(in[0]),
        .s1(out[6]),
        .s1b(out[5]),
        .chg(out[4]),
        .xfer(out[3]),
        .hold(out[2]),
        .bufen(out[1]),
        .ready(out[0])
    );

endmodule
