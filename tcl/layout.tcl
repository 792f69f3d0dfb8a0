# ============================================================================
#  layout.tcl    Magic layout builder, from the cell source
# ============================================================================

namespace eval jeml::layout {
    namespace export *

    # Magic fills a contact area of 0.20 um with one 0.19 um cut.  The upper pad
    # is kept 0.20 um wide so that a via fits inside a Metal2 pin.
    variable via_size  {via1 0.20 via2 0.20}
    variable via_pad   {via1 {metal1 {0.29 0.29} metal2 {0.20 0.29}}
                        via2 {metal2 {0.20 0.29} metal3 {0.29 0.29}}}
    variable via_space 0.22

    # ptap1: contact area inside the pSD of the tie
    variable tap_inset 0.07
}

proc jeml::layout::um {value} {
    return "[format %.3f $value]um"
}

proc jeml::layout::box {x0 y0 x1 y1} {
    return "box [um $x0] [um $y0] [um $x1] [um $y1]"
}

proc jeml::layout::centred {x y width {height {}}} {
    if {$height eq {}} {
        set height $width
    }
    set half_x [expr {$width / 2.0}]
    set half_y [expr {$height / 2.0}]
    return [box [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]]
}

# ---- device cells ----------------------------------------------------------------

proc jeml::layout::device_cell {kind params} {
    switch -- $kind {
        npn13G2 {
            return "npn13G2_nx[dict get $params Nx]"
        }
        rppd -
        rsil {
            set w [string map {. p} [dict get $params w]]
            set l [string map {. p} [dict get $params l]]
            return "${kind}_w${w}_l${l}"
        }
    }
}

proc jeml::layout::device_cells {cell} {
    set found {}
    dict for {name device} [dict get $cell devices] {
        dict set found [device_cell [dict get $device kind] [dict get $device params]] \
            [list [dict get $device kind] [dict get $device params]]
    }
    return $found
}

# Magic's generator names its cell at random, so the new cell is renamed at once.
# A contact bar at the head breaks CntB.h1, so bar is off.
proc jeml::layout::make_resistor {name kind params} {
    set lines [list \
        "load ${name}_scratch -silent" \
        "box 0 0 0 0" \
        "magic::gencell sg13g2::$kind generated w [dict get $params w] l [dict get $params l] guard 0 bar 0 vias 0" \
        "cellname rename \[instance list celldef generated\] $name" \
        "select cell generated" \
        "delete"]
    return $lines
}

# ---- wires and vias -----------------------------------------------------------------

proc jeml::layout::wire_lines {wire} {
    set layer [dict get $wire layer]
    set half [expr {[dict get $wire width] / 2.0}]
    set lines {}
    set points [dict get $wire points]
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points $index-1] ax ay
        lassign [lindex $points $index] bx by
        lappend lines [box [expr {min($ax, $bx) - $half}] [expr {min($ay, $by) - $half}] \
                           [expr {max($ax, $bx) + $half}] [expr {max($ay, $by) + $half}]] \
                      "paint $layer"
    }
    return $lines
}

proc jeml::layout::via_lines {via} {
    variable via_size
    variable via_pad
    variable via_space
    set kind [dict get $via kind]
    set size [dict get $via_size $kind]
    set lines {}
    for {set column 0} {$column < [dict get $via columns]} {incr column} {
        for {set row 0} {$row < [dict get $via rows]} {incr row} {
            set x [expr {[dict get $via x] + $column * ($size + $via_space)}]
            set y [expr {[dict get $via y] + $row * ($size + $via_space)}]
            dict for {layer pad} [dict get $via_pad $kind] {
                lappend lines [centred $x $y {*}$pad] "paint $layer"
            }
            lappend lines [centred $x $y $size] "paint $kind"
        }
    }
    return $lines
}

proc jeml::layout::tap_lines {rect} {
    variable tap_inset
    lassign $rect x0 y0 x1 y1
    return [list [box $x0 $y0 $x1 $y1] "paint psd" \
        [box [expr {$x0 + $tap_inset}] [expr {$y0 + $tap_inset}] [expr {$x1 - $tap_inset}] [expr {$y1 - $tap_inset}]] \
        "paint psc"]
}

# ---- the cell -------------------------------------------------------------------------

# A Magic script that builds the cell from its source and writes .mag and GDS.
proc jeml::layout::script {cell devices_dir out_dir} {
    set name [dict get $cell name]
    set sites [dict get $cell sites]
    set width [jeml::template::width $sites]
    set height $jeml::template::height

    set lines [list \
        "drc off" \
        "locking disable" \
        "snap internal" \
        "gds readonly true" \
        "gds rescale false"]

    # device cells
    dict for {device_name spec} [device_cells $cell] {
        lassign $spec kind params
        switch -- $kind {
            npn13G2 {
                lappend lines "gds read [file join $devices_dir $device_name.gds]"
            }
            rppd -
            rsil {
                lappend lines {*}[make_resistor $device_name $kind $params]
            }
        }
    }

    # placement
    lappend lines "load $name -silent"
    dict for {device info} [dict get $cell devices] {
        set orientation [dict get $info orientation]
        lappend lines "box 0 0 0 0" \
            "getcell [device_cell [dict get $info kind] [dict get $info params]] $orientation child 0 0 parent [um [dict get $info x]] [um [dict get $info y]]" \
            "identify $device"
    }

    # rails, bias track and ties
    foreach {net rect} [jeml::template::rail_rects $sites] {
        lappend lines [box {*}$rect] "paint metal1"
    }
    foreach {net rect} [jeml::template::track_rects $sites] {
        lappend lines [box {*}$rect] "paint metal3"
    }
    foreach rect [dict get $cell taps] {
        lappend lines {*}[tap_lines $rect]
    }

    # wiring
    foreach wire [dict get $cell wires] {
        lappend lines {*}[wire_lines $wire]
    }
    foreach via [dict get $cell vias] {
        lappend lines {*}[via_lines $via]
    }

    # pins
    set order 0
    dict for {port info} [dict get $cell ports] {
        lappend lines [box {*}[jeml::template::pin_rect [dict get $info track] $sites]] "paint metal2" \
            "label $port FreeSans 0.2um 0 0 0 c metal2" \
            "port make [incr order]" \
            "port $port class [dict get $info direction]" "port $port use signal"
    }
    set rails [jeml::template::rail_rects $sites]
    set tracks [jeml::template::track_rects $sites]
    foreach net $jeml::source::fixed {
        if {[dict exists $rails $net]} {
            lassign [dict get $rails $net] x0 y0 x1 y1
            lappend lines [box $x0 [expr {max($y0, 0)}] $x1 [expr {min($y1, $height)}]] \
                "label $net FreeSans 0.2um 0 0 0 c metal1" "port make [incr order]" \
                "port $net class inout" "port $net use [expr {$net eq {VCC} ? {power} : {ground}}]"
        } else {
            lappend lines [box {*}[dict get $tracks $net]] "label $net FreeSans 0.2um 0 0 0 c metal3" \
                "port make [incr order]" "port $net class input" "port $net use signal"
        }
    }

    # abutment box, views
    lappend lines [box 0 0 $width $height] \
        "property FIXED_BBOX \[box values\]" \
        "select top cell" \
        "cd $out_dir" \
        "writeall force" \
        "gds write $name.gds" \
        "quit -noprompt"
    return [join $lines \n]
}
