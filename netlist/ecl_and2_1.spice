* ecl_and2_1
* Written by tcl/netlist.tcl from cells/ecl_and2_1.tcl; do not edit.

.subckt ecl_and2_1 B B_N A A_N Y Y_N VCC VEE VCS VREF
XEF_QF1 VCC B bl VEE npn13G2 Nx=1 le=0.90u we=0.07u
XEF_QF2 VCC B_N bl_n VEE npn13G2 Nx=1 le=0.90u we=0.07u
XEF_QS1 ef_sink1 VCS ef_source1 VEE npn13G2 Nx=1 le=0.90u we=0.07u
XEF_QS2 ef_sink2 VCS ef_source2 VEE npn13G2 Nx=1 le=0.90u we=0.07u
XEF_RCS1 ef_source1 VEE VEE rppd w=0.5u l=1.34u
XEF_RCS2 ef_source2 VEE VEE rppd w=0.5u l=1.34u
XEF_RSER1 bl ef_sink1 VEE rppd w=0.5u l=2.20u
XEF_RSER2 bl_n ef_sink2 VEE rppd w=0.5u l=2.20u
XGATE_QC1 ea bl gate_tail VEE npn13G2 Nx=1 le=0.90u we=0.07u
XGATE_QC2 ez bl_n gate_tail VEE npn13G2 Nx=1 le=0.90u we=0.07u
XGATE_QT gate_tail VCS gate_source VEE npn13G2 Nx=2 le=0.90u we=0.07u
XGATE_RBA gate_bleed_a ea VEE rppd w=0.5u l=12.0u
XGATE_RBB gate_bleed_a gate_bleed_b VEE rppd w=0.5u l=12.0u
XGATE_RBC ez gate_bleed_b VEE rppd w=0.5u l=13.0u
XGATE_RCS gate_source VEE VEE rppd w=1.0u l=1.34u
XQA1 Y_N A ea VEE npn13G2 Nx=1 le=0.90u we=0.07u
XQA2 Y A_N ea VEE npn13G2 Nx=1 le=0.90u we=0.07u
XQZ Y VCC ez VEE npn13G2 Nx=1 le=0.90u we=0.07u
XRC1 VCC Y_N VEE rppd w=1.0u l=2.36u
XRC2 VCC Y VEE rppd w=1.0u l=2.36u
.ends ecl_and2_1
