// ============================================================================
//  ecl_buf_1.v    timed model of ecl_buf_1
// ============================================================================
//  Written by char/specify.tcl from lib/jeml_ecl_tt.lib.
//  Rebuild it with make rather than editing it.

`timescale 1ns / 1ps

module ecl_buf_1 (
    input  wire A,
    input  wire A_N,
    output wire Y,
    output wire Y_N
);

    assign Y   = A;
    assign Y_N = ~A;

    // delays at the grid centre, input slew 0.04 ns and load 0.02 pF
    specify
        (A => Y)   = (0.013265, 0.013655);
        (A => Y_N) = (0.0129903, 0.0142615);
    endspecify

endmodule
