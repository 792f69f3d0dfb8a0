.. ecl_and2_1.rst is written by char/datasheet.tcl from lib/ and the bench
   figures. Rebuild it rather than editing it.

====================
ecl_and2_1 Datasheet
====================

ecl_and2_1 is a series-gated CML cell with the function Y = A & B, on
differential pins at level L0. The input on the lower level reaches its pair
through the cell's own emitter followers. Apart from the tail, follower and
standby currents, every figure below comes from lib/jeml_ecl_tt.lib and
lib/jeml_ecl_ss.lib, or from the figures files beside them, which
char/char.tcl writes in the ``make lib`` run on the netlist that ``signoff
extract`` gives. signoff's rebuilt check holds the committed files within 1 %
of the files that each CI run writes again. The tail, follower and standby
currents come from the bench figures file, in which each figure names the run
that made it.

1. DC Figures
=============

The static figures are listed below. The swing is the least of the outputs,
and the supply current, drawn through the cell's VCC port, is the larger of
the input states. The cell is characterised with the extracted ecl_bias_1 as
its bias fixture, and the current that the fixture draws for itself is left
out of the supply current and the static power.

======================  ========  ========  ======
Figure                  tt        ss        Unit
======================  ========  ========  ======
Output swing            0.401     0.404     V
Supply current          1.210     1.114     mA
Static power            3.029     2.655     mW
======================  ========  ========  ======

The tail current, the current of the two followers and the standby current
with PD asserted are measured by the project's benches, as listed below. The
follower current is read in the swing_tail testbench on a replica of the
follower's Rser, and the least and greatest readings over the input states are
listed.

==========================  ========  ========  ======  ==============================================================
Figure                      Corner    Value     Unit    Run
==========================  ========  ========  ======  ==============================================================
Tail current                tt        0.603     mA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Tail current                ss        0.558     mA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Follower current, least     tt        0.304     mA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Follower current, least     ss        0.280     mA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Follower current, greatest  tt        0.305     mA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Follower current, greatest  ss        0.281     mA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Standby current             tt        0.713     nA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Standby current             ss        1.72      nA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
==========================  ========  ========  ======  ==============================================================

2. Pin Capacitance
==================

The input capacitance is the charge drawn over one input swing, averaged
over the rising and falling edge.

======================  ========  ========  ======
Pin                     tt        ss        Unit
======================  ========  ========  ======
B                       4.31      4.59      fF
B_N                     5.41      5.69      fF
A                       10.32     12.36     fF
A_N                     11.07     13.14     fF
======================  ========  ========  ======

3. Timing
=========

Delays run from the crossing of the input pair to the output's 50 % point, and
slews are taken between 20 % and 80 % of the output swing. Each delay is that
of the slowest state of the other input that lets the edge through. The input
slew is 40 ps. A fanout of n loads each output with n times the larger input
capacitance of the cell at that corner.

