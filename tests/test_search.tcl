# ============================================================================
#  test_search.tcl    bracketed secant search of the constraint edges
# ============================================================================

# ---- made-up measures -------------------------------------------------------------

# Setup-like: 0 ps well before the edge, rising to 200 ps at it and beyond,
# as the settling time of an output that is caught later and later. The
# limit is 100 ps, so the edge lies where the ramp passes it.
proc ramp_measure {edge x} {
    set value [expr {100e-12 + 20.0 * ($edge - $x)}]
    return [expr {max(0.0, min(200e-12, $value))}]
}

# A step: 10 ps where it passes, 200 ps from EDGE down.
proc step_measure {edge x} {
    return [expr {$x > $edge ? 10e-12 : 200e-12}]
}

# Hold-like: the output's largest excursion, a share of its swing, 0.2 far
# from the edge and growing as the data come near; 1.1 once they are caught.
proc hold_measure {edge x} {
    if {$x < $edge - 5e-12} {
        return 1.1
    }
    return [expr {0.2 + 0.3 * exp(-($x - $edge + 5e-12) / 4e-12)}]
}

proc always {value x} {
    return $value
}

# Evaluates every wanted point with COMMAND, as the characteriser's rounds
# would with ngspice, and counts the rounds and the points of each.
variable rounds {}

proc fake_round {command round wanted} {
    variable rounds
    lappend rounds [llength $wanted]
    set measured [dict create]
    foreach item $wanted {
        lassign $item name x
        dict lappend measured $name [{*}$command $x]
    }
    return $measured
}

proc run_one {search command} {
    variable rounds
    set rounds {}
    set done [jeml::search::rounds [dict create one $search] [list [namespace current]::fake_round $command]]
    return [dict get $done one]
}

# ---- finding the edge -------------------------------------------------------------

check search/ramp-edge {
    set search [jeml::search::create one 60e-12 -20e-12 100e-12 1e-12 20]
    set done [run_one $search {ramp_measure 7e-12}]
    set result [jeml::search::result $done]
    expect_true {$result >= 7e-12 && $result <= 8e-12} "result [format %.4g [expr {$result * 1e12}]] ps on the passing side within 1 ps"
}

# A step gives no slope to follow, and the clipped excess keeps each
# secant point near the middle.
check search/step-edge {
    set search [jeml::search::create one 60e-12 -20e-12 100e-12 1e-12 20]
    set done [run_one $search {step_measure 2.3e-12}]
    set result [jeml::search::result $done]
    expect_true {$result > 2.3e-12 && $result <= 3.3e-12} "result [format %.4g [expr {$result * 1e12}]] ps within 1 ps above 2.3 ps"
    expect_true {[dict get $done runs] <= 10} "[dict get $done runs] runs, no more than bisection's 9 and one"
}

# The limit is 0.1 above the measure at the passing end, 0.2, so the edge
# lies where the excursion reaches 0.3: 5 ps + 4 ps ln 3 past the catch.
check search/relative-limit {
    set search [jeml::search::create one 200e-12 -30e-12 0.1 0.5e-12 20 1]
    set done [run_one $search {hold_measure 0}]
    set edge [expr {-5e-12 + 4e-12 * log(3.0)}]
    expect_near [dict get $done limit] 0.3 1e-9 limit
    set result [jeml::search::result $done]
    expect_true {$result >= $edge && $result <= $edge + 0.5e-12} "result [format %.4g [expr {$result * 1e12}]] ps within 0.5 ps above [format %.4g [expr {$edge * 1e12}]] ps"
}

# Every round asks both ends first, then one point at a time.
check search/rounds-ends-first {
    variable rounds
    set search [jeml::search::create one 60e-12 -20e-12 100e-12 1e-12 20]
    run_one $search {ramp_measure 7e-12}
    expect_equal [lindex $rounds 0] 2 "points in round 1"
    expect_equal [lsort -unique [lrange $rounds 1 end]] 1 "points in later rounds"
}

# Two searches share each round, one finishing before the other.
check search/rounds-in-parallel {
    variable rounds
    set rounds {}
    set searches [dict create \
        fast [jeml::search::create fast 60e-12 -20e-12 100e-12 20e-12 20] \
        slow [jeml::search::create slow 60e-12 -20e-12 100e-12 0.5e-12 20]]
    set command {step_measure 2.3e-12}
    set done [jeml::search::rounds $searches [list [namespace current]::fake_round $command]]
    expect_equal [lindex $rounds 0] 4 "points in round 1"
    expect_equal [lindex $rounds 1] 2 "points in round 2"
    expect_equal [lindex $rounds end] 1 "points in the last round"
    foreach name {fast slow} {
        expect_true {[jeml::search::result [dict get $done $name]] > 2.3e-12} "$name on the passing side"
    }
}

