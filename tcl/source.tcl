# ============================================================================
#  source.tcl    reader of the one-file cell sources
# ============================================================================

namespace eval jeml::source {
    namespace export *

    variable layers   {metal1 metal2 metal3}
    variable vias     {via1 {metal1 metal2} via2 {metal2 metal3}}
    variable fixed    {VCC VEE VCS VREF}
    variable current  {}
}

# ---- reading -------------------------------------------------------------------

proc jeml::source::read {path} {
    variable current
    if {![file readable $path]} {
        error "cell source '$path' cannot be read"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set current {}
    set reader [interp create -safe]
    $reader alias cell ::jeml::source::cmd_cell $reader
    foreach command {sites function port drives device wire via tap ntap} {
        $reader alias $command ::jeml::source::cmd_$command
    }
    $reader alias term ::jeml::source::term
    if {[catch {$reader eval $text} message]} {
        interp delete $reader
        error "$path: $message"
    }
    interp delete $reader
    if {$current eq {}} {
        error "$path: no cell is defined"
    }
    set cell $current
    set current {}
    check $cell
    return $cell
}

proc jeml::source::need_cell {} {
    variable current
    if {$current eq {}} {
        error "a cell body command is used outside 'cell'"
    }
}

# ---- cell body commands ----------------------------------------------------------

proc jeml::source::cmd_cell {reader name body} {
    variable current
    if {$current ne {}} {
        error "a source holds one cell, and '[dict get $current name]' came first"
    }
    if {![regexp {^ecl_[a-z0-9]+_[0-9]+$} $name]} {
        error "cell name '$name' is not of the form ecl_<function>_<drive>"
    }
    set current [dict create name $name sites {} function {} ports {} \
        devices {} wires {} vias {} taps {} ntaps {} drives {}]
    $reader eval $body
}

proc jeml::source::cmd_sites {count} {
    variable current
    need_cell
    jeml::template::width $count
    dict set current sites $count
}

proc jeml::source::cmd_function {text} {
    variable current
    need_cell
    dict set current function $text
}

proc jeml::source::cmd_port {name direction track} {
    variable current
    variable fixed
    need_cell
    if {$name in $fixed} {
        error "port $name belongs to the template and is not declared"
    }
    if {$direction ni {input output}} {
        error "port $name: direction '$direction' is not input or output"
    }
    if {[dict exists $current ports $name]} {
        error "port $name is declared twice"
    }
    dict set current ports $name [dict create direction $direction track $track]
}

proc jeml::source::cmd_device {name kind nets params place} {
    variable current
    need_cell
    if {[dict exists $current devices $name]} {
        error "device $name is declared twice"
    }
    set wanted [jeml::devices::terminals $kind]
    if {[llength $nets] % 2} {
        error "$name: nets '$nets' are not terminal and net pairs"
    }
    foreach terminal [dict keys $nets] {
        if {$terminal ni $wanted} {
            error "$name: $kind has no terminal '$terminal'"
        }
    }
    foreach terminal $wanted {
        if {![dict exists $nets $terminal]} {
            error "$name: terminal '$terminal' is not connected"
        }
    }
    jeml::devices::check_params $name $kind $params
    lassign $place x y orientation
    if {$orientation eq {}} {
        set orientation 0
    }
    jeml::devices::orient $orientation 0 0
    foreach value [list $x $y] {
        if {![string is double -strict $value] || ![jeml::template::on_grid $value]} {
            error "$name: place '$place' is not on the 5 nm grid"
        }
    }
    dict set current devices $name [dict create kind $kind nets $nets params $params \
        x $x y $y orientation $orientation]
}

proc jeml::source::cmd_wire {layer width net args} {
    variable current
    variable layers
    need_cell
    if {$layer ni $layers} {
        error "wire on '$layer': layer is not one of $layers"
    }
    if {![string is double -strict $width] || $width <= 0} {
        error "wire of $net: width '$width' is no positive number"
    }
    if {[llength $args] < 2} {
        error "wire of $net needs two points or more"
    }
    set points {}
    foreach point $args {
        if {[llength $point] != 2} {
            error "wire of $net: point '$point' is not 'x y'"
        }
        lassign $point x y
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "wire of $net: point '$point' is not numeric"
        }
        lappend points [list $x $y]
    }
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points $index-1] ax ay
        lassign [lindex $points $index] bx by
        if {$ax != $bx && $ay != $by} {
            error "wire of $net: segment $ax,$ay to $bx,$by is not horizontal or vertical"
        }
    }
    dict lappend current wires [dict create layer $layer width $width net $net points $points]
}

