# ============================================================================
#  bias.tcl    figures of a bias_cycle run
# ============================================================================
#
# tclsh bench/bias.tcl [-release 3e-6] RUNLOG

namespace eval bias {
    # the instant the bench releases PD, the nominal V_R, and the current
    # pushed into VCS to read the clamp
    variable release 3e-6
    variable v_r     0.25
    variable probe   10e-6

    variable scalars {vcs_final settled_s vr_v vref_v vcc_v low_v supply_bias_a vb_v clamp_v}

    # supply meter of each cell, its standby figure and the scale to that
    # figure's unit
    variable meters {
        b  ecl_bias_1   standby_bias_ua   1e6
        u  ecl_buf_1    standby_buf_na    1e9
        l  ecl_latch_1  standby_latch_na  1e9
        d  ecl_div2_1   standby_div2_na   1e9
        a  ecl_and2_1   standby_and2_na   1e9
    }
}

proc bias::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
        error "$what is '$text', no number"
    }
    return $text
}

# {scalars {NAME VALUE ...} standby {METER AMPERES ...} hbts {DEVICE {vce_down
# V vce_on V over_s S} ...}}. An hbt_vce line gives an HBT without its
# current, so it has no over_s.
proc bias::read_log {path} {
    variable scalars
    variable meters
    if {![file readable $path]} {
        error "run log '$path' cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set values [dict create]
    set standby [dict create]
    set hbts [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value] && $name in $scalars} {
            if {[dict exists $values $name]} {
                error "figure $name is printed twice"
            }
            dict set values $name [number $value $name]
        } elseif {[string match "standby *" $line]} {
            if {![regexp {^standby (\w+) (\S+)\s*$} $line -> meter value]} {
                error "garbled standby line '$line'"
            }
            if {[dict exists $standby $meter]} {
                error "standby of meter $meter is printed twice"
            }
            dict set standby $meter [number $value "standby of meter $meter"]
        } elseif {[string match "hbt *" $line]} {
            if {![regexp {^hbt (\w+) vce_down (\S+) vce_on (\S+) over_s (\S+)\s*$} $line -> device down on over]} {
                error "garbled HBT line '$line'"
            }
            if {[dict exists $hbts $device]} {
                error "HBT $device is printed twice"
            }
            dict set hbts $device [dict create \
                vce_down [number $down "vce_down of $device"] \
                vce_on   [number $on "vce_on of $device"] \
                over_s   [number $over "over_s of $device"]]
        } elseif {[string match "hbt_vce *" $line]} {
            if {![regexp {^hbt_vce (\w+) vce_down (\S+) vce_on (\S+)\s*$} $line -> device down on]} {
                error "garbled HBT line '$line'"
            }
            if {[dict exists $hbts $device]} {
                error "HBT $device is printed twice"
            }
            dict set hbts $device [dict create \
                vce_down [number $down "vce_down of $device"] \
                vce_on   [number $on "vce_on of $device"]]
        }
    }
    foreach name $scalars {
        if {![dict exists $values $name]} {
            error "run log '$path' does not print $name"
        }
    }
    foreach {meter cell figure scale} $meters {
        if {![dict exists $standby $meter]} {
            error "run log '$path' does not print the standby of $cell (meter $meter)"
        }
    }
    set known [lmap {meter cell figure scale} $meters {set meter}]
    foreach meter [dict keys $standby] {
        if {$meter ni $known} {
            error "run log '$path' prints the standby of an unknown meter $meter"
        }
    }
    if {![dict size $hbts]} {
        error "run log '$path' holds no HBT line"
    }
    return [dict create scalars $values standby $standby hbts $hbts]
}

# The greatest of one HBT figure over the devices that have it, with the
# device.
proc bias::largest {hbts figure} {
    set best {}
    dict for {device figures} $hbts {
        if {![dict exists $figures $figure]} {
            continue
        }
        set value [dict get $figures $figure]
        if {$best eq {} || $value > [lindex $best 0]} {
            set best [list $value $device]
        }
    }
    if {$best eq {}} {
        error "no HBT has a $figure figure"
    }
    return $best
}

# {name {value where} ...} in the units of the specification.
proc bias::reduce {found {release {}}} {
    variable v_r
    variable probe
    variable meters
    if {$release eq {}} {
        set release $bias::release
    }
    set values [dict get $found scalars]
    set hbts [dict get $found hbts]
    set result [dict create]

    foreach {meter cell figure scale} $meters {
        dict set result $figure [list [expr {[dict get $found standby $meter] * $scale}] $cell]
    }
    dict set result vce_down_max [largest $hbts vce_down]
    dict set result vce_powered_max [largest $hbts vce_on]
    lassign [largest $hbts over_s] seconds device
    dict set result release_over_ns [list [expr {$seconds * 1e9}] $device]

    set settled [dict get $values settled_s]
    if {$settled < $release} {
        error "Vcs settles at [format %.4g [expr {$settled * 1e6}]] us, before PD is released"
    }
    dict set result start_ns [list [expr {($settled - $release) * 1e9}] VCS]
    dict set result vr_error_pct [list [expr {([dict get $values vr_v] - $v_r) / $v_r * 100}] "rcs of ecl_buf_1"]
    set middle [expr {([dict get $values vcc_v] + [dict get $values low_v]) / 2}]
    dict set result vref_error_mv [list [expr {([dict get $values vref_v] - $middle) * 1000}] VREF]
    dict set result supply_bias_ma [list [expr {[dict get $values supply_bias_a] * 1e3}] ecl_bias_1]
    dict set result vcs_v [list [dict get $values vcs_final] VCS]
    dict set result bandgap_v [list [dict get $values vb_v] "bases of q1 and q2"]
    dict set result clamp_kohm [list [expr {[dict get $values clamp_v] / $probe / 1e3}] "mc, PD asserted"]
    return $result
}

proc bias::main {argv} {
    set release {}
    set path {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        switch -- [lindex $argv $index] {
            -release {set release [lindex $argv [incr index]]}
            default  {set path [lindex $argv $index]}
        }
    }
    if {$path eq {}} {
        error "usage: tclsh bench/bias.tcl \[-release seconds\] RUNLOG"
    }
    dict for {name figure} [reduce [read_log $path] $release] {
        lassign $figure value where
        puts "* $name from $where"
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bias::main $argv} message]} {
        puts stderr "bias.tcl: $message"
        exit 1
    }
}
