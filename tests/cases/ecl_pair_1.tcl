# ============================================================================
#  ecl_pair_1.tcl    loaded switching pair, a reader and netlist case
# ============================================================================

cell ecl_pair_1 {
    sites    40
    function {Y = A}

    # pins, outputs declared first
    port Y    output  38
    port Y_N  output  39
    port A    input   2
    port A_N  input   3

    # loads
    device rc2  rppd    {1 VCC 2 Y   bn VEE} {w 1.0 l 2.36} {13.325 21.500}
    device rc1  rppd    {1 VCC 2 Y_N bn VEE} {w 1.0 l 2.36} {4.525 21.500}

    # switching pair, no tail source
    device q2   npn13G2 {c Y   b A_N e tail bn VEE} {Nx 2} {12.400 12.600}
    device q1   npn13G2 {c Y_N b A   e tail bn VEE} {Nx 2} {3.600 12.600}

    # collectors to loads
    wire metal1 0.30 Y_N  [term q1 c] [term rc1 2]
    wire metal1 0.30 Y    [term q2 c] [term rc2 2]

    # emitters and input
    wire metal2 0.40 tail [term q1 e] [term q2 e]
    via  via1 A 0.960 11.460
}