proc jeml::source::cmd_via {kind net x y {columns 1} {rows 1}} {
    variable current
    variable vias
    need_cell
    if {![dict exists $vias $kind]} {
        error "via '$kind' is not one of [dict keys $vias]"
    }
    foreach value [list $x $y] {
        if {![string is double -strict $value]} {
            error "via of $net: position '$x $y' is not numeric"
        }
    }
    foreach value [list $columns $rows] {
        if {![string is integer -strict $value] || $value < 1} {
            error "via of $net: array '$columns $rows' is not two counts"
        }
    }
    dict lappend current vias [dict create kind $kind net $net x $x y $y columns $columns rows $rows]
}

# Bias nets of the template that this cell drives, as the row's bias cell.
proc jeml::source::cmd_drives {args} {
    variable current
    need_cell
    foreach net $args {
        if {$net ni {VCS VREF}} {
            error "only the bias nets VCS and VREF can be driven, not '$net'"
        }
        if {$net in [dict get $current drives]} {
            error "bias net $net is driven twice"
        }
        dict lappend current drives $net
    }
}

# A substrate tie (ptap1) to VEE.
proc jeml::source::cmd_tap {x0 y0 x1 y1} {
    variable current
    need_cell
    dict lappend current taps [tie_rect tap $x0 $y0 $x1 $y1]
}

# An n-well tie in its own NWell, which joins the well of a PMOS it overlaps.
# Its active must stay outside the PMOS's outline to keep clear of the thick
# oxide (TGO.b), and a wire brings its net to it.
proc jeml::source::cmd_ntap {x0 y0 x1 y1} {
    variable current
    need_cell
    dict lappend current ntaps [tie_rect ntap $x0 $y0 $x1 $y1]
}

proc jeml::source::tie_rect {kind x0 y0 x1 y1} {
    foreach value [list $x0 $y0 $x1 $y1] {
        if {![string is double -strict $value]} {
            error "$kind '$x0 $y0 $x1 $y1' is not numeric"
        }
    }
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "$kind '$x0 $y0 $x1 $y1' is empty"
    }
    return [list $x0 $y0 $x1 $y1]
}

# Where a wire meets a device terminal, as "x y" in the cell.
proc jeml::source::term {device terminal} {
    variable current
    need_cell
    if {![dict exists $current devices $device]} {
        error "term: no device '$device' is declared yet"
    }
    set found [dict get $current devices $device]
    lassign [jeml::devices::terminal_point [dict get $found kind] [dict get $found params] $terminal] \
        layer x y
    lassign [jeml::devices::orient [dict get $found orientation] $x $y] x y
    return [list [round [expr {$x + [dict get $found x]}]] [round [expr {$y + [dict get $found y]}]]]
}

# Terminal centres can fall between grid points, so they are snapped to 5 nm.
proc jeml::source::round {um} {
    set step [jeml::template::nm $jeml::template::grid]
    return [jeml::template::um [expr {$step * round([jeml::template::nm $um] / double($step))}]]
}

# ---- checks --------------------------------------------------------------------

proc jeml::source::nets {cell} {
    variable fixed
    set found [concat [dict keys [dict get $cell ports]] $fixed]
    dict for {name device} [dict get $cell devices] {
        foreach net [dict values [dict get $device nets]] {
            if {$net ni $found} {
                lappend found $net
            }
        }
    }
    return $found
}

