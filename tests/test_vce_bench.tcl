# ============================================================================
#  test_vce_bench.tcl    Vce bench figures against a hand calculation
# ============================================================================

# supplies and swing, V
variable vcc_tt    2.500
variable vcc_ss    2.375
variable swing     0.400

# agreement with the hand figures, V
variable close     0.005
variable upper     0.015

variable program   signoff
variable runs      {}

# ---- running the bench -----------------------------------------------------------

# Each point writes to its own folder to leave sign-off runs in build/signoff
# alone.
proc simulate {slug bench args} {
    variable program
    if {[auto_execok $program] eq {}} {
        error "$program is not installed"
    }
    set out [work_path sim $slug]
    if {[catch {exec $program sim signoff/ecl.toml $bench {*}$args --out $out 2>@1} text]} {
        error "$program sim $bench failed: $text"
    }
    return $text
}

# name=value pairs of the one line whose heading matches HEADING (a regexp).
proc figures_of {text heading} {
    set found [regexp -all -inline -line "^$heading: (.*)\$" $text]
    if {[llength $found] != 2} {
        error "no single line '$heading: ...' in the bench output: $text"
    }
    set figures {}
    foreach item [split [lindex $found 1] ,] {
        set item [string trim $item]
        if {![regexp {^(\w+)=(\S+)$} $item -> name value] || ![string is double -strict $value]} {
            error "bench item '$item' does not parse"
        }
        dict set figures $name $value
    }
    foreach name {vce_max vce_on_min vce_upper_on_min vbe_q1_s1 vr_rser_s1 vr_rcs_s1 vce_q2_s1 vce_q3_s1} {
        if {![dict exists $figures $name]} {
            error "the bench line has no $name"
        }
    }
    return $figures
}

proc point {name} {
    variable runs
    if {![dict exists $runs $name]} {
        switch -- $name {
            tt {
                set text [simulate tt vce_buf --corner tt]
                set heading {vce_buf tt}
            }
            cold {
                set text [simulate cold vce_buf --corner ss --at temp=0]
                set heading {vce_buf ss temp=0(?:\.0*)?}
            }
        }
        dict set runs $name [figures_of $text $heading]
    }
    return [dict get $runs $name]
}

# VCC less the on upper transistor's Vbe and the drops of Rser and Rcs.
proc tail_vce {figures vcc} {
    return [expr {$vcc - [dict get $figures vbe_q1_s1] - [dict get $figures vr_rser_s1] \
        - [dict get $figures vr_rcs_s1]}]
}

# ---- typical corner --------------------------------------------------------------

check bench/tt-vce-max-by-hand {
    variable vcc_tt
    variable close
    set figures [point tt]
    expect_near [dict get $figures vce_max] [tail_vce $figures $vcc_tt] $close vce_max
}

check bench/tt-vce-max-is-tail {
    set figures [point tt]
    expect_near [dict get $figures vce_max] [dict get $figures vce_q3_s1] 1e-6 "vce_max against vce_q3_s1"
}

# A swapped sense would give Vbe itself, about 0.85 V.
check bench/tt-vce-upper-on-min-by-hand {
    variable swing
    variable upper
    set figures [point tt]
    expect_near [dict get $figures vce_upper_on_min] [expr {[dict get $figures vbe_q1_s1] - $swing}] \
        $upper vce_upper_on_min
}

# ---- cold point ------------------------------------------------------------------

# The off upper transistor's Vce equals its partner's Vbe.
check bench/cold-vce-max-by-hand {
    variable close
    set figures [point cold]
    expect_near [dict get $figures vce_max] [dict get $figures vbe_q1_s1] $close vce_max
    expect_near [dict get $figures vce_max] [dict get $figures vce_q2_s1] 1e-6 "vce_max against vce_q2_s1"
}

check bench/cold-vce-on-min-by-hand {
    variable vcc_ss
    variable close
    set figures [point cold]
    expect_near [dict get $figures vce_on_min] [tail_vce $figures $vcc_ss] $close vce_on_min
}

# The largest and least must come from different devices and lie apart by
# more than both tolerances, or a swapped least would pass unnoticed.
check bench/cold-extremes-apart {
    variable vcc_ss
    variable close
    set figures [point cold]
    set apart [expr {[dict get $figures vbe_q1_s1] - [tail_vce $figures $vcc_ss]}]
    expect_true {$apart > 2 * $close} "hand vce_max less hand vce_on_min ($apart V) above [expr {2 * $close}] V"
}

# ---- failures of the bench itself -------------------------------------------------

fails bench/missing-program {
    variable program
    set saved $program
    set program no_such_signoff
    try {
        simulate missing vce_buf --corner tt
    } finally {
        set program $saved
    }
} {no_such_signoff is not installed}

fails bench/failed-run {
    simulate failed no_such_bench --corner tt
} {signoff sim no_such_bench failed: *}

fails bench/line-missing {
    figures_of "vce_buf tt temp=0: vce_max=0.9\n" {vce_buf tt}
} {no single line 'vce_buf tt: ...'*}

fails bench/line-not-numeric {
    figures_of "vce_buf tt: vce_max=0.9, vce_on_min=abc\n" {vce_buf tt}
} {bench item 'vce_on_min=abc' does not parse}

fails bench/line-lacking-figure {
    figures_of "vce_buf tt: vce_max=0.9, vce_on_min=0.9\n" {vce_buf tt}
} {the bench line has no vce_upper_on_min}
