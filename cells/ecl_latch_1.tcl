# ============================================================================
#  ecl_latch_1.tcl    CML latch, clock on the lower level, drive 1
# ============================================================================

cell ecl_latch_1 {
    sites    100
    function {Q = D}
    enable   CK

    # pins
    port D    input   38
    port D_N  input   39
    port CK   input   2
    port CK_N input   3
    port Q    output  96
    port Q_N  output  97

    # clock followers, Nx = 1 at 0.3 mA, shifting CK to L1
    device qf1  npn13G2 {c VCC b CK   e ckl   bn VEE} {Nx 1} {3.850 12.600}
    device qf2  npn13G2 {c VCC b CK_N e ckl_n bn VEE} {Nx 1} {12.500 12.600}

    # follower sources with the Rser drop
    device qs1   npn13G2 {c sink1 b VCS e source1 bn VEE} {Nx 1} {3.850 5.000}
    device qs2   npn13G2 {c sink2 b VCS e source2 bn VEE} {Nx 1} {12.500 5.000}
    device rser1 rppd    {1 ckl 2 sink1 bn VEE}     {w 0.5 l 2.20} {8.150 8.000}
    device rser2 rppd    {1 ckl_n 2 sink2 bn VEE}   {w 0.5 l 2.20} {16.800 8.000}
    device rcs1  rppd    {1 source1 2 VEE bn VEE}   {w 0.5 l 1.34} {8.150 2.500}
    device rcs2  rppd    {1 source2 2 VEE bn VEE}   {w 0.5 l 1.34} {16.800 2.500}

    # latch core
    place core latch {19.200 0.000} {D D D_N D_N CK ckl CK_N ckl_n Q Q Q_N Q_N}

    # substrate tie under the VEE rail
    tap 0.48 -0.30 47.52 0.30

    # follower collectors to VCC
    wire metal1 0.30 VCC  [term qf1 c] {3.850 24.700}
    wire metal1 0.30 VCC  [term qf2 c] {12.500 24.700}

    # clock inputs to the follower bases
    via  via1 CK 0.960 11.460
    wire metal1 0.30 CK   {0.960 11.460} [term qf1 b]
    via  via1 CK_N 1.440 10.400
    wire metal1 0.30 CK_N {1.440 10.400} {12.500 10.400} [term qf2 b]

    # follower emitters to the series resistors, and on to the core at L1
    wire metal2 0.30 ckl   {3.850 12.600} {8.150 12.600} [term rser1 1]
    via  via1 ckl {*}[term rser1 1]
    via  via2 ckl 8.150 9.900
    wire metal3 0.30 ckl   {8.150 9.900} {19.200 9.900}
    wire metal2 0.30 ckl_n {12.500 12.600} {16.800 12.600} [term rser2 1]
    via  via1 ckl_n {*}[term rser2 1]
    via  via2 ckl_n 16.800 10.500
    wire metal3 0.30 ckl_n {16.800 10.500} {19.200 10.500}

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

    # data inputs to the core's data pair
    via  via1 D 18.240 11.460
    wire metal1 0.30 D    {18.240 11.460} [term core_qd1 b]
    via  via1 D_N 18.720 10.400
    wire metal1 0.30 D_N  {18.720 10.400} {29.750 10.400} [term core_qd2 b]

    # core outputs to the pins
    via  via1 Q 46.080 11.460
    wire metal2 0.30 Q_N  {46.560 15.600} {46.560 15.000}
}