# The passing end fails, so it becomes the failing end and a point twice
# the bracket's width further out is tried.
check search/widens-passing-end {
    set search [jeml::search::create one 10e-12 -20e-12 100e-12 1e-12 20]
    set done [run_one $search {ramp_measure 25e-12}]
    set result [jeml::search::result $done]
    expect_true {$result >= 25e-12 && $result <= 26e-12} "result [format %.4g [expr {$result * 1e12}]] ps"
    expect_values [list [lindex [dict get $done history] 2 0]] {70e-12} "third point"
}

check search/widens-failing-end {
    set search [jeml::search::create one 60e-12 -20e-12 100e-12 1e-12 20]
    set done [run_one $search {ramp_measure -50e-12}]
    set result [jeml::search::result $done]
    expect_true {$result >= -50e-12 && $result <= -49e-12} "result [format %.4g [expr {$result * 1e12}]] ps"
}

# ---- tolerance ---------------------------------------------------------------------

# Ends 1.01 ps apart are just past a 1 ps tolerance and take a step.
check search/just-past-tolerance {
    set search [jeml::search::create one 1.01e-12 0 100e-12 1e-12 20]
    set search [jeml::search::update $search [list [ramp_measure 0.5e-12 1.01e-12] [ramp_measure 0.5e-12 0]]]
    expect_equal [dict get $search state] steps state
    expect_equal [llength [jeml::search::points $search]] 1 "points wanted"
}

check search/just-inside-tolerance {
    set search [jeml::search::create one 0.99e-12 0 100e-12 1e-12 20]
    set search [jeml::search::update $search [list [ramp_measure 0.5e-12 0.99e-12] [ramp_measure 0.5e-12 0]]]
    expect_equal [dict get $search state] done state
    expect_equal [jeml::search::result $search] 0.99e-12 result
}

# ---- failures ----------------------------------------------------------------------

fails search/never-brackets {
    set search [jeml::search::create one 60e-12 -20e-12 100e-12 1e-12 40]
    run_one $search {always 50e-12}
} {search one does not bracket its edge: it passes at both * and * ps after moving an end out 3 times}

fails search/wrong-way-round {
    set search [jeml::search::create one 60e-12 -20e-12 100e-12 1e-12 20]
    run_one $search {ramp_measure_backwards}
} {search one does not bracket its edge: it fails at 60 ps and passes at -20 ps, the wrong way round}

proc ramp_measure_backwards {x} {
    return [ramp_measure 0 [expr {-$x}]]
}

fails search/count-limit {
    set search [jeml::search::create one 60e-12 -20e-12 100e-12 1e-12 6]
    run_one $search {ramp_measure 7e-12}
} {search one reached its limit of 6 runs with the edge still between * and * ps, wider than its tolerance of 1 ps}

fails search/measure-nan {
    set search [jeml::search::create one 60e-12 -20e-12 100e-12 1e-12 20]
    jeml::search::update $search {1e-11 nan}
} {search one: measure 'nan' is no number}

fails search/measure-word {
    set search [jeml::search::create one 60e-12 -20e-12 100e-12 1e-12 20]
    jeml::search::update $search {1e-11 l.0e-10}
} {search one: measure 'l.0e-10' is no number}

fails search/measure-missing {
    set search [jeml::search::create one 60e-12 -20e-12 100e-12 1e-12 20]
    jeml::search::update $search {1e-11}
} {search one: 1 measures for 2 points}

fails search/round-skips-search {
    jeml::search::rounds [dict create one [jeml::search::create one 60e-12 -20e-12 100e-12 1e-12 20]] {apply {{round wanted} {return {}}}}
} {search one: round 1 measured none of its points}

fails search/unfinished-result {
    jeml::search::result [jeml::search::create one 60e-12 -20e-12 100e-12 1e-12 20]
} {search one has not finished}

fails search/ends-equal {
    jeml::search::create one 5e-12 5e-12 100e-12 1e-12 20
} {search one: both its ends are at 5e-12}

# ---- seeded searches ---------------------------------------------------------------

# A seed 0.45 ps either side of the edge of the ramp at 7.2 ps brackets it
# at once: two runs, one round.
check search/seed-right {
    set search [jeml::search::create one 7.65e-12 6.75e-12 100e-12 1e-12 20 0 -widenings 6]
    set done [run_one $search {ramp_measure 7.2e-12}]
    expect_equal [dict get $done runs] 2 runs
    expect_values [list [jeml::search::result $done]] {7.65e-12} result
}

