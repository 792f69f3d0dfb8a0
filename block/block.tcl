# ============================================================================
#  block.tcl    routed block netlist, placement and flow platform
# ============================================================================
#
# tclsh block/block.tcl [-out build/block] [-lef build/lef] [-gds build/gds]
#                       [-lib lib/jeml_ecl_tt.lib] CELL ...

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl jeml.tcl]

namespace eval jeml::block {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # ---- floorplan ----------------------------------------------------------
    variable rows        2
    variable row_length  200.0
    variable margin_x    9.60
    variable margin_y    25.20
    variable site_width  0.48
}

# ---- LEF ---------------------------------------------------------------------

# One macro of a LEF file: {name width height pins}, pins mapping each pin to
# {direction use}.
proc jeml::block::macro {path name} {
    if {![file exists $path]} {
        error "no LEF for $name at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    if {![regexp "(?w)^MACRO $name\\s*\n(.*?)^END $name\\s*$" $text -> body]} {
        error "$path holds no macro $name"
    }
    if {![regexp {(?n)^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]
            || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "$path: macro $name has no readable SIZE"
    }
    set pins {}
    foreach {-> pin pin_body} [regexp -all -inline "(?w)^\\s*PIN (\\S+)\\s*\n(.*?)^\\s*END \\1\\s*$" $body] {
        if {![regexp {DIRECTION\s+(\w+)\s*;} $pin_body -> direction]} {
            error "$path: pin $pin of $name has no DIRECTION"
        }
        set use SIGNAL
        regexp {USE\s+(\w+)\s*;} $pin_body -> use
        dict set pins $pin [list $direction $use]
    }
    if {![dict size $pins]} {
        error "$path: macro $name has no pin"
    }
    return [dict create name $name width $width height $height pins $pins]
}

# A bias cell drives the row's VCS; every other cell takes it.
proc jeml::block::is_bias {macro} {
    set pins [dict get $macro pins]
    return [expr {[dict exists $pins VCS] && [lindex [dict get $pins VCS] 0] eq "OUTPUT"}]
}

# Signal pins of one direction as {true complement} pairs, then single pins,
# in LEF order.
proc jeml::block::pairs {macro direction} {
    set pairs {}
    set singles {}
    dict for {pin info} [dict get $macro pins] {
        lassign $info pin_direction use
        if {$pin_direction ne $direction || $use ne "SIGNAL" || [string match *_N $pin]} {
            continue
        }
        if {[dict exists [dict get $macro pins] ${pin}_N]} {
            lappend pairs [list $pin ${pin}_N]
        } else {
            lappend singles $pin
        }
    }
    return [list $pairs $singles]
}

# ---- plan --------------------------------------------------------------------

# Rows of instances, each row a bias cell followed by every other row cell,
# repeated until the row reaches row_length.
proc jeml::block::plan {names lef_dir} {
    variable root
    variable rows
    variable row_length

    if {![llength $names]} {
        error "no cell named"
    }
    set macros {}
    foreach name $names {
        if {![file exists [file join $root cells $name.tcl]]} {
            error "the library has no cell $name"
        }
        dict set macros $name [macro [file join $lef_dir $name.lef] $name]
    }

    set bias {}
    set others {}
    dict for {name macro} $macros {
        if {[is_bias $macro]} {
            lappend bias $name
        } else {
            lappend others $name
        }
    }
    if {[llength $bias] != 1} {
        error "the block needs exactly one bias cell among the cells, found [llength $bias]"
    }
    if {![llength $others]} {
        error "the block needs a row cell beside the bias cell"
    }

    set plan {}
    for {set row 0} {$row < $rows} {incr row} {
        set cells [list [list bias_$row [lindex $bias 0]]]
        set width [dict get $macros [lindex $bias 0] width]
        set copy 0
        while {$copy == 0 || $width < $row_length} {
            foreach name $others {
                regsub {^ecl_} $name {} short
                lappend cells [list r${row}_${short}_$copy $name]
                set width [expr {$width + [dict get $macros $name width]}]
            }
            incr copy
        }
        lappend plan $cells
    }
    return [list $macros $plan]
}

# ---- netlist -----------------------------------------------------------------

# The signal chain runs from A/A_N through the first input and output pair of
# every cell, row after row, to Y/Y_N.  Other inputs and outputs become ports
# named after their instance.
proc jeml::block::netlist {macros plan} {
    set inputs {PD A A_N}
    set outputs {}
    set wires {}
    set instances {}
    set chain {A A_N}
    set stage 0

    set row 0
    foreach cells $plan {
        lappend wires vcs_$row vref_$row
        foreach cell $cells {
            lassign $cell instance name
            set macro [dict get $macros $name]
            set pins [dict get $macro pins]
            set connections {}
            if {[dict exists $pins VCS]} {
                lappend connections VCS vcs_$row
            }
            if {[dict exists $pins VREF]} {
                lappend connections VREF vref_$row
            }
            if {[is_bias $macro]} {
                foreach {pin -} $pins {
                    if {$pin eq "PD"} {
                        lappend connections PD PD
                    }
                }
                lappend instances [list $name $instance $connections]
                continue
            }

            lassign [pairs $macro INPUT] in_pairs in_singles
            lassign [pairs $macro OUTPUT] out_pairs out_singles
            if {[llength $in_pairs]} {
                lappend connections {*}[join [lmap pin [lindex $in_pairs 0] net $chain {list $pin $net}]]
            }
            foreach pin [concat {*}[lrange $in_pairs 1 end] $in_singles] {
                lappend inputs ${instance}_$pin
                lappend connections $pin ${instance}_$pin
            }
            if {[llength $out_pairs]} {
                incr stage
                set chain [list n$stage n${stage}_n]
                lappend wires {*}$chain
                lappend connections {*}[join [lmap pin [lindex $out_pairs 0] net $chain {list $pin $net}]]
            }
            foreach pin [concat {*}[lrange $out_pairs 1 end] $out_singles] {
                lappend outputs ${instance}_$pin
                lappend connections $pin ${instance}_$pin
            }
            lappend instances [list $name $instance $connections]
        }
        incr row
    }
    if {$stage == 0} {
        error "no cell of the block has an output pair"
    }

    # last stage drives the block's outputs
    set last [list n$stage n${stage}_n]
    set rename [dict create [lindex $last 0] Y [lindex $last 1] Y_N]
    set wires [lmap wire $wires {expr {$wire in $last ? [continue] : $wire}}]
    set outputs [linsert $outputs 0 Y Y_N]
    set instances [lmap one $instances {
        lassign $one name instance connections
        set connections [lmap {pin net} $connections {
            list $pin [expr {[dict exists $rename $net] ? [dict get $rename $net] : $net}]
        }]
        list $name $instance [concat {*}$connections]
    }]

    set lines [list \
        "// ============================================================================" \
        "//  jeml_block.v    routed block of every row cell" \
        "// ============================================================================" \
        "//  Written by block/block.tcl. Rebuild it with make block." \
        "" \
        "module jeml_block ([join [concat $inputs $outputs] {, }]);"]
    foreach port $inputs {
        lappend lines "    input  $port;"
    }
    foreach port $outputs {
        lappend lines "    output $port;"
    }
    foreach wire $wires {
        lappend lines "    wire   $wire;"
    }
    lappend lines ""
    foreach one $instances {
        lassign $one name instance connections
        set terms [lmap {pin net} $connections {format ".%s(%s)" $pin $net}]
        lappend lines "    $name $instance ([join $terms {, }]);"
    }
    lappend lines "endmodule" ""
    return [join $lines \n]
}

# ---- placement ---------------------------------------------------------------

# Rows abut with no gap; odd rows are flipped so that neighbours share rails.
# Returns {die core placements}, in um.
proc jeml::block::floorplan {macros plan} {
    variable margin_x
    variable margin_y
    variable site_width

    set height [dict get $macros [lindex $plan 0 0 1] height]
    set placements {}
    set widest 0.0
    set y $margin_y
    set row 0
    foreach cells $plan {
        set x $margin_x
        foreach cell $cells {
            lassign $cell instance name
            set macro [dict get $macros $name]
            if {abs([dict get $macro height] - $height) > 1e-6} {
                error "$name is [dict get $macro height] um high, the rows $height um"
            }
            set sites [expr {[dict get $macro width] / $site_width}]
            if {abs($sites - round($sites)) > 1e-6} {
                error "$name is no whole number of sites wide"
            }
            lappend placements [list $instance [format %.3f $x] [format %.3f $y] [expr {$row % 2 ? "MX" : "R0"}]]
            set x [expr {$x + [dict get $macro width]}]
        }
        set widest [expr {max($widest, $x - $margin_x)}]
        set y [expr {$y + $height}]
        incr row
    }
    set core [list $margin_x $margin_y [expr {$margin_x + $widest}] $y]
    set die [list 0 0 [expr {2 * $margin_x + $widest}] [expr {$y + $margin_y}]]
    return [list [lmap v $die {format %.3f $v}] [lmap v $core {format %.3f $v}] $placements]
}

# Tcl for the flow's floorplan hook: every instance FIRM at its place, and the
# bias nets special so that the router leaves them to abutment.
proc jeml::block::placement_text {placements rows} {
    set lines [list \
        "# ============================================================================" \
        "#  place.tcl    placement and bias nets of jeml_block" \
        "# ============================================================================" \
        "# Written by block/block.tcl. Rebuild it with make block." \
        "" \
        "set jeml_placements {"]
    foreach one $placements {
        lappend lines "    {$one}"
    }
    lappend lines "}" "set jeml_bias_nets {"
    for {set row 0} {$row < $rows} {incr row} {
        lappend lines "    vcs_$row vref_$row"
    }
    lappend lines "}" ""
    return [join $lines \n]
}

# ---- platform ----------------------------------------------------------------

proc jeml::block::read_text {path} {
    if {![file exists $path]} {
        error "$path does not exist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# One LEF of the site and every macro, as the flow reads a single cell LEF.
proc jeml::block::merged_lef {site_lef lef_dir names} {
    set site [read_text $site_lef]
    regsub {(?n)^END LIBRARY\s*$} $site {} text
    foreach name $names {
        set lef [read_text [file join $lef_dir $name.lef]]
        if {![regexp "(?w)^MACRO $name\\s*\n.*?^END $name\\s*$" $lef body]} {
            error "[file join $lef_dir $name.lef] holds no macro $name"
        }
        append text $body \n\n
    }
    return "${text}END LIBRARY\n"
}

# Liberty of the cells that the characterised library leaves out (the bias
# cell has no arcs), with pins and area only, so that timing sees every
# instance.
proc jeml::block::stub_liberty {macros liberty} {
    set known {}
    foreach {-> name} [regexp -all -inline {cell\s*\(\s*"?(\w+)"?\s*\)} [read_text $liberty]] {
        lappend known $name
    }
    set lines [list \
        "/* Written by block/block.tcl from the LEF of each cell, for the flow only. */" \
        "library (jeml_block_stub) {" \
        "    delay_model          : table_lookup;" \
        "    time_unit            : \"1ns\";" \
        "    voltage_unit         : \"1V\";" \
        "    current_unit         : \"1uA\";" \
        "    leakage_power_unit   : \"1nW\";" \
        "    capacitive_load_unit (1, pf);" \
        "    nom_process          : 1;" \
        "    nom_temperature      : 27;" \
        "    nom_voltage          : 2.5;" \
        "    voltage_map (VCC, 2.5);" \
        "    voltage_map (VEE, 0);"]
    dict for {name macro} $macros {
        if {$name in $known} {
            continue
        }
        lappend lines "    cell ($name) {" \
            "        area     : [format %.4f [expr {[dict get $macro width] * [dict get $macro height]}]];" \
            "        dont_use : true;"
        dict for {pin info} [dict get $macro pins] {
            lassign $info direction use
            switch -- $use {
                POWER   { lappend lines "        pg_pin ($pin) { pg_type : primary_power;  voltage_name : $pin; }" }
                GROUND  { lappend lines "        pg_pin ($pin) { pg_type : primary_ground; voltage_name : $pin; }" }
                default { lappend lines "        pin ($pin) { direction : [string tolower $direction]; }" }
            }
        }
        lappend lines "    }"
    }
    lappend lines "}" ""
    return [join $lines \n]
}

proc jeml::block::platform_config {out names gds_dir liberty} {
    set kit [jeml::tools::kit]
    set gds [lmap name $names {file join $gds_dir $name.gds}]
    foreach path $gds {
        if {![file exists $path]} {
            error "no GDS at $path"
        }
    }
    set values [list \
        PROCESS              ihp-sg13g2 \
        TECH_LEF             [file join $kit libs.ref sg13g2_stdcell lef sg13g2_tech.lef] \
        SC_LEF               [file join $out jeml.lef] \
        LIB_FILES            "$liberty [file join $out jeml_stub.lib]" \
        GDS_FILES            [join $gds] \
        PLACE_SITE           ecl_site \
        PLACE_DENSITY        0.90 \
        DONT_USE_CELLS       [join $names] \
        FILL_CELLS           {} \
        TAPCELL_TCL          [file join $out tapcell.tcl] \
        IO_PLACER_V          Metal2 \
        IO_PLACER_H          Metal3 \
        MIN_ROUTING_LAYER    Metal2 \
        MAX_ROUTING_LAYER    Metal5 \
        KLAYOUT_TECH_FILE    [file join $out sg13g2.lyt] \
        PWR_NETS_VOLTAGES    "VCC 2.5" \
        GND_NETS_VOLTAGES    "VEE 0.0" \
        IR_DROP_LAYER        Metal1]
    set lines [list \
        "# ============================================================================" \
        "#  config.mk    flow platform of the JEML block" \
        "# ============================================================================" \
        "# Written by block/block.tcl. Rebuild it with make block." \
        ""]
    foreach {key value} $values {
        lappend lines [format "export %-20s = %s" $key $value]
    }
    return [join $lines \n]\n
}

proc jeml::block::platform {out macros lef_dir gds_dir liberty} {
    variable root
    set names [dict keys $macros]
    set kit [jeml::tools::kit]
    set tech [file join $kit libs.tech klayout tech]

    jeml::tools::write_file [file join $out jeml.lef] [merged_lef [file join $root lef ecl_site.lef] $lef_dir $names]
    jeml::tools::write_file [file join $out jeml_stub.lib] [stub_liberty $macros $liberty]
    jeml::tools::write_file [file join $out config.mk] [platform_config $out $names $gds_dir $liberty]
    jeml::tools::write_file [file join $out tapcell.tcl] "# Each cell ties its own substrate under VEE, so the rows need no tap cell.\n"
    jeml::tools::write_file [file join $out setRC.tcl] "set_wire_rc -signal -layer Metal3\nset_wire_rc -clock -layer Metal3\n"

    # The flow resolves a relative map file against its results folder.
    set lyt [read_text [file join $tech sg13g2.lyt]]
    if {![regsub {<map-file>[^<]*</map-file>} $lyt "<map-file>[file join $out sg13g2.map]</map-file>" lyt]} {
        error "[file join $tech sg13g2.lyt] names no map file"
    }
    jeml::tools::write_file [file join $out sg13g2.lyt] $lyt
    foreach name {sg13g2.lyp sg13g2.map} {
        file copy -force [file join $tech $name] [file join $out $name]
    }
}

# ---- main --------------------------------------------------------------------

proc jeml::block::main {argv} {
    variable root
    variable rows
    set options [dict create \
        -out [file join $root build block] \
        -lef [file join $root build lef] \
        -gds [file join $root build gds] \
        -lib [file join $root lib jeml_ecl_tt.lib]]
    set names {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        if {[string match -* $word]} {
            if {![dict exists $options $word] || ![llength $argv]} {
                error "unknown option or missing value: $word"
            }
            set argv [lassign $argv value]
            dict set options $word [file normalize $value]
        } else {
            lappend names $word
        }
    }
    set out [dict get $options -out]

    lassign [plan $names [dict get $options -lef]] macros plan
    lassign [floorplan $macros $plan] die core placements
    jeml::tools::write_file [file join $out jeml_block.v] [netlist $macros $plan]
    jeml::tools::write_file [file join $out place.tcl] [placement_text $placements $rows]
    jeml::tools::write_file [file join $out block.mk] \
        "# Written by block/block.tcl. Rebuild it with make block.\nexport DIE_AREA  = $die\nexport CORE_AREA = $core\n"
    platform [file join $out platform] $macros [dict get $options -lef] [dict get $options -gds] [dict get $options -lib]
    puts [format "jeml_block   %d instances in %d rows, core %s um" [llength $placements] $rows $core]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {jeml::block::main $argv} message]} {
        puts stderr "block.tcl: $message"
        exit 1
    }
}
