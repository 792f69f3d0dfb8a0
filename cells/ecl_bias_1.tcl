# ============================================================================
#  ecl_bias_1.tcl    row bias cell, VCS and VREF
# ============================================================================

cell ecl_bias_1 {
    sites    100
    drives   VCS VREF

    # pin
    port PD  input  58

    # ---- devices ---------------------------------------------------------------

    # bandgap core
    device q1   npn13G2 {c q1c b vb e e bn VEE}  {Nx 1}         {3.900 18.600}
    device q2   npn13G2 {c vgp b vb e e2 bn VEE} {Nx 8}         {10.600 18.600}
    device rq1a rppd    {1 c1 2 q1m bn VEE}      {w 0.5 l 9.4}  {5.910 13.130 270}
    device rq1b rppd    {1 q1m 2 q1c bn VEE}     {w 0.5 l 9.4}  {5.910 14.030 90}
    device r1   rppd    {1 e2 2 e bn VEE}        {w 0.5 l 2.33} {5.855 11.330 90}
    device r2   rppd    {1 e 2 VEE bn VEE}       {w 0.5 l 6.1}  {7.740 12.230 270}

    # divider
    device r4a rppd {1 vb 2 d1 bn VEE}    {w 0.5 l 11.56} {18.990 14.030 270}
    device r4b rppd {1 d1 2 d2 bn VEE}    {w 0.5 l 11.56} {18.990 13.130 90}
    device r4c rppd {1 d2 2 v250 bn VEE}  {w 0.5 l 11.56} {18.990 12.230 270}
    device r5  rppd {1 v250 2 VEE bn VEE} {w 0.5 l 10.94} {18.680 11.330 90}

    # loop follower and start-up
    device q3  npn13G2      {c q3c b c1 e vb bn VEE} {Nx 1}            {24.000 3.980}
    device rq3 rppd         {1 VCC 2 q3c bn VEE}     {w 0.5 l 11.0}    {20.420 23.450 270}
    device ms  sg13_hv_pmos {d c1 g PD s VCC b VCC}  {w 0.3 l 20 ng 1} {28.375 12.600 270}

    # mirror bank
    # The upper row sits 10.25 um above the lower one, so that the facing
    # gate contacts of both rows fall on the same squares (CntB.a1).
    device m2  sg13_hv_pmos {d c1 g vgp s VCC b VCC}  {w 20 l 1 ng 2} {30.500 7.820}
    device m1  sg13_hv_pmos {d vgp g vgp s VCC b VCC} {w 20 l 1 ng 2} {30.500 18.070 180}
    device m11 sg13_hv_pmos {d y g vgp s VCC b VCC}   {w 20 l 1 ng 2} {34.040 7.820}
    device m5  sg13_hv_pmos {d tp g vgp s VCC b VCC}  {w 20 l 1 ng 2} {34.040 18.070 180}

    # error amplifier
    # The thick-oxide tops of m6, m7 and the PD inverters are level with the
    # bank's, because Magic's oxide merge turns a small step into a tab that
    # reaches the n-well tie (NW.e1).
    device m6  sg13_hv_pmos {d xa g vsense s tp b VCC} {w 8 l 1 ng 2} {37.400 21.260}
    device m7  sg13_hv_pmos {d xb g v250 s tp b VCC}   {w 8 l 1 ng 2} {40.760 21.260}
    device m8  sg13_hv_nmos {d xa g xa s VEE b VEE}    {w 2 l 1 ng 1} {40.670 2.255}
    device m9  sg13_hv_nmos {d xb g xa s VEE b VEE}    {w 2 l 1 ng 1} {42.650 2.255}
    device m10 sg13_hv_nmos {d y g xb s VEE b VEE}     {w 4 l 1 ng 1} {44.630 3.255}
    device cc  cap_cmim     {1 y 2 xb}                 {w 5 l 5}      {40.070 10.110 180}

    # VCS follower and replica
    device qf  npn13G2 {c qfc b y e VCS bn VEE}      {Nx 1}         {3.900 3.980}
    device rqf rppd    {1 VCC 2 qfc bn VEE}          {w 1.0 l 4.2}  {4.780 23.450 90}
    device qr  npn13G2 {c VCS b VCS e vsense bn VEE} {Nx 1}         {10.600 3.980}
    device rr  rppd    {1 vsense 2 VEE bn VEE}       {w 1.0 l 2.95} {9.915 8.780 270}

    # VREF replica
    device qv  npn13G2 {c vd b VCS e vrefe bn VEE} {Nx 1}         {17.300 3.980}
    device rve rppd    {1 vrefe 2 VEE bn VEE}      {w 1.0 l 2.95} {14.085 8.780 90}
    device rv  rppd    {1 VCC 2 VREF bn VEE}       {w 1.0 l 2.36} {9.280 23.450 90}
    device rd  rppd    {1 VREF 2 vd bn VEE}        {w 1.0 l 10.2} {11.220 10.180 270}

    # power-down
    device mi1p sg13_hv_pmos {d pdb g PD s VCC b VCC}  {w 1.0 l 0.45 ng 1} {43.155 22.570 180}
    device mi2p sg13_hv_pmos {d pdp g pdb s VCC b VCC} {w 1.0 l 0.45 ng 1} {44.825 22.570 180}
    device mg   sg13_hv_pmos {d vgp g pdb s VCC b VCC} {w 1.0 l 0.45 ng 1} {46.495 22.570 180}
    device mi1n sg13_hv_nmos {d pdb g PD s VEE b VEE}  {w 0.5 l 0.45 ng 1} {43.155 17.545}
    device mi2n sg13_hv_nmos {d pdp g pdb s VEE b VEE} {w 0.5 l 0.45 ng 1} {44.825 17.545}
    device mc   sg13_hv_nmos {d VCS g pdp s VEE b VEE} {w 1.0 l 0.45 ng 1} {37.535 1.755}
    device my   sg13_hv_nmos {d y g pdp s VEE b VEE}   {w 1.0 l 0.45 ng 1} {38.965 1.755}
    device mb   sg13_hv_nmos {d c1 g pdp s VEE b VEE}  {w 1.0 l 0.45 ng 1} {46.335 1.755}

    # ---- ties ------------------------------------------------------------------

    # substrate and n-well
    # The upper n-well tie stops 0.60 um short of the top edge. Its well then
    # keeps NW.b from the well of a flipped cell in the row above, wherever
    # that cell is placed.
    tap  0.480 -0.300 47.520 0.300
    ntap 28.320 23.800 47.040 24.600
    ntap 29.280 1.170 35.520 2.170

    # ---- wiring ----------------------------------------------------------------

    # supplies
    wire metal1 0.30 VCC [term rqf 1] {7.160 24.500}
    wire metal1 0.30 VCC [term rv 1] {10.740 24.500}
    wire metal1 0.30 VCC [term rq3 1] {14.640 24.500}
    wire metal1 0.16 VCC [term ms s] {28.470 24.500}
    wire metal2 0.30 VCC {30.500 1.670} {30.500 24.700}
    via  via1 VCC 30.500 1.670
    via  via1 VCC 30.500 24.700
    wire metal2 0.30 VCC {34.040 1.670} {34.040 24.700}
    via  via1 VCC 34.040 1.670
    via  via1 VCC 34.040 24.700
    wire metal1 0.26 VCC [term mi1p s] {42.740 24.000}
    wire metal1 0.26 VCC [term mi2p s] {44.410 24.000}
    wire metal1 0.26 VCC [term mg s] {46.080 24.000}
    wire metal1 0.30 VEE {12.000 0.500} {12.000 12.230}
    wire metal1 0.30 VEE [term r2 2] {12.000 12.230}
    wire metal1 0.96 VEE [term rr 2] [term rve 2]
    wire metal1 0.30 VEE {12.000 11.330} [term r5 2]
    wire metal1 0.26 VEE [term mc s] {37.950 0.500}
    wire metal1 0.26 VEE [term my s] {39.380 0.500}
    wire metal1 0.26 VEE [term m8 s] {41.360 0.500}
    wire metal1 0.26 VEE [term m9 s] {43.340 0.500}
    wire metal1 0.26 VEE [term m10 s] {45.320 0.500}
    wire metal1 0.26 VEE [term mb s] {46.750 0.500}
    wire metal1 0.30 VEE [term mi1n s] {43.570 16.900} {47.460 16.900} {47.460 0.500}
    wire metal1 0.30 VEE [term mi2n s] {45.240 16.900}

    # bias track
    via  via2 VCS  3.900 3.360
    wire metal1 0.30 VCS  [term qr c] {9.000 5.110} {9.000 2.840} [term qr b]
    via  via1 VCS  9.000 3.360
    via  via2 VCS  9.000 3.360
    wire metal2 0.20 VCS  {9.000 3.060} {9.000 3.660}
    wire metal1 0.30 VCS  [term qv b] {15.700 2.840} {15.700 3.360}
    via  via1 VCS  15.700 3.360
    via  via2 VCS  15.700 3.360
    wire metal2 0.20 VCS  {15.700 3.060} {15.700 3.660}
    via  via1 VCS  {*}[term mc d]
    wire metal2 0.20 VCS  [term mc d] {37.120 3.360}
    via  via2 VCS  37.120 3.360
    via  via1 VREF {*}[term rv 2]
    wire metal2 0.20 VREF [term rv 2] {5.840 23.450} {5.840 4.200}
    via  via1 VREF {*}[term rd 1]
    via  via2 VREF 5.840 4.200

    # bandgap core
    wire metal1 0.30 vb  [term q1 b] [term q2 b]
    via  via1 vb  24.650 17.460
    wire metal2 0.20 vb  {24.650 3.975} {24.650 17.460}
    via  via1 vb  12.930 17.460
    wire metal2 0.20 vb  {12.930 17.460} [term r4a 1]
    via  via1 vb  {*}[term r4a 1]
    wire metal2 0.20 e   {4.410 17.900} [term r2 1]
    via  via1 e   {*}[term r2 1]
    wire metal1 0.30 e   [term r2 1] [term r1 2]
    wire metal2 0.20 e2  {10.200 17.900} {10.200 11.330}
    via  via1 e2  10.200 11.330
    wire metal1 0.30 e2  [term r1 1] {10.200 11.330}
    wire metal1 0.30 q1c [term q1 c] {0.930 19.730} [term rq1b 2]
    wire metal1 0.30 q1m [term rq1b 1] [term rq1a 2]
    wire metal1 0.30 c1  [term rq1a 1] {1.600 13.130}
    via  via1 c1  1.600 13.130
    wire metal2 0.20 c1  {1.600 13.130} {1.600 7.000}
    via  via2 c1  1.600 7.000
    wire metal1 0.30 vgp [term q2 c] {25.300 19.840}
    via  via1 vgp 25.300 19.840
    via  via2 vgp 25.300 19.840
    wire metal2 0.20 vgp {25.300 19.540} {25.300 20.140}

    # divider
    wire metal1 0.30 d1   [term r4a 2] [term r4b 1]
    wire metal1 0.30 d2   [term r4b 2] [term r4c 1]
    wire metal1 0.30 v250 [term r4c 2] {25.050 11.780} {24.430 11.780} [term r5 1] {24.000 11.330}
    via  via1 v250 24.000 11.330
    wire metal2 0.20 v250 {24.000 11.330} {24.000 5.800}
    via  via2 v250 24.000 5.800

    # loop follower and start-up
    wire metal1 0.16 c1  [term ms d] {28.470 2.200}
    wire metal1 0.30 c1  {28.470 2.200} {25.500 2.200} {25.500 2.840} [term q3 b]
    wire metal1 0.30 c1  {28.550 2.450} {29.600 2.450}
    via  via1 c1  29.600 2.485
    wire metal2 0.20 c1  {29.600 2.485} {29.600 7.000}
    via  via2 c1  29.600 7.000
    via  via1 q3c {*}[term rq3 2]
    wire metal2 0.20 q3c [term rq3 2] {26.200 5.110}
    via  via1 q3c 26.200 5.110
    wire metal1 0.30 q3c [term q3 c] {26.200 5.110}
    via  via1 PD  {*}[term ms g]
    wire metal2 0.29 PD  {27.840 12.600} [term ms g]
    via  via2 PD  27.840 10.400

    # mirror bank
    wire metal1 0.16 vgp {31.740 12.945} {32.820 12.945}
    via  via1 vgp {*}[term m2 g]
    wire metal2 0.20 vgp [term m2 g] {29.810 23.405}
    via  via1 vgp 29.810 23.405
    via  via2 vgp 29.810 19.840
    via  via1 y   35.300 2.485
    wire metal2 0.20 y   {35.300 2.485} {35.300 6.400}
    via  via2 y   35.300 6.400
    wire metal2 0.20 tp  {35.420 20.865} {35.420 21.465}
    via  via2 tp  35.420 21.165
    wire metal2 0.20 tp  {37.400 20.865} {37.400 21.465}
    via  via2 tp  {*}[term m6 s]
    wire metal2 0.20 tp  {40.760 20.865} {40.760 21.465}
    via  via2 tp  {*}[term m7 s]
    via  via1 tp  35.420 21.165
    wire metal3 0.30 tp  {35.420 21.165} [term m7 s]

    # error amplifier
    via  via1 vsense {*}[term m6 g]
    wire metal2 0.20 vsense [term m6 g] {36.710 5.200}
    via  via2 vsense 36.710 5.200
    via  via1 v250   41.450 23.385
    wire metal2 0.20 v250   {41.450 23.385} {41.450 5.800}
    via  via2 v250   41.450 5.800
    via  via1 xa     38.090 18.925
    wire metal2 0.20 xa     {38.090 18.925} {38.090 7.600}
    via  via2 xa     38.090 7.600
    via  via1 xb     40.070 18.925
    wire metal2 0.20 xb     {40.070 18.925} {40.070 8.200}
    via  via2 xb     40.070 8.200
    via  via2 xb     {*}[term cc 2]
    wire metal1 0.16 xa     {39.980 3.000} {39.980 3.380} {40.360 3.380}
    wire metal1 0.16 xa     {41.150 3.380} {42.170 3.380}
    wire metal1 0.20 xa     [term m8 g] {40.670 3.800}
    via  via1 xa     40.670 3.800
    wire metal2 0.20 xa     {40.670 3.800} {40.670 7.600}
    via  via2 xa     40.670 7.600
    wire metal3 0.30 xa     {38.090 7.600} {40.670 7.600}
    via  via1 xb     {*}[term m9 d]
    wire metal2 0.20 xb     [term m9 d] {41.960 8.200}
    via  via2 xb     41.960 8.200
    wire metal1 0.20 xb     [term m10 g] {44.630 5.800}
    via  via1 xb     44.630 5.800
    wire metal2 0.20 xb     {44.630 5.800} {44.630 8.200}
    via  via2 xb     44.630 8.200
    wire metal3 0.30 xb     {40.070 8.200} {44.630 8.200}
    via  via1 y      {*}[term my d]
    wire metal2 0.20 y      [term my d] {38.550 6.400}
    via  via2 y      38.550 6.400
    via  via1 y      43.940 3.000
    wire metal2 0.20 y      {43.940 3.000} {43.940 6.400}
    via  via2 y      43.940 6.400

    # VCS follower and replica
    via  via1 qfc    {*}[term rqf 2]
    wire metal2 0.20 qfc    [term rqf 2] {2.400 5.110}
    via  via1 qfc    2.400 5.110
    wire metal1 0.30 qfc    {2.400 5.110} [term qf c]
    wire metal1 0.30 y      [term qf b] {6.500 2.840}
    via  via1 y      6.500 2.840
    wire metal2 0.20 y      {6.500 2.840} {6.500 6.400}
    via  via2 y      6.500 6.400
    wire metal2 0.20 vsense [term qr e] {10.600 5.200}
    via  via2 vsense 10.600 5.200
    via  via1 vsense {*}[term rr 1]
    wire metal2 0.20 vsense [term rr 1] {8.160 5.200}
    via  via2 vsense 8.160 5.200

    # VREF replica
    wire metal1 0.30 vrefe [term rve 1] {16.900 8.780}
    via  via1 vrefe 16.900 8.780
    wire metal2 0.20 vrefe {16.900 8.780} {16.900 3.975}
    wire metal1 0.30 vd    [term rd 2] {18.000 10.180}
    via  via1 vd    18.000 10.180
    wire metal2 0.20 vd    {18.000 10.180} {18.000 5.110}
    via  via1 vd    18.000 5.110

    # power-down
    wire metal1 0.30 PD  [term mi1n g] [term mi1p g]
    via  via1 PD  43.155 19.000
    wire metal2 0.20 PD  {43.155 19.000} {43.155 10.400}
    via  via2 PD  43.155 10.400
    wire metal1 0.30 pdb [term mi2n g] [term mi2p g]
    wire metal1 0.16 pdb {45.030 21.945} {46.290 21.945}
    via  via1 pdb {*}[term mi1p d]
    via  via1 pdb {*}[term mi1n d]
    via  via1 pdb 44.825 20.400
    wire metal2 0.20 pdb [term mi1n d] {42.740 20.400} {44.825 20.400}
    wire metal2 0.20 pdb [term mi1p d] {43.570 20.400}
    via  via1 pdp {*}[term mi2p d]
    via  via1 pdp {*}[term mi2n d]
    wire metal2 0.20 pdp [term mi2p d] {45.240 19.600} {44.410 19.600} {44.410 8.800}
    via  via2 pdp 44.410 8.800
    via  via1 vgp {*}[term mg d]
    wire metal2 0.20 vgp [term mg d] {46.910 19.840}
    via  via2 vgp 46.910 19.840
    wire metal1 0.20 pdp [term mc g] {37.535 2.800}
    via  via1 pdp 37.535 2.800
    wire metal2 0.20 pdp {37.535 2.800} {37.535 8.800}
    via  via2 pdp 37.535 8.800
    wire metal1 0.20 pdp [term my g] {38.965 2.800}
    via  via1 pdp 38.965 2.800
    wire metal2 0.20 pdp {38.965 2.800} {38.965 8.800}
    via  via2 pdp 38.965 8.800
    wire metal1 0.20 pdp [term mb g] {46.335 2.800}
    via  via1 pdp 46.335 2.800
    wire metal2 0.20 pdp {46.335 2.800} {46.335 8.800}
    via  via2 pdp 46.335 8.800
    wire metal3 0.30 pdp {37.535 8.800} {46.335 8.800}
    via  via1 c1  {*}[term mb d]
    wire metal2 0.20 c1  [term mb d] {45.920 7.000}
    via  via2 c1  45.920 7.000

    # lines across the cell
    wire metal3 0.30 vsense {8.160 5.200} {36.710 5.200}
    wire metal3 0.30 v250   {24.000 5.800} {41.450 5.800}
    wire metal3 0.30 y      {6.500 6.400} {43.940 6.400}
    wire metal3 0.30 c1     {1.600 7.000} {45.920 7.000}
    wire metal3 0.30 PD     {27.840 10.400} {43.155 10.400}
    wire metal3 0.30 vgp    {25.300 19.840} {46.910 19.840}
}
