# ============================================================================
#  build.tcl    build every view of the named cells
# ============================================================================
#
# tclsh tcl/build.tcl [-out build] [CELL ...]

source [file join [file dirname [file normalize [info script]]] jeml.tcl]

set root [file dirname $jeml::home]
if {[catch {jeml::tools::out_and_names $argv [file join $root build]} parsed]} {
    puts stderr "build: $parsed"
    exit 1
}
lassign $parsed out names
if {![llength $names]} {
    foreach path [lsort [glob -nocomplain -directory [file join $root cells] *.tcl]] {
        lappend names [file rootname [file tail $path]]
    }
}

if {[catch {
    foreach name $names {
        jeml::build::cell [file join $root cells $name.tcl] $out
    }
} message]} {
    puts stderr "build: $message"
    exit 1
}
