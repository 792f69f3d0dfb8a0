# ============================================================================
#  pdn.tcl    rails and straps of the block's power grid
# ============================================================================

namespace eval jeml::pdn {
    variable strap_width   2.00
    variable strap_pitch   40.00
    variable strap_limit   50.00
    variable clearance     0.60
    variable step          0.48
}

# ---- keep-outs -----------------------------------------------------------------

# x spans, in um, of every cell obstruction above Metal1 that reaches into a
# rail band.  pdngen puts its via stacks over them without looking, so the
# straps are placed clear of them.
proc jeml::pdn::keepouts {rail_half} {
    set block [ord::get_db_block]
    set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
    set rows [$block getRows]
    set rails {}
    foreach row $rows {
        set box [$row getBBox]
        lappend rails [expr {[$box yMin] / double($dbu)}] [expr {[$box yMax] / double($dbu)}]
    }
    set rails [lsort -real -unique $rails]

    set spans {}
    foreach inst [$block getInsts] {
        set box [$inst getBBox]
        set master [$inst getMaster]
        set orient [$inst getOrient]
        foreach obstruction [$master getObstructions] {
            set layer [$obstruction getTechLayer]
            if {$layer eq "NULL" || [$layer getName] eq "Metal1"} {
                continue
            }
            lassign [list [$obstruction xMin] [$obstruction yMin] [$obstruction xMax] [$obstruction yMax]] x0 y0 x1 y1
            if {$orient in {MX R180}} {
                lassign [list [expr {[$master getHeight] - $y1}] [expr {[$master getHeight] - $y0}]] y0 y1
            }
            if {$orient in {MY R180}} {
                lassign [list [expr {[$master getWidth] - $x1}] [expr {[$master getWidth] - $x0}]] x0 x1
            }
            if {$orient ni {R0 MX MY R180}} {
                error "[$inst getName] is placed $orient, which the rows never use"
            }
            set y0 [expr {([$box yMin] + $y0) / double($dbu)}]
            set y1 [expr {([$box yMin] + $y1) / double($dbu)}]
            foreach rail $rails {
                if {$y1 > $rail - $rail_half && $y0 < $rail + $rail_half} {
                    lappend spans [list [expr {([$box xMin] + $x0) / double($dbu)}] [expr {([$box xMin] + $x1) / double($dbu)}]]
                    break
                }
            }
        }
    }
    return $spans
}

proc jeml::pdn::clear {x spans taken} {
    variable strap_width
    variable clearance
    set left [expr {$x - $strap_width / 2 - $clearance}]
    set right [expr {$x + $strap_width / 2 + $clearance}]
    foreach span [concat $spans $taken] {
        lassign $span x0 x1
        if {$x1 > $left && $x0 < $right} {
            return 0
        }
    }
    return 1
}

# ---- strap places ----------------------------------------------------------------

# Straps of one net, each the clear place nearest its target, with no gap
# over strap_limit and no row end farther than half of it.
proc jeml::pdn::places {net x_min x_max first spans taken} {
    variable strap_pitch
    variable strap_limit
    variable strap_width
    variable step

    set places {}
    set previous [expr {$x_min - $strap_limit / 2}]
    set target $first
    while {1} {
        set low [expr {max($x_min + $strap_width, $previous + $strap_width * 2)}]
        set high [expr {min($x_max - $strap_width, $previous + $strap_limit)}]
        set found {}
        for {set offset 0} {$offset <= $strap_limit} {set offset [expr {$offset + $step}]} {
            foreach x [list [expr {$target - $offset}] [expr {$target + $offset}]] {
                if {$x >= $low && $x <= $high && [clear $x $spans $taken]} {
                    set found $x
                    break
                }
            }
            if {$found ne {}} {
                break
            }
        }
        if {$found eq {}} {
            error "no clear place for a $net strap between $low and $high um"
        }
        lappend places $found
        if {$found >= $x_max - $strap_limit / 2} {
            return $places
        }
        set previous $found
        set target [expr {$found + $strap_pitch}]
    }
}

# ---- grid ----------------------------------------------------------------------

add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VEE -pin_pattern {^VEE$} -ground
global_connect
set_voltage_domain -name CORE -power VCC -ground VEE
define_pdn_grid -name grid -voltage_domains CORE -pins TopMetal1

# Metal1 follows the cells' own 2 um rails.
add_pdn_stripe -grid grid -layer Metal1 -width 2.0 -followpins

set core [[ord::get_db_block] getCoreArea]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set x_min [expr {[$core xMin] / double($dbu)}]
set x_max [expr {[$core xMax] / double($dbu)}]
set spans [jeml::pdn::keepouts 1.60]

set vcc [jeml::pdn::places VCC $x_min $x_max [expr {$x_min + $jeml::pdn::strap_pitch / 4}] $spans {}]
# pdngen drops, without a message, a strap that lies within about 5.4 um
# (centre to centre) of a strap of the other net, so each VEE strap keeps
# 5.6 um or more from every VCC strap.
set taken [lmap x $vcc {list [expr {$x - 2 * $jeml::pdn::strap_width}] [expr {$x + 2 * $jeml::pdn::strap_width}]}]
set vee [jeml::pdn::places VEE $x_min $x_max [expr {$x_min + 3 * $jeml::pdn::strap_pitch / 4}] $spans $taken]
puts "jeml strap VCC [join $vcc { }]"
puts "jeml strap VEE [join $vee { }]"

# The offset runs from the core's left edge to the strap's centre line.
foreach {net places} [list VCC $vcc VEE $vee] {
    foreach x $places {
        add_pdn_stripe -grid grid -layer TopMetal1 -width $jeml::pdn::strap_width -nets $net \
            -offset [format %.3f [expr {$x - $x_min}]] \
            -pitch [expr {$x_max - $x_min}] -number_of_straps 1
    }
}
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
