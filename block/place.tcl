# ============================================================================
#  place.tcl    fixed rows and bias nets of the block
# ============================================================================

source [file join $::env(BLOCK_DIR) place.tcl]

set block [ord::get_db_block]
set dbu   [[ord::get_db_tech] getDbUnitsPerMicron]

# ---- rows --------------------------------------------------------------------
# Global connection skips cells marked dont_touch, so they are freed here.
unset_dont_touch [get_cells *]
set placed 0
foreach placement $jeml_placements {
    lassign $placement name x y orient
    set inst [$block findInst $name]
    if {$inst eq "NULL"} {
        error "the netlist has no instance $name"
    }
    $inst setOrient $orient
    $inst setLocation [expr {round($x * $dbu)}] [expr {round($y * $dbu)}]
    $inst setPlacementStatus FIRM
    incr placed
}
if {$placed != [llength [$block getInsts]]} {
    error "$placed of [llength [$block getInsts]] instances have a place"
}

# ---- bias nets ---------------------------------------------------------------
# VCS and VREF are joined by the abutted track of each row.  As special nets
# they are left alone by both routers.
foreach name $jeml_bias_nets {
    set net [$block findNet $name]
    if {$net eq "NULL"} {
        error "the netlist has no bias net $name"
    }
    $net setSpecial
    $net setSigType ANALOG
    foreach iterm [$net getITerms] {
        $iterm setSpecial
    }
}
