# ============================================================================
#  latch.tcl    latch core: data and hold pairs over the lower level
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

    # clock pair at L1, bleed and tail
    inline lower {0.000 0.000} {A CK A_N CK_N C1 ed C2 eh}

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

    # upper emitter buses
    wire metal2 0.40 ed   {3.850 12.600} {10.550 12.600}
    wire metal2 0.40 eh   {18.250 12.600} {24.950 12.600}
}
