* ecl_pair_1
* Written by tcl/netlist.tcl from cells/ecl_pair_1.tcl; do not edit.

.subckt ecl_pair_1 Y Y_N A A_N VCC VEE VCS VREF
XQ1 Y_N A tail VEE npn13G2 Nx=2 le=0.90u we=0.07u
XQ2 Y A_N tail VEE npn13G2 Nx=2 le=0.90u we=0.07u
XRC1 VCC Y_N VEE rppd w=1.0u l=2.36u
XRC2 VCC Y VEE rppd w=1.0u l=2.36u
.ends ecl_pair_1
