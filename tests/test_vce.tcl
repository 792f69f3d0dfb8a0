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

proc expect_reverse_zero {result} {
    lassign [dict get $result vbe_reverse_max] value
    expect_equal $value 0.0 vbe_reverse_max
}

# Each {figure value where} of PICKS.
proc expect_picks {result picks} {
    foreach {figure value where} $picks {
        expect_pick $result $figure $value $where
    }
}

# The HBTs of FOUND that are on by Vbe in each state of WANT, against the
# devices WANT gives.
proc expect_on_sets {found want} {
    dict for {state devices} $want {
        set on {}
        dict for {device states} $found {
            if {[vce::is_on [dict get $states $state] "$device $state" {} 0.6]} {
                lappend on $device
            }
        }
        expect_equal [lsort $on] $devices "HBTs on in $state"
    }
}

# The log NAME with every Vbe of TAIL at 80 mV, written as SLUG.out.
proc tail_off {name tail slug} {
    set text [read_text [log_path $name]]
    set text [regsub -all -line "^(vbe_${tail}_s\\d\\s*=\\s*).*\$" $text {\18.000000e-02}]
    return [write_text [work_path vce $slug.out] $text]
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
    expect_reverse_zero [reduced upper_off]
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
    expect_reverse_zero $result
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

# ---- on state by Vbe, without currents ---------------------------------------------

proc by_vbe {name args} {
    return [vce::reduce [vce::read_log [log_path $name] {vce vbe}] {q1 q2} {} 0.6 {*}$args]
}

check vce/read-without-current {
    set found [vce::read_log [log_path vbe_larger_first] {vce vbe}]
    expect_equal [dict keys $found] {qt qa q1 q2}
    expect_equal [dict get $found qt s2] {vce 3.800000e-01 vbe 8.000000e-01}
}

fails vce/read-current-needed {
    vce::read_log [log_path vbe_larger_first]
} {qt in state s1 has no ic figure}

foreach order {first second} {
    check vce/vbe-picks-larger-$order [list apply {{order} {
        expect_picks [by_vbe vbe_larger_$order qt] {
            vce_max           1.20  "qa s1"
            vce_on_min        0.38  "qt s2"
            vce_upper_on_min  0.43  "q2 s2"
            vce_tail_min      0.38  "qt s2"
            vbe_reverse_max   0.25  "q1 s2"
        }
    } ::tests::test_vce} $order]
}

# qt in s3 has the least Vce of all but is off, so neither least counts it.
check vce/vbe-off-tail-left-out {
    set result [by_vbe vbe_larger_first qt]
    lassign [dict get $result vce_tail_min] value
    expect_true {$value > 0.20} "the off state s3 of qt stays out of vce_tail_min"
}

check vce/vbe-without-tail {
    set result [by_vbe vbe_larger_first]
    expect_true {![dict exists $result vce_tail_min]} "no vce_tail_min"
}

fails vce/tail-not-in-run {
    by_vbe vbe_larger_first q9
} {tail device q9 is not in the run}

fails vce/tail-never-on {
    vce::reduce [vce::read_log [tail_off vbe_larger_first qt tail_off] {vce vbe}] {q1 q2} {} 0.6 qt
} {tail device qt is on in no state}

# The band of 0.05 V either side of the threshold is refused, just past its
# edges the HBT is plainly on or off.
check vce/vbe-just-past-guard {
    expect_equal [vce::is_on {vce 0.5 vbe 0.6501} "qa s1" {} 0.6] 1
    expect_equal [vce::is_on {vce 0.5 vbe 0.5499} "qa s1" {} 0.6] 0
}

fails vce/vbe-inside-guard-above {
    vce::is_on {vce 0.5 vbe 0.6499} "qa s1" {} 0.6
} {qa s1 has Vbe 0.6499 V, within 0.05 V of the on threshold 0.6 V}

fails vce/vbe-inside-guard-below {
    vce::is_on {vce 0.5 vbe 0.5501} "qa s1" {} 0.6
} {qa s1 has Vbe 0.5501 V, within 0.05 V of the on threshold 0.6 V}

# Without a Vbe threshold the collector current decides, even where Vbe is
# close to 0.6 V.
check vce/current-decides-without-vbe {
    expect_equal [vce::is_on {vce 0.5 vbe 0.6 ic 3.01e-5} "qa s1" 3e-5 {}] 1
    expect_equal [vce::is_on {vce 0.5 vbe 0.6 ic 3.0e-5} "qa s1" 3e-5 {}] 0
}

# ---- the latch bench run log -------------------------------------------------------

proc latch_found {} {
    return [vce::read_log [log_path latch_cold] {vce vbe}]
}

# The HBTs that each state turns on, from the latch's logic.
check vce/latch-on-sets {
    set always {core_qt qf1 qf2 qs1 qs2}
    set want [dict create \
        sd1 [lsort [list core_qc1 core_qd1 {*}$always]] \
        sd0 [lsort [list core_qc1 core_qd2 {*}$always]] \
        sh1 [lsort [list core_qc2 core_qh1 {*}$always]] \
        sh0 [lsort [list core_qc2 core_qh2 {*}$always]]]
    expect_on_sets [latch_found] $want
}

check vce/latch-run-log-figures {
    set result [vce::reduce [latch_found] {core_qd1 core_qd2 core_qh1 core_qh2} {} 0.6 core_qt]
    expect_picks $result {
        vce_max           1.254888   "qf1 sh1"
        vce_on_min        0.3853835  "core_qt sh1"
        vce_upper_on_min  0.4768253  "core_qd1 sd1"
        vce_tail_min      0.3853835  "core_qt sh1"
    }
    expect_reverse_zero $result
}

# ---- command line with the new options ----------------------------------------------

check vce/command-line-vbe {
    set text [exec [info nameofexecutable] [repo_path bench vce.tcl] -upper q1,q2 -tail qt -on-vbe 0.6 \
        [log_path vbe_larger_first]]
    set lines [split $text \n]
    foreach line {
        "* vce_tail_min from qt s2"      "vce_tail_min = 0.38"
        "* vce_on_min from qt s2"        "vce_on_min = 0.38"
        "* vbe_reverse_max from q1 s2"   "vbe_reverse_max = 0.25"
    } {
        expect_contains $line $lines "vce.tcl output"
    }
}

fails vce/command-line-vbe-not-number {
    exec [info nameofexecutable] [repo_path bench vce.tcl] -on-vbe high [log_path vbe_larger_first]
} {vce.tcl: -on-vbe needs a positive number, not 'high'*}

fails vce/command-line-both-thresholds {
    exec [info nameofexecutable] [repo_path bench vce.tcl] -on 3e-5 -on-vbe 0.6 [log_path larger_first]
} {vce.tcl: -on and -on-vbe exclude each other*}

fails vce/command-line-unknown-option {
    exec [info nameofexecutable] [repo_path bench vce.tcl] -tails qt [log_path larger_first]
} {vce.tcl: unknown argument '-tails'*}

fails vce/command-line-two-logs {
    exec [info nameofexecutable] [repo_path bench vce.tcl] [log_path larger_first] [log_path states]
} {vce.tcl: unknown argument '*states.out'*}

fails vce/command-line-option-without-value {
    exec [info nameofexecutable] [repo_path bench vce.tcl] [log_path larger_first] -on-vbe
} {vce.tcl: -on-vbe needs a value*}

# ---- two tails ----------------------------------------------------------------------

# qu s2 holds the least tail Vce, in the file's first device and in its last.
foreach order {first second} {
    check vce/two-tails-least-$order [list apply {{order} {
        set result [vce::reduce [vce::read_log [log_path two_tails_$order] {vce vbe}] {q1 q2} {} 0.6 {qt qu}]
        expect_picks $result {
            vce_tail_min      0.37  "qu s2"
            vce_on_min        0.36  "qa s2"
            vce_max           1.20  "qa s1"
            vce_upper_on_min  0.43  "q2 s2"
            vbe_reverse_max   0.25  "q1 s2"
        }
    } ::tests::test_vce} $order]
}

check vce/two-tails-other-alone {
    set result [vce::reduce [vce::read_log [log_path two_tails_first] {vce vbe}] {q1 q2} {} 0.6 qt]
    expect_pick $result vce_tail_min 0.40 "qt s1"
}

fails vce/two-tails-one-never-on {
    vce::reduce [vce::read_log [tail_off two_tails_first qu qu_off] {vce vbe}] {q1 q2} {} 0.6 {qt qu}
} {tail device qu is on in no state}

fails vce/two-tails-one-missing {
    vce::reduce [vce::read_log [log_path two_tails_first] {vce vbe}] {q1 q2} {} 0.6 {qt q9}
} {tail device q9 is not in the run}

check vce/command-line-two-tails {
    set text [exec [info nameofexecutable] [repo_path bench vce.tcl] -upper q1,q2 -tail qt,qu -on-vbe 0.6 \
        [log_path two_tails_second]]
    set lines [split $text \n]
    foreach line {
        "* vce_tail_min from qu s2"      "vce_tail_min = 0.37"
        "* vce_on_min from qa s2"        "vce_on_min = 0.36"
    } {
        expect_contains $line $lines "vce.tcl output"
    }
}

# ---- the divider bench run log -----------------------------------------------------

variable div2_upper {slave_qd1 slave_qd2 slave_qh1 slave_qh2 master_qd1 master_qd2 master_qh1 master_qh2}

proc div2_found {} {
    return [vce::read_log [log_path div2_cold] {vce vbe}]
}

# The HBTs that each state sXY (CK = X, Q = Y) turns on, from the divider's
# logic: the slave is open while CK is 1 and takes m, the master is open
# while CK is 0 and takes Q_N, and a closed latch's hold pair keeps its own
# output.
check vce/div2-on-sets {
    set always {slave_qt master_qt ef_qf1 ef_qf2 ef_qs1 ef_qs2}
    set want [dict create \
        s00 [lsort [list slave_qc2 slave_qh2 master_qc1 master_qd1 {*}$always]] \
        s11 [lsort [list slave_qc1 slave_qd1 master_qc2 master_qh1 {*}$always]] \
        s01 [lsort [list slave_qc2 slave_qh1 master_qc1 master_qd2 {*}$always]] \
        s10 [lsort [list slave_qc1 slave_qd2 master_qc2 master_qh2 {*}$always]]]
    set found [div2_found]
    expect_equal [dict size $found] 18 "HBTs read"
    expect_on_sets $found $want
}

# Both tails sit at 0.3852456 V in every state; the slave's, read first, is
# named.
check vce/div2-run-log-figures {
    variable div2_upper
    set result [vce::reduce [div2_found] $div2_upper {} 0.6 {slave_qt master_qt}]
    expect_picks $result {
        vce_max           1.254888   "ef_qf1 s00"
        vce_on_min        0.3852456  "slave_qt s00"
        vce_upper_on_min  0.47841    "slave_qd1 s11"
        vce_tail_min      0.3852456  "slave_qt s00"
    }
    expect_reverse_zero $result
}

# The master's tail alone gives the same figure.
check vce/div2-master-tail {
    variable div2_upper
    set result [vce::reduce [div2_found] $div2_upper {} 0.6 master_qt]
    expect_pick $result vce_tail_min 0.3852456 "master_qt s00"
}

# ---- upper devices fed by a lower one ----------------------------------------------

# q1,q2 hang on qc1 and q3,q4 on qc2. Each idle pair carries a bleed: q3 in
# s1 at a Vbe inside the guard band, q1 in s2 at 0.72 V and 0.31 V of Vce.
proc fed_found {} {
    return [vce::read_log [log_path fed_pair] {vce vbe}]
}

set fed_words {qc1=q1,q2 qc2=q3,q4}

check vce/fed-idle-pair-is-off {
    variable fed_words
    set on [vce::classify [fed_found] {} 0.6 [vce::feeds $fed_words [fed_found]]]
    expect_equal [dict get $on q3 s1] 0 "q3 in s1, qc2 off"
    expect_equal [dict get $on q1 s2] 0 "q1 in s2, qc1 off"
    expect_equal [dict get $on q1 s1] 1 "q1 in s1"
    expect_equal [dict get $on q3 s2] 1 "q3 in s2"
    expect_equal [dict get $on q2 s1] 0 "q2 in s1"
}

check vce/fed-upper-least-skips-bleed {
    variable fed_words
    set result [vce::reduce [fed_found] {q1 q2 q3 q4} {} 0.6 qt $fed_words]
    expect_pick $result vce_upper_on_min 0.44 "q3 s2"
    expect_pick $result vce_max 0.9 "qc1 s1"
}

fails vce/unfed-bleed-inside-guard {
    vce::reduce [fed_found] {q1 q2 q3 q4} {} 0.6 qt
} {q3 s1 has Vbe 0.609 V, within 0.05 V of the on threshold 0.6 V}

# Fed by one pair only, q1's bleed state counts as on and sets the least.
check vce/half-fed-counts-bleed {
    set result [vce::reduce [fed_found] {q1 q2 q3 q4} {} 0.6 qt {qc2=q3,q4}]
    expect_pick $result vce_upper_on_min 0.31 "q1 s2"
}

fails vce/feed-device-missing {
    vce::reduce [fed_found] {q1 q2 q3 q4} {} 0.6 qt {qc1=q1,q9}
} {feed device q9 is not in the run}

fails vce/feed-garbled {
    vce::reduce [fed_found] {q1 q2 q3 q4} {} 0.6 qt {qc1:q1,q2}
} {feed 'qc1:q1,q2' is not LOWER=UPPER,UPPER}

fails vce/feed-twice {
    vce::reduce [fed_found] {q1 q2 q3 q4} {} 0.6 qt {qc1=q1,q2 qc2=q2,q3}
} {upper device q2 is fed twice}

# A lower device in the guard band is an error even where it feeds.
fails vce/feed-lower-inside-guard {
    set found [fed_found]
    dict set found qc1 s1 vbe 0.62
    vce::classify $found {} 0.6 [vce::feeds {qc1=q1,q2} $found]
} {qc1 s1 has Vbe 0.62 V, within 0.05 V of the on threshold 0.6 V}

check vce/command-line-feed {
    set text [exec [info nameofexecutable] [repo_path bench vce.tcl] -upper q1,q2,q3,q4 -tail qt \
        -feed qc1=q1,q2 -feed qc2=q3,q4 -on-vbe 0.6 [log_path fed_pair]]
    expect_contains "vce_upper_on_min = 0.44" [split $text \n] "vce.tcl output"
}

fails vce/command-line-feed-needs-value {
    exec [info nameofexecutable] [repo_path bench vce.tcl] [log_path fed_pair] -feed
} {vce.tcl: -feed needs a value*}

# ---- dummy HBT under a lower collector --------------------------------------------

# q1,q2 hang on qc1 and the dummy qz on qc2. qz carries the bleed in s1,
# where its Vce of 0.30 V is the least of all, and is on in s2 and s3.
set dummy_feeds {qc1=q1,q2 qc2=qz}

proc by_dummy {name args} {
    variable dummy_feeds
    set found [vce::read_log [log_path $name] {vce vbe}]
    return [vce::reduce $found {q1 q2} {} 0.6 qt $dummy_feeds {*}$args]
}

foreach {order least greatest} {first s2 s3 second s3 s2} {
    check vce/dummy-picks-$order [list apply {{order least greatest} {
        expect_picks [by_dummy dummy_$order qz] [list \
            vce_dummy_on_min  0.44  "qz $least" \
            vce_dummy_on_max  0.47  "qz $greatest" \
            vce_on_min        0.48  "qt s2" \
            vce_upper_on_min  0.45  "q1 s1" \
            vce_tail_min      0.48  "qt s2" \
            vce_max           0.90  "qc1 s1"]
    } ::tests::test_vce} $order $least $greatest]
}

# Left out of the dummies, qz sets the least on-state Vce.
check vce/dummy-not-given {
    set result [by_dummy dummy_first]
    expect_pick $result vce_on_min 0.44 "qz s2"
    expect_true {![dict exists $result vce_dummy_on_min]} "no vce_dummy_on_min"
    expect_true {![dict exists $result vce_dummy_on_max]} "no vce_dummy_on_max"
}

# Not fed, the bleed state s1 counts as on and sets the least.
check vce/dummy-unfed-counts-bleed {
    set found [vce::read_log [log_path dummy_first] {vce vbe}]
    set result [vce::reduce $found {q1 q2} {} 0.6 qt {qc1=q1,q2} qz]
    expect_pick $result vce_dummy_on_min 0.30 "qz s1"
    expect_pick $result vce_dummy_on_max 0.47 "qz s3"
}

fails vce/dummy-not-in-run {
    by_dummy dummy_first qy
} {dummy device qy is not in the run}

fails vce/dummy-also-upper {
    set found [vce::read_log [log_path dummy_first] {vce vbe}]
    vce::reduce $found {q1 q2 qz} {} 0.6 qt {qc1=q1,q2 qc2=qz} qz
} {device qz is given both as upper pair and as dummy}

# With every Vbe of qc2 at 80 mV, qz is fed by a device that is never on.
fails vce/dummy-never-on {
    variable dummy_feeds
    set found [vce::read_log [tail_off dummy_first qc2 dummy_off] {vce vbe}]
    vce::reduce $found {q1 q2} {} 0.6 qt $dummy_feeds qz
} {dummy device qz is on in no state}

check vce/command-line-dummy {
    set text [exec [info nameofexecutable] [repo_path bench vce.tcl] -upper q1,q2 -dummy qz -tail qt \
        -feed qc1=q1,q2 -feed qc2=qz -on-vbe 0.6 [log_path dummy_second]]
    set lines [split $text \n]
    foreach line {
        "* vce_dummy_on_min from qz s3"  "vce_dummy_on_min = 0.44"
        "* vce_dummy_on_max from qz s2"  "vce_dummy_on_max = 0.47"
        "* vce_on_min from qt s2"        "vce_on_min = 0.48"
    } {
        expect_contains $line $lines "vce.tcl output"
    }
}

fails vce/command-line-dummy-needs-value {
    exec [info nameofexecutable] [repo_path bench vce.tcl] [log_path dummy_first] -dummy
} {vce.tcl: -dummy needs a value*}

fails vce/command-line-dummy-garbled {
    exec [info nameofexecutable] [repo_path bench vce.tcl] -upper q1,q2 -dummy qz,,qt -tail qt \
        -feed qc1=q1,q2 -feed qc2=qz -on-vbe 0.6 [log_path dummy_first]
} {vce.tcl: dummy '' is not a device name*}
