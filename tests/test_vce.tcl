# ============================================================================
#  test_vce.tcl    Vce bench log reader and its reduction
# ============================================================================

proc log_path {name} {
    return [repo_path tests cases vce $name.out]
}

proc reduced {name args} {
    return [vce::reduce [vce::read_log [log_path $name]] {q1 q2} {*}$args]
}

# {value "device state"} of one figure, compared as a number and a place.
proc expect_pick {result figure value where} {
    if {![dict exists $result $figure]} {
        error "no $figure in '$result'"
    }
    lassign [dict get $result $figure] got_value got_where
    expect_near $got_value $value 1e-12 $figure
    expect_equal $got_where $where "place of $figure"
}

# ---- reading ---------------------------------------------------------------------

check vce/read-figures {
    set found [vce::read_log [log_path larger_first]]
    expect_equal [dict keys $found] {qa qb qc qd q1 q2}
    expect_equal [dict get $found qc s1] {vce 4.0000000000e-01 vbe -7.0000000000e-01 ic 1.0000000000e-12}
}

check vce/read-states {
    set found [vce::read_log [log_path states]]
    expect_equal [dict keys [dict get $found qa]] {s1 s0}
}

# The real log carries ngspice chatter, a NaN warning and vr_ figures, all of
# which must pass unread.
check vce/read-run-log {
    set found [vce::read_log [log_path run_ss_cold]]
    expect_equal [dict keys $found] {q1 q2 q3}
    expect_equal [lsort [dict keys [dict get $found q3]]] {s0 s1}
    expect_equal [dict get $found q3 s1 vce] 7.5115388329e-01
}

fails vce/read-missing-file {
    vce::read_log [log_path no_such_run]
} {run log '*no_such_run.out' cannot be read}

fails vce/read-no-figures {
    vce::read_log [log_path no_figures]
} {run log '*no_figures.out' holds no vce_, vbe_ or ic_ figure}

fails vce/read-garbled-line {
    vce::read_log [log_path garbled]
} {garbled figure line 'vce_q1 = 0.4'}

fails vce/read-nan {
    vce::read_log [log_path nan]
} {figure vce_q1_s1 is 'nan', no number}

fails vce/read-unit {
    vce::read_log [log_path unit]
} {figure vce_q1_s1 is '0.4V', no number}

fails vce/read-twice {
    vce::read_log [log_path twice]
} {figure vce_q3_s1 is printed twice}

fails vce/read-lacking-current {
    vce::read_log [log_path lacking]
} {q1 in state s1 has no ic figure}

# ---- largest and least, both orders ----------------------------------------------

check vce/vce-max-larger-first {
    expect_pick [reduced larger_first] vce_max 0.95 "qa s1"
}

check vce/vce-max-larger-second {
    expect_pick [reduced larger_second] vce_max 0.95 "qa s1"
}

check vce/vce-on-min-larger-first {
    expect_pick [reduced larger_first] vce_on_min 0.60 "qb s1"
}

check vce/vce-on-min-larger-second {
    expect_pick [reduced larger_second] vce_on_min 0.60 "qb s1"
}

check vce/vce-upper-on-min-larger-first {
    expect_pick [reduced larger_first] vce_upper_on_min 0.45 "q2 s1"
}

check vce/vce-upper-on-min-larger-second {
    expect_pick [reduced larger_second] vce_upper_on_min 0.45 "q2 s1"
}

check vce/vbe-reverse-max-larger-first {
    expect_pick [reduced larger_first] vbe_reverse_max 0.70 "qc s1"
}

check vce/vbe-reverse-max-larger-second {
    expect_pick [reduced larger_second] vbe_reverse_max 0.70 "qc s1"
}

check vce/picks-across-states {
    set result [vce::reduce [vce::read_log [log_path states]] {}]
    expect_pick $result vce_max 0.90 "qa s0"
    expect_pick $result vce_on_min 0.70 "qa s1"
    expect_pick $result vbe_reverse_max 0.30 "qa s0"
}

