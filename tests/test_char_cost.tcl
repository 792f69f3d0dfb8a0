# ============================================================================
#  test_char_cost.tcl    CPU time of runs, seeded constraint searches
# ============================================================================

# ---- CPU time of a run -------------------------------------------------------------

proc cpu_case {name text} {
    set path [work_path char_cost $name.txt]
    write_text $path $text
    return $path
}

# The children's line of the shell's times builtin, user then system.
check cost/cpu-seconds {
    set path [cpu_case good "0m0.010000s 0m0.000000s\n1m2.500000s 0m0.250000s\n"]
    expect_near [jeml::pool::cpu_seconds $path] 62.75 1e-9 "CPU seconds"
}

check cost/cpu-seconds-bash-form {
    set path [cpu_case bash "0m0.004s 0m0.000s\n0m1.234s 0m0.016s\n"]
    expect_near [jeml::pool::cpu_seconds $path] 1.25 1e-9 "CPU seconds"
}

fails cost/cpu-missing {
    jeml::pool::cpu_seconds [work_path char_cost no_such.txt]
} {ngspice left no CPU time (*no_such.txt)}

fails cost/cpu-empty {
    jeml::pool::cpu_seconds [cpu_case empty ""]
} {the CPU time in *empty.txt is garbled: ''}

fails cost/cpu-one-line {
    jeml::pool::cpu_seconds [cpu_case one "0m0.010000s 0m0.000000s\n"]
} {the CPU time in *one.txt is garbled: '0m0.010000s 0m0.000000s'}

fails cost/cpu-garbled {
    jeml::pool::cpu_seconds [cpu_case garbled "0m0.010000s 0m0.000000s\n0m1.2.3s 0m0.1s\n"]
} {the CPU time in *garbled.txt is garbled: '0m0.010000s 0m0.000000s | 0m1.2.3s 0m0.1s'}

fails cost/cpu-word {
    jeml::pool::cpu_seconds [cpu_case word "0m0.010000s 0m0.000000s\nuser 0m1.2s\n"]
} {the CPU time in *word.txt is garbled: *}

# A real run leaves its CPU time, which the pool keeps under its label. The
# run is short, so its time can round to zero.
check cost/pool-keeps-cpu {
    set folder [work_path char_cost pool]
    file mkdir $folder
    file copy -force [repo_path tests cases char no_table_deck.sp] [file join $folder deck.sp]
    with_env PDK ihp-sg13g2 {
        with_env OMP_NUM_THREADS 1 {
            set seconds [jeml::pool::run [list [list $folder deck.sp "ecl_test_1 tt cpu"]] 1 [jeml::tools::kit]]
        }
    }
    expect_true {[file exists [file join $folder cpu.txt]]} "the shell's times output in the run's folder"
    expect_true {$seconds >= 0} "core-seconds $seconds"
    expect_equal [dict get $jeml::pool::times "ecl_test_1 tt cpu"] [expr {round($seconds * 1000)}] "milliseconds kept"
}

fails cost/pool-labels-shared {
    set folder [work_path char_cost shared]
    jeml::pool::run [list [list $folder/a deck.sp "ecl_test_1 tt r1_1"] [list $folder/b deck.sp "ecl_test_1 tt r1_1"]] 1 [jeml::tools::kit]
} {two ngspice runs share the label 'ecl_test_1 tt r1_1', so their times cannot be told apart}

# ---- the cost line -----------------------------------------------------------------

proc cost_setup {enable clock} {
    return [dict create enable $enable clock $clock]
}

check cost/line-sequential-within {
    expect_equal [jeml::char::cost_line ecl_latch_1 [cost_setup CK {}] 120 240000] \
        "char  ecl_latch_1  120 ngspice runs, 240.0 core-s, sequential budget 240 core-s, within"
}

check cost/line-sequential-over {
    expect_match "* 240.1 core-s, sequential budget 240 core-s, over" \
        [jeml::char::cost_line ecl_latch_1 [cost_setup CK {}] 120 240100]
}

