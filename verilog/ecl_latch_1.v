// ============================================================================
//  ecl_latch_1.v    timed model of ecl_latch_1
// ============================================================================
//  Written by char/specify.tcl from lib/jeml_ecl_tt.lib.
//  Rebuild it with make rather than editing it.

`timescale 1ns / 1ps

module ecl_latch_1 (
    input  wire D,
    input  wire D_N,
    input  wire CK,
    input  wire CK_N,
    output wire Q,
    output wire Q_N
);

    // IQ powers up at 0, the state that Liberty gives the start nets of
    // signoff's logic check. always_latch runs once at time zero, so an
    // enable that is already high at power-up is followed.
    reg  IQ = 1'b0;
    wire IQN = ~IQ;

    always_latch
        if (CK)
            IQ <= D;

    assign Q   = IQ;
    assign Q_N = IQN;

    // delays at the grid centre, input slew 0.04 ns and load 0.02 pF
    // setup and hold at the grid centre, clock slew 0.04 ns and data
    // slew 0.04 ns, each the larger of its rise and fall constraint
    specify
        (D => Q)                   = (0.0205449, 0.0189848);
        (posedge CK => (Q +: D))   = (0.0230388, 0.0243865);
        (D => Q_N)                 = (0.0201102, 0.019414);
        (posedge CK => (Q_N -: D)) = (0.0233408, 0.0243331);
        $setup(D, negedge CK, 0.00614515);
        $hold(negedge CK, D, 0.00436633);
    endspecify

endmodule
