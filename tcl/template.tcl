# ============================================================================
#  template.tcl    row template of the ECL/CML library
# ============================================================================

namespace eval jeml::template {
    namespace export *

    # site and grid, um
    variable height      25.20
    variable pitch        0.48
    variable grid         0.005
    variable site        ecl_site

    # rails on Metal1, centred on the cell edges
    variable rail_width   2.00

    # bias track on Metal3
    variable track_width  0.60
    variable track_pitch  0.42
    variable tracks       {VCS 3.36 VREF 4.20}

    # pin band and signal pins on Metal2
    variable band         {10.08 15.12}
    variable pin_width    0.20
}

# ---- numbers -----------------------------------------------------------------

# Every coordinate is kept in whole nanometres to avoid rounding drift.
proc jeml::template::nm {um} {
    return [expr {round($um * 1000.0)}]
}

proc jeml::template::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc jeml::template::on_grid {um} {
    variable grid
    set step [nm $grid]
    return [expr {[nm $um] % $step == 0}]
}

# ---- cell width --------------------------------------------------------------

proc jeml::template::width {sites} {
    variable pitch
    if {![string is integer -strict $sites] || $sites < 1} {
        error "cell width must be a whole number of sites, got '$sites'"
    }
    return [um [expr {$sites * [nm $pitch]}]]
}

# A width given in um must land on the horizontal pitch.
proc jeml::template::check_width {um} {
    variable pitch
    if {![string is double -strict $um] || $um <= 0} {
        error "cell width '$um' is no positive number"
    }
    if {[nm $um] % [nm $pitch] != 0} {
        error "cell width $um um is off the $pitch um pitch"
    }
    return [expr {[nm $um] / [nm $pitch]}]
}

# ---- signal pins -------------------------------------------------------------

# Metal2 track k is at x = k * pitch, so a pin sits on a routing track.
proc jeml::template::track_x {index sites} {
    variable pitch
    if {![string is integer -strict $index] || $index < 1 || $index >= $sites} {
        error "pin track '$index' is outside the cell (1 to [expr {$sites - 1}])"
    }
    return [um [expr {$index * [nm $pitch]}]]
}

proc jeml::template::pin_rect {index sites} {
    variable pin_width
    variable band
    set x [nm [track_x $index $sites]]
    set half [expr {[nm $pin_width] / 2}]
    lassign $band bottom top
    return [list [um [expr {$x - $half}]] $bottom [um [expr {$x + $half}]] $top]
}

# ---- rails and bias track ----------------------------------------------------

proc jeml::template::rail_rects {sites} {
    variable height
    variable rail_width
    set right [width $sites]
    set half [um [expr {[nm $rail_width] / 2}]]
    return [list \
        VEE [list 0 -$half $right $half] \
        VCC [list 0 [um [expr {[nm $height] - [nm $half]}]] $right [um [expr {[nm $height] + [nm $half]}]]]]
}

proc jeml::template::track_rects {sites} {
    variable tracks
    variable track_width
    set right [width $sites]
    set half [expr {[nm $track_width] / 2}]
    set found {}
    foreach {net centre} $tracks {
        lappend found $net [list 0 [um [expr {[nm $centre] - $half}]] $right [um [expr {[nm $centre] + $half}]]]
    }
    return $found
}
