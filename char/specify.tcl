# ============================================================================
#  specify.tcl    Verilog models timed from a Liberty file
# ============================================================================
#
# tclsh char/specify.tcl -lib LIBERTY -out DIR CELL ...

namespace eval jeml::specify {
    namespace export *
    variable home [file dirname [file normalize [info script]]]
}

source [file join [file dirname $jeml::specify::home] tcl jeml.tcl]
source [file join $jeml::specify::home libread.tcl]

# ---- functions -----------------------------------------------------------------

# Verilog expression of a Liberty function, which may hold only ! & | ^,
# parentheses, the constants 0 and 1 and the names in INPUTS.
proc jeml::specify::expression {function inputs context} {
    if {[string trim $function] eq {}} {
        error "$context: the function is empty"
    }
    if {![regexp {^[\w\s&|^!()]+$} $function]} {
        error "$context: function \"$function\" uses an operator other than ! & | ^"
    }
    if {[regexp {[\w)]\s+[\w(!]} $function]} {
        error "$context: function \"$function\" joins two operands with a space"
    }
    foreach word [regexp -all -inline {\w+} $function] {
        if {$word ni {0 1} && $word ni $inputs} {
            error "$context: function \"$function\" names $word, which is no input of the cell"
        }
    }

    # Tcl shares the operators, so expr with every name at 0 rejects a
    # garbled expression such as one with unbalanced parentheses.
    set verilog [string trim [string map {! ~} $function]]
    if {[catch {expr [regsub -all {[A-Za-z_]\w*} $verilog 0]}]} {
        error "$context: function \"$function\" is no well-formed expression"
    }

    # parentheses around a single name
    while {[regsub -all {\(\s*(\w+)\s*\)} $verilog {\1} verilog]} {}
    return $verilog
}

# ---- delays --------------------------------------------------------------------

proc jeml::specify::is_constraint {arc} {
    return [expr {[dict exists $arc timing_type] && [regexp {^(setup|hold)_} [dict get $arc timing_type]]}]
}

proc jeml::specify::is_pulse {arc} {
    return [expr {[dict exists $arc timing_type] && [dict get $arc timing_type] eq "min_pulse_width"}]
}

# {first second} at the middle entry of both indexes of TABLE.
proc jeml::specify::middle {table what} {
    set point {}
    foreach key {index_1 index_2} {
        set index [dict get $table $key]
        if {[llength $index] < 3 || [llength $index] % 2 == 0} {
            error "$what has [llength $index] entries in $key, so no centre point"
        }
        lappend point [lindex $index [expr {[llength $index] / 2}]]
    }
    return $point
}

# The centre point shared by the tables QUANTITIES of every arc that
# WANTED accepts (delay arcs or constraints).
proc jeml::specify::centre {cell name quantities wanted} {
    set point {}
    dict for {pin info} [dict get $cell pins] {
        foreach arc [dict get $info timing] {
            if {[is_pulse $arc] || [is_constraint $arc] != ($wanted eq "constraint")} {
                continue
            }
            set from [dict get $arc related_pin]
            foreach quantity $quantities {
                if {![dict exists $arc tables $quantity]} {
                    error "cell $name: the arc from $from to $pin has no $quantity table"
                }
                set here [middle [dict get $arc tables $quantity] "cell $name: $quantity from $from to $pin"]
                if {$point eq {}} {
                    set point $here
                } elseif {$here ne $point} {
                    error "cell $name: $quantity from $from to $pin is centred\
                        at [join $here /], other tables at [join $point /]"
                }
            }
        }
    }
    return $point
}

# ---- the model -----------------------------------------------------------------

