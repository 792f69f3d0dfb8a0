# ============================================================================
#  ecl_latch_1.tcl    test input: CML latch for the characteriser
# ============================================================================

# Ports, function and devices as in netlist/ecl_latch_1.spice, placed on a
# plain grid with no wiring. The characteriser reads no more than this.
cell ecl_latch_1 {
    sites    100
    function {Q = D}
    enable   CK

    # pins
    port D     input   2
    port D_N   input   3
    port CK    input   5
    port CK_N  input   6
    port Q     output  96
    port Q_N   output  97

    # data and hold pairs
    device qd1  npn13G2 {c Q_N b D    e ed bn VEE} {Nx 1} {5.600 12.600}
    device qd2  npn13G2 {c Q   b D_N  e ed bn VEE} {Nx 1} {12.300 12.600}
    device qh1  npn13G2 {c Q_N b Q    e eh bn VEE} {Nx 1} {19.000 12.600}
    device qh2  npn13G2 {c Q   b Q_N  e eh bn VEE} {Nx 1} {25.700 12.600}

    # clock pair and tail
    device qc1  npn13G2 {c ed  b ckl   e tail bn VEE} {Nx 1} {32.400 12.600}
    device qc2  npn13G2 {c eh  b ckl_n e tail bn VEE} {Nx 1} {39.100 12.600}
    device qt   npn13G2 {c tail b VCS e source bn VEE} {Nx 2} {8.025 5.000}
    device rcs  rppd    {1 source 2 VEE bn VEE} {w 1.0 l 1.34} {16.850 2.500}

    # loads
    device rc1  rppd    {1 VCC 2 Q_N bn VEE} {w 1.0 l 2.36} {5.600 21.500}
    device rc2  rppd    {1 VCC 2 Q   bn VEE} {w 1.0 l 2.36} {12.300 21.500}

    # clock followers and their sinks
    device qf1  npn13G2 {c VCC b CK   e ckl   bn VEE} {Nx 1} {19.000 21.000}
    device qf2  npn13G2 {c VCC b CK_N e ckl_n bn VEE} {Nx 1} {25.700 21.000}
    device qs1  npn13G2 {c sink1 b VCS e source1 bn VEE} {Nx 1} {25.000 5.000}
    device qs2  npn13G2 {c sink2 b VCS e source2 bn VEE} {Nx 1} {33.000 5.000}
    device rcs1 rppd    {1 source1 2 VEE bn VEE} {w 0.5 l 1.34} {40.000 2.500}
    device rcs2 rppd    {1 source2 2 VEE bn VEE} {w 0.5 l 1.34} {44.000 2.500}
    device rser1 rppd   {1 ckl 2 sink1 bn VEE} {w 0.5 l 2.20} {40.000 8.500}
    device rser2 rppd   {1 ckl_n 2 sink2 bn VEE} {w 0.5 l 2.20} {44.000 8.500}
}
