# ============================================================================
#  build.tcl    build every view of the named cells
# ============================================================================
#
# tclsh tcl/build.tcl [-out build] [CELL ...]

source [file join [file dirname [file normalize [info script]]] jeml.tcl]

set root [file dirname $jeml::home]
set out [file join $root build]
set names {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    if {$word eq "-out"} {
        set out [file normalize [lindex $argv [incr index]]]
    } else {
        lappend names $word
    }
}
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
