# ============================================================================
#  ecl_div2_1.tcl    CML divide-by-2: master and slave latch cores, clock on
#                    the lower level, no reset, drive 1
# ============================================================================

# The slave sits next to the clock followers and is open while CK is high; the
# master sits right of it, is open while CK is low and takes the slave's Q_N,
# so Q toggles on each rising CK. Both cores hang on one clock follower pair,
# so the cell draws two tails and two follower sources (1.8 mA).
cell ecl_div2_1 {
    sites    160
    function {Q = !Q}
    clock    CK

    # pins
    port CK   input   2
    port CK_N input   3
    port Q    output  96
    port Q_N  output  97

    # clock followers: ckl leaves on Metal3 at y 9.90, ckl_n at y 10.50
    place ef follow {0.000 0.000} {A CK A_N CK_N Y ckl Y_N ckl_n}

    # slave, open while CK is high
    place slave latch {19.200 0.000} {D m D_N m_n CK ckl CK_N ckl_n Q Q Q_N Q_N}

    # master, open while CK is low, fed the slave's outputs crossed
    place master latch {48.000 0.000} {D Q_N D_N Q CK ckl_n CK_N ckl Q m Q_N m_n}

    # substrate tie under the VEE rail
    tap 0.48 -0.30 76.32 0.30

    # ckl_n on to the master's CK wire: along y 10.50 past the slave's CK_N
    # drop, down to y 9.90 and into the master
    wire metal3 0.30 ckl_n {41.200 10.500} {43.000 10.500} {43.000 9.900} {48.000 9.900}

    # ckl on to the master's CK_N wire, over both clock wires on y 11.70
    wire metal3 0.30 ckl   {10.000 9.900} {10.000 11.700} {45.000 11.700} {45.000 10.500} {48.000 10.500}

    # slave outputs to the master's data pair, crossed: Q_N to D, Q to D_N
    wire metal2 0.30 Q_N   {46.560 15.600} {47.520 15.600} {47.520 11.460}
    via  via1 Q_N 47.520 11.460
    wire metal1 0.30 Q_N   {47.520 11.460} [term master_qd1 b]
    wire metal1 0.30 Q     {46.080 11.460} {46.080 10.400} {58.550 10.400} [term master_qd2 b]

    # master outputs back to the slave's data pair over Metal3
    via  via2 m 74.500 17.000
    wire metal3 0.30 m     {74.500 17.000} {17.760 17.000}
    via  via2 m 17.760 17.000
    wire metal2 0.30 m     {17.760 17.000} {17.760 11.460}
    via  via1 m 17.760 11.460
    wire metal1 0.30 m     {17.760 11.460} [term slave_qd1 b]
    via  via2 m_n 75.000 15.600
    wire metal3 0.30 m_n   {75.000 15.600} {18.720 15.600}
    via  via2 m_n 18.720 15.600
    wire metal2 0.30 m_n   {18.720 15.600} {18.720 10.400}
    via  via1 m_n 18.720 10.400
    wire metal1 0.30 m_n   {18.720 10.400} {29.750 10.400} [term slave_qd2 b]

    # slave outputs to the pins
    via  via1 Q 46.080 11.460
    wire metal2 0.30 Q_N  {46.560 15.600} {46.560 15.000}
}
