* test input: port order of the extracted ecl_latch_1
.subckt ecl_latch_1 D D_N CK CK_N Q Q_N
+ VCC VEE VCS VREF
R1 VCC Q 1k
R2 VCC Q_N 1k
.ends ecl_latch_1
