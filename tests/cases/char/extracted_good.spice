* test input: capacitors of an extracted netlist
.subckt ecl_test_1 D Q Q_N VCC VEE
XQ1 Q D tail VEE npn13g2 nx=1
Cw0 D VEE 3e-16
Cw1 Q Q_N 1e-15
Cw2 Q VEE 5e-16
.ends ecl_test_1
