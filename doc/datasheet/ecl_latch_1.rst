.. ecl_latch_1.rst is written by char/datasheet.tcl from lib/ and the
   bench figures. Rebuild it rather than editing it.

=====================
ecl_latch_1 Datasheet
=====================

ecl_latch_1 is a CML latch on differential pins at level L0. Q follows D while
CK is 1 and holds its level while CK is 0, and Q_N is its complement. Apart
from the tail, follower and standby currents, every figure below comes from
lib/jeml_ecl_tt.lib and lib/jeml_ecl_ss.lib, or from the figures files beside
them, which char/char.tcl writes in the ``make lib`` run on the netlist that
``signoff extract`` gives. signoff's rebuilt check holds the committed files
within 1 % of the files that each CI run writes again. The tail, follower and
standby currents come from the bench figures file, in which each figure names
the run that made it.

1. DC Figures
=============

The static figures are listed below. The swing is the least of the outputs,
and the supply current, drawn through the cell's VCC port, is the largest over
the states that the characteriser measures. The cell is characterised with the
extracted ecl_bias_1 as its bias fixture, and the current that the fixture
draws for itself is left out of the supply current and the static power.

======================  ========  ========  ======
Figure                  tt        ss        Unit
======================  ========  ========  ======
Output swing            0.406     0.410     V
Supply current          1.210     1.114     mA
Static power            3.029     2.655     mW
======================  ========  ========  ======

The tail current, the current of the two clock followers and the standby
current with PD asserted are measured by the project's benches, as listed
below. The follower current is read in the swing_tail testbench on a replica
of the follower's Rser, whose two ends are held at the voltages of the drawn
Rser. Each follower is read with CK high and low, and the least and greatest
readings are listed.

==========================  ========  ========  ======  ==============================================================
Figure                      Corner    Value     Unit    Run
==========================  ========  ========  ======  ==============================================================
Tail current                tt        0.603     mA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Tail current                ss        0.558     mA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Follower current, least     tt        0.304     mA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Follower current, least     ss        0.280     mA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Follower current, greatest  tt        0.305     mA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Follower current, greatest  ss        0.281     mA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Standby current             tt        0.717     nA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Standby current             ss        1.81      nA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
==========================  ========  ========  ======  ==============================================================

2. Pin Capacitance
==================

The input capacitance is the charge drawn over one input swing, averaged
over the rising and falling edge.

======================  ========  ========  ======
Pin                     tt        ss        Unit
======================  ========  ========  ======
D                       10.35     12.41     fF
D_N                     11.08     13.17     fF
CK                      4.31      4.59      fF
CK_N                    5.41      5.69      fF
======================  ========  ========  ======

3. Timing
=========

Delays run from the crossing of the input pair to the output's 50 % point, and
slews are taken between 20 % and 80 % of the output swing. The arcs from D are
taken with CK held at 1, and the arcs from CK start at its rising edge, which
opens the latch. The input slew is 40 ps. A fanout of n loads each output with
n times the larger input capacitance of the cell at that corner.

