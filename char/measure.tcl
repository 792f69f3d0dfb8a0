# ============================================================================
#  measure.tcl    waveform reading and edge measurements
# ============================================================================

namespace eval jeml::measure {
    namespace export *
}

# ---- reading -------------------------------------------------------------------

# A wrdata table written with wr_vecnames and wr_singlescale, as a dict of
# column name to list of values. Every line must hold one number per column.
proc jeml::measure::read_table {path} {
    if {![file readable $path]} {
        error "waveform table '$path' cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "waveform table '$path' holds no samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "waveform table '$path' has no time column first"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "waveform table '$path' line $number has [llength $values] values for [llength $names] columns"
        }
        foreach name $names value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "waveform table '$path' line $number holds '$value', no number"
            }
            dict lappend columns $name $value
        }
    }
    set times [dict get $columns time]
    for {set index 1} {$index < [llength $times]} {incr index} {
        if {[lindex $times $index] < [lindex $times $index-1]} {
            error "waveform table '$path' goes back in time at line [expr {$index + 2}]"
        }
    }
    return $columns
}

proc jeml::measure::column {table name} {
    if {![dict exists $table $name]} {
        error "waveform table has no column '$name'"
    }
    return [dict get $table $name]
}

# ---- crossings -------------------------------------------------------------------

# First time after FROM at which VALUES crosses LEVEL in DIRECTION (rise or
# fall), by linear interpolation between samples.
proc jeml::measure::cross {times values level direction {from 0}} {
    if {$direction ni {rise fall}} {
        error "direction '$direction' is neither rise nor fall"
    }
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 <= $from} {
            continue
        }
        set t0 [lindex $times $index-1]
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]
        if {$direction eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {!$hit} {
            continue
        }
        set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        if {$t >= $from} {
            return $t
        }
    }
    error [format "no %s through %.6g V after %.4g ns" $direction $level [expr {$from * 1e9}]]
}

# Value at TIME, by linear interpolation.
proc jeml::measure::at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error [format "time %.4g ns is outside the run" [expr {$time * 1e9}]]
    }
    for {set index 1} {$index < $count} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 >= $time} {
            set t0 [lindex $times $index-1]
            set v0 [lindex $values $index-1]
            set v1 [lindex $values $index]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

# Trapezoidal integral of VALUES over [START, STOP].
proc jeml::measure::integral {times values start stop} {
    if {$stop <= $start} {
        error "integral over an empty window"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "integral window lies outside the run"
    }
    set sum 0.0
    set previous_t $start
    set previous_v [at $times $values $start]
    foreach t $times v $values {
        if {$t <= $start} {
            continue
        }
        if {$t >= $stop} {
            break
        }
        set sum [expr {$sum + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        set previous_t $t
        set previous_v $v
    }
    set last [at $times $values $stop]
    return [expr {$sum + 0.5 * ($last + $previous_v) * ($stop - $previous_t)}]
}

# ---- one edge --------------------------------------------------------------------

# Delay and slew of the first output edge after FROM. LOW and HIGH are the
# settled levels of the output, and the thresholds {delay lower upper} are
# shares of that swing. The delay runs from the input's crossing of IN_MID.
proc jeml::measure::edge {times input output in_mid in_direction low high out_direction from thresholds} {
    lassign $thresholds delay_share lower_share upper_share
    set swing [expr {$high - $low}]
    if {$swing <= 0} {
        error [format "output swing %.4g V is not positive" $swing]
    }
    set mid   [expr {$low + $delay_share * $swing}]
    set lower [expr {$low + $lower_share * $swing}]
    set upper [expr {$low + $upper_share * $swing}]

    set t_in  [cross $times $input $in_mid $in_direction $from]
    set t_out [cross $times $output $mid $out_direction $from]
    if {$out_direction eq "rise"} {
        set slew [expr {[cross $times $output $upper rise $from] - [cross $times $output $lower rise $from]}]
    } else {
        set slew [expr {[cross $times $output $lower fall $from] - [cross $times $output $upper fall $from]}]
    }
    if {$slew <= 0} {
        error [format "output %s slew %.4g ps is not positive" $out_direction [expr {$slew * 1e12}]]
    }
    return [dict create delay [expr {$t_out - $t_in}] slew $slew t_in $t_in t_out $t_out]
}

# ---- settling -----------------------------------------------------------------------

# Last time after FROM at which VALUES lies more than BAND from CENTRE, found
# where it last enters the band, by linear interpolation. FROM when it stays
# inside throughout; the end of the run when it never comes back.
proc jeml::measure::settled {times values centre band from} {
    if {$band <= 0} {
        error [format "settling band %.4g is not positive" $band]
    }
    if {$from < [lindex $times 0] || $from >= [lindex $times end]} {
        error [format "time %.4g ns is outside the run" [expr {$from * 1e9}]]
    }
    set count [llength $times]
    if {abs([lindex $values end] - $centre) > $band} {
        return [lindex $times end]
    }
    for {set index [expr {$count - 1}]} {$index > 0} {incr index -1} {
        set t0 [lindex $times $index-1]
        if {[lindex $times $index] <= $from} {
            break
        }
        set v0 [lindex $values $index-1]
        if {abs($v0 - $centre) <= $band} {
            continue
        }
        set v1 [lindex $values $index]
        set t1 [lindex $times $index]
        set edge [expr {$v0 > $centre ? $centre + $band : $centre - $band}]
        set t [expr {$t0 + ($edge - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        return [expr {max($t, $from)}]
    }
    return $from
}

# Highest of VALUES at or after FROM.
proc jeml::measure::highest {times values from} {
    set result [at $times $values $from]
    foreach t $times v $values {
        if {$t > $from && $v > $result} {
            set result $v
        }
    }
    return $result
}

# ---- picking ------------------------------------------------------------------------

# The greatest of VALUES, as the slowest of several side states.
proc jeml::measure::worst {values} {
    if {![llength $values]} {
        error "no value to pick the worst from"
    }
    set result [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value > $result} {
            set result $value
        }
    }
    return $result
}