proc jeml::source::check {cell} {
    variable fixed
    set name [dict get $cell name]
    if {[dict get $cell sites] eq {}} {
        error "$name: 'sites' is missing"
    }
    if {![dict size [dict get $cell devices]]} {
        error "$name: no devices"
    }
    set sites [dict get $cell sites]
    set width [jeml::template::width $sites]

    # ports on their tracks, true pin left of its complement
    set used {}
    dict for {port info} [dict get $cell ports] {
        set track [dict get $info track]
        if {[catch {jeml::template::track_x $track $sites} message]} {
            error "$name: port $port: $message"
        }
        if {[dict exists $used $track]} {
            error "$name: ports [dict get $used $track] and $port share track $track"
        }
        dict set used $track $port
    }
    dict for {port info} [dict get $cell ports] {
        if {[string match *_N $port]} {
            set true [string range $port 0 end-2]
            if {![dict exists $cell ports $true]} {
                error "$name: $port has no true pin $true"
            }
            set left [dict get $cell ports $true track]
            if {[dict get $info track] != $left + 1} {
                error "$name: $port must sit on the track right of $true"
            }
        }
    }

    # every net reached by a device, every port used
    set connected {}
    dict for {device info} [dict get $cell devices] {
        foreach net [dict values [dict get $info nets]] {
            dict incr connected $net
        }
    }
    foreach port [dict keys [dict get $cell ports]] {
        if {![dict exists $connected $port]} {
            error "$name: port $port reaches no device"
        }
    }
    dict for {net count} $connected {
        if {$count < 2 && $net ni [dict keys [dict get $cell ports]] && $net ni $fixed} {
            error "$name: net $net reaches only one terminal"
        }
    }
    foreach wire [dict get $cell wires] {
        if {[dict get $wire net] ni [nets $cell]} {
            error "$name: a wire names net [dict get $wire net], which no device or port has"
        }
    }
    foreach via [dict get $cell vias] {
        if {[dict get $via net] ni [nets $cell]} {
            error "$name: a via names net [dict get $via net], which no device or port has"
        }
    }

    # devices inside the cell
    dict for {device info} [dict get $cell devices] {
        set outline [jeml::devices::place_rect \
            [jeml::devices::outline [dict get $info kind] [dict get $info params]] \
            [dict get $info orientation] [dict get $info x] [dict get $info y]]
        lassign [lmap value $outline {jeml::template::nm $value}] x0 y0 x1 y1
        if {$x0 < 0 || $y0 < 0 || $x1 > [jeml::template::nm $width]
                || $y1 > [jeml::template::nm $jeml::template::height]} {
            error "$name: device $device reaches outside the cell ($outline)"
        }
    }

    # device metal clear of the rails and the bias track
    set blocked [dict create metal1 [jeml::template::rail_rects $sites] \
        metal3 [jeml::template::track_rects $sites]]
    dict for {device info} [dict get $cell devices] {
        foreach shape [jeml::devices::metal_rects [dict get $info kind] [dict get $info params]] {
            set layer [lindex $shape 0]
            if {![dict exists $blocked $layer]} {
                continue
            }
            set placed [jeml::devices::place_rect [lrange $shape 1 end] \
                [dict get $info orientation] [dict get $info x] [dict get $info y]]
            dict for {net rect} [dict get $blocked $layer] {
                if {[touches $placed $rect]} {
                    error "$name: device $device draws $layer onto $net\
                        ([join [lmap value $placed {jeml::template::um [jeml::template::nm $value]}] { }])"
                }
            }
        }
    }
    return $cell
}

# Rectangles that overlap or share an edge are joined in the layout.
proc jeml::source::touches {one other} {
    lassign [lmap value $one {jeml::template::nm $value}] ax0 ay0 ax1 ay1
    lassign [lmap value $other {jeml::template::nm $value}] bx0 by0 bx1 by1
    return [expr {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1}]
}
