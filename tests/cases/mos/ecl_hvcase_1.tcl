# ============================================================================
#  ecl_hvcase_1.tcl    thick-oxide devices, a reader and netlist case
# ============================================================================

cell ecl_hvcase_1 {
    sites    30
    function {Y = !A}

    # pins
    port A    input   2
    port Y    output  5

    # inverter, the PMOS turned over
    device mp   sg13_hv_pmos {b VCC s VCC g A d Y} {w 4.0 l 0.45 ng 2} {3.230 18.000 180}
    device mn   sg13_hv_nmos {d Y g A s VEE b VEE} {w 2.0 l 0.45 ng 1} {2.815 7.000}

    # load
    device cl   cap_cmim     {2 VEE 1 Y}         {w 5.0 l 5.0}        {10.000 12.000}

    # ties
    tap  0.48 -0.30 13.92 0.30
    ntap 4.80 17.00 5.40 19.00

    # a wire to each kind
    wire metal1 0.30 VEE  [term mn s] {3.230 0.500}
    wire metal2 0.30 VCC  [term mp s] {3.230 24.700}
    via  via2 Y {*}[term cl 1]
}
