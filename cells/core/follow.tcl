# ============================================================================
#  follow.tcl    follower core: an emitter-follower pair that shifts a clock
#                or a lower-level input from L0 to L1
# ============================================================================

# A and A_N come in at L0 on tracks 2 and 3 of the core; Y and Y_N leave at L1
# on Metal3 at y 9.90 and 10.50, from the Rser ends to the core's right edge,
# where a latch core's clock wires start.
core follow {
    sites 40
    pins  A A_N Y Y_N

    # followers, Nx = 1 at 0.3 mA
    device qf1  npn13G2 {c VCC b A   e Y   bn VEE} {Nx 1} {3.850 12.600}
    device qf2  npn13G2 {c VCC b A_N e Y_N bn VEE} {Nx 1} {12.500 12.600}

    # follower sources with the Rser drop
    device qs1   npn13G2 {c sink1 b VCS e source1 bn VEE} {Nx 1} {3.850 5.000}
    device qs2   npn13G2 {c sink2 b VCS e source2 bn VEE} {Nx 1} {12.500 5.000}
    device rser1 rppd    {1 Y 2 sink1 bn VEE}       {w 0.5 l 2.20} {8.150 8.000}
    device rser2 rppd    {1 Y_N 2 sink2 bn VEE}     {w 0.5 l 2.20} {16.800 8.000}
    device rcs1  rppd    {1 source1 2 VEE bn VEE}   {w 0.5 l 1.34} {8.150 2.500}
    device rcs2  rppd    {1 source2 2 VEE bn VEE}   {w 0.5 l 1.34} {16.800 2.500}

    # follower collectors to VCC
    wire metal1 0.30 VCC  [term qf1 c] {3.850 24.700}
    wire metal1 0.30 VCC  [term qf2 c] {12.500 24.700}

    # inputs from tracks 2 and 3 to the follower bases
    via  via1 A 0.960 11.460
    wire metal1 0.30 A    {0.960 11.460} [term qf1 b]
    via  via1 A_N 1.440 10.400
    wire metal1 0.30 A_N  {1.440 10.400} {12.500 10.400} [term qf2 b]

    # follower emitters to the series resistors, and on at L1
    wire metal2 0.30 Y    {3.850 12.600} {8.150 12.600} [term rser1 1]
    via  via1 Y {*}[term rser1 1]
    via  via2 Y 8.150 9.900
    wire metal3 0.30 Y    {8.150 9.900} {19.200 9.900}
    wire metal2 0.30 Y_N  {12.500 12.600} {16.800 12.600} [term rser2 1]
    via  via1 Y_N {*}[term rser2 1]
    via  via2 Y_N 16.800 10.500
    wire metal3 0.30 Y_N  {16.800 10.500} {19.200 10.500}

    # series resistors to the source collectors
    wire metal1 0.30 sink1 [term rser1 2] {8.150 6.130} [term qs1 c]
    wire metal1 0.30 sink2 [term rser2 2] {16.800 6.130} [term qs2 c]

    # source emitters to their resistors, resistors to VEE
    wire metal2 0.30 source1 {3.850 5.000} {8.150 5.000} [term rcs1 1]
    via  via1 source1 {*}[term rcs1 1]
    wire metal2 0.30 source2 {12.500 5.000} {16.800 5.000} [term rcs2 1]
    via  via1 source2 {*}[term rcs2 1]
    wire metal1 0.30 VEE  [term rcs1 2] {8.150 0.500}
    wire metal1 0.30 VEE  [term rcs2 2] {16.800 0.500}

    # source bases to the VCS track
    wire metal1 0.30 VCS  [term qs1 b] {3.850 3.360}
    wire metal2 0.30 VCS  {3.850 3.200} {3.850 3.680}
    via  via1 VCS 3.850 3.360
    via  via2 VCS 3.850 3.360
    wire metal1 0.30 VCS  [term qs2 b] {12.500 3.360}
    wire metal2 0.30 VCS  {12.500 3.200} {12.500 3.680}
    via  via1 VCS 12.500 3.360
    via  via2 VCS 12.500 3.360
}
