* ecl_bias_1
* Written by tcl/netlist.tcl from cells/ecl_bias_1.tcl; do not edit.

.subckt ecl_bias_1 PD VCC VEE VCS VREF
XCC y xb cap_cmim w=5u l=5u
XM1 vgp vgp VCC VCC sg13_hv_pmos w=20u l=1u ng=2
XM2 c1 vgp VCC VCC sg13_hv_pmos w=20u l=1u ng=2
XM5 tp vgp VCC VCC sg13_hv_pmos w=20u l=1u ng=2
XM6 xa vsense tp VCC sg13_hv_pmos w=8u l=1u ng=2
XM7 xb v250 tp VCC sg13_hv_pmos w=8u l=1u ng=2
XM8 xa xa VEE VEE sg13_hv_nmos w=2u l=1u ng=1
XM9 xb xa VEE VEE sg13_hv_nmos w=2u l=1u ng=1
XM10 y xb VEE VEE sg13_hv_nmos w=4u l=1u ng=1
XM11 y vgp VCC VCC sg13_hv_pmos w=20u l=1u ng=2
XMB c1 pdp VEE VEE sg13_hv_nmos w=1.0u l=0.45u ng=1
XMC VCS pdp VEE VEE sg13_hv_nmos w=1.0u l=0.45u ng=1
XMG vgp pdb VCC VCC sg13_hv_pmos w=1.0u l=0.45u ng=1
XMI1N pdb PD VEE VEE sg13_hv_nmos w=0.5u l=0.45u ng=1
XMI1P pdb PD VCC VCC sg13_hv_pmos w=1.0u l=0.45u ng=1
XMI2N pdp pdb VEE VEE sg13_hv_nmos w=0.5u l=0.45u ng=1
XMI2P pdp pdb VCC VCC sg13_hv_pmos w=1.0u l=0.45u ng=1
XMS c1 PD VCC VCC sg13_hv_pmos w=0.3u l=20u ng=1
XMY y pdp VEE VEE sg13_hv_nmos w=1.0u l=0.45u ng=1
XQ1 q1c vb e VEE npn13G2 Nx=1 le=0.90u we=0.07u
XQ2 vgp vb e2 VEE npn13G2 Nx=8 le=0.90u we=0.07u
XQ3 q3c c1 vb VEE npn13G2 Nx=1 le=0.90u we=0.07u
XQF qfc y VCS VEE npn13G2 Nx=1 le=0.90u we=0.07u
XQR VCS VCS vsense VEE npn13G2 Nx=1 le=0.90u we=0.07u
XQV vd VCS vrefe VEE npn13G2 Nx=1 le=0.90u we=0.07u
XR1 e2 e VEE rppd w=0.5u l=2.33u
XR2 e VEE VEE rppd w=0.5u l=6.1u
XR4A vb d1 VEE rppd w=0.5u l=11.56u
XR4B d1 d2 VEE rppd w=0.5u l=11.56u
XR4C d2 v250 VEE rppd w=0.5u l=11.56u
XR5 v250 VEE VEE rppd w=0.5u l=10.94u
XRD VREF vd VEE rppd w=1.0u l=10.2u
XRQ1A c1 q1m VEE rppd w=0.5u l=9.4u
XRQ1B q1m q1c VEE rppd w=0.5u l=9.4u
XRQ3 VCC q3c VEE rppd w=0.5u l=11.0u
XRQF VCC qfc VEE rppd w=1.0u l=4.2u
XRR vsense VEE VEE rppd w=1.0u l=2.95u
XRV VCC VREF VEE rppd w=1.0u l=2.36u
XRVE vrefe VEE VEE rppd w=1.0u l=2.95u
.ends ecl_bias_1
