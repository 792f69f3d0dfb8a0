// ============================================================================
//  ecl_and2_1.v    timed model of ecl_and2_1
// ============================================================================
//  Written by char/specify.tcl from lib/jeml_ecl_tt.lib.
//  Rebuild it with make rather than editing it.

`timescale 1ns / 1ps

module ecl_and2_1 (
    input  wire B,
    input  wire B_N,
    input  wire A,
    input  wire A_N,
    output wire Y,
    output wire Y_N
);

    assign Y   = A & B;
    assign Y_N = ~(A & B);

    // delays at the grid centre, input slew 0.04 ns and load 0.02 pF
    specify
        (A => Y)   = (0.0163611, 0.0156162);
        (B => Y)   = (0.0205232, 0.0195491);
        (A => Y_N) = (0.013957, 0.0145586);
        (B => Y_N) = (0.0187321, 0.0194051);
    endspecify

endmodule