============  ============  =======  ========  ========  ======
Arc           Figure        Fanout   tt        ss        Unit
============  ============  =======  ========  ========  ======
D to Q        Delay, rise   FO1      16.7      21.2      ps
D to Q        Delay, fall   FO1      15.3      19.1      ps
D to Q        Slew, rise    FO1      34.9      42.4      ps
D to Q        Slew, fall    FO1      24.6      31.0      ps
D to Q        Delay, rise   FO4      31.5      40.6      ps
D to Q        Delay, fall   FO4      29.2      37.5      ps
D to Q        Slew, rise    FO4      63.5      80.5      ps
D to Q        Slew, fall    FO4      58.2      76.1      ps
CK to Q       Delay, rise   FO1      19.1      24.9      ps
CK to Q       Delay, fall   FO1      20.8      26.9      ps
CK to Q       Slew, rise    FO1      35.6      44.3      ps
CK to Q       Slew, fall    FO1      21.4      26.8      ps
CK to Q       Delay, rise   FO4      34.1      44.7      ps
CK to Q       Delay, fall   FO4      34.4      45.2      ps
CK to Q       Slew, rise    FO4      63.3      80.6      ps
CK to Q       Slew, fall    FO4      55.4      72.1      ps
D to Q_N      Delay, rise   FO1      16.3      20.8      ps
D to Q_N      Delay, fall   FO1      15.8      19.4      ps
D to Q_N      Slew, rise    FO1      35.0      42.5      ps
D to Q_N      Slew, fall    FO1      24.6      31.1      ps
D to Q_N      Delay, rise   FO4      31.1      40.3      ps
D to Q_N      Delay, fall   FO4      29.6      37.8      ps
D to Q_N      Slew, rise    FO4      63.6      80.6      ps
D to Q_N      Slew, fall    FO4      58.5      76.5      ps
CK to Q_N     Delay, rise   FO1      19.4      25.3      ps
CK to Q_N     Delay, fall   FO1      20.7      26.8      ps
CK to Q_N     Slew, rise    FO1      35.6      44.4      ps
CK to Q_N     Slew, fall    FO1      21.5      26.9      ps
CK to Q_N     Delay, rise   FO4      34.4      45.0      ps
CK to Q_N     Delay, fall   FO4      34.3      45.1      ps
CK to Q_N     Slew, rise    FO4      63.3      80.8      ps
CK to Q_N     Slew, fall    FO4      55.7      72.5      ps
============  ============  =======  ========  ========  ======

4. Setup and Hold
=================

Setup and hold are taken against the falling edge of CK, which closes the
latch, with both the clock and the data slew at 40 ps. A rise constraint holds
for a rising data input and a fall constraint for a falling one. A negative
hold lets the data change before the edge. The figures are listed below.

============  ======  ======  ========  ========  ======
Constraint    Data    Edge    tt        ss        Unit
============  ======  ======  ========  ========  ======
Setup         D       rise    6.1       5.6       ps
Setup         D       fall    5.2       4.7       ps
Hold          D       rise    4.3       6.4       ps
Hold          D       fall    4.4       6.9       ps
============  ======  ======  ========  ========  ======

5. Static Power by State
========================

The static power of each legal state of the inputs and the stored level is
listed below.

======================  ========  ========  ======
State                   tt        ss        Unit
======================  ========  ========  ======
D = 0, CK = 1, Q = 0    3.029     2.655     mW
D = 0, CK = 0, Q = 0    3.029     2.655     mW
D = 0, CK = 0, Q = 1    3.029     2.655     mW
D = 1, CK = 1, Q = 1    3.029     2.655     mW
D = 1, CK = 0, Q = 0    3.029     2.655     mW
D = 1, CK = 0, Q = 1    3.029     2.655     mW
======================  ========  ========  ======

6. Beside sg13g2_dlhq_1
=======================

The kit's CMOS latch sg13g2_dlhq_1 is listed below from its own typical
library (sg13g2_stdcell_typ_1p20V_25C), at the same input slew and with the
larger input capacitance of its D and GATE pins for the fanout. Its GATE pin
is the enable that CK is here.

The figures differ in kind. sg13g2_dlhq_1 is full-rail CMOS at 1.20 V, which
draws current only while it switches, so its static power is leakage and its
delay is set by charging each node through the full rail. ecl_latch_1 steers a
constant tail current through a differential pair with a 400 mV swing, which
keeps it fast but draws that current in every state.

======================  ============  =============  ======
Figure                  ecl_latch_1   sg13g2_dlhq_1  Unit
======================  ============  =============  ======
D to Q, rise, FO1       16.7          189.5          ps
D to Q, fall, FO1       15.3          168.6          ps
D to Q, rise, FO4       31.5          209.9          ps
D to Q, fall, FO4       29.2          186.0          ps
CK to Q, rise, FO1      19.1          163.6          ps
CK to Q, fall, FO1      20.8          173.2          ps
CK to Q, rise, FO4      34.1          184.0          ps
CK to Q, fall, FO4      34.4          190.6          ps
Setup, D rise           6.1           106.8          ps
Setup, D fall           5.2           46.0           ps
Hold, D rise            4.3           -98.9          ps
Hold, D fall            4.4           -36.4          ps
Input capacitance       11.08         2.28           fF
Static power            3.029e+06     0.3685         nW
Area                    1209.60       30.84          µm²
======================  ============  =============  ======
