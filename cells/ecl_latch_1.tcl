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

    # clock followers, Nx = 1 at 0.3 mA with their sources, shifting CK to L1
    place ef follow {0.000 0.000} {A CK A_N CK_N Y ckl Y_N ckl_n}

    # latch core
    place core latch {19.200 0.000} {D D D_N D_N CK ckl CK_N ckl_n Q Q Q_N Q_N}

    # substrate tie under the VEE rail
    tap 0.48 -0.30 47.52 0.30

    # data inputs to the core's data pair
    via  via1 D 18.240 11.460
    wire metal1 0.30 D    {18.240 11.460} [term core_qd1 b]
    via  via1 D_N 18.720 10.400
    wire metal1 0.30 D_N  {18.720 10.400} {29.750 10.400} [term core_qd2 b]

    # core outputs to the pins
    via  via1 Q 46.080 11.460
    wire metal2 0.30 Q_N  {46.560 15.600} {46.560 15.000}
}