# ---- on-current threshold --------------------------------------------------------

check vce/on-current-30u-is-off {
    set result [reduced threshold_at]
    expect_pick $result vce_on_min 0.90 "qa s1"
    expect_pick $result vce_upper_on_min 0.45 "q2 s1"
}

check vce/on-current-30.1u-is-on {
    set result [reduced threshold_past]
    expect_pick $result vce_on_min 0.30 "qb s1"
    expect_pick $result vce_upper_on_min 0.20 "q1 s1"
}

check vce/on-current-given {
    expect_pick [reduced threshold_past 1e-5] vce_on_min 0.30 "qb s1"
    expect_pick [reduced threshold_past 3.01e-5] vce_on_min 0.90 "qa s1"
}

fails vce/on-current-above-every-device {
    reduced larger_first 1e-3
} {no HBT outside the upper pair is on}

# ---- upper pair and reverse Vbe --------------------------------------------------

check vce/upper-pair-off {
    set result [reduced upper_off]
    expect_true {![dict exists $result vce_upper_on_min]} "no vce_upper_on_min"
    expect_pick $result vce_max 0.90 "q3 s1"
    expect_pick $result vce_on_min 0.90 "q3 s1"
}

# The upper pair counts for vce_max, but never for vce_on_min.
check vce/upper-pair-in-vce-max-only {
    set result [vce::reduce [vce::read_log [log_path larger_first]] {qa q1 q2}]
    expect_pick $result vce_max 0.95 "qa s1"
    expect_pick $result vce_on_min 0.60 "qb s1"
    expect_pick $result vce_upper_on_min 0.45 "q2 s1"
}

check vce/without-upper-pair {
    set result [vce::reduce [vce::read_log [log_path larger_first]] {}]
    expect_pick $result vce_on_min 0.45 "q2 s1"
    expect_true {![dict exists $result vce_upper_on_min]} "no vce_upper_on_min"
}

check vce/reverse-stops-at-zero {
    set result [reduced upper_off]
    lassign [dict get $result vbe_reverse_max] value
    expect_equal $value 0.0 vbe_reverse_max
}

fails vce/only-upper-pair-on {
    reduced upper_only_on
} {no HBT outside the upper pair is on}

fails vce/unknown-upper-device {
    vce::reduce [vce::read_log [log_path larger_first]] {q1 q9}
} {upper-pair device q9 is not in the run}

# ---- the bench run log -----------------------------------------------------------

check vce/run-log-figures {
    set result [reduced run_ss_cold]
    lassign [dict get $result vce_max] value
    expect_near $value 0.88412980392 1e-9 vce_max
    expect_pick $result vce_on_min 0.75115388329 "q3 s1"
    lassign [dict get $result vce_upper_on_min] value
    expect_near $value 0.48216713192 1e-9 vce_upper_on_min
    lassign [dict get $result vbe_reverse_max] value
    expect_equal $value 0.0 vbe_reverse_max
}

check vce/command-line {
    set text [exec [info nameofexecutable] [repo_path bench vce.tcl] -upper q1,q2 [log_path larger_first]]
    set lines [split $text \n]
    foreach line {
        "* vce_max from qa s1"           "vce_max = 0.95"
        "* vce_on_min from qb s1"        "vce_on_min = 0.6"
        "* vce_upper_on_min from q2 s1"  "vce_upper_on_min = 0.45"
        "* vbe_reverse_max from qc s1"   "vbe_reverse_max = 0.7"
    } {
        expect_contains $line $lines "vce.tcl output"
    }
}

fails vce/command-line-bad-log {
    exec [info nameofexecutable] [repo_path bench vce.tcl] -upper q1,q2 [log_path nan]
} {vce.tcl: figure vce_q1_s1 is 'nan', no number*}
