# ============================================================================
#  model.tcl    port-only Verilog models of cells without logic
# ============================================================================
#
# tclsh tcl/model.tcl [-out build/verilog] CELL ...

source [file join [file dirname [file normalize [info script]]] jeml.tcl]

namespace eval jeml::model {
    namespace export *
}

proc jeml::model::text {cell} {
    set name [dict get $cell name]
    if {[dict get $cell function] ne {}} {
        error "$name has a function; its model comes from the Liberty file"
    }
    set ports {}
    dict for {port info} [dict get $cell ports] {
        lappend ports [format "    %-6s wire %s" [dict get $info direction] $port]
    }
    if {![llength $ports]} {
        error "$name has no signal port"
    }
    set bias [join [dict get $cell drives] " and "]
    set lines [list \
        "// ============================================================================" \
        "//  $name.v    model of a cell without logic" \
        "// ============================================================================" \
        "//  Written by tcl/model.tcl from cells/$name.tcl." \
        "//  Rebuild it with make rather than editing it." \
        "" \
        "`timescale 1ns / 1ps" \
        ""]
    if {$bias ne {}} {
        lappend lines "// $bias are analog bias outputs on the row's track, so only the signal" \
            "// ports are modelled."
    }
    lappend lines "module $name (" [join $ports ",\n"] ");" "" "endmodule"
    return [join $lines \n]\n
}

proc jeml::model::main {argv} {
    set root [file dirname $jeml::home]
    lassign [jeml::tools::out_and_names $argv [file join $root build verilog]] out names
    if {![llength $names]} {
        error "no cell named"
    }
    file mkdir $out
    foreach name $names {
        set cell [jeml::source::read [file join $root cells $name.tcl]]
        set handle [open [file join $out $name.v] w]
        puts -nonewline $handle [text $cell]
        close $handle
        puts "model  wrote [file join $out $name.v]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {jeml::model::main $argv} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
