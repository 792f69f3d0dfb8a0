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
the input states. The bias stand-in's own current is not included.

======================  ========  ========  ======
Figure                  tt        ss        Unit
======================  ========  ========  ======
Output swing            0.400     0.404     V
Supply current          0.591     0.542     mA
Static power            1.481     1.296     mW
======================  ========  ========  ======

The standby current with PD asserted needs ecl_bias_1 and is not measured
yet (jeml:bench:standby in signoff/pending).

2. Pin Capacitance
==================

The input capacitance is the charge drawn over one input swing, averaged
over the rising and falling edge.

======================  ========  ========  ======
Pin                     tt        ss        Unit
======================  ========  ========  ======
A                       10.71     13.67     fF
A_N                     11.36     14.35     fF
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
A to Y        Delay, rise   FO1      9.7       12.7      ps
A to Y        Delay, fall   FO1      10.0      13.2      ps
A to Y        Slew, rise    FO1      21.5      28.2      ps
A to Y        Slew, fall    FO1      15.3      19.5      ps
A to Y        Delay, rise   FO4      24.5      33.7      ps
A to Y        Delay, fall   FO4      23.5      31.8      ps
A to Y        Slew, rise    FO4      50.4      68.1      ps
A to Y        Slew, fall    FO4      41.6      59.8      ps
A to Y_N      Delay, rise   FO1      9.5       12.5      ps
A to Y_N      Delay, fall   FO1      10.6      13.7      ps
A to Y_N      Slew, rise    FO1      21.8      28.5      ps
A to Y_N      Slew, fall    FO1      15.5      19.7      ps
A to Y_N      Delay, rise   FO4      24.2      33.5      ps
A to Y_N      Delay, fall   FO4      24.1      32.3      ps
A to Y_N      Slew, rise    FO4      50.8      68.5      ps
A to Y_N      Slew, fall    FO4      42.0      60.3      ps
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
Delay, rise, FO1        9.7           62.5          ps
Delay, fall, FO1        10.0          64.8          ps
Delay, rise, FO4        24.5          82.5          ps
Delay, fall, FO4        23.5          81.7          ps
Input capacitance       11.36         2.26          fF
Static power            1.481e+06     0.1103        nW
Area                    495.94        7.26          µm²
======================  ============  ============  ======
