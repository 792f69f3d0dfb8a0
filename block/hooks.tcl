# ============================================================================
#  hooks.tcl    flow hooks that keep the block to CML cells
# ============================================================================

# ---- resizer and clock tree --------------------------------------------------
# Both steps look for a single-ended buffer, which a CML library has not, and
# stop when they find none.  Every net stays as the netlist has it.
proc repair_design_helper {} {
    puts "repair_design skipped: the block holds CML cells only"
}
if {[info commands clock_tree_synthesis] ne {} && [info commands jeml_cts_skipped] eq {}} {
    rename clock_tree_synthesis jeml_cts_skipped
    proc clock_tree_synthesis {args} {
        puts "clock_tree_synthesis skipped: the block has no clock tree"
    }
}
