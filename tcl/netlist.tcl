# ============================================================================
#  netlist.tcl    SPICE netlist writer, from the cell source
# ============================================================================

namespace eval jeml::netlist {
    namespace export *
}

# Signal ports in declared order, then supplies, then the bias track.
proc jeml::netlist::ports {cell} {
    return [concat [dict keys [dict get $cell ports]] $jeml::source::fixed]
}

proc jeml::netlist::text {cell} {
    set name [dict get $cell name]
    set lines [list \
        "* $name" \
        "* Written by tcl/netlist.tcl from cells/$name.tcl; do not edit." \
        "" \
        ".subckt $name [join [ports $cell] { }]"]
    foreach device [lsort -dictionary [dict keys [dict get $cell devices]]] {
        set info [dict get $cell devices $device]
        set kind [dict get $info kind]
        set nodes {}
        foreach terminal [jeml::devices::terminals $kind] {
            lappend nodes [dict get $info nets $terminal]
        }
        lappend lines "X[string toupper $device] [join $nodes { }] $kind [jeml::devices::spice_params $kind [dict get $info params]]"
    }
    lappend lines ".ends $name" ""
    return [join $lines \n]
}

proc jeml::netlist::write {cell path} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle [text $cell]
    close $handle
}
