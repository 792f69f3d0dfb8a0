* ecl_buf_1
* Written by tcl/netlist.tcl from cells/ecl_buf_1.tcl; do not edit.

.subckt ecl_buf_1 A A_N Y Y_N VCC VEE VCS VREF
XQ1 Y_N A tail VEE npn13G2 Nx=1 le=0.90u we=0.07u
XQ2 Y A_N tail VEE npn13G2 Nx=1 le=0.90u we=0.07u
XQ3 sink VCS source VEE npn13G2 Nx=2 le=0.90u we=0.07u
XRC1 VCC Y_N VEE rppd w=1.0u l=2.36u
XRC2 VCC Y VEE rppd w=1.0u l=2.36u
XRCS source VEE VEE rppd w=1.0u l=1.34u
XRSER tail sink VEE rppd w=1.0u l=2.95u
.ends ecl_buf_1
