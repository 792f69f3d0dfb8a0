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

# {slew load} at the third entry of both indexes, shared by every delay
# table of the cell.
proc jeml::specify::centre {cell name} {
    set point {}
    dict for {pin info} [dict get $cell pins] {
        foreach arc [dict get $info timing] {
            foreach quantity {cell_rise cell_fall} {
                if {![dict exists $arc tables $quantity]} {
                    error "cell $name: the arc from [dict get $arc related_pin] to $pin has no $quantity table"
                }
                set table [dict get $arc tables $quantity]
                if {[llength [dict get $table index_1]] < 3 || [llength [dict get $table index_2]] < 3} {
                    error "cell $name: $quantity from [dict get $arc related_pin] to $pin has fewer\
                        than three index entries, so no centre point"
                }
                set here [list [lindex [dict get $table index_1] 2] [lindex [dict get $table index_2] 2]]
                if {$point eq {}} {
                    set point $here
                } elseif {$here ne $point} {
                    error "cell $name: $quantity from [dict get $arc related_pin] to $pin is centred\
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

    set width 0
    foreach pin $outputs {
        set width [expr {max($width, [string length $pin])}]
    }
    set assigns {}
    foreach pin $outputs {
        set info [dict get $cell pins $pin]
        if {![dict exists $info function]} {
            error "cell $name: output $pin has no function in $liberty"
        }
        set verilog [expression [dict get $info function] $inputs "cell $name output $pin"]
        lappend assigns [format "    assign %-*s = %s;" $width $pin $verilog]
    }

    # path delays
    set point [centre $cell $name]
    lassign $point slew load
    set paths {}
    foreach pin $outputs {
        set seen {}
        foreach arc [dict get $cell pins $pin timing] {
            set from [dict get $arc related_pin]
            if {[dict exists $arc timing_type] && [dict get $arc timing_type] ne "combinational"} {
                error "cell $name: the arc from $from to $pin is [dict get $arc timing_type], not combinational"
            }
            if {$from ni $inputs} {
                error "cell $name: the arc to $pin comes from $from, which is no input of the cell"
            }
            if {$from in $seen} {
                error "cell $name: $pin has two arcs from $from"
            }
            lappend seen $from
            set rise [jeml::libread::lookup [dict get $arc tables cell_rise] $slew $load]
            set fall [jeml::libread::lookup [dict get $arc tables cell_fall] $slew $load]
            lappend paths [list "($from => $pin)" [format %.6g $rise] [format %.6g $fall]]
        }
    }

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
    lappend lines {*}$assigns
    if {[llength $paths]} {
        set width 0
        foreach path $paths {
            set width [expr {max($width, [string length [lindex $path 0]])}]
        }
        lappend lines ""
        lappend lines "    // delays at the grid centre, input slew $slew ns and load $load pF"
        lappend lines "    specify"
        foreach path $paths {
            lassign $path connection rise fall
            lappend lines [format "        %-*s = (%s, %s);" $width $connection $rise $fall]
        }
        lappend lines "    endspecify"
    }
    lappend lines ""
    lappend lines "endmodule"
    return "[join $lines \n]\n"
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