proc jeml::specify::model {library name liberty} {
    if {![dict exists $library cells $name]} {
        error "cell $name is not in $liberty"
    }
    if {[dict get $library time_unit] ne "1ns"} {
        error "$liberty gives time in [dict get $library time_unit], and the models are written in 1ns"
    }
    lassign [dict get $library capacitive_load_unit] scale unit
    if {$scale != 1 || [string tolower $unit] ne "pf"} {
        error "$liberty gives load in $scale $unit, and the lookup takes 1 pf"
    }
    set cell [dict get $library cells $name]

    # ports, the template's bias pins left out
    set inputs {}
    set outputs {}
    dict for {pin info} [dict get $cell pins] {
        if {$pin in $jeml::source::fixed} {
            continue
        }
        switch -- [dict get $info direction] {
            input   { lappend inputs $pin }
            output  { lappend outputs $pin }
            default { error "cell $name: pin $pin has direction [dict get $info direction], which the model cannot take" }
        }
    }
    if {![llength $outputs]} {
        error "cell $name has no output in $liberty"
    }

    # latch or flip-flop state
    set names $inputs
    set state {}
    set negated {}
    set clock {}
    if {[dict exists $cell ff]} {
        set flop [dict get $cell ff]
        set state [dict get $flop state]
        set negated [dict get $flop negated]
        foreach word [list $state $negated] {
            if {$word in $inputs || $word in $outputs} {
                error "cell $name: the ff state $word is also a pin"
            }
        }
        set clock [string trim [dict get $flop clocked_on]]
        if {$clock ni $inputs} {
            error "cell $name: the ff is clocked on \"$clock\", and the model takes the rising edge of one input pin"
        }
        lappend names $state $negated
        set data [expression [dict get $flop next_state] $names "cell $name ff next_state"]
    } elseif {[dict exists $cell latch]} {
        set latch [dict get $cell latch]
        set state [dict get $latch state]
        set negated [dict get $latch negated]
        foreach word [list $state $negated] {
            if {$word in $inputs || $word in $outputs} {
                error "cell $name: the latch state $word is also a pin"
            }
        }
        set enable [expression [dict get $latch enable] $inputs "cell $name latch enable"]
        set data [expression [dict get $latch data_in] $inputs "cell $name latch data_in"]
        lappend names $state $negated
    }

    set width 0
    foreach pin $outputs {
        set width [expr {max($width, [string length $pin])}]
    }
    set assigns {}
    set functions {}
    foreach pin $outputs {
        set info [dict get $cell pins $pin]
        if {![dict exists $info function]} {
            error "cell $name: output $pin has no function in $liberty"
        }
        set verilog [expression [dict get $info function] $names "cell $name output $pin"]
        dict set functions $pin $verilog
        lappend assigns [format "    assign %-*s = %s;" $width $pin $verilog]
    }

    # path delays
    set point [centre $cell $name {cell_rise cell_fall} delay]
    lassign $point slew load
    set paths {}
    foreach pin $outputs {
        set seen {}
        foreach arc [dict get $cell pins $pin timing] {
            set from [dict get $arc related_pin]
            set type combinational
            if {[dict exists $arc timing_type]} {
                set type [dict get $arc timing_type]
            }
            if {$from ni $inputs} {
                error "cell $name: the arc to $pin comes from $from, which is no input of the cell"
            }
            switch -- $type {
                combinational {
                    set connection "($from => $pin)"
                }
                rising_edge - falling_edge {
                    set edge [expr {$type eq "rising_edge" ? "posedge" : "negedge"}]
                    set connection "($edge $from => ($pin [polarity $functions $pin $name $state $negated]: $data))"
                }
                default {
                    error "cell $name: the arc from $from to $pin is $type, which the model cannot time"
                }
            }
            if {[list $from $type] in $seen} {
                error "cell $name: $pin has two $type arcs from $from"
            }
            lappend seen [list $from $type]
            set rise [jeml::libread::lookup [dict get $arc tables cell_rise] $slew $load]
            set fall [jeml::libread::lookup [dict get $arc tables cell_fall] $slew $load]
            lappend paths [list $connection [format %.6g $rise] [format %.6g $fall]]
        }
    }

    # setup and hold, the larger of the rise and fall constraint, and the
    # least pulse widths
    set checks {}
    set widths {}
    foreach pin $inputs {
        foreach arc [dict get $cell pins $pin timing] {
            if {![is_pulse $arc]} {
                continue
            }
            if {[dict get $arc related_pin] ne $pin} {
                error "cell $name: the pulse width of $pin is given against [dict get $arc related_pin]"
            }
            foreach {quantity edge} {rise_constraint posedge fall_constraint negedge} {
                if {![dict exists $arc tables $quantity]} {
                    error "cell $name: the pulse width of $pin has no $quantity table"
                }
                set values [dict get $arc tables $quantity values]
                if {[llength $values] % 2 == 0} {
                    error "cell $name: the $quantity pulse width of $pin has [llength $values] entries, so no centre point"
                }
                set value [lindex $values [expr {[llength $values] / 2}]]
                lappend widths "\$width($edge $pin, [format %.6g $value]);"
            }
        }
    }
    set steps [centre $cell $name {rise_constraint fall_constraint} constraint]
    lassign $steps related_slew constrained_slew
    foreach pin $inputs {
        foreach arc [dict get $cell pins $pin timing] {
            if {![is_constraint $arc]} {
                continue
            }
            set from [dict get $arc related_pin]
            set type [dict get $arc timing_type]
            if {$from ni $inputs} {
                error "cell $name: the $type of $pin is taken against $from, which is no input of the cell"
            }
            set limits {}
            foreach quantity {rise_constraint fall_constraint} {
                lappend limits [jeml::libread::constraint [dict get $arc tables $quantity] $related_slew $constrained_slew]
            }
            set limit [format %.6g [tcl::mathfunc::max {*}$limits]]
            lassign [split $type _] kind direction
            set edge [expr {$direction eq "rising" ? "posedge" : "negedge"}]
            if {$kind eq "setup"} {
                lappend checks "\$setup($pin, $edge $from, $limit);"
            } else {
                lappend checks "\$hold($edge $from, $pin, $limit);"
            }
        }
    }
    if {[llength $checks] && $state eq {}} {
        error "cell $name has setup or hold constraints but no latch group in $liberty"
    }
    set constraints [llength $checks]
    lappend checks {*}$widths

    # text
    set lines {}
    lappend lines "// ============================================================================"
    lappend lines "//  $name.v    timed model of $name"
    lappend lines "// ============================================================================"
    lappend lines "//  Written by char/specify.tcl from $liberty."
    lappend lines "//  Rebuild it with make rather than editing it."
    lappend lines ""
    lappend lines "`timescale 1ns / 1ps"
    lappend lines ""
    lappend lines "module $name ("
    set ports {}
    foreach pin $inputs {
        lappend ports "    input  wire $pin"
    }
    foreach pin $outputs {
        lappend ports "    output wire $pin"
    }
    lappend lines [join $ports ",\n"]
    lappend lines ");"
    lappend lines ""
    if {$clock ne {}} {
        lappend lines "    // $state powers up at 0, the state that Liberty gives the start nets of"
        lappend lines "    // signoff's logic check."
        lappend lines "    reg  $state = 1'b0;"
        lappend lines "    wire $negated = ~$state;"
        lappend lines ""
        lappend lines "    always @(posedge $clock)"
        lappend lines "        $state <= $data;"
        lappend lines ""
    } elseif {$state ne {}} {
        lappend lines "    // $state powers up at 0, the state that Liberty gives the start nets of"
        lappend lines "    // signoff's logic check. always_latch runs once at time zero, so an"
        lappend lines "    // enable that is already high at power-up is followed."
        lappend lines "    reg  $state = 1'b0;"
        lappend lines "    wire $negated = ~$state;"
        lappend lines ""
        lappend lines "    always_latch"
        lappend lines "        if ($enable)"
        lappend lines "            $state <= $data;"
        lappend lines ""
    }
    lappend lines {*}$assigns
    if {[llength $paths] || [llength $checks]} {
        set width 0
        foreach path $paths {
            set width [expr {max($width, [string length [lindex $path 0]])}]
        }
        lappend lines ""
        if {[llength $paths]} {
            lappend lines "    // delays at the grid centre, input slew $slew ns and load $load pF"
        }
        if {$constraints} {
            lappend lines "    // setup and hold at the grid centre, clock slew $related_slew ns and data"
            lappend lines "    // slew $constrained_slew ns, each the larger of its rise and fall constraint"
        }
        if {[llength $widths]} {
            lappend lines "    // least high and low pulse widths at the centre of their tables"
        }
        lappend lines "    specify"
        foreach path $paths {
            lassign $path connection rise fall
            lappend lines [format "        %-*s = (%s, %s);" $width $connection $rise $fall]
        }
        foreach check $checks {
            lappend lines "        $check"
        }
        lappend lines "    endspecify"
    }
    lappend lines ""
    lappend lines "endmodule"
    return "[join $lines \n]\n"
}

