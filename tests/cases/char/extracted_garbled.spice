* test input: an extracted netlist with a garbled capacitor value
.subckt ecl_test_1 D Q Q_N VCC VEE
XQ1 Q D tail VEE npn13g2 nx=1
Cw1 Q Q_N 1e-15
Cw3 Q VEE 2.4O7e-16
.ends ecl_test_1
