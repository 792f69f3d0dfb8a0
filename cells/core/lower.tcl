# ============================================================================
#  lower.tcl    lower level: L1 pair, emitter bleed and tail
# ============================================================================

# A and A_N arrive at L1 on Metal3 at y 9.90 and 10.50 from the core's left
# edge. C1 and C2 rise on Metal2 to y 12.60, where the emitter buses of the
# upper level run.
core lower {
    sites 60
    pins  A A_N C1 C2

    # lower pair at L1, turned over so the bases face the input wires
    device qc1  npn13G2 {c C1 b A   e tail bn VEE} {Nx 1} {6.750 5.400 180}
    device qc2  npn13G2 {c C2 b A_N e tail bn VEE} {Nx 1} {22.000 5.400 180}

    # Bleed between the two collectors, three rppd in series. The idle
    # side's upper emitters would float, and its next edge would then depend
    # on how long it stood idle. About 7 uA from the active tail holds them;
    # more would cost the swing twice its drop through Rc.
    device rba  rppd    {1 bleed_a 2 C1 bn VEE}      {w 0.5 l 12.0} {19.020 19.500 90}
    device rbb  rppd    {1 bleed_a 2 bleed_b bn VEE} {w 0.5 l 12.0} {19.020 20.900 90}
    device rbc  rppd    {1 C2 2 bleed_b bn VEE}      {w 0.5 l 13.0} {19.520 22.300 90}

    # tail source, Nx = 2 at 0.3 mA per emitter, no Rser
    device qt   npn13G2 {c tail b VCS e source bn VEE} {Nx 2} {13.450 5.000}
    device rcs  rppd    {1 source 2 VEE bn VEE} {w 1.0 l 1.34} {26.600 2.500}

    # collectors up to the emitter buses
    wire metal2 0.30 C1   {5.350 12.600} {5.350 4.270}
    via  via1 C1 5.350 4.270
    wire metal1 0.30 C1   {5.350 4.270} [term qc1 c]
    wire metal2 0.30 C2   {23.400 12.600} {23.400 4.270}
    via  via1 C2 23.400 4.270
    wire metal1 0.30 C2   {23.400 4.270} [term qc2 c]

    # bleed chain and its ends on the emitter buses
    wire metal1 0.30 bleed_a [term rba 1] [term rbb 1]
    wire metal1 0.30 bleed_b [term rbb 2] [term rbc 2]
    wire metal2 0.40 C1   {5.350 12.600} {12.740 12.600}
    via  via1 C1 12.740 12.600
    wire metal1 0.30 C1   {12.740 12.600} [term rba 2]
    wire metal2 0.40 C2   {23.400 12.600} {26.300 12.600}
    via  via1 C2 26.300 12.600
    wire metal1 0.30 C2   {26.300 12.600} [term rbc 1]

    # lower emitters to the tail collector
    wire metal2 0.40 tail {6.750 5.400} {9.250 5.400}
    via  via1 tail 9.250 5.400
    wire metal1 0.30 tail {9.250 5.400} {9.250 6.240} [term qt c]
    wire metal2 0.40 tail {22.000 5.400} {19.500 5.400}
    via  via1 tail 19.500 5.400
    wire metal1 0.30 tail {19.500 5.400} {19.500 6.240} {16.225 6.240}

    # inputs at L1 from the left edge down to the bases
    wire metal3 0.30 A    {0.000 9.900} {6.750 9.900} {6.750 7.200}
    wire metal2 0.30 A    {6.750 6.960} {6.750 7.440}
    via  via2 A 6.750 7.200
    via  via1 A 6.750 7.200
    wire metal1 0.30 A    {6.750 7.200} [term qc1 b]
    wire metal3 0.30 A_N  {0.000 10.500} {22.000 10.500} {22.000 7.200}
    wire metal2 0.30 A_N  {22.000 6.960} {22.000 7.440}
    via  via2 A_N 22.000 7.200
    via  via1 A_N 22.000 7.200
    wire metal1 0.30 A_N  {22.000 7.200} [term qc2 b]

    # tail emitters to the source resistor over Metal3
    via  via2 source 14.375 5.000
    wire metal3 0.30 source {14.375 5.000} {26.600 5.000}
    via  via2 source 26.600 5.000
    wire metal2 0.30 source {26.600 5.000} [term rcs 1]
    via  via1 source {*}[term rcs 1]
    wire metal1 0.30 VEE  [term rcs 2] {26.600 0.500}

    # tail base to the VCS track
    wire metal1 0.30 VCS  [term qt b] {14.375 3.360}
    wire metal2 0.30 VCS  {14.375 3.200} {14.375 3.680}
    via  via1 VCS 14.375 3.360
    via  via2 VCS 14.375 3.360
}
