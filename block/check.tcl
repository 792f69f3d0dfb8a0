# ============================================================================
#  check.tcl    bias nets, straps and rail report of the block
# ============================================================================
#
# tclsh block/check.tcl build/block/6_final.def build/block/rail.rpt \
#     build/block/platform/jeml.lef

source [file join [file dirname [file normalize [info script]]] block.tcl]
source [file join [file dirname [file normalize [info script]]] rail.tcl]

namespace eval jeml::check {
    variable strap_limit 50.0
    variable strap_layer TopMetal1

    # rail figures by hand: the kit's Metal1 sheet resistance and the
    # template's rail width
    variable sheet_ohm_sq  0.135
    variable rail_width_um 2.00
}

# ---- DEF sections ------------------------------------------------------------

proc jeml::check::read_def {path} {
    if {![file exists $path]} {
        error "no DEF at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {(?n)^\s*UNITS DISTANCE MICRONS (\d+)\s*;} $text -> units] || ![string match "*END DESIGN*" $text]} {
        error "$path is cut off or is not DEF"
    }
    return [dict create text $text units $units]
}

# Statements of one section, each without its leading dash and final ';'.
proc jeml::check::section {def name} {
    set text [dict get $def text]
    if {![regexp "(?w)^\\s*$name \\d+ ;(.*?)^\\s*END $name\\s*$" $text -> body]} {
        error "the DEF has no $name section"
    }
    set statements {}
    foreach statement [regexp -all -inline -- {-\s[^;]*;} $body] {
        lappend statements [string trim [string range $statement 1 end-1]]
    }
    return $statements
}

# {name x0 x1 y} of every row, in um.
proc jeml::check::rows {def} {
    set units [dict get $def units]
    set rows {}
    foreach {-> name x y count step} [regexp -all -inline \
            {(?n)^\s*ROW (\S+) \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0\s*;} [dict get $def text]] {
        lappend rows [list $name [expr {$x / double($units)}] \
            [expr {($x + $count * $step) / double($units)}] [expr {$y / double($units)}]]
    }
    if {![llength $rows]} {
        error "the DEF has no row"
    }
    return $rows
}

# Instance -> y of its row, in um.
proc jeml::check::placements {def} {
    set units [dict get $def units]
    set places {}
    foreach statement [section $def COMPONENTS] {
        if {![regexp {^(\S+) \S+ .*\+ (?:FIXED|PLACED|COVER) \( (-?\d+) (-?\d+) \) (\S+)} $statement -> name x y orient]} {
            error "unplaced or unreadable component '$statement'"
        }
        dict set places $name [expr {$y / double($units)}]
    }
    return $places
}

# ---- bias nets ---------------------------------------------------------------

# Every VCS and VREF pin is on a special net that has no wire and holds the
# pins of exactly one row, and every row has one net of each.
proc jeml::check::bias {def} {
    set places [placements $def]
    set findings {}
    set nets 0
    foreach statement [section $def NETS] {
        foreach {-> instance pin} [regexp -all -inline {\( (\S+) (\S+) \)} [lindex [split $statement +] 0]] {
            if {$pin in {VCS VREF}} {
                lappend findings "[lindex $statement 0] joins $instance $pin as a routed net"
            }
        }
    }
    set rows_seen {}
    foreach statement [section $def SPECIALNETS] {
        set name [lindex $statement 0]
        set head [lindex [split $statement +] 0]
        set pins [regexp -all -inline {\( (\S+) (\S+) \)} $head]
        set bias_pins [lmap {-> instance pin} $pins {expr {$pin in {VCS VREF} ? "$instance $pin" : [continue]}}]
        if {![llength $bias_pins]} {
            continue
        }
        incr nets
        if {[regexp {\+ (ROUTED|FIXED|COVER|SHIELD)} $statement]} {
            lappend findings "$name has wires; the bias track must join it by abutment alone"
        }
        set kinds [lsort -unique [lmap one $bias_pins {lindex $one 1}]]
        if {[llength $kinds] != 1} {
            lappend findings "$name joins both VCS and VREF pins"
        }
        set unplaced [lmap one $bias_pins {
            expr {[dict exists $places [lindex $one 0]] ? [continue] : [lindex $one 0]}
        }]
        if {[llength $unplaced]} {
            lappend findings "$name joins [join [lsort -unique $unplaced] {, }], which no component places"
            continue
        }
        set ys [lsort -unique -real [lmap one $bias_pins {dict get $places [lindex $one 0]}]]
        if {[llength $ys] != 1} {
            lappend findings "$name spans the rows at y = [join $ys {, }] um"
        }
        dict lappend rows_seen "[lindex $ys 0] $kinds" $name
        set count [llength [lmap {instance y} $places {expr {abs($y - [lindex $ys 0]) < 1e-6 ? $instance : [continue]}}]]
        if {[llength $bias_pins] != $count} {
            lappend findings "$name holds [llength $bias_pins] of the $count instances of its row"
        }
    }
    dict for {key names} $rows_seen {
        if {[llength $names] > 1} {
            lappend findings "the row at y = [lindex $key 0] um has [llength $names] [lindex $key 1] nets ([join $names {, }])"
        }
    }
    if {!$nets} {
        lappend findings "no special net holds a VCS or VREF pin"
    }

    # every row needs its own pair of bias nets
    foreach y [lsort -real -unique [dict values $places]] {
        foreach kind {VCS VREF} {
            if {![dict exists $rows_seen "$y $kind"]} {
                lappend findings "the row at y = $y um has no $kind net"
            }
        }
    }
    return [list $nets $findings]
}

