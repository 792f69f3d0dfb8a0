# ============================================================================
#  libread.tcl    reader of the characteriser's Liberty files
# ============================================================================

namespace eval jeml::libread {
    namespace export *

    # thresholds every library must give
    variable thresholds {
        input_threshold_pct_rise       output_threshold_pct_rise
        slew_lower_threshold_pct_rise  slew_upper_threshold_pct_rise
        input_threshold_pct_fall       output_threshold_pct_fall
        slew_lower_threshold_pct_fall  slew_upper_threshold_pct_fall
    }

    # table variables the reader can take as slew first, load second
    variable slew_variables {input_net_transition input_transition_time}
    variable load_variables {total_output_net_capacitance}

    # constraint tables vary the related pin's slew first, the constrained pin's second
    variable related_variable     related_pin_transition
    variable constrained_variable constrained_pin_transition

    variable timing_tables     {cell_rise cell_fall rise_transition fall_transition}
    variable constraint_tables {rise_constraint fall_constraint}
    variable power_tables      {rise_power fall_power}

    # timing types by the tables they carry
    variable delay_types      {combinational rising_edge falling_edge}
    variable constraint_types {setup_rising setup_falling hold_rising hold_falling}
    variable pulse_types      {min_pulse_width}
    variable senses           {positive_unate negative_unate non_unate}

    # groups that store a state, and the expressions each holds
    variable state_keys {latch {enable data_in} ff {clocked_on next_state}}

    # timing types read from a foreign library, whose other arcs are left out
    variable foreign_types {combinational rising_edge falling_edge
                            setup_rising setup_falling hold_rising hold_falling}

    # scanner state of the file being read
    variable path   {}
    variable tokens {}
    variable next   0

    # A foreign library (the kit's) is read one cell at a time, and groups,
    # arcs and templates that the reader does not take are left out rather
    # than refused. The library's own files are read whole and strictly.
    variable foreign 0

    # files parsed, as {path {text tree} ...}
    variable parsed {}
}

# ---- tokens --------------------------------------------------------------------

