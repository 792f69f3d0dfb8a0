# ============================================================================
#  latch.tcl    latch core: data, hold and clock pairs with tail
# ============================================================================

core latch {
    sites 60
    pins  D D_N CK CK_N Q Q_N

    # data pair, on the CK side
    device qd1  npn13G2 {c Q_N b D   e ed bn VEE} {Nx 1} {3.850 12.600}
    device qd2  npn13G2 {c Q   b D_N e ed bn VEE} {Nx 1} {10.550 12.600}

    # hold pair, on the CK_N side, bases on the outputs
    device qh2  npn13G2 {c Q   b Q_N e eh bn VEE} {Nx 1} {18.250 12.600}
    device qh1  npn13G2 {c Q_N b Q   e eh bn VEE} {Nx 1} {24.950 12.600}

    # loads, Rc = Vs / It
    device rc1  rppd    {1 VCC 2 Q_N bn VEE} {w 1.0 l 2.36} {3.850 21.500}
    device rc2  rppd    {1 VCC 2 Q   bn VEE} {w 1.0 l 2.36} {10.550 21.500}

    # clock pair at L1, turned over so the bases face the clock wires
    device qc1  npn13G2 {c ed b CK   e tail bn VEE} {Nx 1} {6.750 5.400 180}
    device qc2  npn13G2 {c eh b CK_N e tail bn VEE} {Nx 1} {22.000 5.400 180}

    # Bleed between the data and hold emitters, three rppd in series. The
    # idle pair's emitters would float, and the opening edge would then
    # depend on how long the data stood still. About 7 uA from the active
    # tail holds them; more would cost the holding swing twice its drop
    # through Rc.
    device rba  rppd    {1 bleed_a 2 ed bn VEE}      {w 0.5 l 12.0} {19.020 19.500 90}
    device rbb  rppd    {1 bleed_a 2 bleed_b bn VEE} {w 0.5 l 12.0} {19.020 20.900 90}
    device rbc  rppd    {1 eh 2 bleed_b bn VEE}      {w 0.5 l 13.0} {19.520 22.300 90}

    # tail source, Nx = 2 at 0.3 mA per emitter, no Rser
    device qt   npn13G2 {c tail b VCS e source bn VEE} {Nx 2} {13.450 5.000}
    device rcs  rppd    {1 source 2 VEE bn VEE} {w 1.0 l 1.34} {26.600 2.500}

    # collectors to loads and output buses
    wire metal1 0.30 Q_N  [term qd1 c] [term rc1 2]
    wire metal1 0.30 Q    [term qd2 c] [term rc2 2]
    wire metal1 0.30 VCC  [term rc1 1] {3.850 24.700}
    wire metal1 0.30 VCC  [term rc2 1] {10.550 24.700}
    wire metal1 0.30 Q    [term qh2 c] {18.250 17.000}
    wire metal1 0.30 Q_N  [term qh1 c] {24.950 15.600}
    wire metal2 0.30 Q_N  {3.850 15.600} {27.360 15.600}
    wire metal2 0.30 Q    {10.550 17.000} {26.880 17.000}
    via  via1 Q_N 3.850 15.600
    via  via1 Q_N 24.950 15.600
    via  via1 Q   10.550 17.000
    via  via1 Q   18.250 17.000

    # hold bases, cross-coupled
    wire metal1 0.30 Q_N  [term qh2 b] {14.400 11.460} {14.400 15.600}
    via  via1 Q_N 14.400 15.600
    wire metal1 0.30 Q    [term qh1 b] {26.880 11.460} {26.880 17.000}
    via  via1 Q   26.880 17.000

    # upper emitters down to the clock collectors
    wire metal2 0.40 ed   {3.850 12.600} {10.550 12.600}
    wire metal2 0.30 ed   {5.350 12.600} {5.350 4.270}
    via  via1 ed 5.350 4.270
    wire metal1 0.30 ed   {5.350 4.270} [term qc1 c]
    wire metal2 0.40 eh   {18.250 12.600} {24.950 12.600}
    wire metal2 0.30 eh   {23.400 12.600} {23.400 4.270}
    via  via1 eh 23.400 4.270
    wire metal1 0.30 eh   {23.400 4.270} [term qc2 c]

    # bleed chain and its ends down to the emitter buses
    wire metal1 0.30 bleed_a [term rba 1] [term rbb 1]
    wire metal1 0.30 bleed_b [term rbb 2] [term rbc 2]
    wire metal2 0.40 ed   {10.550 12.600} {12.740 12.600}
    via  via1 ed 12.740 12.600
    wire metal1 0.30 ed   {12.740 12.600} [term rba 2]
    wire metal2 0.40 eh   {24.950 12.600} {26.300 12.600}
    via  via1 eh 26.300 12.600
    wire metal1 0.30 eh   {26.300 12.600} [term rbc 1]

    # clock emitters to the tail collector
    wire metal2 0.40 tail {6.750 5.400} {9.250 5.400}
    via  via1 tail 9.250 5.400
    wire metal1 0.30 tail {9.250 5.400} {9.250 6.240} [term qt c]
    wire metal2 0.40 tail {22.000 5.400} {19.500 5.400}
    via  via1 tail 19.500 5.400
    wire metal1 0.30 tail {19.500 5.400} {19.500 6.240} {16.225 6.240}

    # clock wires at L1 from the left edge down to the bases
    wire metal3 0.30 CK   {0.000 9.900} {6.750 9.900} {6.750 7.200}
    wire metal2 0.30 CK   {6.750 6.960} {6.750 7.440}
    via  via2 CK 6.750 7.200
    via  via1 CK 6.750 7.200
    wire metal1 0.30 CK   {6.750 7.200} [term qc1 b]
    wire metal3 0.30 CK_N {0.000 10.500} {22.000 10.500} {22.000 7.200}
    wire metal2 0.30 CK_N {22.000 6.960} {22.000 7.440}
    via  via2 CK_N 22.000 7.200
    via  via1 CK_N 22.000 7.200
    wire metal1 0.30 CK_N {22.000 7.200} [term qc2 b]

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
