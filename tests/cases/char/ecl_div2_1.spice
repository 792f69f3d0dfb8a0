* test input: port order of the extracted ecl_div2_1
* ============================================================================
*  ecl_div2_1.spice    port order of the extracted divider
* ============================================================================
.subckt ecl_div2_1 CK CK_N Q Q_N
+ VCC VEE VCS VREF
R1 VCC Q 1k
R2 VCC Q_N 1k
.ends ecl_div2_1
