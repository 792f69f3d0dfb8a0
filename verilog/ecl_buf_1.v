// ============================================================================
//  ecl_buf_1.v    functional model of the CML buffer
// ============================================================================

`timescale 1ns / 1ps

module ecl_buf_1 (
    input  wire A,
    input  wire A_N,
    output wire Y,
    output wire Y_N
);

    // A_N is the complement of A on a legal input
    assign Y   = A;
    assign Y_N = ~A;

endmodule
