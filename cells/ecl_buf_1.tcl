# ============================================================================
#  ecl_buf_1.tcl    one-level CML buffer, drive 1
# ============================================================================

cell ecl_buf_1 {
    sites    41
    function {Y = A}

    # pins
    port A    input   2
    port A_N  input   3
    port Y    output  38
    port Y_N  output  39

    # switching pair
    device q1   npn13G2 {c Y_N b A   e tail bn VEE} {Nx 1} {5.600 12.600}
    device q2   npn13G2 {c Y   b A_N e tail bn VEE} {Nx 1} {12.300 12.600}

    # loads, Rc = Vs / It
    device rc1  rppd    {1 VCC 2 Y_N bn VEE} {w 1.0 l 2.36} {5.600 21.500}
    device rc2  rppd    {1 VCC 2 Y   bn VEE} {w 1.0 l 2.36} {12.300 21.500}

    # tail source, Nx = 2 at 0.3 mA per emitter
    device q3   npn13G2 {c sink b VCS e source bn VEE} {Nx 2} {8.025 5.000}
    device rcs  rppd    {1 source 2 VEE bn VEE} {w 1.0 l 1.34} {16.850 2.500}
    device rser rppd    {1 tail 2 sink bn VEE} {w 1.0 l 2.95} {16.850 8.500}

    # substrate tie under the VEE rail
    tap 0.48 -0.30 19.20 0.30

    # collectors to loads and pins
    wire metal1 0.30 Y_N  [term q1 c] [term rc1 2]
    wire metal1 0.30 Y    [term q2 c] [term rc2 2]
    wire metal1 0.30 VCC  [term rc1 1] {5.600 24.700}
    wire metal1 0.30 VCC  [term rc2 1] {12.300 24.700}
    via  via1 Y_N 5.600 15.600
    wire metal2 0.30 Y_N  {5.600 15.600} {18.720 15.600} {18.720 15.000}
    wire metal1 0.30 Y    [term q2 c] {18.240 13.730}
    via  via1 Y 18.240 13.730

    # inputs to bases
    via  via1 A 0.960 11.460
    wire metal1 0.30 A    {0.960 11.460} [term q1 b]
    via  via1 A_N 1.440 10.400
    wire metal1 0.30 A_N  {1.440 10.400} {12.300 10.400} [term q2 b]

    # emitters to the series resistor
    wire metal2 0.40 tail {5.600 12.600} {16.850 12.600} [term rser 1]
    via  via1 tail {*}[term rser 1]

    # series resistor to the tail collector
    wire metal1 0.30 sink [term rser 2] {16.850 6.240} {9.875 6.240}

    # source resistor to VEE and the tail emitter
    wire metal1 0.30 VEE  [term rcs 2] {16.850 0.500}
    via  via1 source {*}[term rcs 1]
    wire metal2 0.40 source [term rcs 1] {16.850 5.000} {9.875 5.000}

    # tail base to the VCS track
    wire metal1 0.30 VCS  [term q3 b] {8.950 3.360}
    wire metal2 0.30 VCS  {8.950 3.200} {8.950 3.680}
    via  via1 VCS 8.950 3.360
    via  via2 VCS 8.950 3.360
}