# The edge lies 3 ps above the seeded bracket, so its passing end fails and
# is moved out until it passes.
check search/seed-pass-end-fails {
    set search [jeml::search::create one 7.65e-12 6.75e-12 100e-12 1e-12 20 0 -widenings 6]
    set done [run_one $search {step_measure 10.7e-12}]
    set result [jeml::search::result $done]
    expect_true {$result > 10.7e-12 && $result <= 11.7e-12} "result [format %.4g [expr {$result * 1e12}]] ps within 1 ps above 10.7 ps"
    expect_values [list [lindex [dict get $done history] 2 0]] {9.45e-12} "first moved end"
}

check search/seed-fail-end-passes {
    set search [jeml::search::create one 7.65e-12 6.75e-12 100e-12 1e-12 20 0 -widenings 6]
    set done [run_one $search {step_measure 1.3e-12}]
    set result [jeml::search::result $done]
    expect_true {$result > 1.3e-12 && $result <= 2.3e-12} "result [format %.4g [expr {$result * 1e12}]] ps within 1 ps above 1.3 ps"
    expect_values [list [lindex [dict get $done history] 2 0]] {4.95e-12} "first moved end"
}

# Six widenings of a 0.9 ps bracket reach 113 ps; the seventh is refused.
fails search/seed-widenings-spent {
    set search [jeml::search::create one 7.65e-12 6.75e-12 100e-12 1e-12 20 0 -widenings 6]
    run_one $search {step_measure 200e-12}
} {search one does not bracket its edge: it fails at both * and * ps after moving an end out 6 times}

fails search/seed-measure-garbled {
    set search [jeml::search::create one 7.65e-12 6.75e-12 100e-12 1e-12 20 0 -widenings 6]
    jeml::search::update $search {1e-11 1,5e-11}
} {search one: measure '1,5e-11' is no number}

# The reference at 200 ps is measured with the ends, and the limit is 0.1
# above its measure, 0.2, as in search/relative-limit.
check search/seed-reference {
    set edge [expr {-5e-12 + 4e-12 * log(3.0)}]
    set search [jeml::search::create one -0.1e-12 -1e-12 0.1 0.5e-12 20 1 -reference 200e-12 -widenings 6]
    expect_values [jeml::search::points $search] {200e-12 -0.1e-12 -1e-12} "first points"
    set done [run_one $search {hold_measure 0}]
    expect_near [dict get $done limit] 0.3 1e-9 limit
    set result [jeml::search::result $done]
    expect_true {$result >= $edge && $result <= $edge + 0.5e-12} "result [format %.4g [expr {$result * 1e12}]] ps within 0.5 ps above [format %.4g [expr {$edge * 1e12}]] ps"
}

fails search/seed-reference-garbled {
    jeml::search::create one 1e-12 0 0.1 0.5e-12 20 1 -reference 2OOe-12
} {search one: reference '2OOe-12' is no number}

fails search/unknown-option {
    jeml::search::create one 1e-12 0 0.1 0.5e-12 20 1 -seed 2e-12
} {search one: unknown option '-seed'}

# A waiting search starts once its seed has finished, from the middle of the
# seed's last bracket.
proc start_about {spread name search searches} {
    set edge [jeml::search::estimate [dict get $searches [lindex [dict get $search seeds] 0]]]
    return [jeml::search::create $name [expr {$edge + $spread}] [expr {$edge - $spread}] 100e-12 1e-12 20 0 -widenings 6]
}

check search/waiting-starts-after-seed {
    variable rounds
    set rounds {}
    set searches [dict create \
        first [jeml::search::create first 60e-12 -20e-12 100e-12 1e-12 20] \
        second [jeml::search::waiting second first]]
    set done [jeml::search::rounds $searches [list [namespace current]::fake_round {step_measure 2.3e-12}] \
        [list [namespace current]::start_about 0.45e-12]]
    set first [dict get $done first]
    set second [dict get $done second]
    expect_equal [dict get $second runs] 2 "runs of the seeded search"
    expect_equal [lindex $rounds end] 2 "points in the last round"
    expect_near [jeml::search::estimate $second] [jeml::search::estimate $first] 0.46e-12 "the two edges"
}

fails search/waiting-never-started {
    jeml::search::rounds [dict create one [jeml::search::waiting one {}]] {apply {{round wanted} {return {}}}}
} {search one waits for seeds, and nothing starts it}

fails search/waiting-unknown-seed {
    jeml::search::rounds [dict create one [jeml::search::waiting one two]] {apply {{round wanted} {return {}}}} list
} {search one waits for two, which is no search}

# Two searches that wait for each other never start.
fails search/waiting-on-each-other {
    jeml::search::rounds [dict create one [jeml::search::waiting one two] two [jeml::search::waiting two one]] \
        {apply {{round wanted} {return {}}}} list
} {search one still waits for two}

fails search/estimate-unfinished {
    jeml::search::estimate [jeml::search::create one 60e-12 -20e-12 100e-12 1e-12 20]
} {search one has not finished, so it seeds no other}