# + where output PIN is the latch state, - where it is its negation.
proc jeml::specify::polarity {functions pin name state negated} {
    if {$state eq {}} {
        error "cell $name: $pin has an arc from a clock edge, and the cell has no latch or ff group"
    }
    set function [dict get $functions $pin]
    if {$function in [list $state ~$negated]} {
        return +
    }
    if {$function in [list $negated ~$state]} {
        return -
    }
    error "cell $name: $pin has an arc from a clock edge, and its function\
        $function is neither the stored state nor its negation"
}

# Every model is made before any file is written, so a failing cell leaves
# no partial set behind.
proc jeml::specify::write {liberty out cells} {
    set library [jeml::libread::read $liberty]
    set texts {}
    foreach name $cells {
        dict set texts $name [model $library $name $liberty]
    }
    file mkdir $out
    set paths {}
    dict for {name text} $texts {
        set path [file join $out $name.v]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
        lappend paths $path
    }
    return $paths
}

# ---- main ----------------------------------------------------------------------

proc jeml::specify::main {argv} {
    set liberty {}
    set out {}
    set cells {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        switch -- $word {
            -lib    { set liberty [lindex $argv [incr index]] }
            -out    { set out [lindex $argv [incr index]] }
            default {
                if {[string match -* $word]} {
                    error "unknown option $word"
                }
                lappend cells $word
            }
        }
    }
    if {$liberty eq {} || $out eq {} || ![llength $cells]} {
        error "usage: tclsh char/specify.tcl -lib LIBERTY -out DIR CELL ..."
    }
    foreach path [write $liberty $out $cells] {
        puts "specify  wrote $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {jeml::specify::main $argv} message]} {
        puts stderr "specify: $message"
        exit 1
    }
}
