.. ecl_div2_1.rst is written by char/datasheet.tcl from lib/, the bench
   figures and the sensitivity curve. Rebuild it rather than editing it.

====================
ecl_div2_1 Datasheet
====================

ecl_div2_1 is a CML divide-by-2 on differential pins at level L0. Q toggles on
each rising edge of CK, and Q_N is its complement. The cell has no reset and
powers up in either state. A master and a slave latch core, the core of
ecl_latch_1, share one clock emitter-follower pair, so the cell draws two tail
currents and two follower currents. Apart from the bench figures, every figure
below comes from lib/jeml_ecl_tt.lib and lib/jeml_ecl_ss.lib, or from the
figures files beside them, which char/char.tcl writes in the ``make lib`` run
on the netlist that ``signoff extract`` gives. The toggle rates and the tail,
follower and standby currents come from the bench figures file, in which each
figure names the run that made it, and the sensitivity curve from its own
file.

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
Supply current          1.812     1.670     mA
Static power            4.535     3.977     mW
======================  ========  ========  ======

The tail currents of the two latch cores, the currents of the two clock
followers and the standby current with PD asserted are measured by the
project's benches, as listed below. The follower current is read in the
swing_tail testbench on a replica of the follower's Rser, whose two ends are
held at the voltages of the drawn Rser. Each follower is read with CK high and
low, and the least and greatest readings are listed.

==========================  ========  ========  ======  ==============================================================
Figure                      Corner    Value     Unit    Run
==========================  ========  ========  ======  ==============================================================
Tail current, least         tt        0.603     mA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Tail current, least         ss        0.558     mA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Tail current, greatest      tt        0.603     mA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Tail current, greatest      ss        0.558     mA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Follower current, least     tt        0.304     mA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Follower current, least     ss        0.280     mA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Follower current, greatest  tt        0.305     mA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Follower current, greatest  ss        0.281     mA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Standby current             tt        1.07      nA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Standby current             ss        2.86      nA      signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
==========================  ========  ========  ======  ==============================================================

2. Toggle Rate
==============

The toggle rate is the highest clock rate at which the extracted cell divides
by exactly 2, with 4 fF on each output, found by the toggle bench of
signoff/ecl.toml. The square clock has straight edges of the library's fastest
input slew, 0.010 ns from 20 % to 80 %, and turns into a triangle above 30
GHz. The sine clock swings each pin over the L0 levels. The claimed rate is
the least that a signoff row holds the cell to at that corner, with matched
devices. The self-oscillation rate is that of Q with CK and CK_N held at their
balance point.

=================================  ========  ========  ======  ==============================================================
Figure                             Corner    Value     Unit    Run
=================================  ========  ========  ======  ==============================================================
Toggle rate, square clock          tt        31.84     GHz     signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Toggle rate claimed, square clock  tt        30.00     GHz     row of signoff/ecl.toml
Toggle rate, square clock          ss        24.13     GHz     signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Toggle rate claimed, square clock  ss        23.00     GHz     row of signoff/ecl.toml
Toggle rate, sine clock            tt        32.16     GHz     signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Toggle rate claimed, sine clock    tt        30.00     GHz     row of signoff/ecl.toml
Toggle rate, sine clock            ss        23.90     GHz     signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Toggle rate claimed, sine clock    ss        23.00     GHz     row of signoff/ecl.toml
Self-oscillation                   tt        9.24      GHz     signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
Self-oscillation                   ss        7.22      GHz     signoff run signoff/ecl.toml of 2026-12-20 (extracted netlist)
=================================  ========  ========  ======  ==============================================================

Each edge of CK must pass between the L0 levels in 0.160 ns (20 % to 80 %) or
less, the slowest input slew of the Liberty tables. A sine clock is specified
from 1 GHz, the lowest rate of the sensitivity curve in section 3. Near the
balance point of its clock the cell oscillates on its own, so a slower edge,
or a sine below 1 GHz, can toggle it more than once, and the cell then fails
to divide.

3. Input Sensitivity
====================

The least differential peak amplitude of a sine clock (CK − CK_N) at which the
cell still divides by 2 is listed below against the clock rate, with 4 fF on
each output. The L0 swing is a peak of 400 mV. A dash marks a rate at which
the cell does not divide at the L0 swing, and a figure after < one at which it
still divides at the bottom of the search. The curve comes from
ecl_div2_1_sensitivity.csv, written by ``make sensitivity`` in the run
'2026-12-20 15:14 UTC, tt and ss, 166 ngspice runs, 1155 core-s, extracted
netlists of build/extracted'.

