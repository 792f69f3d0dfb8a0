// ============================================================================
//  ecl_bias_1.v    model of a cell without logic
// ============================================================================
//  Written by tcl/model.tcl from cells/ecl_bias_1.tcl.
//  Rebuild it with make rather than editing it.

`timescale 1ns / 1ps

// VCS and VREF are analog bias outputs on the row's track, so only the signal
// ports are modelled.
module ecl_bias_1 (
    input  wire PD
);

endmodule
