// ============================================================================
//  ecl_div2_1.v    timed model of ecl_div2_1
// ============================================================================
//  Written by char/specify.tcl from lib/jeml_ecl_tt.lib.
//  Rebuild it with make rather than editing it.

`timescale 1ns / 1ps

module ecl_div2_1 (
    input  wire CK,
    input  wire CK_N,
    output wire Q,
    output wire Q_N
);

    // IQ powers up at 0, the state that Liberty gives the start nets of
    // signoff's logic check.
    reg  IQ = 1'b0;
    wire IQN = ~IQ;

    always @(posedge CK)
        IQ <= IQN;

    assign Q   = IQ;
    assign Q_N = IQN;

    // delays at the grid centre, input slew 0.04 ns and load 0.02 pF
    // least high and low pulse widths at the centre of their tables
    specify
        (posedge CK => (Q +: IQN))   = (0.0286618, 0.0294277);
        (posedge CK => (Q_N -: IQN)) = (0.0285575, 0.0290827);
        $width(posedge CK, 0.0182222);
        $width(negedge CK, 0.0188707);
    endspecify

endmodule
