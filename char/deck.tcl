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
    set words {}
    foreach {time volts} $points {
        lappend words [format "%.6g %.6g" $time $volts]
    }
    return "v$node $node 0 pwl([join $words { }])"
}

# Transition run: the switched input rises at RISE_START and falls at
# FALL_START, each edge a straight ramp of RAMP seconds, with the complement
# opposite and the side inputs held. Every output carries LOAD farads.
proc jeml::deck::transition {setup corner kit netlist input side ramp load timing} {
    lassign $timing rise_start rise_end fall_start fall_end stop
    set vdd [dict get $corner vdd]
    set title [format "%s %s rise and fall, ramp %.4g ps, load %.4g fF, %s" \
        [dict get $setup name] $input [expr {$ramp * 1e12}] [expr {$load * 1e15}] [dict get $corner name]]
    set lines [list [header $title $kit $corner $netlist] [harness $setup $vdd]]

    foreach true [input_pairs $setup] {
        lassign [levels $setup $true $vdd] low high
        set node [string tolower $true]
        if {$true eq $input} {
            lappend lines [pwl $node [list 0 $low $rise_start $low $rise_end $high $fall_start $high $fall_end $low $stop $low]]
            lappend lines [pwl ${node}_n [list 0 $high $rise_start $high $rise_end $low $fall_start $low $fall_end $high $stop $high]]
        } else {
            if {![dict exists $side $true]} {
                error "side state gives no value for input $true"
            }
            set value [dict get $side $true]
            lappend lines "v$node $node 0 [expr {$value ? $high : $low}]"
            lappend lines "v${node}_n ${node}_n 0 [expr {$value ? $low : $high}]"
        }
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
    set step [expr {min($ramp / 20.0, 2e-12)}]
    lappend lines ".option klu reltol=1e-4 abstol=1e-12 vntol=1e-7 method=gear"
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "option numdgt=9"
    lappend lines [format "tran %.6g %.12g 0 %.6g" $step $stop $step]
    lappend lines "wrdata wave.txt [join $saved { }]"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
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
