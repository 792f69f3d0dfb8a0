# ============================================================================
#  vce.tcl    worst junction voltages of a Vce bench run
# ============================================================================
#
# tclsh bench/vce.tcl [-upper q1,q2] [-on 30e-6] RUNLOG
#
# The deck prints vce_, vbe_ and ic_<device>_<state> for every HBT.

namespace eval vce {
    # on state: collector current above 10 % of the 0.3 mA per-emitter current
    variable on_current 30e-6
}

# {device {state {vce vbe ic}}} from the lines of an ngspice log.
proc vce::read_log {path} {
    if {![file readable $path]} {
        error "run log '$path' cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(vce|vbe|ic)_(\w+?)_(s\w+)\s*=\s*(\S+)\s*$} $line -> quantity device state value]} {
            if {[regexp {^\s*(vce|vbe|ic)_\w+\s*=} $line]} {
                error "garbled figure line '$line'"
            }
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "figure $quantity\_$device\_$state is '$value', no number"
        }
        if {[dict exists $found $device $state $quantity]} {
            error "figure $quantity\_$device\_$state is printed twice"
        }
        dict set found $device $state $quantity $value
    }
    if {![dict size $found]} {
        error "run log '$path' holds no vce_, vbe_ or ic_ figure"
    }
    dict for {device states} $found {
        dict for {state figures} $states {
            foreach quantity {vce vbe ic} {
                if {![dict exists $figures $quantity]} {
                    error "$device in state $state has no $quantity figure"
                }
            }
        }
    }
    return $found
}

# {vce_max vce_on_min vce_upper_on_min vbe_reverse_max}, each with the device and
# state that set it.
proc vce::reduce {found upper {on_current {}}} {
    if {$on_current eq {}} {
        set on_current $vce::on_current
    }
    foreach device $upper {
        if {![dict exists $found $device]} {
            error "upper-pair device $device is not in the run"
        }
    }
    set largest {}
    set least {}
    set upper_least {}
    set reverse {}
    dict for {device states} $found {
        dict for {state figures} $states {
            set volts [dict get $figures vce]
            set amperes [dict get $figures ic]
            set where "$device $state"
            if {$largest eq {} || $volts > [lindex $largest 0]} {
                set largest [list $volts $where]
            }
            set backwards [expr {-[dict get $figures vbe]}]
            if {$reverse eq {} || $backwards > [lindex $reverse 0]} {
                set reverse [list $backwards $where]
            }
            if {$amperes <= $on_current} {
                continue
            }
            if {$device in $upper} {
                if {$upper_least eq {} || $volts < [lindex $upper_least 0]} {
                    set upper_least [list $volts $where]
                }
            } elseif {$least eq {} || $volts < [lindex $least 0]} {
                set least [list $volts $where]
            }
        }
    }
    if {$least eq {}} {
        error "no HBT outside the upper pair is on"
    }
    set result [dict create vce_max $largest vce_on_min $least]
    if {$upper_least ne {}} {
        dict set result vce_upper_on_min $upper_least
    }
    # A forward-biased junction has no reverse voltage, so the figure stops at 0.
    if {[lindex $reverse 0] < 0} {
        set reverse [list 0.0 [lindex $reverse 1]]
    }
    dict set result vbe_reverse_max $reverse
    return $result
}

proc vce::main {argv} {
    set upper {}
    set on_current {}
    set path {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        switch -- [lindex $argv $index] {
            -upper  {set upper [split [lindex $argv [incr index]] ,]}
            -on     {set on_current [lindex $argv [incr index]]}
            default {set path [lindex $argv $index]}
        }
    }
    if {$path eq {}} {
        error "usage: tclsh bench/vce.tcl \[-upper q1,q2\] \[-on amperes\] RUNLOG"
    }
    dict for {name figure} [reduce [read_log $path] $upper $on_current] {
        lassign $figure volts where
        puts "* $name from $where"
        puts [format "%s = %.6g" $name $volts]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {vce::main $argv} message]} {
        puts stderr "vce.tcl: $message"
        exit 1
    }
}
