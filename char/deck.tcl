# ============================================================================
#  deck.tcl    ngspice decks of the characteriser
# ============================================================================

namespace eval jeml::deck {
    namespace export *
}

# Supplies and bias sources of a cell at a corner: {source node volts ...}.
# VCC is vdd and VEE is 0; a bias port given as "open" gets no source.
proc jeml::deck::supplies {setup vdd} {
    set sources [list vvcc vcc $vdd vvee vee 0]
    if {[dict exists $setup bias]} {
        dict for {port value} [dict get $setup bias] {
            if {$value eq "open"} {
                continue
            }
            lappend sources v[string tolower $port] [string tolower $port] [jeml::config::volts $value $vdd]
        }
    }
    return $sources
}

# NETLISTS holds the cell's own netlist and those of the cells its fixture
# places.
proc jeml::deck::header {title kit corner netlists} {
    set lines [list "* $title"]
    lappend lines [jeml::config::model_lines $kit $corner]
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    foreach netlist $netlists {
        lappend lines ".include \"$netlist\""
    }
    return [join $lines \n]
}

# The cell, its supplies and its fixture. Each rail and bias port of the cell
# reaches its net through a zero-volt meter (vmeter_<port>), so the power the
# cell itself draws can be told from that of the fixture.
proc jeml::deck::harness {setup vdd} {
    set name [dict get $setup name]
    set nodes {}
    set meters {}
    foreach port [dict get $setup ports] {
        set node [string tolower $port]
        if {$port in [rails $setup]} {
            lappend meters "vmeter_$node $node ${node}_cell 0"
            set node ${node}_cell
        }
        lappend nodes $node
    }
    set lines [list "xdut $nodes $name" {*}$meters]
    foreach {source node volts} [supplies $setup $vdd] {
        lappend lines "$source $node 0 $volts"
    }
    if {[dict exists $setup fixture]} {
        lappend lines [string trim [dict get $setup fixture]]
    }
    return [join $lines \n]
}

# Rail and bias ports of the cell: every port that is no signal.
proc jeml::deck::rails {setup} {
    set result {}
    foreach port [dict get $setup ports] {
        if {$port ni [dict get $setup inputs] && $port ni [dict get $setup outputs]} {
            lappend result $port
        }
    }
    return $result
}

# Power into the cell through its rail and bias ports, as an ngspice expression.
proc jeml::deck::rail_power {setup} {
    set terms {}
    foreach port [rails $setup] {
        set node [string tolower $port]
        lappend terms "v($node) * i(vmeter_$node)"
    }
    return [join $terms { + }]
}

# A piece-wise linear source for a true input and its complement.
proc jeml::deck::pwl {node points} {
    return "v$node $node 0 pwl([point_words $points])"
}

# Transition run: the switched input rises at RISE_START and falls at
# FALL_START, each edge a straight ramp of RAMP seconds, with the complement
# opposite and the side inputs held. Every output carries LOAD farads.
proc jeml::deck::transition {setup corner kit netlist input side ramp load timing} {
    lassign [transition_netlist $setup $corner $kit $netlist $input $side $ramp $load $timing] lines saved step
    lappend lines {*}[transient $step [lindex $timing end] $saved]
    return [join $lines \n]\n
}

