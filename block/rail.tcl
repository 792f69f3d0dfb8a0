# ============================================================================
#  rail.tcl    VCC rail resistance to the farthest cell
# ============================================================================
#
# RAIL_ODB=build/block/6_final.odb RAIL_REPORT=build/block/rail.rpt \
#     openroad -exit -no_init block/rail.tcl

namespace eval jeml::rail {
    namespace export *

    variable script [file normalize [info script]]
    variable net    VCC
    variable layer  Metal1

    # report lines in order, and those that must hold numbers
    variable keys {
        design database net layer sheet_ohm_sq rail_width_um rails straps cells
        largest_gap_um farthest_cell cell_x_um strap_x_um distance_um resistance_ohm
    }
    variable formats {
        sheet_ohm_sq   %.4g
        rail_width_um  %.3f
        rails          %d
        straps         %d
        cells          %d
        largest_gap_um %.3f
        cell_x_um      %.3f
        strap_x_um     %.3f
        distance_um    %.3f
        resistance_ohm %.4g
    }
}

# ---- computation -----------------------------------------------------------------

proc jeml::rail::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc jeml::rail::nearest {x straps} {
    if {![llength $straps]} {
        error "no strap on the rail"
    }
    set best [lindex $straps 0]
    foreach strap $straps {
        if {abs($x - $strap) < abs($x - $best)} {
            set best $strap
        }
    }
    return $best
}

# {name distance} of the cell farthest from its nearest strap. A tie goes to
# the cell listed first.
proc jeml::rail::farthest {cells straps} {
    if {![llength $straps]} {
        error "no strap on the rail"
    }
    if {![llength $cells]} {
        error "no cell on the rail"
    }
    foreach strap $straps {
        if {![is_number $strap]} {
            error "strap position '$strap' is no number"
        }
    }
    set found {}
    set most -1.0
    foreach cell $cells {
        lassign $cell name x
        if {[llength $cell] != 2 || ![is_number $x]} {
            error "cell '$cell' is not a name and a centre x"
        }
        set distance [expr {abs($x - [nearest $x $straps])}]
        if {$distance > $most} {
            set found $name
            set most $distance
        }
    }
    return [list $found $most]
}

proc jeml::rail::resistance {sheet distance width} {
    foreach {what value} [list "sheet resistance" $sheet distance $distance "rail width" $width] {
        if {![is_number $value]} {
            error "$what '$value' is no number"
        }
    }
    if {$sheet <= 0} {
        error "sheet resistance $sheet ohm/sq is not above zero"
    }
    if {$width <= 0} {
        error "rail width $width um is not above zero"
    }
    if {$distance < 0} {
        error "distance $distance um is negative"
    }
    return [expr {double($sheet) * $distance / $width}]
}

# Longest stretch of a rail from X0 to X1 without a strap, the ends included.
proc jeml::rail::largest_gap {x0 x1 straps} {
    set edges [list $x0 {*}[lsort -real $straps] $x1]
    set gap 0.0
    foreach left [lrange $edges 0 end-1] right [lrange $edges 1 end] {
        set gap [expr {max($gap, $right - $left)}]
    }
    return $gap
}

# Report figures from RAILS, each a dict of label, x0, x1, width (all um),
# straps (x list) and cells ({name centre_x} list).
proc jeml::rail::figures {sheet rails} {
    if {![llength $rails]} {
        error "no rail"
    }
    set best {}
    set strap_count 0
    set cell_count 0
    set gap 0.0
    foreach rail $rails {
        set label [dict get $rail label]
        set straps [lsort -real -unique [dict get $rail straps]]
        set cells [dict get $rail cells]
        if {![llength $straps]} {
            error "$label has no strap"
        }
        if {![llength $cells]} {
            error "$label has no cell"
        }
        lassign [farthest $cells $straps] name distance
        if {$best eq {} || $distance > [dict get $best distance_um]} {
            set x [lindex [lsearch -inline -index 0 -exact $cells $name] 1]
            set best [dict create \
                rail_width_um [dict get $rail width] \
                farthest_cell $name \
                cell_x_um     $x \
                strap_x_um    [nearest $x $straps] \
                distance_um   $distance]
        }
        incr strap_count [llength $straps]
        incr cell_count [llength $cells]
        set gap [expr {max($gap, [largest_gap [dict get $rail x0] [dict get $rail x1] $straps])}]
    }
    return [dict create \
        sheet_ohm_sq   $sheet \
        rail_width_um  [dict get $best rail_width_um] \
        rails          [llength $rails] \
        straps         $strap_count \
        cells          $cell_count \
        largest_gap_um $gap \
        farthest_cell  [dict get $best farthest_cell] \
        cell_x_um      [dict get $best cell_x_um] \
        strap_x_um     [dict get $best strap_x_um] \
        distance_um    [dict get $best distance_um] \
        resistance_ohm [resistance $sheet [dict get $best distance_um] [dict get $best rail_width_um]]]
}

# ---- report ----------------------------------------------------------------------

