* test input: port order of the extracted ecl_buf_1
.subckt ecl_buf_1 A A_N Y Y_N
+ VCC VEE VCS VREF
R1 VCC Y 1k
R2 VCC Y_N 1k
.ends