check cost/line-clock-over {
    expect_match "*sequential budget 240 core-s, over" [jeml::char::cost_line ecl_div2_1 [cost_setup {} CK] 50 240100]
}

check cost/line-combinational {
    expect_match "* 90.0 core-s, combinational budget 90 core-s, within" [jeml::char::cost_line ecl_buf_1 [cost_setup {} {}] 10 90000]
    expect_match "* 90.1 core-s, combinational budget 90 core-s, over" [jeml::char::cost_line ecl_buf_1 [cost_setup {} {}] 10 90100]
}

# ---- seeds of the constraint grid --------------------------------------------------

check cost/seeds-fall-from-rise {
    expect_equal [jeml::char::entry_seeds D/0/setup fall 1 2] {D/0/setup/rise/1/2 direction}
}

check cost/seeds-sharpest-none {
    expect_equal [jeml::char::entry_seeds D/0/hold rise 0 0] {}
}

check cost/seeds-edges-of-grid {
    expect_equal [jeml::char::entry_seeds D/0/hold rise 0 2] {D/0/hold/rise/0/1 line}
    expect_equal [jeml::char::entry_seeds D/0/hold rise 2 0] {D/0/hold/rise/1/0 line}
}

check cost/seeds-square {
    expect_equal [jeml::char::entry_seeds D/0/hold rise 1 2] {{D/0/hold/rise/0/2 D/0/hold/rise/1/1 D/0/hold/rise/0/1} square}
}

check cost/seeds-cleared {
    set saved $jeml::char::seeded
    try {
        set jeml::char::seeded 0
        expect_equal [jeml::char::entry_seeds D/0/setup fall 1 2] {}
    } finally {
        set jeml::char::seeded $saved
    }
}

# ---- starting a seeded search ------------------------------------------------------

# A finished search whose last bracket runs from FAIL to PASS.
proc finished {name pass fail} {
    set search [jeml::search::create $name $pass $fail 100e-12 1e-12 20]
    dict set search state done
    dict set search result $pass
    return $search
}

# start_search on a made-up run of KIND with SPREAD, and the seeds' finished
# searches, with the characteriser's shared state put back afterwards.
proc start_with {kind spread seeds {reference {}}} {
    set saved $jeml::char::searching
    try {
        set run [dict create kind $kind spread $spread allowance 0.1 relative [expr {$kind eq "hold"}]]
        if {$reference ne {}} {
            dict set run reference $reference
        }
        set jeml::char::searching [dict create runs [dict create new $run]]
        set searches [dict create]
        set names {}
        foreach {name pass fail} $seeds {
            dict set searches $name [finished $name $pass $fail]
            lappend names $name
        }
        return [jeml::char::start_search new [jeml::search::waiting new $names] $searches]
    } finally {
        set jeml::char::searching $saved
    }
}

# The edge of the rising entry lies at 6.25 ps, the middle of its bracket.
check cost/start-direction {
    set search [start_with setup direction {rise 6.5e-12 6e-12}]
    expect_values [list [dict get $search pass] [dict get $search fail]] {6.7e-12 5.8e-12} ends
    expect_equal [dict get $search widenings] $jeml::char::seed_widenings widenings
    expect_equal [dict get $search reference] {} reference
}

# Across the square: 4.25 + 8.25 - 6.25 ps.
check cost/start-square {
    set search [start_with setup square {a 4.5e-12 4e-12 b 8.5e-12 8e-12 c 6.5e-12 6e-12}]
    expect_values [list [dict get $search pass] [dict get $search fail]] {6.7e-12 5.8e-12} ends
}

check cost/start-hold-square {
    set search [start_with hold square {a 4.5e-12 4e-12 b 8.5e-12 8e-12 c 6.5e-12 6e-12} 116e-12]
    expect_values [list [dict get $search pass] [dict get $search fail]] {7.75e-12 4.75e-12} ends
    expect_values [jeml::search::points $search] {116e-12 7.75e-12 4.75e-12} "first points"
}

