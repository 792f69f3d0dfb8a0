# ============================================================================
#  jeml.tcl    the library flow package
# ============================================================================

namespace eval jeml {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {template devices source netlist layout lef tools steps} {
    source [file join $jeml::home $part.tcl]
}

package provide jeml 0.1
