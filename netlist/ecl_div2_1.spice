* ecl_div2_1
* Written by tcl/netlist.tcl from cells/ecl_div2_1.tcl; do not edit.

.subckt ecl_div2_1 CK CK_N Q Q_N VCC VEE VCS VREF
XEF_QF1 VCC CK ckl VEE npn13G2 Nx=1 le=0.90u we=0.07u
XEF_QF2 VCC CK_N ckl_n VEE npn13G2 Nx=1 le=0.90u we=0.07u
XEF_QS1 ef_sink1 VCS ef_source1 VEE npn13G2 Nx=1 le=0.90u we=0.07u
XEF_QS2 ef_sink2 VCS ef_source2 VEE npn13G2 Nx=1 le=0.90u we=0.07u
XEF_RCS1 ef_source1 VEE VEE rppd w=0.5u l=1.34u
XEF_RCS2 ef_source2 VEE VEE rppd w=0.5u l=1.34u
XEF_RSER1 ckl ef_sink1 VEE rppd w=0.5u l=2.20u
XEF_RSER2 ckl_n ef_sink2 VEE rppd w=0.5u l=2.20u
XMASTER_QC1 master_ed ckl_n master_tail VEE npn13G2 Nx=1 le=0.90u we=0.07u
XMASTER_QC2 master_eh ckl master_tail VEE npn13G2 Nx=1 le=0.90u we=0.07u
XMASTER_QD1 m_n Q_N master_ed VEE npn13G2 Nx=1 le=0.90u we=0.07u
XMASTER_QD2 m Q master_ed VEE npn13G2 Nx=1 le=0.90u we=0.07u
XMASTER_QH1 m_n m master_eh VEE npn13G2 Nx=1 le=0.90u we=0.07u
XMASTER_QH2 m m_n master_eh VEE npn13G2 Nx=1 le=0.90u we=0.07u
XMASTER_QT master_tail VCS master_source VEE npn13G2 Nx=2 le=0.90u we=0.07u
XMASTER_RBA master_bleed_a master_ed VEE rppd w=0.5u l=12.0u
XMASTER_RBB master_bleed_a master_bleed_b VEE rppd w=0.5u l=12.0u
XMASTER_RBC master_eh master_bleed_b VEE rppd w=0.5u l=13.0u
XMASTER_RC1 VCC m_n VEE rppd w=1.0u l=2.36u
XMASTER_RC2 VCC m VEE rppd w=1.0u l=2.36u
XMASTER_RCS master_source VEE VEE rppd w=1.0u l=1.34u
XSLAVE_QC1 slave_ed ckl slave_tail VEE npn13G2 Nx=1 le=0.90u we=0.07u
XSLAVE_QC2 slave_eh ckl_n slave_tail VEE npn13G2 Nx=1 le=0.90u we=0.07u
XSLAVE_QD1 Q_N m slave_ed VEE npn13G2 Nx=1 le=0.90u we=0.07u
XSLAVE_QD2 Q m_n slave_ed VEE npn13G2 Nx=1 le=0.90u we=0.07u
XSLAVE_QH1 Q_N Q slave_eh VEE npn13G2 Nx=1 le=0.90u we=0.07u
XSLAVE_QH2 Q Q_N slave_eh VEE npn13G2 Nx=1 le=0.90u we=0.07u
XSLAVE_QT slave_tail VCS slave_source VEE npn13G2 Nx=2 le=0.90u we=0.07u
XSLAVE_RBA slave_bleed_a slave_ed VEE rppd w=0.5u l=12.0u
XSLAVE_RBB slave_bleed_a slave_bleed_b VEE rppd w=0.5u l=12.0u
XSLAVE_RBC slave_eh slave_bleed_b VEE rppd w=0.5u l=13.0u
XSLAVE_RC1 VCC Q_N VEE rppd w=1.0u l=2.36u
XSLAVE_RC2 VCC Q VEE rppd w=1.0u l=2.36u
XSLAVE_RCS slave_source VEE VEE rppd w=1.0u l=1.34u
.ends ecl_div2_1
