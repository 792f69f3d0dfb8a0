# ============================================================================
#  vce.tcl    worst junction voltages of a Vce bench run
# ============================================================================
#
# tclsh bench/vce.tcl [-upper q1,q2] [-tail q3,q4] [-feed q5=q1,q2 ...]
#                     [-dummy q6] [-on 30e-6 | -on-vbe 0.6] RUNLOG
#
# The deck prints vce_, vbe_ and ic_<device>_<state> for every HBT. With
# -on-vbe the ic_ figures may be left out.

namespace eval vce {
    # on state: collector current above 10 % of the 0.3 mA per-emitter current
    variable on_current 30e-6

    # In a switched CML cell every HBT carries 0.3 mA or more, or sits a swing
    # below its partner, or has no emitter current. A Vbe within this band of
    # the -on-vbe threshold means the bench is not in the state it claims.
    # The exception is an upper device whose lower device is off. It carries
    # no more than the bleed of its idle pair, a few uA, and its Vbe can sit
    # anywhere from 0.61 V at 125 C to 0.8 V at 0 C. Such a device is off
    # whatever its Vbe, given its lower device with -feed.
    variable vbe_guard 0.05
}

# {device {state {vce vbe ic}}} from the lines of an ngspice log. NEEDS lists
# the quantities that every device must have in every state.
proc vce::read_log {path {needs {vce vbe ic}}} {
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
            foreach quantity $needs {
                if {![dict exists $figures $quantity]} {
                    error "$device in state $state has no $quantity figure"
                }
            }
        }
    }
    return $found
}

# 1 when the HBT is on, by its collector current or, with ON_VBE given, by
# its Vbe.
proc vce::is_on {figures where on_current on_vbe} {
    variable vbe_guard
    if {$on_vbe eq {}} {
        return [expr {[dict get $figures ic] > $on_current}]
    }
    set vbe [dict get $figures vbe]
    if {abs($vbe - $on_vbe) < $vbe_guard} {
        error [format "%s has Vbe %.4g V, within %g V of the on threshold %g V" \
            $where $vbe $vbe_guard $on_vbe]
    }
    return [expr {$vbe > $on_vbe}]
}

# {upper lower ...} from -feed words LOWER=UPPER,UPPER. Each upper device has
# one lower device, and both must be in the run.
proc vce::feeds {words found} {
    set result {}
    foreach word $words {
        if {![regexp {^(\w+)=(\w+(?:,\w+)*)$} $word -> lower uppers]} {
            error "feed '$word' is not LOWER=UPPER,UPPER"
        }
        foreach device [list $lower {*}[split $uppers ,]] {
            if {![dict exists $found $device]} {
                error "feed device $device is not in the run"
            }
        }
        foreach upper [split $uppers ,] {
            if {[dict exists $result $upper]} {
                error "upper device $upper is fed twice"
            }
            dict set result $upper $lower
        }
    }
    return $result
}

# {device {state on ...}}: an upper device in FEEDS is off wherever its lower
# device is off, and every other device is on by is_on.
proc vce::classify {found on_current on_vbe {feeds {}}} {
    set result {}
    dict for {device states} $found {
        dict for {state figures} $states {
            if {[dict exists $feeds $device]} {
                set lower [dict get $feeds $device]
                if {![dict exists $found $lower $state]} {
                    error "$lower, which feeds $device, has no figures in state $state"
                }
                if {![is_on [dict get $found $lower $state] "$lower $state" $on_current $on_vbe]} {
                    dict set result $device $state 0
                    continue
                }
            }
            dict set result $device $state [is_on $figures "$device $state" $on_current $on_vbe]
        }
    }
    return $result
}