# ---- straps --------------------------------------------------------------------

# x of every vertical strap of NET, in um.
proc jeml::check::straps {def net} {
    variable strap_layer
    set units [dict get $def units]
    foreach statement [section $def SPECIALNETS] {
        if {[lindex $statement 0] ne $net} {
            continue
        }
        set xs {}
        foreach {-> x0 y0 x1 y1} [regexp -all -inline \
                "$strap_layer \\d+ \\+ SHAPE STRIPE \\( (-?\\d+) (-?\\d+) \\) \\( (\\S+) (\\S+) \\)" $statement] {
            if {$x1 ne "*" && $x1 != $x0} {
                continue
            }
            lappend xs [expr {$x0 / double($units)}]
        }
        return [lsort -real -unique $xs]
    }
    error "the DEF has no special net $net"
}

# Largest distance between neighbouring straps, a row end counting twice its
# distance to the nearest strap.  Returns {gap where}.
proc jeml::check::largest_gap {xs x_min x_max} {
    if {![llength $xs]} {
        error "no strap"
    }
    set xs [lsort -real $xs]
    set gap [expr {2 * ([lindex $xs 0] - $x_min)}]
    set where "row start"
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        if {$right - $left > $gap} {
            set gap [expr {$right - $left}]
            set where "$left to $right um"
        }
    }
    if {2 * ($x_max - [lindex $xs end]) > $gap} {
        set gap [expr {2 * ($x_max - [lindex $xs end])}]
        set where "row end"
    }
    return [list $gap $where]
}

proc jeml::check::pitch {def} {
    variable strap_limit
    set rows [rows $def]
    set x_min [tcl::mathfunc::min {*}[lmap row $rows {lindex $row 1}]]
    set x_max [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 2}]]
    set findings {}
    set lines {}
    foreach net {VCC VEE} {
        set xs [straps $def $net]
        if {![llength $xs]} {
            lappend findings "$net has no strap on the strap layer"
            continue
        }
        lassign [largest_gap $xs $x_min $x_max] gap where
        lappend lines [format "%-4s %2d straps, largest gap %.2f um (%s)" $net [llength $xs] $gap $where]
        if {$gap > $strap_limit} {
            lappend findings [format "%s straps leave %.2f um at %s, over %.0f um" $net $gap $where $strap_limit]
        }
    }
    return [list $lines $findings]
}

# ---- rail report ---------------------------------------------------------------

# {name master x} of every placed component, x in um.
proc jeml::check::components {def} {
    set units [dict get $def units]
    set found {}
    foreach statement [section $def COMPONENTS] {
        if {![regexp {^(\S+) (\S+) .*\+ (?:FIXED|PLACED|COVER) \( (-?\d+) (-?\d+) \)} $statement -> name master x]} {
            error "unplaced or unreadable component '$statement'"
        }
        lappend found [list $name $master [expr {$x / double($units)}]]
    }
    return $found
}

# The rail report's farthest cell and resistance, worked again from the DEF
# and the cells' LEF: centre of each component, nearest VCC strap, then the
# sheet resistance times the distance over the rail width.
proc jeml::check::rail {def report lef} {
    variable sheet_ohm_sq
    variable rail_width_um
    set figures [jeml::rail::read $report]
    set straps [straps $def VCC]
    if {![llength $straps]} {
        error "the DEF has no VCC strap"
    }
    set widths {}
    set most -1.0
    foreach component [components $def] {
        lassign $component name master x
        if {![dict exists $widths $master]} {
            dict set widths $master [dict get [jeml::block::macro $lef $master] width]
        }
        set centre [expr {$x + [dict get $widths $master] / 2.0}]
        set distance [tcl::mathfunc::min {*}[lmap strap $straps {expr {abs($centre - $strap)}}]]
        if {$distance > $most} {
            set most $distance
        }
    }
    set resistance [expr {$sheet_ohm_sq * $most / $rail_width_um}]
    set line [format "farthest cell %.3f um from a strap, %.4g ohm; the report gives %s um, %s ohm" \
        $most $resistance [dict get $figures distance_um] [dict get $figures resistance_ohm]]
    set findings {}
    if {abs([dict get $figures distance_um] - $most) > 0.01 * $most + 0.005
            || abs([dict get $figures resistance_ohm] - $resistance) > 0.01 * $resistance} {
        lappend findings "the rail report disagrees with the DEF: $line"
    }
    return [list $line $findings]
}

# ---- main --------------------------------------------------------------------

proc jeml::check::main {argv} {
    if {[llength $argv] != 3} {
        error "usage: tclsh block/check.tcl DEF RAIL_REPORT LEF"
    }
    lassign $argv def_path report lef
    set def [read_def $def_path]
    lassign [bias $def] nets bias_findings
    lassign [pitch $def] lines pitch_findings
    lassign [rail $def $report $lef] rail_line rail_findings
    puts "block bias: $nets special nets, none routed, one a row"
    foreach line $lines {
        puts "block straps: $line"
    }
    puts "block rail: $rail_line"
    set findings [concat $bias_findings $pitch_findings $rail_findings]
    foreach finding $findings {
        puts "block FAIL: $finding"
    }
    if {[llength $findings]} {
        error "[llength $findings] findings"
    }
    puts "block check PASS"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {jeml::check::main $argv} message]} {
        puts stderr "check.tcl: $message"
        exit 1
    }
}
