# ============================================================================
#  layout.tcl    Magic layout builder, from the cell source
# ============================================================================

namespace eval jeml::layout {
    namespace export *

    # Magic fills a contact area of 0.20 um with one 0.19 um cut.  The upper pad
    # is kept 0.20 um wide so that a via fits inside a Metal2 pin.
    variable via_size  {via1 0.20 via2 0.20 via3 0.20 via4 0.20}
    variable via_pad   {via1 {metal1 {0.29 0.29} metal2 {0.20 0.29}}
                        via2 {metal2 {0.20 0.29} metal3 {0.29 0.29}}}
    variable via_space 0.22

    # ties: Metal1 and contacts inside the active, NWell around an n-well
    # tie (NW.e)
    variable tap_inset       0.07
    variable well_enclosure  0.24

    # Tie contacts sit on a lattice of the site pitch across and the Metal3
    # track pitch up.  Two cells that share a rail then put their cuts on the
    # same places; cuts centred in each tie overlap out of step (CntB.*).
    variable cut_size       0.16
    variable cut_pitch      {0.48 0.42}
    variable cut_enclosure  0.05

    # Metal3 and Metal4 pads of the via stacks down from a MIM capacitor, kept
    # at the least Metal area (M3.d, M4.d) when nothing else is drawn on them
    variable stack_pad 0.40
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
        rsil -
        cap_cmim {
            set w [string map {. p} [dict get $params w]]
            set l [string map {. p} [dict get $params l]]
            return "${kind}_w${w}_l${l}"
        }
        sg13_hv_nmos -
        sg13_hv_pmos {
            set w [string map {. p} [dict get $params w]]
            set l [string map {. p} [dict get $params l]]
            return "${kind}_w${w}_l${l}_ng[dict get $params ng]"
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

# Gate contacts on top only, joined by a Metal1 bar when there are more
# fingers; their source vias and straps are drawn by the flow.  One finger
# keeps the generator's short gate pad, which clears a dogbone's contacts.
proc jeml::layout::make_mos {name kind params} {
    set finger [jeml::template::um [jeml::template::nm [jeml::devices::finger_width $params]]]
    set ng [dict get $params ng]
    set joined [expr {$ng > 1}]
    set lines [list \
        "load ${name}_scratch -silent" \
        "box 0 0 0 0" \
        "magic::gencell sg13g2::$kind generated w $finger l [dict get $params l] nf $ng m 1 guard 0 topc 1 botc 0 conn_gates $joined viasrc 0 viadrn 0 viagate 0" \
        "cellname rename \[instance list celldef generated\] $name" \
        "select cell generated" \
        "delete" \
        "load $name -silent"]
    lassign [jeml::devices::mos_straps $params] shapes vias
    foreach shape $shapes {
        lassign $shape layer x0 y0 x1 y1
        lappend lines [box $x0 $y0 $x1 $y1] "paint $layer"
    }
    foreach via $vias {
        lassign $via via_kind x y
        lappend lines {*}[via_lines [dict create kind $via_kind x $x y $y columns 1 rows 1]]
    }
    foreach terminal {d g s} {
        lappend lines {*}[terminal_check $name $kind $params $terminal]
    }
    return $lines
}

# The generated MIM capacitor with a via stack from each plate down to Metal3.
proc jeml::layout::make_cmim {name params} {
    variable stack_pad
    variable via_size
    set geometry [jeml::devices::cmim_geometry $params]
    set lines [list \
        "load ${name}_scratch -silent" \
        "box 0 0 0 0" \
        "magic::gencell sg13g2::cap_cmim generated w [dict get $params w] l [dict get $params l]" \
        "cellname rename \[instance list celldef generated\] $name" \
        "select cell generated" \
        "delete" \
        "load $name -silent"]

    # top plate: TopMetal1 tab onto the island
    lassign [dict get $geometry top_pad] x y
    lappend lines [box {*}[dict get $geometry tab]] "paint metal6" \
        [centred $x $y [dict get $geometry island]] "paint via5"

    # Metal5 to Metal3 under both pads
    foreach pad {top_pad bottom_pad} {
        lassign [dict get $geometry $pad] x y
        lappend lines [centred $x $y $stack_pad] "paint metal3" "paint metal4" \
            [centred $x $y [dict get $via_size via3]] "paint via3" \
            [centred $x $y [dict get $via_size via4]] "paint via4"
    }
    foreach terminal {1 2} {
        lappend lines {*}[terminal_check $name cap_cmim $params $terminal]
    }
    return $lines
}

# Stops the build when the drawn device has no metal where the device table
# puts a terminal, for instance after a change of the kit's generator.
proc jeml::layout::terminal_check {name kind params terminal} {
    lassign [jeml::devices::terminal_point $kind $params $terminal] layer x y
    set alias [string map {metal allm} $layer]
    return [list \
        [centred $x $y 0.01] \
        "select clear" \
        "select area $alias" \
        "if {\[lindex \[what -list\] 0\] eq {}} {error {$name has no $layer at terminal $terminal ([format {%.3f %.3f} $x $y])}}" \
        "select clear"]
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
    return [tie_lines $rect psd psc]
}

proc jeml::layout::ntap_lines {rect} {
    variable well_enclosure
    lassign $rect x0 y0 x1 y1
    set grow $well_enclosure
    return [list [box [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]] \
        "paint nwell" {*}[tie_lines $rect nsd nsc]]
}

proc jeml::layout::tie_lines {rect active contact} {
    variable tap_inset
    variable cut_size
    lassign $rect x0 y0 x1 y1
    set inner [list [expr {$x0 + $tap_inset}] [expr {$y0 + $tap_inset}] \
                    [expr {$x1 - $tap_inset}] [expr {$y1 - $tap_inset}]]
    set lines [list [box $x0 $y0 $x1 $y1] "paint $active" [box {*}$inner] "paint metal1"]
    set cuts [tie_cuts $inner]
    if {![llength $cuts]} {
        error "tie '$rect' holds no contact on the tie lattice"
    }
    foreach cut $cuts {
        lappend lines [centred {*}$cut $cut_size] "paint $contact"
    }
    return $lines
}

# Centres of the lattice's cuts that fit inside RECT, um, each keeping the
# Metal1 enclosure of M1.c1 from the edge of RECT.
proc jeml::layout::tie_cuts {rect} {
    variable cut_size
    variable cut_pitch
    variable cut_enclosure
    lassign [lmap value $rect {jeml::template::nm $value}] x0 y0 x1 y1
    lassign [lmap value $cut_pitch {jeml::template::nm $value}] step_x step_y
    set half [expr {[jeml::template::nm $cut_size] / 2 + [jeml::template::nm $cut_enclosure]}]
    set cuts {}
    set first_row [expr {int(ceil(($y0 + $half) / double($step_y)))}]
    set last_row [expr {int(floor(($y1 - $half) / double($step_y)))}]
    set first_column [expr {int(ceil(($x0 + $half) / double($step_x) - 0.5))}]
    set last_column [expr {int(floor(($x1 - $half) / double($step_x) - 0.5))}]
    for {set row $first_row} {$row <= $last_row} {incr row} {
        for {set column $first_column} {$column <= $last_column} {incr column} {
            lappend cuts [list [jeml::template::um [expr {($column * 2 + 1) * $step_x / 2}]] \
                               [jeml::template::um [expr {$row * $step_y}]]]
        }
    }
    return $cuts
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
            sg13_hv_nmos -
            sg13_hv_pmos {
                lappend lines {*}[make_mos $device_name $kind $params]
            }
            cap_cmim {
                lappend lines {*}[make_cmim $device_name $params]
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
    foreach rect [dict get $cell ntaps] {
        lappend lines {*}[ntap_lines $rect]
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