======================  ========  ========  ======
Rate                    tt        ss        Unit
======================  ========  ========  ======
1 GHz                   111       132       mV
2 GHz                   56        61        mV
4 GHz                   30.8      51.4      mV
7 GHz                   28.3      39.8      mV
10 GHz                  23.8      28.3      mV
13 GHz                  16.9      9.31      mV
16 GHz                  8.55      12        mV
19 GHz                  3.96      43.4      mV
22 GHz                  14.3      102       mV
26 GHz                  36.5      –         mV
30 GHz                  85.9      –         mV
34 GHz                  –         –         mV
======================  ========  ========  ======

.. image:: ecl_div2_1_sensitivity.png
   :alt: least sine amplitude that ecl_div2_1 divides, against the clock rate

4. Pin Capacitance
==================

The input capacitance is the charge drawn over one input swing, averaged
over the rising and falling edge.

======================  ========  ========  ======
Pin                     tt        ss        Unit
======================  ========  ========  ======
CK                      4.33      4.66      fF
CK_N                    5.51      5.83      fF
======================  ========  ========  ======

5. Timing
=========

Delays run from the crossing of the clock pair at its rising edge to the
output's 50 % point, and slews are taken between 20 % and 80 % of the output
swing. The input slew is 40 ps. A fanout of n loads each output with n times
the larger input capacitance of the cell at that corner.

============  ============  =======  ========  ========  ======
Arc           Figure        Fanout   tt        ss        Unit
============  ============  =======  ========  ========  ======
CK to Q       Delay, rise   FO1      22.6      28.9      ps
CK to Q       Delay, fall   FO1      23.7      30.6      ps
CK to Q       Slew, rise    FO1      38.4      46.9      ps
CK to Q       Slew, fall    FO1      20.5      24.9      ps
CK to Q       Delay, rise   FO4      29.6      37.1      ps
CK to Q       Delay, fall   FO4      30.2      38.1      ps
CK to Q       Slew, rise    FO4      50.4      60.7      ps
CK to Q       Slew, fall    FO4      37.9      46.4      ps
CK to Q_N     Delay, rise   FO1      22.5      28.8      ps
CK to Q_N     Delay, fall   FO1      23.4      30.3      ps
CK to Q_N     Slew, rise    FO1      37.9      46.4      ps
CK to Q_N     Slew, fall    FO1      19.9      24.0      ps
CK to Q_N     Delay, rise   FO4      29.5      37.0      ps
CK to Q_N     Delay, fall   FO4      29.9      37.7      ps
CK to Q_N     Slew, rise    FO4      49.9      60.1      ps
CK to Q_N     Slew, fall    FO4      37.1      45.7      ps
============  ============  =======  ========  ========  ======

The least width of a high and of a low pulse on CK, at which the cell still
toggles, is listed below. It is measured at the 0.010 ns clock slew.

======================  ========  ========  ======
Pulse                   tt        ss        Unit
======================  ========  ========  ======
High pulse              18.2      22.4      ps
Low pulse               18.9      23.8      ps
======================  ========  ========  ======

6. Static Power by State
========================

The static power of each state of the clock and the stored level is listed
below.

======================  ========  ========  ======
State                   tt        ss        Unit
======================  ========  ========  ======
CK = 0, Q = 0           4.535     3.977     mW
CK = 1, Q = 1           4.535     3.977     mW
CK = 0, Q = 1           4.535     3.977     mW
CK = 1, Q = 0           4.535     3.977     mW
======================  ========  ========  ======

7. Beside sg13g2_dfrbp_1
========================

The kit's CMOS flip-flop sg13g2_dfrbp_1, wired as a divider with Q_N to D, is
listed below from its own typical library (sg13g2_stdcell_typ_1p20V_25C). Its
toggle rate is one over the longer of its two periods, each the delay from CLK
to Q_N into its own D pin plus the setup of that edge, at the 40 ps input
slew. Its reset pin is held inactive. ecl_div2_1's toggle rate is the sine
figure of section 2.

==========================  ============  ==============  ======
Figure                      ecl_div2_1    sg13g2_dfrbp_1  Unit
==========================  ============  ==============  ======
Toggle rate                 32.16         3.62            GHz
Clock to output, rise, FO1  22.6          151.5           ps
Clock to output, fall, FO1  23.7          163.8           ps
Input capacitance           5.51          2.80            fF
Static power                4.535e+06     0.567           nW
Area                        1935.36       52.62           µm²
==========================  ============  ==============  ======
