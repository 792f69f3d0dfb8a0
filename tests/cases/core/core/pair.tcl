# ============================================================================
#  pair.tcl    loaded pair core, a reader case
# ============================================================================

core pair {
    sites 20
    pins  A A_N Y Y_N

    device q1   npn13G2 {c Y_N b A   e tail bn VEE} {Nx 1} {3.850 12.600}
    device q2   npn13G2 {c Y   b A_N e tail bn VEE} {Nx 1} {3.850 5.000 180}
    device rc1  rppd    {1 VCC 2 Y_N bn VEE} {w 1.0 l 2.36} {3.850 21.500}
    device rc2  rppd    {1 VCC 2 Y   bn VEE} {w 1.0 l 2.36} {7.800 21.500}

    wire metal1 0.30 Y_N  [term q1 c] [term rc1 2]
    wire metal2 0.40 tail {3.850 12.600} {8.000 12.600} {8.000 5.000} {3.850 5.000}
    via  via1 tail 8.000 9.000 2 1
    tap  1.000 -0.300 5.000 0.300
}
