# ============================================================================
#  ecl_and2_1.tcl    two-level CML AND/NAND, B on the lower level, drive 1
# ============================================================================

cell ecl_and2_1 {
    sites    100
    function {Y = A & B}

    # pins
    port B    input   2
    port B_N  input   3
    port A    input   38
    port A_N  input   39
    port Y    output  96
    port Y_N  output  97

    # B followers, Nx = 1 at 0.3 mA with their sources, shifting B to L1
    place ef follow {0.000 0.000} {A B A_N B_N Y bl Y_N bl_n}

    # lower pair, bleed and tail
    place gate lower {19.200 0.000} {A bl A_N bl_n C1 ea C2 ez}

    # upper pair on the B side
    device qa1  npn13G2 {c Y_N b A   e ea bn VEE} {Nx 1} {23.050 12.600}
    device qa2  npn13G2 {c Y   b A_N e ea bn VEE} {Nx 1} {29.750 12.600}

    # Dummy on the B_N side, base at VCC. It holds the lower collector one
    # Vbe below VCC, where Y itself would put the off lower device past
    # BVCEO.
    device qz   npn13G2 {c Y   b VCC e ez bn VEE} {Nx 1} {37.450 12.600}

    # loads, Rc = Vs / It
    device rc1  rppd    {1 VCC 2 Y_N bn VEE} {w 1.0 l 2.36} {23.050 21.500}
    device rc2  rppd    {1 VCC 2 Y   bn VEE} {w 1.0 l 2.36} {29.750 21.500}

    # substrate tie under the VEE rail
    tap 0.48 -0.30 47.52 0.30

    # collectors to loads and output buses
    wire metal1 0.30 Y_N  [term qa1 c] [term rc1 2]
    wire metal1 0.30 Y    [term qa2 c] [term rc2 2]
    wire metal1 0.30 VCC  [term rc1 1] {23.050 24.700}
    wire metal1 0.30 VCC  [term rc2 1] {29.750 24.700}
    wire metal1 0.30 Y    [term qz c] {37.450 17.000}
    wire metal2 0.30 Y_N  {23.050 15.600} {46.560 15.600}
    wire metal2 0.30 Y    {29.750 17.000} {46.080 17.000}
    via  via1 Y_N 23.050 15.600
    via  via1 Y   29.750 17.000
    via  via1 Y   37.450 17.000

    # upper emitters
    wire metal2 0.40 ea   {23.050 12.600} {29.750 12.600}
    wire metal2 0.40 ez   {37.450 12.600} {42.600 12.600}

    # dummy base up to the VCC rail
    wire metal1 0.30 VCC  [term qz b] {33.600 11.460} {33.600 24.700}

    # upper inputs to the bases
    via  via1 A 18.240 11.460
    wire metal1 0.30 A    {18.240 11.460} [term qa1 b]
    via  via1 A_N 18.720 10.400
    wire metal1 0.30 A_N  {18.720 10.400} {29.750 10.400} [term qa2 b]

    # outputs to the pins
    wire metal1 0.30 Y    {46.080 17.000} {46.080 11.460}
    via  via1 Y   46.080 17.000
    via  via1 Y   46.080 11.460
    wire metal2 0.30 Y_N  {46.560 15.600} {46.560 15.000}
}