# Tokens as {kind text line}, kind being word, string or one of ( ) { } : ; ,
proc jeml::libread::scan_text {text} {
    variable path
    set tokens {}
    set line 1
    set length [string length $text]
    set position 0
    while {$position < $length} {
        set char [string index $text $position]
        if {[string is space $char]} {
            regexp -start $position {\A\s+} $text blank
            incr line [regexp -all \n $blank]
            incr position [string length $blank]
        } elseif {[string range $text $position [expr {$position + 1}]] eq "/*"} {
            set close [string first */ $text [expr {$position + 2}]]
            if {$close < 0} {
                error "$path line $line: the comment is never closed"
            }
            incr line [regexp -all \n [string range $text $position $close]]
            set position [expr {$close + 2}]
        } elseif {$char eq "\\"} {
            if {![regexp -start $position {\A\\[ \t\r]*\n} $text continuation]} {
                error "$path line $line: a backslash that does not end the line"
            }
            incr line
            incr position [string length $continuation]
        } elseif {$char eq "\""} {
            set close [string first \" $text [expr {$position + 1}]]
            if {$close < 0} {
                error "$path line $line: the string is never closed"
            }
            set body [string range $text [expr {$position + 1}] [expr {$close - 1}]]
            lappend tokens [list string [regsub -all {\\[ \t\r]*\n} $body {}] $line]
            incr line [regexp -all \n $body]
            set position [expr {$close + 1}]
        } elseif {[string first $char "(){}:;,"] >= 0} {
            lappend tokens [list $char $char $line]
            incr position
        } else {
            regexp -start $position {\A[^\s(){}:;,"\\]+} $text word
            lappend tokens [list word $word $line]
            incr position [string length $word]
        }
    }
    return $tokens
}

# ---- statements ----------------------------------------------------------------

proc jeml::libread::peek {} {
    variable tokens
    variable next
    return [lindex $tokens $next]
}

proc jeml::libread::take {kinds what} {
    variable tokens
    variable next
    variable path
    if {$next >= [llength $tokens]} {
        error "$path: the file ends where $what was expected"
    }
    lassign [lindex $tokens $next] kind text line
    if {$kind ni $kinds} {
        error "$path line $line: found '$text' where $what was expected"
    }
    incr next
    return [list $kind $text $line]
}

# One statement as a dict of kind (simple, complex or group), name, line and
# value, args or body.
proc jeml::libread::statement {} {
    variable path
    lassign [take word "an attribute or group name"] - name line
    lassign [take {: (} "':' or '(' after '$name'"] kind
    if {$kind eq ":"} {
        lassign [take {word string} "a value of '$name'"] - value
        take ";" "';' after the value of '$name'"
        return [dict create kind simple name $name line $line value $value]
    }

    set args {}
    set lines {}
    if {[lindex [peek] 0] ne ")"} {
        while 1 {
            lassign [take {word string} "an argument of '$name'"] - value at
            lappend args $value
            lappend lines $at
            lassign [take {, )} "',' or ')' in the arguments of '$name'"] kind
            if {$kind eq ")"} {
                break
            }
        }
    } else {
        take ")" "')'"
    }

    lassign [take {; \{} "';' or '\{' after '$name (...)'"] kind
    if {$kind eq ";"} {
        return [dict create kind complex name $name line $line args $args lines $lines]
    }
    set body {}
    while {[lindex [peek] 0] ne "\}"} {
        if {[peek] eq {}} {
            error "$path: the file ends inside '$name ([join $args {, }])' opened at line $line"
        }
        lappend body [statement]
    }
    take "\}" "'\}'"
    return [dict create kind group name $name line $line args $args body $body]
}

proc jeml::libread::parse {text} {
    variable tokens
    variable next
    variable path
    set tokens [scan_text $text]
    set next 0
    if {![llength $tokens]} {
        error "$path holds no library"
    }
    set top [statement]
    if {[peek] ne {}} {
        lassign [peek] - text line
        error "$path line $line: '$text' follows the end of the library"
    }
    if {[dict get $top kind] ne "group" || [dict get $top name] ne "library"} {
        error "$path line [dict get $top line]: the file does not open with a library group"
    }
    return $top
}

# ---- values --------------------------------------------------------------------

proc jeml::libread::where {statement} {
    variable path
    return "$path line [dict get $statement line]"
}

proc jeml::libread::number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$where: '$text' is no number"
    }
    scan $text %g value
    return $value
}

proc jeml::libread::numbers {text where} {
    set values {}
    foreach word [split $text ,] {
        lappend values [number [string trim $word] $where]
    }
    return $values
}

# Simple attributes of BODY by name, each given once.
proc jeml::libread::simple {body context} {
    set found [dict create]
    foreach item $body {
        if {[dict get $item kind] ne "simple"} {
            continue
        }
        set name [dict get $item name]
        if {[dict exists $found $name]} {
            error "[where $item]: $context gives '$name' twice"
        }
        dict set found $name [dict get $item value]
    }
    return $found
}

proc jeml::libread::need {attributes names context statement} {
    foreach name $names {
        if {![dict exists $attributes $name]} {
            error "[where $statement]: $context has no '$name'"
        }
    }
}

proc jeml::libread::one_arg {statement} {
    set args [dict get $statement args]
    if {[llength $args] != 1} {
        error "[where $statement]: '[dict get $statement name]' takes one name, not '[join $args {, }]'"
    }
    return [lindex $args 0]
}

# The one complex attribute NAME of BODY, or nothing.
proc jeml::libread::complex {body name} {
    set found {}
    foreach item $body {
        if {[dict get $item kind] eq "complex" && [dict get $item name] eq $name} {
            if {$found ne {}} {
                error "[where $item]: '$name' is given twice"
            }
            set found $item
        }
    }
    return $found
}

proc jeml::libread::index {statement} {
    if {[llength [dict get $statement args]] != 1} {
        error "[where $statement]: [dict get $statement name] takes one quoted list"
    }
    set index [numbers [lindex [dict get $statement args] 0] [where $statement]]
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        if {$high <= $low} {
            error "[where $statement]: [dict get $statement name] does not rise ([join $index {, }])"
        }
    }
    return $index
}

# ---- groups --------------------------------------------------------------------

proc jeml::libread::template {statement} {
    variable foreign
    variable slew_variables
    variable load_variables
    variable related_variable
    variable constrained_variable
    set name [one_arg $statement]
    set context "template $name"
    set body [dict get $statement body]
    set attributes [simple $body $context]

    # a pulse width varies with the related pin's slew alone
    if {![dict exists $attributes variable_2] && [dict exists $attributes variable_1]
            && [dict get $attributes variable_1] eq $related_variable} {
        set item [complex $body index_1]
        if {$item eq {}} {
            error "[where $statement]: $context has no index_1"
        }
        if {[complex $body index_2] ne {}} {
            error "[where $statement]: $context has an index_2 but no variable_2"
        }
        return [dict create variable_1 $related_variable variable_2 {} kind pulse index_1 [index $item]]
    }
    need $attributes {variable_1 variable_2} $context $statement
    set first [dict get $attributes variable_1]
    set second [dict get $attributes variable_2]
    if {$first in $slew_variables && $second in $load_variables} {
        set kind slew_load
    } elseif {$first eq $related_variable && $second eq $constrained_variable} {
        set kind constraint
    } elseif {$foreign && $first eq $constrained_variable && $second eq $related_variable} {
        set kind swapped
    } else {
        error "[where $statement]: $context varies $first and $second, not an input slew and\
            then an output load, nor the related pin's slew and then the constrained pin's"
    }
    set result [dict create variable_1 $first variable_2 $second kind $kind]
    foreach key {index_1 index_2} {
        set item [complex $body $key]
        if {$item eq {}} {
            error "[where $statement]: $context has no $key"
        }
        dict set result $key [index $item]
    }
    return $result
}

# {index_1 index_2 values} of one table, checked against its index.
proc jeml::libread::table {statement templates context} {
    variable constraint_tables
    set name [dict get $statement name]
    set template [one_arg $statement]
    if {![dict exists $templates $template]} {
        error "[where $statement]: $name of $context uses the unknown template '$template'"
    }
    set wanted [expr {$name in $constraint_tables ? {constraint swapped pulse} : {slew_load}}]
    set kind [dict get $templates $template kind]
    if {$kind eq "other"} {
        error "[where $statement]: $name of $context uses template '$template', which is refused:\
            [dict get $templates $template fault]"
    }
    if {$kind ni $wanted} {
        error "[where $statement]: $name of $context uses template '$template', which varies\
            [join [concat [dict get $templates $template variable_1] [dict get $templates $template variable_2]] { and }]"
    }
    set body [dict get $statement body]
    if {$kind eq "pulse"} {
        return [pulse_table $statement [dict get $templates $template] $name $context]
    }
    set result [dict create]
    foreach key {index_1 index_2} {
        set item [complex $body $key]
        if {$item eq {}} {
            dict set result $key [dict get $templates $template $key]
        } else {
            dict set result $key [index $item]
        }
    }
    set item [complex $body values]
    if {$item eq {}} {
        error "[where $statement]: $name of $context has no values"
    }
    variable path
    set rows {}
    foreach text [dict get $item args] at [dict get $item lines] {
        lappend rows [numbers $text "$path line $at"]
    }
    set wanted_rows [llength [dict get $result index_1]]
    set wanted_columns [llength [dict get $result index_2]]
    if {[llength $rows] != $wanted_rows} {
        error "[where $item]: $name of $context has [llength $rows] rows, where index_1 has $wanted_rows"
    }
    set count 0
    foreach row $rows at [dict get $item lines] {
        incr count
        if {[llength $row] != $wanted_columns} {
            error "$path line $at: row $count of $name of $context has [llength $row] values, where index_2 has $wanted_columns"
        }
    }
    dict set result values $rows
    if {$kind eq "swapped"} {
        return [transpose $result]
    }
    return $result
}

# TABLE with its two axes exchanged, so that a constraint table of a foreign
# library varies the related pin's slew first, as the library's own do.
proc jeml::libread::transpose {table} {
    set rows {}
    set count [llength [dict get $table index_1]]
    for {set column 0} {$column < [llength [dict get $table index_2]]} {incr column} {
        set row {}
        for {set line 0} {$line < $count} {incr line} {
            lappend row [lindex [dict get $table values] $line $column]
        }
        lappend rows $row
    }
    return [dict create index_1 [dict get $table index_2] index_2 [dict get $table index_1] values $rows]
}

# {kind pulse index_1 values}: a table of one row over the related pin's slew.
proc jeml::libread::pulse_table {statement template name context} {
    variable path
    set body [dict get $statement body]
    set index [dict get $template index_1]
    set item [complex $body index_1]
    if {$item ne {}} {
        set index [index $item]
    }
    set item [complex $body values]
    if {$item eq {}} {
        error "[where $statement]: $name of $context has no values"
    }
    if {[llength [dict get $item args]] != 1} {
        error "[where $item]: $name of $context has [llength [dict get $item args]] rows, where a pulse width has one"
    }
    set values [numbers [lindex [dict get $item args] 0] "$path line [lindex [dict get $item lines] 0]"]
    if {[llength $values] != [llength $index]} {
        error "[where $item]: $name of $context has [llength $values] values, where index_1 has [llength $index]"
    }
    return [dict create kind pulse index_1 $index values $values]
}

# The tables of a timing or internal_power group, by name; any other group
# inside it, or a table given twice, is refused.
proc jeml::libread::tables {statement templates context allowed} {
    set result [dict create]
    foreach item [dict get $statement body] {
        set name [dict get $item name]
        if {[dict get $item kind] ne "group"} {
            continue
        }
        if {$name ni $allowed} {
            error "[where $item]: $context holds '$name', which this reader does not take"
        }
        if {[dict exists $result $name]} {
            error "[where $item]: $context gives $name twice"
        }
        dict set result $name [table $item $templates $context]
    }
    return $result
}

# A delay arc (combinational or from a clock edge) or a setup or hold
# constraint. A group with no timing_type is combinational.
proc jeml::libread::timing {statement templates pin} {
    variable timing_tables
    variable constraint_tables
    variable delay_types
    variable constraint_types
    variable pulse_types
    variable senses
    set context "a timing group of $pin"
    set attributes [simple [dict get $statement body] $context]
    need $attributes related_pin $context $statement
    set type combinational
    if {[dict exists $attributes timing_type]} {
        set type [dict get $attributes timing_type]
    }
    if {$type in $delay_types} {
        need $attributes timing_sense $context $statement
        if {[dict get $attributes timing_sense] ni $senses} {
            error "[where $statement]: $context has timing_sense '[dict get $attributes timing_sense]',\
                not one of [join $senses {, }]"
        }
        set allowed $timing_tables
    } elseif {$type in $constraint_types || $type in $pulse_types} {
        set allowed $constraint_tables
    } else {
        error "[where $statement]: $context has timing_type '$type', which this reader does not take"
    }
    set result [dict create]
    foreach key {related_pin timing_sense timing_type when} {
        if {[dict exists $attributes $key]} {
            dict set result $key [dict get $attributes $key]
        }
    }
    set context "the arc from [dict get $attributes related_pin] to $pin"
    dict set result tables [tables $statement $templates $context $allowed]

    # a pulse width takes one-row tables, and a setup or hold none
    dict for {name table} [dict get $result tables] {
        set pulse [expr {[dict exists $table kind] && [dict get $table kind] eq "pulse"}]
        if {$pulse != ($type in $pulse_types)} {
            error "[where $statement]: $name of $context is [expr {$pulse ? "a pulse-width table" : "a table of two slews"}], which a $type group does not take"
        }
    }
    return $result
}

proc jeml::libread::internal_power {statement templates pin} {
    variable power_tables
    set context "the internal power of $pin"
    set attributes [simple [dict get $statement body] $context]
    set result [dict create]
    if {[dict exists $attributes related_pin]} {
        dict set result related_pin [dict get $attributes related_pin]
        set context "$context from [dict get $attributes related_pin]"
    }
    dict set result tables [tables $statement $templates $context $power_tables]
    return $result
}

# Whether a foreign timing group is of a type the reader leaves out, such as
# a recovery, removal or pulse-width arc.
proc jeml::libread::left_out {statement} {
    variable foreign_types
    set type combinational
    foreach item [dict get $statement body] {
        if {[dict get $item kind] eq "simple" && [dict get $item name] eq "timing_type"} {
            set type [dict get $item value]
        }
    }
    return [expr {$type ni $foreign_types}]
}

proc jeml::libread::pin {statement templates cell} {
    variable foreign
    set name [one_arg $statement]
    set context "pin $name of $cell"
    set attributes [simple [dict get $statement body] $context]
    need $attributes direction $context $statement
    set result [dict create direction [dict get $attributes direction]]
    foreach key {capacitance rise_capacitance fall_capacitance min_pulse_width_high min_pulse_width_low} {
        if {[dict exists $attributes $key]} {
            dict set result $key [number [dict get $attributes $key] "[where $statement] $context $key"]
        }
    }
    if {[dict exists $attributes clock]} {
        set clock [dict get $attributes clock]
        if {$clock ni {true false}} {
            error "[where $statement]: $context gives clock as '$clock', neither true nor false"
        }
        dict set result clock $clock
    }
    if {[dict exists $attributes function]} {
        dict set result function [dict get $attributes function]
    }
    dict set result timing {}
    dict set result internal_power {}
    foreach item [dict get $statement body] {
        if {[dict get $item kind] ne "group"} {
            continue
        }
        if {$foreign && ([dict get $item name] ne "timing" || [left_out $item])} {
            continue
        }
        switch -- [dict get $item name] {
            timing {
                dict lappend result timing [timing $item $templates $name]
            }
            internal_power {
                dict lappend result internal_power [internal_power $item $templates $name]
            }
            default {
                error "[where $item]: $context holds '[dict get $item name]', which this reader does not take"
            }
        }
    }
    return $result
}

proc jeml::libread::cell {statement templates} {
    variable foreign
    variable state_keys
    set name [one_arg $statement]
    set context "cell $name"
    set body [dict get $statement body]
    set attributes [simple $body $context]
    need $attributes area $context $statement
    set result [dict create area [number [dict get $attributes area] "[where $statement] $context area"]]
    if {[dict exists $attributes cell_leakage_power]} {
        dict set result cell_leakage_power [number [dict get $attributes cell_leakage_power] \
            "[where $statement] $context cell_leakage_power"]
    }
    dict set result leakage_power {}
    dict set result pg_pins {}
    dict set result pins {}
    foreach item $body {
        if {[dict get $item kind] ne "group"} {
            continue
        }
        switch -- [dict get $item name] {
            leakage_power {
                set state [simple [dict get $item body] "leakage power of $name"]
                need $state value "leakage power of $name" $item
                set leakage [dict create]
                if {[dict exists $state when]} {
                    dict set leakage when [dict get $state when]
                }
                dict set leakage value [number [dict get $state value] "[where $item] leakage power of $name"]
                dict lappend result leakage_power $leakage
            }
            pg_pin {
                set pg [one_arg $item]
                if {[dict exists $result pg_pins $pg]} {
                    error "[where $item]: $context gives pg_pin $pg twice"
                }
                dict set result pg_pins $pg [simple [dict get $item body] "pg_pin $pg of $name"]
            }
            pin {
                set pin [one_arg $item]
                if {[dict exists $result pins $pin]} {
                    error "[where $item]: $context gives pin $pin twice"
                }
                dict set result pins $pin [pin $item $templates $name]
            }
            latch - ff {
                set kind [dict get $item name]
                if {[dict exists $result $kind]} {
                    error "[where $item]: $context gives a second $kind group"
                }
                if {[dict exists $result latch] || [dict exists $result ff]} {
                    error "[where $item]: $context gives both a latch and an ff group"
                }
                set state_item $item
                dict set result $kind [state_group $item $name $kind [dict get $state_keys $kind]]
            }
            default {
                if {!$foreign} {
                    error "[where $item]: $context holds '[dict get $item name]', which this reader does not take"
                }
            }
        }
    }

    # The latch or ff group may come before the pins it names. The next
    # state of a flip-flop may also name its own state.
    foreach {kind keys} $state_keys {
        if {![dict exists $result $kind]} {
            continue
        }
        set group [dict get $result $kind]
        foreach key $keys {
            foreach word [regexp -all -inline {[A-Za-z_]\w*} [dict get $group $key]] {
                if {$key eq "next_state" && $word in [list [dict get $group state] [dict get $group negated]]} {
                    continue
                }
                if {![dict exists $result pins $word] || [dict get $result pins $word direction] ne "input"} {
                    error "[where $state_item]: the $kind of $name takes $key from $word, which is no input pin"
                }
            }
        }
    }
    return $result
}

# {state STATE negated NEGATED KEY EXPRESSION ...} of a latch or ff group
# such as ff (IQ, IQN), which holds each of KEYS. The library's own groups
# hold nothing else, so a flip-flop's clear and preset are refused there.
proc jeml::libread::state_group {statement cell kind keys} {
    variable foreign
    set context "the $kind of $cell"
    set names [dict get $statement args]
    if {[llength $names] != 2} {
        error "[where $statement]: $context takes a state and its negation, not '[join $names {, }]'"
    }
    foreach word $names {
        if {![regexp {^[A-Za-z_]\w*$} $word]} {
            error "[where $statement]: $context names its state '$word', which is no identifier"
        }
    }
    if {[lindex $names 0] eq [lindex $names 1]} {
        error "[where $statement]: $context gives its state and negation one name, [lindex $names 0]"
    }
    set attributes [simple [dict get $statement body] $context]
    need $attributes $keys $context $statement
    foreach key $keys {
        if {[string trim [dict get $attributes $key]] eq {}} {
            error "[where $statement]: $context has an empty $key"
        }
    }
    if {!$foreign} {
        foreach item [dict get $statement body] {
            if {[dict get $item kind] ne "simple" || [dict get $item name] ni $keys} {
                error "[where $item]: $context holds '[dict get $item name]', which this reader does not take"
            }
        }
    }

    # a foreign flip-flop keeps its clear and preset beside the keys
    set result [dict create state [lindex $names 0] negated [lindex $names 1]]
    foreach key $keys {
        dict set result $key [dict get $attributes $key]
    }
    dict for {key value} $attributes {
        if {![dict exists $result $key]} {
            dict set result $key $value
        }
    }
    return $result
}

# ---- the library ---------------------------------------------------------------

# The statement tree of FILE. Each tree is kept for as long as its file
# holds the same text, because the kit's library takes a second to parse and
# a datasheet reads it for each kit cell.
proc jeml::libread::parse_file {file} {
    variable path
    variable parsed
    set path $file
    if {![file readable $file]} {
        error "Liberty file '$file' cannot be read"
    }
    set handle [open $file]
    set text [::read $handle]
    close $handle
    if {[dict exists $parsed $file] && [lindex [dict get $parsed $file] 0] eq $text} {
        return [lindex [dict get $parsed $file] 1]
    }
    set top [parse $text]
    dict set parsed $file [list $text $top]
    return $top
}

# Name, units and thresholds of the library TOP. A foreign library need not
# give its thresholds.
proc jeml::libread::header {top} {
    variable foreign
    variable thresholds
    set body [dict get $top body]
    set name [one_arg $top]
    set context "library $name"
    set attributes [simple $body $context]
    need $attributes time_unit $context $top
    if {!$foreign} {
        need $attributes $thresholds $context $top
    }
    set unit [complex $body capacitive_load_unit]
    if {$unit eq {}} {
        error "[where $top]: $context has no capacitive_load_unit"
    }
    set unit_args [dict get $unit args]
    if {[llength $unit_args] != 2} {
        error "[where $unit]: capacitive_load_unit takes a number and a unit, not '[join $unit_args {, }]'"
    }
    set library [dict create \
        name                 $name \
        time_unit            [dict get $attributes time_unit] \
        capacitive_load_unit [list [number [lindex $unit_args 0] [where $unit]] [lindex $unit_args 1]]]
    if {[dict exists $attributes leakage_power_unit]} {
        dict set library leakage_power_unit [dict get $attributes leakage_power_unit]
    }
    foreach key $thresholds {
        if {[dict exists $attributes $key]} {
            dict set library thresholds $key [number [dict get $attributes $key] "[where $top] $key"]
        }
    }
    return $library
}

# Templates by name. Those of a foreign library that the reader does not
# take are kept as {kind other fault MESSAGE}, so that only a table that
# uses one is refused.
proc jeml::libread::templates {top} {
    variable foreign
    set templates [dict create]
    foreach item [dict get $top body] {
        if {[dict get $item kind] ne "group" || [dict get $item name] ni {lu_table_template power_lut_template}} {
            continue
        }
        set template [one_arg $item]
        if {[dict exists $templates $template]} {
            error "[where $item]: template $template is given twice"
        }
        if {[catch {template $item} read options]} {
            if {!$foreign} {
                return -options $options $read
            }
            set read [dict create kind other fault $read]
        }
        dict set templates $template $read
    }
    return $templates
}

proc jeml::libread::read {file} {
    variable foreign
    set foreign 0
    set top [parse_file $file]
    set body [dict get $top body]
    set library [header $top]
    set context "library [dict get $library name]"

    # templates first, since tables may come before them in the file
    dict set library templates [templates $top]

    dict set library cells {}
    foreach item $body {
        if {[dict get $item kind] ne "group"} {
            continue
        }
        switch -- [dict get $item name] {
            lu_table_template - power_lut_template - operating_conditions {}
            cell {
                set cell [one_arg $item]
                if {[dict exists $library cells $cell]} {
                    error "[where $item]: cell $cell is given twice"
                }
                dict set library cells $cell [cell $item [dict get $library templates]]
            }
            default {
                error "[where $item]: $context holds '[dict get $item name]', which this reader does not take"
            }
        }
    }
    return $library
}

# The library FILE of another vendor, such as the kit's, with the one cell
# CELL in its cells. Whatever the reader does not take is left out.
proc jeml::libread::read_cell {file cell} {
    variable foreign
    set foreign 1
    try {
        set top [parse_file $file]
        set library [header $top]
        dict set library templates [templates $top]
        set found {}
        foreach item [dict get $top body] {
            if {[dict get $item kind] eq "group" && [dict get $item name] eq "cell" && [one_arg $item] eq $cell} {
                if {$found ne {}} {
                    error "[where $item]: cell $cell is given twice"
                }
                set found $item
            }
        }
        if {$found eq {}} {
            error "Liberty file '$file' has no cell $cell"
        }
        dict set library cells $cell [jeml::libread::cell $found [dict get $library templates]]
    } finally {
        set foreign 0
    }
    return $library
}

# The one timing group of PIN of CELL, which NAME describes, from RELATED and of
# timing_type TYPE when one is given.
proc jeml::libread::arc {cell name pin related {type {}}} {
    if {![dict exists $cell pins $pin]} {
        error "$name has no pin $pin"
    }
    set found {}
    foreach timing [dict get $cell pins $pin timing] {
        set here combinational
        if {[dict exists $timing timing_type]} {
            set here [dict get $timing timing_type]
        }
        if {[dict get $timing related_pin] ne $related || ($type ne {} && $here ne $type)} {
            continue
        }
        if {$found ne {}} {
            error "pin $pin of $name has two [string trim "$type arcs"] from $related"
        }
        set found $timing
    }
    if {$found eq {}} {
        error "pin $pin of $name has no [string trim "$type arc"] from $related"
    }
    return $found
}

# ---- table lookup --------------------------------------------------------------

# {low high share} of VALUE between two neighbours of INDEX.
proc jeml::libread::bracket {index value what unit} {
    set first [lindex $index 0]
    set last [lindex $index end]
    if {![string is double -strict $value] || $value < $first || $value > $last} {
        error "$what $value $unit lies outside the table's range $first to $last $unit"
    }
    set count [llength $index]
    if {$count == 1} {
        return {0 0 0.0}
    }
    for {set low 0} {$low < $count - 2} {incr low} {
        if {$value < [lindex $index $low+1]} {
            break
        }
    }
    set high [expr {$low + 1}]
    set share [expr {($value - [lindex $index $low]) / double([lindex $index $high] - [lindex $index $low])}]
    return [list $low $high $share]
}

# Bilinear value of TABLE at SLEW (ns) and LOAD (pF), or at the related and
# constrained pin's slews of a constraint table, named so by AXES. Neighbours
# are weighted as (1 - t) * a + t * b, so a grid point returns its entry exactly.
proc jeml::libread::lookup {table slew load {axes {{slew ns} {load pF}}}} {
    lassign $axes first second
    lassign [bracket [dict get $table index_1] $slew {*}$first] row_low row_high row_share
    lassign [bracket [dict get $table index_2] $load {*}$second] column_low column_high column_share
    set values [dict get $table values]
    set sides {}
    foreach row [list $row_low $row_high] {
        set a [lindex $values $row $column_low]
        set b [lindex $values $row $column_high]
        lappend sides [expr {(1.0 - $column_share) * $a + $column_share * $b}]
    }
    lassign $sides a b
    return [expr {(1.0 - $row_share) * $a + $row_share * $b}]
}

# Constraint TABLE at the related pin's slew RELATED and the constrained
# pin's slew CONSTRAINED, both in ns.
proc jeml::libread::constraint {table related constrained} {
    return [lookup $table $related $constrained {{{related slew} ns} {{constrained slew} ns}}]
}
