* ecl_latch_1
* Written by tcl/netlist.tcl from cells/ecl_latch_1.tcl; do not edit.

.subckt ecl_latch_1 D D_N CK CK_N Q Q_N VCC VEE VCS VREF
XCORE_QC1 core_ed ckl core_tail VEE npn13G2 Nx=1 le=0.90u we=0.07u
XCORE_QC2 core_eh ckl_n core_tail VEE npn13G2 Nx=1 le=0.90u we=0.07u
XCORE_QD1 Q_N D core_ed VEE npn13G2 Nx=1 le=0.90u we=0.07u
XCORE_QD2 Q D_N core_ed VEE npn13G2 Nx=1 le=0.90u we=0.07u
XCORE_QH1 Q_N Q core_eh VEE npn13G2 Nx=1 le=0.90u we=0.07u
XCORE_QH2 Q Q_N core_eh VEE npn13G2 Nx=1 le=0.90u we=0.07u
XCORE_QT core_tail VCS core_source VEE npn13G2 Nx=2 le=0.90u we=0.07u
XCORE_RBA core_bleed_a core_ed VEE rppd w=0.5u l=12.0u
XCORE_RBB core_bleed_a core_bleed_b VEE rppd w=0.5u l=12.0u
XCORE_RBC core_eh core_bleed_b VEE rppd w=0.5u l=13.0u
XCORE_RC1 VCC Q_N VEE rppd w=1.0u l=2.36u
XCORE_RC2 VCC Q VEE rppd w=1.0u l=2.36u
XCORE_RCS core_source VEE VEE rppd w=1.0u l=1.34u
XEF_QF1 VCC CK ckl VEE npn13G2 Nx=1 le=0.90u we=0.07u
XEF_QF2 VCC CK_N ckl_n VEE npn13G2 Nx=1 le=0.90u we=0.07u
XEF_QS1 ef_sink1 VCS ef_source1 VEE npn13G2 Nx=1 le=0.90u we=0.07u
XEF_QS2 ef_sink2 VCS ef_source2 VEE npn13G2 Nx=1 le=0.90u we=0.07u
XEF_RCS1 ef_source1 VEE VEE rppd w=0.5u l=1.34u
XEF_RCS2 ef_source2 VEE VEE rppd w=0.5u l=1.34u
XEF_RSER1 ckl ef_sink1 VEE rppd w=0.5u l=2.20u
XEF_RSER2 ckl_n ef_sink2 VEE rppd w=0.5u l=2.20u
.ends ecl_latch_1
