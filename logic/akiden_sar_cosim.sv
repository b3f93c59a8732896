// akiden_sar with one input and one output vector, for ngspice's d_cosim.
// d_cosim maps the first node of each bracketed list to the vector's MSB, so an instance lists
// [rst_n cmp clk] and [done b4 b3 b2 b1 b0].

`timescale 1ns / 1ps

module akiden_sar_cosim (
    input  logic [2:0] in,   // {rst_n, cmp, clk}
    output logic [5:0] out   // {done, code}
);

    akiden_sar core (
        .clk  (in[0]),
        .rst_n(in[2]),
        .cmp  (in[1]),
        .code (out[4:0]),
        .done (out[5])
    );

endmodule
