# ============================================================================
#  source.tcl    reader of the one-file cell sources
# ============================================================================

namespace eval jeml::source {
    namespace export *

    variable layers   {metal1 metal2 metal3}
    variable vias     {via1 {metal1 metal2} via2 {metal2 metal3}}
    variable fixed    {VCC VEE VCS VREF}
    variable current  {}

    # cores: blocks drawn once and placed by cells, read from core/ beside
    # the source that places them
    variable core_dir {}
    variable reading  {}
    variable mirrored {0 h 180 v}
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
    $reader alias core ::jeml::source::cmd_core
    foreach command {sites function enable clock port pins drives device wire via tap ntap place inline} {
        $reader alias $command ::jeml::source::cmd_$command
    }
    $reader alias term ::jeml::source::term
    variable core_dir
    variable reading
    set saved [list $core_dir $reading]
    set core_dir [file join [file dirname [file normalize $path]] core]
    set reading {}
    set failed [catch {$reader eval $text} message]
    interp delete $reader
    lassign $saved core_dir reading
    if {$failed} {
        set current {}
        error "$path: $message"
    }
    if {$current eq {}} {
        error "$path: no cell is defined"
    }
    if {[dict get $current kind] ne "cell"} {
        set current {}
        error "$path: a core is read only where a cell places it"
    }
    set cell [dict remove $current kind pins]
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

proc jeml::source::need_kind {kind command} {
    variable current
    if {[dict get $current kind] ne $kind} {
        error "'$command' belongs in a $kind, not in [dict get $current kind] [dict get $current name]"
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
    set current [empty cell $name]
    $reader eval $body
}

proc jeml::source::empty {kind name} {
    return [dict create kind $kind name $name sites {} function {} enable {} clock {} ports {} pins {} \
        devices {} wires {} vias {} taps {} ntaps {} drives {}]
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
    need_kind cell function
    dict set current function $text
}

# A latch's enable: the function holds while PIN is 0 and is followed while
# it is 1.
proc jeml::source::cmd_enable {pin} {
    storage_pin enable $pin
}

# A flip-flop's clock: the function is taken on each rising edge of PIN.
proc jeml::source::cmd_clock {pin} {
    storage_pin clock $pin
}

proc jeml::source::storage_pin {what pin} {
    variable current
    need_cell
    need_kind cell $what
    if {[dict get $current $what] ne {}} {
        error "$what is given twice"
    }
    dict set current $what $pin
}

proc jeml::source::cmd_port {name direction track} {
    variable current
    variable fixed
    need_cell
    need_kind cell port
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
    need_kind cell drives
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

# ---- cores -----------------------------------------------------------------------

# A core is read only through 'place'; its file is core/NAME.tcl beside the
# source that places it and holds one 'core NAME {...}'.
proc jeml::source::cmd_core {name body} {
    error "core $name is read only where a cell places it"
}

proc jeml::source::cmd_pins {args} {
    variable current
    variable fixed
    need_cell
    need_kind core pins
    foreach pin $args {
        if {$pin in $fixed} {
            error "pin $pin belongs to the template and is not declared"
        }
        if {$pin in [dict get $current pins]} {
            error "pin $pin is declared twice"
        }
        dict lappend current pins $pin
    }
}

# place INSTANCE CORE {X Y ?ORIENTATION?} {PIN NET ...}: devices become
# INSTANCE_<device>, inner nets INSTANCE_<net>, and each pin takes the net
# the map gives it.  The template's nets pass through.
proc jeml::source::cmd_place {instance name position nets} {
    need_cell
    if {![regexp {^[a-z][a-z0-9]*$} $instance]} {
        error "place: instance name '$instance' is not a lower-case word"
    }
    place_core "place $instance" ${instance}_ $name $position $nets
}

# inline CORE {X Y ?ORIENTATION?} {PIN NET ...}: as place, but devices and
# inner nets keep their own names, so an inner net joins the placer's net
# of the same name. A core that is split in two this way leaves the names
# of the cells that place it as they were.
proc jeml::source::cmd_inline {name position nets} {
    need_cell
    place_core "inline $name" {} $name $position $nets
}

proc jeml::source::place_core {what prefix name position nets} {
    variable current
    set core [read_core $name]
    lassign $position x y orientation
    if {$orientation eq {}} {
        set orientation 0
    }
    if {$orientation ni {0 MY}} {
        error "$what: orientation '$orientation' is not 0 or MY"
    }
    foreach {value step direction} [list $x $jeml::template::pitch across $y $jeml::template::track_pitch up] {
        if {![string is double -strict $value] || [jeml::template::nm $value] % [jeml::template::nm $step]} {
            error "$what: '$position' is off the template grid ($step um $direction)"
        }
    }
    if {[llength $nets] % 2} {
        error "$what: nets '$nets' are not pin and net pairs"
    }
    foreach pin [dict keys $nets] {
        if {$pin ni [dict get $core pins]} {
            error "$what: core $name has no pin $pin"
        }
    }
    foreach pin [dict get $core pins] {
        if {![dict exists $nets $pin]} {
            error "$what: pin $pin of core $name is given no net"
        }
    }
    set width [jeml::template::width [dict get $core sites]]
    set map [list [list $prefix $nets] [list $orientation $x $y $width]]

    dict for {device info} [dict get $core devices] {
        set placed $prefix$device
        if {[dict exists $current devices $placed]} {
            error "$what: device $placed is declared twice"
        }
        set net_map [dict create]
        dict for {terminal net} [dict get $info nets] {
            dict set net_map $terminal [map_net $map $net]
        }
        lassign [map_point $map [list [dict get $info x] [dict get $info y]]] dx dy
        set turned [map_orientation $orientation [dict get $info orientation] $placed]
        dict set current devices $placed [dict merge $info \
            [dict create nets $net_map x $dx y $dy orientation $turned]]
    }
    foreach wire [dict get $core wires] {
        dict lappend current wires [dict merge $wire [dict create net [map_net $map [dict get $wire net]] \
            points [lmap point [dict get $wire points] {map_point $map $point}]]]
    }
    foreach via [dict get $core vias] {
        lassign [map_point $map [list [dict get $via x] [dict get $via y]]] vx vy
        if {$orientation eq "MY"} {
            set pitch [expr {[dict get $jeml::layout::via_size [dict get $via kind]] + $jeml::layout::via_space}]
            set vx [round [expr {$vx - ([dict get $via columns] - 1) * $pitch}]]
        }
        dict lappend current vias [dict merge $via [dict create net [map_net $map [dict get $via net]] x $vx y $vy]]
    }
    foreach kind {taps ntaps} {
        foreach rect [dict get $core $kind] {
            lassign $rect x0 y0 x1 y1
            lassign [map_point $map [list $x0 $y0]] ax ay
            lassign [map_point $map [list $x1 $y1]] bx by
            dict lappend current $kind [list [expr {min($ax, $bx)}] $ay [expr {max($ax, $bx)}] $by]
        }
    }
}

proc jeml::source::map_net {map net} {
    variable fixed
    lassign [lindex $map 0] prefix nets
    if {[dict exists $nets $net]} {
        return [dict get $nets $net]
    }
    if {$net in $fixed} {
        return $net
    }
    return $prefix$net
}

proc jeml::source::map_point {map point} {
    lassign [lindex $map 1] orientation x y width
    lassign $point px py
    if {$orientation eq "MY"} {
        set px [expr {$width - $px}]
    }
    return [list [round [expr {$px + $x}]] [round [expr {$py + $y}]]]
}

# Mirroring a core flips each device left to right, which only a device at 0
# or 180 can take as one of the orientations that Magic places.
proc jeml::source::map_orientation {orientation device_orientation device} {
    variable mirrored
    if {$orientation eq "0"} {
        return $device_orientation
    }
    if {![dict exists $mirrored $device_orientation]} {
        error "place: device $device at $device_orientation cannot be mirrored"
    }
    return [dict get $mirrored $device_orientation]
}

# The core NAME as a dict, read in a reader of its own.
proc jeml::source::read_core {name} {
    variable current
    variable core_dir
    variable reading
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "place: core name '$name' is not a lower-case word"
    }
    if {$name in $reading} {
        error "core $name places itself (through [join [concat $reading $name] { > }])"
    }
    set path [file join $core_dir $name.tcl]
    if {![file readable $path]} {
        error "place: core $name has no source '$path'"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set saved [list $current $reading $core_dir]
    set current {}
    lappend reading $name
    set reader [interp create -safe]
    $reader alias core ::jeml::source::core_body $reader $name
    $reader alias cell ::jeml::source::cmd_cell_in_core
    foreach command {sites function enable clock port pins drives device wire via tap ntap place inline} {
        $reader alias $command ::jeml::source::cmd_$command
    }
    $reader alias term ::jeml::source::term
    set failed [catch {$reader eval $text} message]
    interp delete $reader
    set core $current
    lassign $saved current reading core_dir
    if {$failed} {
        error "core $name: $message"
    }
    if {$core eq {}} {
        error "core $name: '$path' defines no core"
    }
    check_core $core
    return $core
}

proc jeml::source::core_body {reader wanted name body} {
    variable current
    if {$current ne {}} {
        error "a source holds one core, and '[dict get $current name]' came first"
    }
    if {$name ne $wanted} {
        error "core/$wanted.tcl defines core '$name'"
    }
    set current [empty core $name]
    $reader eval $body
}

proc jeml::source::cmd_cell_in_core {args} {
    error "a core source holds a core, not a cell"
}

proc jeml::source::check_core {core} {
    set name [dict get $core name]
    if {[dict get $core sites] eq {}} {
        error "core $name: 'sites' is missing"
    }
    if {![dict size [dict get $core devices]]} {
        error "core $name: no devices"
    }
    if {![llength [dict get $core pins]]} {
        error "core $name: no pins"
    }
    set width [jeml::template::nm [jeml::template::width [dict get $core sites]]]
    dict for {device info} [dict get $core devices] {
        set outline [jeml::devices::place_rect \
            [jeml::devices::outline [dict get $info kind] [dict get $info params]] \
            [dict get $info orientation] [dict get $info x] [dict get $info y]]
        lassign [lmap value $outline {jeml::template::nm $value}] x0 y0 x1 y1
        if {$x0 < 0 || $x1 > $width || $y0 < 0 || $y1 > [jeml::template::nm $jeml::template::height]} {
            error "core $name: device $device reaches outside the core ($outline)"
        }
    }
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

    # the enable of a latch and the clock of a flip-flop are input pairs
    if {[dict get $cell enable] ne {} && [dict get $cell clock] ne {}} {
        error "$name: a cell has an enable or a clock, not both"
    }
    foreach what {enable clock} {
        set pin [dict get $cell $what]
        if {$pin eq {}} {
            continue
        }
        if {[dict get $cell function] eq {}} {
            error "$name: $what $pin is given to a cell with no function"
        }
        foreach port [list $pin ${pin}_N] {
            if {![dict exists $cell ports $port] || [dict get $cell ports $port direction] ne "input"} {
                error "$name: $what $pin needs input ports $pin and ${pin}_N"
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