# Transition runs of one switched input, side state and ramp as separate
# transients of one ngspice run, which reads the kit's models once. Each of
# ANALYSES, {load timing wave}, puts LOAD farads on every output, moves the
# input's edges to its TIMING and writes WAVE.
proc jeml::deck::transition_loads {setup corner kit netlist input side ramp analyses} {
    lassign [lindex $analyses 0] load timing
    lassign [transition_netlist $setup $corner $kit $netlist $input $side $ramp $load $timing] lines saved step
    set node [string tolower $input]
    lappend lines {*}[control 1]
    foreach analysis $analyses {
        lassign $analysis load timing wave
        lassign [input_points $setup $input [dict get $corner vdd] $timing] true complement
        foreach output [dict get $setup outputs] {
            lappend lines [format "alter cload_%s %.6g" [string tolower $output] $load]
        }
        lappend lines [alter_pwl $node $true] [alter_pwl ${node}_n $complement]
        lappend lines [format "tran %.6g %.12g 0 %.6g" $step [lindex $timing end] $step]
        lappend lines "wrdata $wave [join $saved { }]"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Points of the switched input and its complement over TIMING.
proc jeml::deck::input_points {setup input vdd timing} {
    lassign $timing rise_start rise_end fall_start fall_end stop
    lassign [levels $setup $input $vdd] low high
    return [list [list 0 $low $rise_start $low $rise_end $high $fall_start $high $fall_end $low $stop $low] \
        [list 0 $high $rise_start $high $rise_end $low $fall_start $low $fall_end $high $stop $high]]
}

# {lines saved step}: the netlist of a transition run, the vectors it writes
# and its step limit.
proc jeml::deck::transition_netlist {setup corner kit netlist input side ramp load timing} {
    set vdd [dict get $corner vdd]
    set title [format "%s %s rise and fall, ramp %.4g ps, load %.4g fF, %s" \
        [dict get $setup name] $input [expr {$ramp * 1e12}] [expr {$load * 1e15}] [dict get $corner name]]
    set lines [list [header $title $kit $corner $netlist] [harness $setup $vdd]]

    foreach true [input_pairs $setup] {
        lassign [levels $setup $true $vdd] low high
        set node [string tolower $true]
        if {$true eq $input} {
            lassign [input_points $setup $input $vdd $timing] true_points complement_points
            lappend lines [pwl $node $true_points] [pwl ${node}_n $complement_points]
        } else {
            if {![dict exists $side $true]} {
                error "side state gives no value for input $true"
            }
            set value [dict get $side $true]
            lappend lines "v$node $node 0 [expr {$value ? $high : $low}]"
            lappend lines "v${node}_n ${node}_n 0 [expr {$value ? $low : $high}]"
        }
    }
    if {[dict exists $setup enable] && [dict get $setup enable] ne {}} {
        lassign [jeml::arcs::parse [dict get $setup function]] stored expression
        set values [dict merge $side [dict create $input 0]]
        lappend lines [nodesets $setup $vdd [jeml::arcs::evaluate $expression [dict remove $values [dict get $setup enable]]]]
    }
    set saved {}
    foreach output [dict get $setup outputs] {
        set node [string tolower $output]
        lappend lines "cload_$node $node 0 $load"
        lappend saved v($node)
    }
    set node [string tolower $input]
    lappend saved v($node) v(${node}_n) i(v$node) i(v${node}_n)
    foreach port [rails $setup] {
        set node [string tolower $port]
        lappend saved v($node) i(vmeter_$node)
    }
    return [list $lines $saved [expr {min($ramp / 20.0, 2e-12)}]]
}

# Times carry as many digits as the stop of a transient, because a source
# corner that rounds to just short of the stop leaves ngspice a step too
# small to take.
proc jeml::deck::point_words {points} {
    set words {}
    foreach {time volts} $points {
        lappend words [format "%.12g %.6g" $time $volts]
    }
    return [join $words { }]
}

# Solver options and the start of the control block, with the settings
# that wrdata needs where WAVES is set.
proc jeml::deck::control {waves} {
    set lines [list ".option klu reltol=1e-4 abstol=1e-12 vntol=1e-7 method=gear" ".control" "set num_threads=1"]
    if {$waves} {
        lappend lines "set wr_singlescale" "set wr_vecnames" "option numdgt=9"
    }
    return $lines
}

# Control lines of a transient that writes SAVED to wave.txt, at most STEP
# apart.
proc jeml::deck::transient {step stop saved} {
    set lines [control 1]
    lappend lines [format "tran %.6g %.12g 0 %.6g" $step $stop $step]
    lappend lines "wrdata wave.txt [join $saved { }]"
    lappend lines ".endc"
    lappend lines ".end"
    return $lines
}

# ---- latches --------------------------------------------------------------------

# Sources of a true input and its complement that start at VALUE and take
# each {time value} of CHANGES by a ramp of RAMP seconds from that time.
proc jeml::deck::steps {setup pin vdd value changes ramp stop} {
    lassign [step_points $setup $pin $vdd $value $changes $ramp $stop] node true_points complement_points
    return [list [pwl $node $true_points] [pwl ${node}_n $complement_points]]
}

# {node true_points complement_points} of the sources that steps gives.
proc jeml::deck::step_points {setup pin vdd value changes ramp stop} {
    lassign [levels $setup $pin $vdd] low high
    set true_points [list 0 [expr {$value ? $high : $low}]]
    set complement_points [list 0 [expr {$value ? $low : $high}]]
    set last 0
    foreach change $changes {
        lassign $change time next
        if {$time < $last} {
            error "input $pin changes at [format %.4g [expr {$time * 1e9}]] ns, before its last ramp ends"
        }
        lappend true_points $time [expr {$value ? $high : $low}] \
            [expr {$time + $ramp}] [expr {$next ? $high : $low}]
        lappend complement_points $time [expr {$value ? $low : $high}] \
            [expr {$time + $ramp}] [expr {$next ? $low : $high}]
        set value $next
        set last [expr {$time + $ramp}]
    }
    lappend true_points $stop [expr {$value ? $high : $low}]
    lappend complement_points $stop [expr {$value ? $low : $high}]
    return [list [string tolower $pin] $true_points $complement_points]
}

# A control line that moves the points of a source that pwl wrote.
proc jeml::deck::alter_pwl {node points} {
    return "alter @v$node\[pwl\] = \[ [point_words $points] \]"
}

# Starting guesses for the outputs of a latch, from the stored VALUE: a latch
# holds either value, and at the slow corner the operating point can fail to
# find the one that its inputs give.
proc jeml::deck::nodesets {setup vdd value} {
    lassign [jeml::arcs::parse [dict get $setup function]] stored expression
    set words {}
    foreach output [dict get $setup outputs] {
        lassign [dict get $setup levels $output] highest_low lowest_high
        set level [expr {($output eq $stored) == $value ? $lowest_high : $highest_low}]
        lappend words [format "v(%s)=%.6g" [string tolower $output] [jeml::config::volts $level $vdd]]
    }
    return ".nodeset [join $words { }]"
}

proc jeml::deck::loads {setup load} {
    set lines {}
    foreach output [dict get $setup outputs] {
        set node [string tolower $output]
        lappend lines "cload_$node $node 0 $load"
    }
    return $lines
}

proc jeml::deck::saved_nodes {setup pins} {
    set saved {}
    foreach output [dict get $setup outputs] {
        lappend saved v([string tolower $output])
    }
    foreach pin $pins {
        set node [string tolower $pin]
        lappend saved v($node) v(${node}_n) i(v$node) i(v${node}_n)
    }
    foreach port [rails $setup] {
        set node [string tolower $port]
        lappend saved v($node) i(vmeter_$node)
    }
    return $saved
}

# Clock run of a latch: it starts in the hold, from the operating point with
# DATA at the inputs and the other value stored, and the enable opens at OPEN
# and closes at CLOSE. Each of ANALYSES, {load stop wave}, where given, is a
# transient of its own with LOAD farads on every output, as in toggle_clock.
proc jeml::deck::clock {setup corner kit netlist data ramp load timing {analyses {}}} {
    lassign $timing open close stop
    set vdd [dict get $corner vdd]
    set enable [dict get $setup enable]
    lassign [jeml::arcs::parse [dict get $setup function]] stored expression
    set value [jeml::arcs::evaluate $expression $data]
    set title [format "%s %s opening edge to %d, ramp %.4g ps, load %.4g fF, %s" \
        [dict get $setup name] $enable $value [expr {$ramp * 1e12}] [expr {$load * 1e15}] [dict get $corner name]]
    set lines [list [header $title $kit $corner $netlist] [harness $setup $vdd]]

    foreach true [input_pairs $setup] {
        if {$true eq $enable} {
            lappend lines {*}[steps $setup $true $vdd 0 [list [list $open 1] [list $close 0]] $ramp $stop]
        } elseif {[dict exists $data $true]} {
            lappend lines {*}[steps $setup $true $vdd [dict get $data $true] {} $ramp $stop]
        } else {
            error "the clock run gives no value for input $true"
        }
    }
    lappend lines [held $setup $vdd [expr {!$value}]]
    lappend lines {*}[loads $setup $load]
    set step [expr {min($ramp / 20.0, 2e-12)}]
    set saved [saved_nodes $setup [list $enable]]
    if {![llength $analyses]} {
        lappend lines {*}[transient $step $stop $saved]
        return [join $lines \n]\n
    }
    lappend lines {*}[load_transients $setup $analyses $step $stop $saved "enable's"]
    return [join $lines \n]\n
}

# Control lines of transients of one run, {load end wave} each: every one
# sets the outputs' loads and runs in steps of at most STEP to its own end,
# which must not pass STOP, the end of the edges that WHAT names.
proc jeml::deck::load_transients {setup analyses step stop saved what} {
    set lines [control 1]
    foreach analysis $analyses {
        lassign $analysis load end wave
        if {$end > $stop} {
            error [format "a transient to %.4g ns runs past the %s end at %.4g ns" [expr {$end * 1e9}] $what [expr {$stop * 1e9}]]
        }
        foreach output [dict get $setup outputs] {
            lappend lines [format "alter cload_%s %.6g" [string tolower $output] $load]
        }
        lappend lines [format "tran %.6g %.12g 0 %.6g" $step $end $step]
        lappend lines "wrdata $wave [join $saved { }]"
    }
    lappend lines ".endc" ".end"
    return $lines
}

# The outputs of a latch holding VALUE, at the L0 levels of its enable. The
# operating point is found with them held there, because from a mere guess
# it can settle at the latch's balance point instead.
proc jeml::deck::held {setup vdd value} {
    lassign [jeml::arcs::parse [dict get $setup function]] stored expression
    lassign [levels $setup [dict get $setup enable] $vdd] low high
    set words {}
    foreach output [dict get $setup outputs] {
        set level [expr {($output eq $stored) == $value ? $high : $low}]
        lappend words [format "v(%s)=%.6g" [string tolower $output] $level]
    }
    return ".ic [join $words { }]"
}

# Constraint run of a latch: the enable's closing ramp starts at CLOSE and
# PIN's ramp at MOVE, from VALUE to its other level, with the other data
# inputs held at SIDE.
proc jeml::deck::constraint {setup corner kit netlist pin value side close close_ramp move move_ramp load stop} {
    set point [list $close $close_ramp $move $move_ramp $stop wave.txt]
    return [constraints $setup $corner $kit $netlist $pin $value $side $load [list $point]]
}

# Constraint runs of one PIN, VALUE and SIDE as separate transients of one
# ngspice run, which reads the kit's models once. Each of POINTS, {close
# close_ramp move move_ramp stop wave}, sets the sources to its ramps and
# writes WAVE.
proc jeml::deck::constraints {setup corner kit netlist pin value side load points} {
    set vdd [dict get $corner vdd]
    set enable [dict get $setup enable]
    lassign [lindex $points 0] close close_ramp move move_ramp stop
    set title [format "%s %s %s against the closing %s, ramps %.4g and %.4g ps, %s" \
        [dict get $setup name] $pin [expr {$value ? "falling" : "rising"}] $enable \
        [expr {$move_ramp * 1e12}] [expr {$close_ramp * 1e12}] [dict get $corner name]]
    if {[llength $points] > 1} {
        append title ", [llength $points] points"
    }
    set lines [list [header $title $kit $corner $netlist] [harness $setup $vdd]]
    foreach {node source} [constraint_sources $setup $vdd $pin $value $side {*}[lrange [lindex $points 0] 0 4]] {
        lappend lines [pwl $node $source]
    }
    lassign [jeml::arcs::parse [dict get $setup function]] stored expression
    lappend lines [nodesets $setup $vdd [jeml::arcs::evaluate $expression [dict merge $side [dict create $pin $value]]]]
    lappend lines {*}[loads $setup $load]
    set saved [saved_nodes $setup [list $enable $pin]]
    lappend lines {*}[control 1]
    foreach point $points {
        lassign $point close close_ramp move move_ramp stop wave
        if {[llength $points] > 1} {
            foreach {node source} [constraint_sources $setup $vdd $pin $value $side $close $close_ramp $move $move_ramp $stop] {
                lappend lines [alter_pwl $node $source]
            }
        }
        set step [expr {min(min($close_ramp, $move_ramp) / 20.0, 2e-12)}]
        lappend lines [format "tran %.6g %.12g 0 %.6g" $step $stop $step]
        lappend lines "wrdata $wave [join $saved { }]"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# {node points ...} of every input source of a constraint run, each true
# input and then its complement.
proc jeml::deck::constraint_sources {setup vdd pin value side close close_ramp move move_ramp stop} {
    set enable [dict get $setup enable]
    set sources {}
    foreach true [input_pairs $setup] {
        if {$true eq $enable} {
            set points [step_points $setup $true $vdd 1 [list [list $close 0]] $close_ramp $stop]
        } elseif {$true eq $pin} {
            set points [step_points $setup $true $vdd $value [list [list $move [expr {!$value}]]] $move_ramp $stop]
        } elseif {[dict exists $side $true]} {
            set points [step_points $setup $true $vdd [dict get $side $true] {} $move_ramp $stop]
        } else {
            error "side state gives no value for input $true"
        }
        lassign $points node true_points complement_points
        lappend sources $node $true_points ${node}_n $complement_points
    }
    return $sources
}

# Static power of a latch. Operating points would settle a holding latch at
# either value, so one transient walks through the STATES: each opens the
# enable with data that give the stored value, closes it where the state
# holds, sets the data, and is measured at its end. Prints as the leakage
# deck does.
proc jeml::deck::latch_static {setup corner kit netlist states ramp span} {
    set vdd [dict get $corner vdd]
    set enable [dict get $setup enable]
    set function [dict get $setup function]
    lassign [jeml::arcs::parse $function] output expression
    set title [format "%s static power, %s" [dict get $setup name] [dict get $corner name]]
    set lines [list [header $title $kit $corner $netlist] [harness $setup $vdd]]
    set pairs [input_pairs $setup]
    set givers [jeml::arcs::both_values $function]

    set changes [dict create]
    set samples {}
    set start 0.0
    foreach state $states {
        set giving [lindex $givers [dict get $state $output]]
        set plan [list [list 0.0 [dict merge $giving [dict create $enable 1]]]]
        if {![dict get $state $enable]} {
            lappend plan [list [expr {0.25 * $span}] [dict create $enable 0]]
        }
        lappend plan [list [expr {0.5 * $span}] [dict remove $state $output]]
        foreach step $plan {
            lassign $step offset values
            dict for {pin value} $values {
                dict lappend changes $pin [list [expr {$start + $offset}] $value]
            }
        }
        set start [expr {$start + $span}]
        lappend samples [list $state [expr {$start - 0.05 * $span}]]
    }
    set stop $start

    foreach true $pairs {
        if {![dict exists $changes $true]} {
            error "the static run gives no value for input $true"
        }
        set list [dict get $changes $true]
        set value [lindex $list 0 1]
        lappend lines {*}[steps $setup $true $vdd $value [lrange $list 1 end] $ramp $stop]
    }
    lappend lines [nodesets $setup $vdd [dict get [lindex $states 0] $output]]

    set terms [list [rail_power $setup]]
    foreach true $pairs {
        set node [string tolower $true]
        lappend terms "-v($node) * i(v$node)" "-v(${node}_n) * i(v${node}_n)"
    }
    lappend lines {*}[static_samples $setup $terms $ramp $stop $samples]
    return [join $lines \n]\n
}

# Control lines of a static-power transient in steps of a quarter RAMP: the
# power of TERMS, the VCC current and every output's level, measured and
# printed at each {state time} of SAMPLES.
proc jeml::deck::static_samples {setup terms ramp stop samples} {
    set lines [control 0]
    lappend lines [format "tran %.6g %.12g 0 %.6g" [expr {$ramp / 4.0}] $stop [expr {$ramp / 4.0}]]
    lappend lines "let cell_power = [join $terms { + }]"
    lappend lines "let cell_current = i(vmeter_vcc)"
    foreach sample $samples {
        lassign $sample state time
        set name [state_name $state]
        lappend lines [format "meas tran power_%s find cell_power at=%.12g" $name $time]
        lappend lines "print power_$name"
        lappend lines [format "meas tran current_%s find cell_current at=%.12g" $name $time]
        lappend lines "print current_$name"
        foreach pin [dict get $setup outputs] {
            set node [string tolower $pin]
            lappend lines [format "meas tran level_%s_%s find v(%s) at=%.12g" $node $name $node $time]
            lappend lines "print level_${node}_$name"
        }
    }
    lappend lines ".endc"
    lappend lines ".end"
    return $lines
}

# Operating points, one per legal input state, printing the power that the
# cell draws through its rail, bias and input ports as power_<state>. The
# fixture's own supply current is left out.
proc jeml::deck::leakage {setup corner kit netlist states} {
    set vdd [dict get $corner vdd]
    set title [format "%s static power, %s" [dict get $setup name] [dict get $corner name]]
    set lines [list [header $title $kit $corner $netlist] [harness $setup $vdd]]
    set pairs [input_pairs $setup]
    foreach true $pairs {
        set node [string tolower $true]
        lappend lines "v$node $node 0 0"
        lappend lines "v${node}_n ${node}_n 0 0"
    }
    lappend lines ".control"
    lappend lines "set num_threads=1"
    foreach state $states {
        set terms [list [rail_power $setup]]
        foreach true $pairs {
            lassign [levels $setup $true $vdd] low high
            set value [dict get $state $true]
            set node [string tolower $true]
            set true_volts [expr {$value ? $high : $low}]
            set complement_volts [expr {$value ? $low : $high}]
            lappend lines "alter v$node dc = $true_volts"
            lappend lines "alter v${node}_n dc = $complement_volts"
            lappend terms "-v($node) * i(v$node)" "-v(${node}_n) * i(v${node}_n)"
        }
        set name [state_name $state]
        lappend lines "op"
        lappend lines "let power_$name = [join $terms { + }]"
        lappend lines "print power_$name"
        lappend lines "let current_$name = i(vmeter_vcc)"
        lappend lines "print current_$name"
        foreach output [dict get $setup outputs] {
            set node [string tolower $output]
            lappend lines "let level_${node}_$name = v($node)"
            lappend lines "print level_${node}_$name"
        }
    }
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

proc jeml::deck::state_name {state} {
    set words {}
    dict for {pin value} $state {
        lappend words [string tolower $pin]$value
    }
    return [join $words _]
}

# The true inputs: every input that has its complement X_N among the inputs.
proc jeml::deck::input_pairs {setup} {
    set pairs {}
    set inputs [dict get $setup inputs]
    foreach pin $inputs {
        if {[string match *_N $pin]} {
            continue
        }
        if {"${pin}_N" ni $inputs} {
            error "input $pin has no complement ${pin}_N"
        }
        lappend pairs $pin
    }
    return $pairs
}

proc jeml::deck::levels {setup pin vdd} {
    if {![dict exists $setup levels $pin]} {
        error "the configuration gives input $pin no levels"
    }
    lassign [dict get $setup levels $pin] low high
    return [list [jeml::config::volts $low $vdd] [jeml::config::volts $high $vdd]]
}

# ---- toggle stages --------------------------------------------------------------

# The net of the start entry that holds the complement of NET: X and X_N,
# or x and x_n.
proc jeml::deck::partner {start net} {
    foreach candidate [list [regsub {_[Nn]$} $net {}] ${net}_N ${net}_n] {
        if {$candidate ne $net && [dict exists $start $candidate]} {
            return $candidate
        }
    }
    error "start net $net has no complement among the start nets"
}

# Nets of a toggle stage holding STORED with its clock at CLOCK, as an .ic
# line. The start entry gives power-up, stored 0 with the clock low. Its
# outputs swap with their complements where 1 is stored. Its other nets are
# the master's, which hold the complement of the output while the clock is
# low and the output's value while it is high, so they swap where STORED
# and CLOCK differ.
proc jeml::deck::toggle_held {setup vdd clock stored} {
    if {![dict exists $setup start] || ![dict size [dict get $setup start]]} {
        error "the configuration gives cell [dict get $setup name] no start nets, so its stored value cannot be set"
    }
    set start [dict get $setup start]
    foreach output [dict get $setup outputs] {
        if {![dict exists $start $output]} {
            error "the start nets of cell [dict get $setup name] leave out output $output"
        }
    }
    set words {}
    dict for {net value} $start {
        if {$net in [dict get $setup outputs]} {
            set swapped $stored
        } else {
            set swapped [expr {$stored != $clock}]
        }
        if {$swapped} {
            set value [dict get $start [partner $start $net]]
        }
        set node [string tolower $net]
        if {$net ni [dict get $setup ports]} {
            set node xdut.$node
        }
        lappend words [format "v(%s)=%.6g" $node [jeml::config::volts $value $vdd]]
    }
    return ".ic [join $words { }]"
}

# Clock runs of a toggle stage: each starts settled with the clock low and
# the complement of VALUE stored, and the clock rises at the first of EDGES
# and falls at the second, the third being the source's end. Each of
# ANALYSES, {load stop wave}, is a transient of its own from the operating
# point, with LOAD farads on every output, that writes WAVE.
proc jeml::deck::toggle_clock {setup corner kit netlist value ramp edges analyses} {
    lassign $edges open close end
    if {$end < $close + $ramp} {
        error [format "the clock ends at %.4g ns, before its falling ramp at %.4g ns is over" [expr {$end * 1e9}] [expr {$close * 1e9}]]
    }
    set vdd [dict get $corner vdd]
    set clock [dict get $setup clock]
    set title [format "%s %s rising edge to %d, ramp %.4g ps, %d loads, %s" \
        [dict get $setup name] $clock $value [expr {$ramp * 1e12}] [llength $analyses] [dict get $corner name]]
    set lines [list [header $title $kit $corner $netlist] [harness $setup $vdd]]
    lappend lines {*}[steps $setup $clock $vdd 0 [list [list $open 1] [list $close 0]] $ramp $end]
    lappend lines [toggle_held $setup $vdd 0 [expr {!$value}]]
    lappend lines {*}[loads $setup [lindex $analyses 0 0]]

    # Steps of 2 ps whatever the ramp. A twentieth of the sharpest ramp
    # doubles the run's time and moves its delays and slews by 0.3 ps or less.
    set saved [saved_nodes $setup [list $clock]]
    lappend lines {*}[load_transients $setup $analyses 2e-12 $end $saved "clock's"]
    return [join $lines \n]\n
}

# A clock pulse, high for EDGE high and low for EDGE low, between 50 %
# points WIDTH apart, its first ramp starting at START. A pulse shorter than
# its ramp is the sum of two ramps, so it ends short of the far level.
proc jeml::deck::pulse_points {low high edge width ramp start stop} {
    set from [expr {$edge eq "high" ? $low : $high}]
    set to   [expr {$edge eq "high" ? $high : $low}]
    set times [lsort -real -unique [list 0 $start [expr {$start + $ramp}] \
        [expr {$start + $width}] [expr {$start + $width + $ramp}] $stop]]
    set points {}
    foreach time $times {
        set up   [expr {max(0.0, min(1.0, ($time - $start) / $ramp))}]
        set down [expr {max(0.0, min(1.0, ($time - $start - $width) / $ramp))}]
        lappend points $time [expr {$from + ($to - $from) * ($up - $down)}]
    }
    return $points
}

# Pulse run of a toggle stage. A high pulse starts settled with the clock
# low and 0 stored, so its rising edge must toggle the output. A low pulse
# starts settled with the clock high and 1 stored, so the master must take
# the new value while the clock is low for the closing edge to toggle it.
proc jeml::deck::toggle_pulse {setup corner kit netlist edge width ramp load start stop} {
    if {$edge ni {high low}} {
        error "a pulse is high or low, not '$edge'"
    }
    if {$width <= 0} {
        error [format "a pulse %.4g ps wide has no width" [expr {$width * 1e12}]]
    }
    set vdd [dict get $corner vdd]
    set clock [dict get $setup clock]
    set title [format "%s %s %s pulse %.4g ps wide, ramp %.4g ps, %s" \
        [dict get $setup name] $clock $edge [expr {$width * 1e12}] [expr {$ramp * 1e12}] [dict get $corner name]]
    set lines [list [header $title $kit $corner $netlist] [harness $setup $vdd]]
    lassign [levels $setup $clock $vdd] low high
    set node [string tolower $clock]
    set true [pulse_points $low $high $edge $width $ramp $start $stop]
    set complement [pulse_points $high $low $edge $width $ramp $start $stop]
    lappend lines [pwl $node $true] [pwl ${node}_n $complement]
    if {$edge eq "high"} {
        lappend lines [toggle_held $setup $vdd 0 0]
    } else {
        lappend lines [toggle_held $setup $vdd 1 1]
    }
    lappend lines {*}[loads $setup $load]
    lappend lines {*}[transient 2e-12 $stop [saved_nodes $setup [list $clock]]]
    return [join $lines \n]\n
}

# Static power of a toggle stage: one transient from power-up through
# STATES, which toggle_states gives in the order the clock reaches them,
# each held for SPAN and measured at its end. Prints as the leakage deck
# does.
proc jeml::deck::toggle_static {setup corner kit netlist states ramp span} {
    set vdd [dict get $corner vdd]
    set clock [dict get $setup clock]
    lassign [jeml::arcs::parse [dict get $setup function]] output expression
    set title [format "%s static power, %s" [dict get $setup name] [dict get $corner name]]
    set lines [list [header $title $kit $corner $netlist] [harness $setup $vdd]]

    set first [lindex $states 0]
    if {[dict get $first $clock] != 0 || [dict get $first $output] != 0} {
        error "the static run starts at power-up, with $clock and $output at 0"
    }
    set changes {}
    set samples {}
    set start 0.0
    set previous {}
    foreach state $states {
        if {$previous ne {}} {
            set rising [expr {[dict get $state $clock] && ![dict get $previous $clock]}]
            set falling [expr {![dict get $state $clock] && [dict get $previous $clock]}]
            set toggled [expr {[dict get $state $output] != [dict get $previous $output]}]
            if {!($rising && $toggled) && !($falling && !$toggled)} {
                error "state [state_name $state] does not follow [state_name $previous] by one clock edge"
            }
            lappend changes [list $start [dict get $state $clock]]
        }
        set previous $state
        set start [expr {$start + $span}]
        lappend samples [list $state [expr {$start - 0.05 * $span}]]
    }
    set stop $start
    lappend lines {*}[steps $setup $clock $vdd 0 $changes $ramp $stop]
    lappend lines [toggle_held $setup $vdd 0 0]

    set node [string tolower $clock]
    set terms [list [rail_power $setup] "-v($node) * i(v$node)" "-v(${node}_n) * i(v${node}_n)"]
    lappend lines {*}[static_samples $setup $terms $ramp $stop $samples]
    return [join $lines \n]\n
}
