.. ecl_buf_1.rst is written by char/datasheet.tcl from lib/. Rebuild it
   rather than editing it.

===================
ecl_buf_1 Datasheet
===================

ecl_buf_1 is a CML cell with the function Y = A, on differential
pins at level L0. Every figure below comes from lib/jeml_ecl_tt.lib and
lib/jeml_ecl_ss.lib, or from the figures files beside them, which
char/char.tcl writes in the ``make lib`` run on the netlist that
``signoff extract`` gives. signoff's rebuilt check holds the committed
files within 1 % of the files that each CI run writes again.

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
Output swing            0.408     0.413     V
Supply current          0.604     0.554     mA
Static power            1.512     1.325     mW
======================  ========  ========  ======

The standby current with PD asserted is measured with ecl_bias_1 in the
bias_cycle bench, and is listed in doc/datasheet/ecl_bias_1.rst.

2. Pin Capacitance
==================

The input capacitance is the charge drawn over one input swing, averaged
over the rising and falling edge.

======================  ========  ========  ======
Pin                     tt        ss        Unit
======================  ========  ========  ======
A                       10.27     12.38     fF
A_N                     10.92     13.04     fF
======================  ========  ========  ======

3. Timing
=========

Delays run from the crossing of the input pair to the output's 50 % point,
and slews are taken between 20 % and 80 % of the output swing. The input
slew is 40 ps. A fanout of n loads each output with n times the
larger input capacitance of the cell at that corner.

============  ============  =======  ========  ========  ======
Arc           Figure        Fanout   tt        ss        Unit
============  ============  =======  ========  ========  ======
A to Y        Delay, rise   FO1      9.5       12.0      ps
A to Y        Delay, fall   FO1      10.0      12.8      ps
A to Y        Slew, rise    FO1      21.5      27.3      ps
A to Y        Slew, fall    FO1      15.4      19.1      ps
A to Y        Delay, rise   FO4      23.6      31.0      ps
A to Y        Delay, fall   FO4      23.0      29.8      ps
A to Y        Slew, rise    FO4      48.8      62.9      ps
A to Y        Slew, fall    FO4      39.5      53.7      ps
A to Y_N      Delay, rise   FO1      9.3       11.9      ps
A to Y_N      Delay, fall   FO1      10.6      13.4      ps
A to Y_N      Slew, rise    FO1      21.8      27.7      ps
A to Y_N      Slew, fall    FO1      15.6      19.3      ps
A to Y_N      Delay, rise   FO4      23.3      30.8      ps
A to Y_N      Delay, fall   FO4      23.6      30.3      ps
A to Y_N      Slew, rise    FO4      49.2      63.4      ps
A to Y_N      Slew, fall    FO4      40.0      54.2      ps
============  ============  =======  ========  ========  ======

4. Beside sg13g2_buf_1
======================

The kit's CMOS buffer sg13g2_buf_1 is listed below from its own typical
library (sg13g2_stdcell_typ_1p20V_25C), at the same input slew and with its own
input capacitance for the fanout. Its output swings the full 1.20 V rail, so
the comparison is of speed and power, not of levels.

======================  ============  ============  ======
Figure                  ecl_buf_1     sg13g2_buf_1  Unit
======================  ============  ============  ======
Delay, rise, FO1        9.5           62.5          ps
Delay, fall, FO1        10.0          64.8          ps
Delay, rise, FO4        23.6          82.5          ps
Delay, fall, FO4        23.0          81.7          ps
Input capacitance       10.92         2.26          fF
Static power            1.512e+06     0.1103        nW
Area                    495.94        7.26          µm²
======================  ============  ============  ======
