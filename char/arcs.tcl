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
