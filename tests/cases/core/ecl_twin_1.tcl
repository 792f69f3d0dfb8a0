# ============================================================================
#  ecl_twin_1.tcl    two placed pair cores, a reader case
# ============================================================================

cell ecl_twin_1 {
    sites    50
    function {Y = A}

    port A    input   2
    port A_N  input   3
    port Y    output  46
    port Y_N  output  47

    place left  pair {0.960 0.000}    {A A A_N A_N Y mid Y_N mid_n}
    place right pair {10.560 0.000 MY} {A mid A_N mid_n Y Y Y_N Y_N}

    wire metal1 0.30 A    {0.960 11.460} [term left_q1 b]
}