# {vce_max vce_on_min vce_upper_on_min vbe_reverse_max}, and vce_tail_min, the
# least over the TAILS devices, each with the device and state that set it.
# A dummy HBT (base at VCC, under a lower collector) sits a swing under its
# Vbe whenever it is on, so DUMMIES stay out of vce_on_min as the upper pair
# does, and give vce_dummy_on_min and vce_dummy_on_max of their own.
proc vce::reduce {found upper {on_current {}} {on_vbe {}} {tails {}} {feed_words {}} {dummies {}}} {
    if {$on_current eq {}} {
        set on_current $vce::on_current
    }
    set on [classify $found $on_current $on_vbe [feeds $feed_words $found]]
    foreach device $upper {
        if {![dict exists $found $device]} {
            error "upper-pair device $device is not in the run"
        }
    }
    foreach tail $tails {
        if {![dict exists $found $tail]} {
            error "tail device $tail is not in the run"
        }
    }
    foreach dummy $dummies {
        if {![regexp {^\w+$} $dummy]} {
            error "dummy '$dummy' is not a device name"
        }
        if {![dict exists $found $dummy]} {
            error "dummy device $dummy is not in the run"
        }
        if {$dummy in $upper} {
            error "device $dummy is given both as upper pair and as dummy"
        }
    }
    set largest {}
    set least {}
    set upper_least {}
    set tail_least {}
    set dummy_least {}
    set dummy_greatest {}
    set reverse {}
    set tails_on {}
    set dummies_on {}
    dict for {device states} $found {
        dict for {state figures} $states {
            set volts [dict get $figures vce]
            set where "$device $state"
            if {$largest eq {} || $volts > [lindex $largest 0]} {
                set largest [list $volts $where]
            }
            set backwards [expr {-[dict get $figures vbe]}]
            if {$reverse eq {} || $backwards > [lindex $reverse 0]} {
                set reverse [list $backwards $where]
            }
            if {![dict get $on $device $state]} {
                continue
            }
            if {$device in $tails} {
                dict set tails_on $device 1
                if {$tail_least eq {} || $volts < [lindex $tail_least 0]} {
                    set tail_least [list $volts $where]
                }
            }
            if {$device in $dummies} {
                dict set dummies_on $device 1
                if {$dummy_least eq {} || $volts < [lindex $dummy_least 0]} {
                    set dummy_least [list $volts $where]
                }
                if {$dummy_greatest eq {} || $volts > [lindex $dummy_greatest 0]} {
                    set dummy_greatest [list $volts $where]
                }
            } elseif {$device in $upper} {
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
    foreach tail $tails {
        if {![dict exists $tails_on $tail]} {
            error "tail device $tail is on in no state"
        }
    }
    foreach dummy $dummies {
        if {![dict exists $dummies_on $dummy]} {
            error "dummy device $dummy is on in no state"
        }
    }
    set result [dict create vce_max $largest vce_on_min $least]
    if {$upper_least ne {}} {
        dict set result vce_upper_on_min $upper_least
    }
    if {[llength $tails]} {
        dict set result vce_tail_min $tail_least
    }
    if {[llength $dummies]} {
        dict set result vce_dummy_on_min $dummy_least
        dict set result vce_dummy_on_max $dummy_greatest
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
    set tails {}
    set feed_words {}
    set dummies {}
    set on_current {}
    set on_vbe {}
    set path {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set argument [lindex $argv $index]
        if {$argument in {-upper -tail -feed -dummy -on -on-vbe} && $index + 1 >= [llength $argv]} {
            error "$argument needs a value"
        }
        switch -- $argument {
            -upper  {set upper [split [lindex $argv [incr index]] ,]}
            -tail   {set tails [split [lindex $argv [incr index]] ,]}
            -feed   {lappend feed_words [lindex $argv [incr index]]}
            -dummy  {set dummies [split [lindex $argv [incr index]] ,]}
            -on     {set on_current [lindex $argv [incr index]]}
            -on-vbe {set on_vbe [lindex $argv [incr index]]}
            default {
                if {[string match -* $argument] || $path ne {}} {
                    error "unknown argument '$argument'"
                }
                set path $argument
            }
        }
    }
    if {$path eq {}} {
        error "usage: tclsh bench/vce.tcl \[-upper q1,q2\] \[-tail q3,q4\] \[-feed q5=q1,q2 ...\] \[-dummy q6\] \[-on amperes | -on-vbe volts\] RUNLOG"
    }
    foreach {option value} [list -on $on_current -on-vbe $on_vbe] {
        if {$value ne {} && (![string is double -strict $value] || $value <= 0)} {
            error "$option needs a positive number, not '$value'"
        }
    }
    if {$on_current ne {} && $on_vbe ne {}} {
        error "-on and -on-vbe exclude each other"
    }
    set needs {vce vbe ic}
    if {$on_vbe ne {}} {
        set needs {vce vbe}
    }
    dict for {name figure} [reduce [read_log $path $needs] $upper $on_current $on_vbe $tails $feed_words $dummies] {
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
