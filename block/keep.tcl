# ============================================================================
#  keep.tcl    netlist kept whole through the floorplan
# ============================================================================

# remove_buffers would take out ecl_buf_1, which Liberty calls a buffer, and
# dead-logic removal would take the bias cells.  place.tcl frees the cells
# again once the netlist is settled; the nets stay untouched.
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