# A seeded passing end at the reference leaves no room before it.
fails cost/start-past-reference {
    start_with hold line {a 116e-12 115e-12} 116e-12
} {search new: seeded end at 117 ps lies past its reference at 116 ps}

fails cost/start-two-seeds {
    start_with setup square {a 4.5e-12 4e-12 b 8.5e-12 8e-12}
} {search new: 2 seeds, where one or three are taken}

# ---- seeded constraint searches ----------------------------------------------------

# The constraint searches of ecl_latch_1 at tt on the extracted netlists,
# seeded or not, with the characteriser's shared state put back afterwards.
# Returns {searches runs}.
proc latch_searches {seeded folder} {
    set config [jeml::config::read [repo_path signoff ecl.toml]]
    set netlists [jeml::char::netlists $config ecl_latch_1 [repo_path build extracted]]
    set corner [jeml::config::corner $config tt]
    set setup [jeml::char::cell_setup [repo_path] $config ecl_latch_1 [lindex $netlists 0]]
    set saved_seeded $jeml::char::seeded
    try {
        set jeml::char::seeded $seeded
        set searches [jeml::char::constraint_searches $setup $corner [jeml::tools::kit] $netlists [work_path char_cost $folder]]
    } finally {
        set jeml::char::seeded $saved_seeded
    }
    return $searches
}

proc shared_state {} {
    set config [jeml::config::read [repo_path signoff ecl.toml]]
    set netlists [jeml::char::netlists $config ecl_latch_1 [repo_path build extracted]]
    set corner [jeml::config::corner $config tt]
    set setup [jeml::char::cell_setup [repo_path] $config ecl_latch_1 [lindex $netlists 0]]
    return [dict create kit [jeml::tools::kit] jobs 3 setups [dict create ecl_latch_1 $setup] \
        corners [dict create tt $corner] runs {} count {} ms {}]
}

proc run_searches {searches} {
    with_env PDK ihp-sg13g2 {
        with_env OMP_NUM_THREADS 1 {
            set done [jeml::search::rounds $searches jeml::char::evaluate_constraints jeml::char::start_search]
        }
    }
    return $done
}

# The unseeded searches of FIRST and SECOND, then the seeded search of
# SECOND, which waits for FIRST alone. Returns {old new} results of SECOND.
proc compare_seeded {first second} {
    set saved $jeml::char::searching
    try {
        set jeml::char::searching [shared_state]
        set names [list "ecl_latch_1 tt $first" "ecl_latch_1 tt $second"]
        set old [latch_searches 0 old]
        set old [run_searches [dict filter $old script {name search} {expr {$name in $names}}]]

        set new [latch_searches 1 new]
        set search [dict get $new [lindex $names 1]]
        expect_equal [dict get $search seeds] [lrange $names 0 0] "seeds of $second"
        set pending [dict create [lindex $names 0] [dict get $old [lindex $names 0]] [lindex $names 1] $search]
        set new [run_searches $pending]
        set old_search [dict get $old [lindex $names 1]]
        set new_search [dict get $new [lindex $names 1]]
        puts [format "    %s: unseeded %.3f ps in %d runs, seeded %.3f ps in %d runs" $second \
            [expr {[jeml::search::result $old_search] * 1e12}] [dict get $old_search runs] \
            [expr {[jeml::search::result $new_search] * 1e12}] [dict get $new_search runs]]
        return [list [jeml::search::result $old_search] [jeml::search::result $new_search]]
    } finally {
        set jeml::char::searching $saved
    }
}

# The falling setup entry at the sharpest slews, seeded from the rising one.
check cost/seeded-setup-matches {
    lassign [compare_seeded D/0/setup/rise/0/0 D/0/setup/fall/0/0] old new
    expect_near $new $old 1e-12 "seeded setup against unseeded"
}

# The rising hold entry at the sharpest enable slew and the middle data slew,
# seeded from its neighbour at the sharpest data slew.
check cost/seeded-hold-matches {
    lassign [compare_seeded D/0/hold/rise/0/0 D/0/hold/rise/0/1] old new
    expect_near $new $old 1e-12 "seeded hold against unseeded"
}