proc jeml::rail::text {figures} {
    variable keys
    variable formats
    set lines [list \
        "# rail.rpt    [dict get $figures net] rail resistance of [dict get $figures design]" \
        "# Written by block/rail.tcl from the database below. Rebuild it with make block." \
        "# The distance runs along the rail from the cell's centre x to the nearest strap x."]
    foreach key $keys {
        if {![dict exists $figures $key]} {
            error "rail figures lack $key"
        }
        set value [dict get $figures $key]
        if {[dict exists $formats $key]} {
            if {![is_number $value]} {
                error "rail figure $key '$value' is no number"
            }
            set value [format [dict get $formats $key] $value]
        } elseif {![regexp {^\S+$} $value]} {
            error "rail figure $key '$value' is not one word"
        }
        lappend lines [format "%-16s %s" $key $value]
    }
    return [join $lines \n]\n
}

proc jeml::rail::read {path} {
    variable keys
    variable formats
    if {![file readable $path]} {
        error "rail report '$path' cannot be read"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set result [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([a-z_]+)\s+(\S+)\s*$} $line -> key value]} {
            error "rail report '$path' has a garbled line '$line'"
        }
        if {$key ni $keys} {
            error "rail report '$path' has an unknown key '$key'"
        }
        if {[dict exists $result $key]} {
            error "rail report '$path' gives $key twice"
        }
        dict set result $key $value
    }

    foreach key $keys {
        if {![dict exists $result $key]} {
            error "rail report '$path' lacks $key"
        }
    }
    dict for {key format} $formats {
        set value [dict get $result $key]
        if {![is_number $value]} {
            error "rail report '$path' gives $key as '$value', no number"
        }
        if {$format eq "%d" && (![string is entier -strict $value] || $value < 1)} {
            error "rail report '$path' gives $key as '$value', no count"
        }
    }
    return $result
}

# ---- database --------------------------------------------------------------------

proc jeml::rail::measure {database} {
    variable net
    variable layer

    read_db $database
    set block [ord::get_db_block]
    set tech [ord::get_db_tech]
    set micron [expr {double([$tech getDbUnitsPerMicron])}]
    set design [$block getName]
    set rail_net [$block findNet $net]
    if {$rail_net eq "NULL"} {
        error "$design has no net $net"
    }
    set rail_layer [$tech findLayer $layer]
    if {$rail_layer eq "NULL"} {
        error "the technology has no layer $layer"
    }

    # rails and Via1 stacks
    set boxes {}
    set vias {}
    foreach swire [$rail_net getSWires] {
        foreach box [$swire getWires] {
            if {[$box isVia]} {
                set via [$box getBlockVia]
                if {$via eq "NULL"} {
                    set via [$box getTechVia]
                }
                if {$via ne "NULL" && [[$via getBottomLayer] getName] eq $layer} {
                    lappend vias [$box getViaXY]
                }
            } elseif {[[$box getTechLayer] getName] eq $layer \
                    && [$box xMax] - [$box xMin] > [$box yMax] - [$box yMin]} {
                lappend boxes [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
            }
        }
    }
    if {![llength $boxes]} {
        error "net $net of $design has no $layer rail"
    }

    # A cell whose box only abuts a rail edge is not counted, because its own
    # rail does not overlap that rail.
    set rails {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        set straps {}
        foreach point $vias {
            lassign $point x y
            if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {
                lappend straps [expr {$x / $micron}]
            }
        }
        set cells {}
        foreach inst [$block getInsts] {
            if {![$inst isPlaced]} {
                continue
            }
            set bbox [$inst getBBox]
            if {[$bbox xMin] < $x1 && [$bbox xMax] > $x0 && [$bbox yMin] < $y1 && [$bbox yMax] > $y0} {
                lappend cells [list [$inst getName] [expr {([$bbox xMin] + [$bbox xMax]) / 2.0 / $micron}]]
            }
        }
        lappend rails [dict create \
            label  [format "$net rail at y %.3f um" [expr {($y0 + $y1) / 2.0 / $micron}]] \
            x0     [expr {$x0 / $micron}] \
            x1     [expr {$x1 / $micron}] \
            width  [expr {($y1 - $y0) / $micron}] \
            straps $straps \
            cells  $cells]
    }

    set figures [figures [$rail_layer getResistance] $rails]
    dict set figures design   $design
    dict set figures database [file normalize $database]
    dict set figures net      $net
    dict set figures layer    $layer
    return $figures
}

proc jeml::rail::main {} {
    global env
    foreach name {RAIL_ODB RAIL_REPORT} {
        if {![info exists env($name)] || $env($name) eq {}} {
            error "$name is not set"
        }
    }
    set database $env(RAIL_ODB)
    set report $env(RAIL_REPORT)

    # An old report is removed first, so a failed run cannot leave it standing.
    file delete -force $report
    if {![file readable $database]} {
        error "database '$database' cannot be read"
    }
    set text [text [measure $database]]
    file mkdir [file dirname $report]
    set handle [open $report w]
    puts -nonewline $handle $text
    close $handle
    puts -nonewline $text
}

# OpenROAD reads its command file line by line through sta::include_file, not
# through source, so the outermost frame names this file only when OpenROAD
# runs it as the script. Sourced anywhere else it only defines procedures.
proc jeml::rail::is_command_file {} {
    variable script
    if {[info commands ::ord::get_db] eq {}} {
        return 0
    }
    set command [dict get [info frame 1] cmd]
    if {[catch {lrange $command 0 1} words] || [lindex $words 0] ni {sta::include_file ::sta::include_file}} {
        return 0
    }
    return [expr {[file normalize [lindex $words 1]] eq $script}]
}

if {[jeml::rail::is_command_file]} {
    if {[catch {jeml::rail::main} message]} {
        puts stderr "rail: $message"
        exit 1
    }
}
