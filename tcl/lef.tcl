# ============================================================================
#  lef.tcl    LEF abstract of a built cell
# ============================================================================

namespace eval jeml::lef {
    namespace export *

    variable layer_names {metal1 Metal1 metal2 Metal2 metal3 Metal3}
}

# {net layer rect} of every pin shape: signal pins, rails and bias track.
proc jeml::lef::pin_shapes {cell} {
    set sites [dict get $cell sites]
    set found {}
    dict for {port info} [dict get $cell ports] {
        lappend found [list $port Metal2 [jeml::template::pin_rect [dict get $info track] $sites]]
    }
    set rails [jeml::template::rail_rects $sites]
    set tracks [jeml::template::track_rects $sites]
    foreach net $jeml::source::fixed {
        if {[dict exists $rails $net]} {
            lappend found [list $net Metal1 [dict get $rails $net]]
        } else {
            lappend found [list $net Metal3 [dict get $tracks $net]]
        }
    }
    return $found
}

proc jeml::lef::rect {values} {
    return "RECT [join [lmap value $values {format %.3f $value}] { }] ;"
}

proc jeml::lef::text {cell obstructions} {
    set name [dict get $cell name]
    set lines [list \
        "VERSION 5.7 ;" \
        "BUSBITCHARS \"\[\]\" ;" \
        "DIVIDERCHAR \"/\" ;" \
        "" \
        "MACRO $name" \
        "  CLASS CORE ;" \
        "  ORIGIN 0 0 ;" \
        "  FOREIGN $name 0 0 ;" \
        "  SIZE [jeml::template::width [dict get $cell sites]] BY [format %.2f $jeml::template::height] ;" \
        "  SYMMETRY X ;" \
        "  SITE $jeml::template::site ;"]
    foreach shape [pin_shapes $cell] {
        lassign $shape net layer values
        switch -- $net {
            VCC     {set attributes {"DIRECTION INOUT ;" "USE POWER ;" "SHAPE ABUTMENT ;"}}
            VEE     {set attributes {"DIRECTION INOUT ;" "USE GROUND ;" "SHAPE ABUTMENT ;"}}
            VCS -
            VREF    {
                set driven [expr {[dict exists $cell drives] ? [dict get $cell drives] : {}}]
                set direction [expr {$net in $driven ? "OUTPUT" : "INPUT"}]
                set attributes [list "DIRECTION $direction ;" "USE ANALOG ;" "SHAPE ABUTMENT ;"]
            }
            default {
                set direction [string toupper [dict get $cell ports $net direction]]
                set attributes [list "DIRECTION $direction ;" "USE SIGNAL ;"]
            }
        }
        lappend lines "  PIN $net"
        foreach attribute $attributes {
            lappend lines "    $attribute"
        }
        lappend lines "    PORT" "      LAYER $layer ;" "        [rect $values]" "    END" "  END $net"
    }
    lappend lines "  OBS"
    set last {}
    foreach obstruction $obstructions {
        lassign $obstruction layer values
        if {$layer ne $last} {
            lappend lines "    LAYER $layer ;"
            set last $layer
        }
        lappend lines "      [rect $values]"
    }
    lappend lines "  END" "END $name" "" "END LIBRARY" ""
    return [join $lines \n]
}

# Obstructions come from the built GDS: all metal outside the pin shapes,
# and every via cut.
proc jeml::lef::write {cell gds work path} {
    set name [dict get $cell name]
    set pin_file [file join $work pins.txt]
    set handle [open $pin_file w]
    foreach shape [pin_shapes $cell] {
        lassign $shape net layer values
        puts $handle "$layer [join $values { }]"
    }
    close $handle

    set text [jeml::tools::klayout [file join $work obstruction.log] \
        [file join $jeml::home .. klayout obstruction.py] gds $gds cell $name pins $pin_file]
    set obstructions {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^OBS (Metal[1-5]|Via[1-4]|TopVia1|TopMetal1) (\S+) (\S+) (\S+) (\S+)$} \
                $line -> layer x0 y0 x1 y1]} {
            error "$name: the obstruction step printed an unreadable line '$line'"
        }
        lappend obstructions [list $layer [list $x0 $y0 $x1 $y1]]
    }
    if {![llength $obstructions]} {
        error "$name: the obstruction step found no metal outside the pins"
    }

    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle [text $cell $obstructions]
    close $handle
}
