* ecl_hvcase_1
* Written by tcl/netlist.tcl from cells/ecl_hvcase_1.tcl; do not edit.

.subckt ecl_hvcase_1 A Y VCC VEE VCS VREF
XCL Y VEE cap_cmim w=5.0u l=5.0u
XMN Y A VEE VEE sg13_hv_nmos w=2.0u l=0.45u ng=1
XMP Y A VCC VCC sg13_hv_pmos w=4.0u l=0.45u ng=2
.ends ecl_hvcase_1
