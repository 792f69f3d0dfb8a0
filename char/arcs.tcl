# ============================================================================
#  arcs.tcl    arcs, senses and side states from a cell's function
# ============================================================================

namespace eval jeml::arcs {
    namespace export *
}

# {OUTPUT EXPRESSION} from a function line such as "Y = A & B".
proc jeml::arcs::parse {text} {
    if {![regexp {^\s*(\w+)\s*=\s*(.+?)\s*$} $text -> output expression]} {
        error "function '$text' is not of the form OUTPUT = EXPRESSION"
    }
    if {![regexp {^[\w\s&|^!()]+$} $expression]} {
        error "function '$text' uses an operator other than & | ^ ! and parentheses"
    }
    return [list $output $expression]
}

proc jeml::arcs::inputs {expression} {
    set names {}
    foreach name [regexp -all -inline {[A-Za-z_]\w*} $expression] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    return $names
}

# Value (0 or 1) of EXPRESSION with VALUES, a dict of input to 0 or 1.
proc jeml::arcs::evaluate {expression values} {
    set tcl [string map {! "!" ^ "^" & "&&" | "||"} $expression]
    set tcl [string map {&& " && " || " || "} $tcl]
    foreach name [inputs $expression] {
        if {![dict exists $values $name]} {
            error "no value for input $name"
        }
        regsub -all "\\m$name\\M" $tcl [dict get $values $name] tcl
    }
    # ^ on 0 and 1 is the exclusive or
    return [expr "($tcl) ? 1 : 0"]
}

# Every assignment of 0 and 1 to NAMES, as dicts, the first name counting
# fastest.
proc jeml::arcs::assignments {names} {
    set result {}
    for {set code 0} {$code < (1 << [llength $names])} {incr code} {
        set values [dict create]
        set bit 0
        foreach name $names {
            dict set values $name [expr {($code >> $bit) & 1}]
            incr bit
        }
        lappend result $values
    }
    return $result
}

# Every arc of OUTPUT = EXPRESSION and of its complement OUTPUT_N:
# {output input sense sides}, sides being the side states that let the input
# through, each a dict of the other inputs.
proc jeml::arcs::list_arcs {function} {
    lassign [parse $function] output expression
    set names [inputs $expression]
    set arcs {}
    foreach input $names {
        set others [lsearch -all -inline -not -exact $names $input]
        set sides {}
        set senses {}
        foreach side [assignments $others] {
            set low  [evaluate $expression [dict merge $side [dict create $input 0]]]
            set high [evaluate $expression [dict merge $side [dict create $input 1]]]
            if {$low == $high} {
                continue
            }
            lappend sides $side
            lappend senses [expr {$high ? "positive_unate" : "negative_unate"}]
        }
        if {![llength $sides]} {
            continue
        }
        set unique [lsort -unique $senses]
        set sense [expr {[llength $unique] == 1 ? [lindex $unique 0] : "non_unate"}]
        set inverse [dict get {positive_unate negative_unate negative_unate positive_unate non_unate non_unate} $sense]
        lappend arcs [list $output $input $sense $sides]
        lappend arcs [list ${output}_N $input $inverse $sides]
    }
    return $arcs
}

# The Liberty function of each output: OUTPUT and its complement.
proc jeml::arcs::functions {function} {
    lassign [parse $function] output expression
    return [list $output $expression ${output}_N "!($expression)"]
}

# ---- latches --------------------------------------------------------------------

# Arcs of a latch that follows FUNCTION while ENABLE is 1: those of the
# function with ENABLE at 1 beside every side state, and the opening edge of
# ENABLE to the output and its complement. Each arc carries its timing type.
proc jeml::arcs::latch_arcs {function enable} {
    lassign [parse $function] output expression
    if {$enable in [inputs $expression]} {
        error "enable $enable is also an input of '$function'"
    }
    set arcs {}
    foreach arc [list_arcs $function] {
        lassign $arc pin input sense sides
        set open {}
        foreach side $sides {
            lappend open [dict merge $side [dict create $enable 1]]
        }
        lappend arcs [list $pin $input $sense $open combinational]
    }
    foreach pin [list $output ${output}_N] {
        lappend arcs [list $pin $enable non_unate {{}} rising_edge]
    }
    return $arcs
}

# Liberty's view of a latch: its outputs as the stored state and its
# complement, and the latch group itself.
proc jeml::arcs::latch_functions {function} {
    lassign [parse $function] output expression
    return [list $output IQ ${output}_N IQN]
}

proc jeml::arcs::latch_group {function enable} {
    lassign [parse $function] output expression
    return [dict create state {IQ IQN} enable $enable data_in $expression]
}

# Two assignments of the inputs of FUNCTION, the first giving 0 and the
# second 1.
proc jeml::arcs::both_values {function} {
    lassign [parse $function] output expression
    set found [dict create]
    foreach values [assignments [inputs $expression]] {
        set value [evaluate $expression $values]
        if {![dict exists $found $value]} {
            dict set found $value $values
        }
    }
    if {[dict size $found] < 2} {
        error "function '$function' is constant, so a latch of it stores nothing"
    }
    return [list [dict get $found 0] [dict get $found 1]]
}

# Every legal static state of a latch: the inputs of FUNCTION, ENABLE and the
# stored output. With ENABLE at 1 the output follows the function; at 0 it
# holds either value.
proc jeml::arcs::latch_states {function enable} {
    lassign [parse $function] output expression
    set states {}
    foreach values [assignments [inputs $expression]] {
        foreach open {1 0} {
            set stored [expr {$open ? [list [evaluate $expression $values]] : {0 1}}]
            foreach value $stored {
                lappend states [dict merge $values [dict create $enable $open $output $value]]
            }
        }
    }
    return $states
}

# ---- toggle stages ----------------------------------------------------------------

# A flip-flop of FUNCTION clocked on the rising edge of CLOCK, which must be
# a toggle stage: the output's next value is its own negation.
proc jeml::arcs::toggle_check {function clock} {
    lassign [parse $function] output expression
    if {[inputs $expression] ne [list $output]} {
        error "function '$function' clocked on $clock is no toggle stage: only $output = !$output can be characterised as a flip-flop yet"
    }
    foreach value {0 1} {
        if {[evaluate $expression [dict create $output $value]] == $value} {
            error "function '$function' clocked on $clock is no toggle stage: $output keeps its value at $value"
        }
    }
    return $output
}

# The rising edge of CLOCK to the output and its complement.
proc jeml::arcs::toggle_arcs {function clock} {
    set output [toggle_check $function $clock]
    return [list [list $output $clock non_unate {{}} rising_edge] \
        [list ${output}_N $clock non_unate {{}} rising_edge]]
}

proc jeml::arcs::flop_group {function clock} {
    toggle_check $function $clock
    return [dict create state {IQ IQN} clocked_on $clock next_state IQN]
}

# Static states of a toggle stage in the order a clock walks through them
# from power-up: each rising edge toggles the output, each falling edge
# leaves it.
proc jeml::arcs::toggle_states {function clock} {
    set output [toggle_check $function $clock]
    return [list [dict create $clock 0 $output 0] [dict create $clock 1 $output 1] \
        [dict create $clock 0 $output 1] [dict create $clock 1 $output 0]]
}