============  ============  =======  ========  ========  ======
Arc           Figure        Fanout   tt        ss        Unit
============  ============  =======  ========  ========  ======
A to Y        Delay, rise   FO1      12.6      15.9      ps
A to Y        Delay, fall   FO1      12.1      15.2      ps
A to Y        Slew, rise    FO1      26.6      33.2      ps
A to Y        Slew, fall    FO1      18.7      22.7      ps
A to Y        Delay, rise   FO4      27.2      35.1      ps
A to Y        Delay, fall   FO4      25.3      32.4      ps
A to Y        Slew, rise    FO4      55.2      70.1      ps
A to Y        Slew, fall    FO4      47.3      62.7      ps
B to Y        Delay, rise   FO1      16.7      21.6      ps
B to Y        Delay, fall   FO1      16.1      21.1      ps
B to Y        Slew, rise    FO1      29.1      37.2      ps
B to Y        Slew, fall    FO1      16.7      19.9      ps
B to Y        Delay, rise   FO4      31.3      41.1      ps
B to Y        Delay, fall   FO4      29.0      38.0      ps
B to Y        Slew, rise    FO4      56.6      72.6      ps
B to Y        Slew, fall    FO4      46.2      60.9      ps
A to Y_N      Delay, rise   FO1      10.3      13.0      ps
A to Y_N      Delay, fall   FO1      11.0      13.6      ps
A to Y_N      Slew, rise    FO1      23.4      29.4      ps
A to Y_N      Slew, fall    FO1      16.5      19.9      ps
A to Y_N      Delay, rise   FO4      24.7      32.1      ps
A to Y_N      Delay, fall   FO4      24.3      30.9      ps
A to Y_N      Slew, rise    FO4      51.4      65.6      ps
A to Y_N      Slew, fall    FO4      44.7      59.0      ps
B to Y_N      Delay, rise   FO1      14.9      19.7      ps
B to Y_N      Delay, fall   FO1      16.0      21.0      ps
B to Y_N      Slew, rise    FO1      26.9      35.1      ps
B to Y_N      Slew, fall    FO1      14.4      17.2      ps
B to Y_N      Delay, rise   FO4      29.6      39.4      ps
B to Y_N      Delay, fall   FO4      28.9      37.8      ps
B to Y_N      Slew, rise    FO4      54.1      69.8      ps
B to Y_N      Slew, fall    FO4      43.0      57.1      ps
============  ============  =======  ========  ========  ======

4. Beside sg13g2_and2_1 and sg13g2_nand2_1
==========================================

The kit's CMOS cells sg13g2_and2_1 and sg13g2_nand2_1 are listed below from
their own typical library (sg13g2_stdcell_typ_1p20V_25C), each beside the
output of the same function, at the same input slew and with the kit cell's
own larger input capacitance for the fanout. Their outputs swing the full 1.20
V rail, so the comparison is of speed and power, not of levels.

============  ==============  ============  =======  ==========  ========  ======
Arc           Kit cell        Figure        Fanout   ecl_and2_1  Kit       Unit
============  ==============  ============  =======  ==========  ========  ======
A to Y        sg13g2_and2_1   Delay, rise   FO1      12.6        79.9      ps
A to Y        sg13g2_and2_1   Delay, fall   FO1      12.1        69.5      ps
A to Y        sg13g2_and2_1   Delay, rise   FO4      27.2        103.4     ps
A to Y        sg13g2_and2_1   Delay, fall   FO4      25.3        88.6      ps
B to Y        sg13g2_and2_1   Delay, rise   FO1      16.7        84.1      ps
B to Y        sg13g2_and2_1   Delay, fall   FO1      16.1        75.2      ps
B to Y        sg13g2_and2_1   Delay, rise   FO4      31.3        107.6     ps
B to Y        sg13g2_and2_1   Delay, fall   FO4      29.0        94.6      ps
A to Y_N      sg13g2_nand2_1  Delay, rise   FO1      10.3        34.7      ps
A to Y_N      sg13g2_nand2_1  Delay, fall   FO1      11.0        45.2      ps
A to Y_N      sg13g2_nand2_1  Delay, rise   FO4      24.7        62.6      ps
A to Y_N      sg13g2_nand2_1  Delay, fall   FO4      24.3        84.7      ps
B to Y_N      sg13g2_nand2_1  Delay, rise   FO1      14.9        39.6      ps
B to Y_N      sg13g2_nand2_1  Delay, fall   FO1      16.0        50.3      ps
B to Y_N      sg13g2_nand2_1  Delay, rise   FO4      29.6        66.9      ps
B to Y_N      sg13g2_nand2_1  Delay, fall   FO4      28.9        88.8      ps
============  ==============  ============  =======  ==========  ========  ======

Their size and power are listed below.

======================  ============  =============  ==============  ======
Figure                  ecl_and2_1    sg13g2_and2_1  sg13g2_nand2_1  Unit
======================  ============  =============  ==============  ======
Input capacitance       11.07         2.54           2.98            fF
Static power            3.029e+06     0.1376         0.08125         nW
Area                    1209.60       9.07           7.26            µm²
======================  ============  =============  ==============  ======
