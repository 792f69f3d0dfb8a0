# ============================================================================
#  test_toggle.tcl    toggle-rate judgement, searches and hand check
# ============================================================================

if {[info commands ::sensitivity::main] eq {}} {
    uplevel #0 [list source [repo_path bench sensitivity.tcl]]
}

# Planted waveforms: a 20 GHz sine clock of 0.4 V differential peak,
# sampled 8 times a period over 29 periods, and Q - Q_N of 0.3 V peak whose
# edges take 10 ps and fall 20 ps after a rising crossing. divide_by_2 has
# an edge every period, divide_by_3 stays high one period and low two,
# stops stops after 14 periods, small_swing is divide_by_2 at 0.15 V, and
# unlocked runs free 4 % fast.
proc planted {name} {
    return [jeml::measure::read_table [repo_path tests cases toggle $name.txt]]
}

# ---- judgement --------------------------------------------------------------------

check toggle/judge-divide-by-2 {
    lassign [toggle::judge [planted divide_by_2]] divides reason
    expect_equal $divides 1 "verdict ($reason)"
}

check toggle/judge-divide-by-3 {
    lassign [toggle::judge [planted divide_by_3]] divides reason
    expect_equal $divides 0 verdict
    expect_match "Q makes 11 edges in 16 clock periods" $reason reason
}

check toggle/judge-stops {
    lassign [toggle::judge [planted stops]] divides reason
    expect_equal $divides 0 verdict
    expect_match "Q makes 2 edges in 16 clock periods" $reason reason
}

# Edges count only when Q - Q_N reaches the configured levels.
check toggle/judge-small-swing {
    lassign [toggle::judge [planted small_swing]] divides reason
    expect_equal $divides 0 verdict
    expect_match "*makes no edge between -0.2 and +0.2 V*" $reason reason
}

# Near the right rate but not locked: the edges' phase wanders.
check toggle/judge-unlocked {
    lassign [toggle::judge [planted unlocked]] divides reason
    expect_equal $divides 0 verdict
    expect_match "*wander*not locked*" $reason reason
}

# A run that ends before the judged span is an error, not a fail.
fails toggle/judge-short-run {
    set table [planted divide_by_2]
    set kept [dict create]
    dict for {name values} $table {
        dict set kept $name [lrange $values 0 199]
    }
    toggle::judge $kept
} "the run holds 24 rising clock crossings, and judging needs 28"

# ---- reading a run ----------------------------------------------------------------

fails toggle/read-missing {
    toggle::read_run [work_path toggle empty]
} "*wave.txt' cannot be read"

fails toggle/read-garbled {
    set folder [work_path toggle garbled]
    write_text [file join $folder wave.txt] "time clock output\n0 0 -0.3\n1e-12 0.1\n2e-12 0.2 -0.3\n"
    toggle::read_run $folder
} "*line 3 has 2 values for 3 columns"

fails toggle/read-no-output {
    set folder [work_path toggle no_output]
    write_text [file join $folder wave.txt] "time clock\n0 0\n1e-12 0.1\n2e-12 0.2\n"
    toggle::read_run $folder
} "*has no column 'output'"

fails toggle/read-nan {
    set folder [work_path toggle nan]
    write_text [file join $folder wave.txt] "time clock output\n0 0 -0.3\n1e-12 0.1 nan\n2e-12 0.2 -0.3\n"
    toggle::read_run $folder
} "*holds 'nan', no number"

# ngspice stops on a deck that places an unknown cell.
fails toggle/run-ngspice-error {
    set deck "* broken\nxdut a b nokit_cell\n.end\n"
    toggle::simulate [list [list broken [work_path toggle broken] $deck]] 1
} "*1 of 1 ngspice runs failed*"

# A run that ends well but writes no wave.
fails toggle/run-no-wave {
    set deck "* no wave\nv1 a 0 1\nr1 a 0 1k\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    toggle::simulate [list [list quiet [work_path toggle quiet] $deck]] 1
} "quiet: *wave.txt' cannot be read"

# ---- self-oscillation -------------------------------------------------------------

# divide_by_2 read as a held clock: Q toggles every 50 ps.
check toggle/oscillation-steady {
    expect_near [expr {[toggle::oscillation [planted divide_by_2]] / 1e9}] 10.0 1e-3 "rate (GHz)"
}

fails toggle/oscillation-stops {
    toggle::oscillation [planted stops]
} "*Q makes 14 edges*needs 25"

# Half periods of 40 and 60 ps in turn, 20 % from their mean.
fails toggle/oscillation-unsteady {
    set times {}
    set output {}
    set level -0.3
    set next 40e-12
    set gaps {40e-12 60e-12}
    for {set index 0} {$index <= 1500} {incr index} {
        set time [expr {$index * 2e-12}]
        if {$time >= $next} {
            set level [expr {-$level}]
            set gaps [lreverse $gaps]
            set next [expr {$next + [lindex $gaps 0]}]
        }
        lappend times $time
        lappend output $level
    }
    toggle::oscillation [dict create time $times output $output]
} "*a half period of Q is * ps against a mean of 50 ps: no steady oscillation"

# ---- clock waves ------------------------------------------------------------------

# At 20 GHz the 16.7 ps ramps leave flats at the L0 levels.
check toggle/square-full-swing {
    set points [toggle::square_points 20e9 50e-12]
    expect_values [lrange $points 0 7] [list 0 -1.0 [expr {10e-12 / 0.6}] 1.0 25e-12 1.0 [expr {25e-12 + 10e-12 / 0.6}] -1.0] corners
}

# At 40 GHz the half period is shorter than the ramp: a triangle at the
# ramp's slope, 0.75 of the swing.
check toggle/square-triangle {
    set points [toggle::square_points 40e9 25e-12]
    expect_values [lrange $points 0 5] {0 -0.75 12.5e-12 0.75 25e-12 -0.75} corners
}

fails toggle/rate-past-bracket {
    toggle::clock_lines square 60.01e9 {} 2.5 1e-9
} "rate 60.01 GHz is past the bracket's top of 60 GHz*"

fails toggle/sine-past-bracket {
    toggle::deck "* sine" 2.5 sine 61e9 0.4
} "rate 61 GHz is past the bracket's top*"

check toggle/rate-at-bracket-top {
    toggle::clock_lines square 60e9 {} 2.5 1e-9
}

# The bench refuses the deck before any run.
fails toggle/search-end-past-bracket {
    set searches [dict create square [toggle::search square 10e9 61e9 1.01 12 {GHz 1e9}]]
    toggle::rounds $searches [list toggle::bench_deck "* past" 2.5] [work_path toggle past] 1
} "rate 61 GHz is past the bracket's top*"

# ---- searches ---------------------------------------------------------------------

# A made-up divider that divides up to EDGE.
proc threshold_rate {edge rate} {
    return [expr {$rate <= $edge}]
}

proc threshold_amplitude {edge amplitude} {
    return [expr {$amplitude >= $edge}]
}

# Runs SEARCH on COMMAND, handing each round's results back last first
# when REVERSED is set.
proc run_search {search command {reversed 0}} {
    while {[llength [set points [toggle::wanted $search]]]} {
        set results {}
        foreach point $points {
            lappend results [list $point [{*}$command $point]]
        }
        if {$reversed} {
            set results [lreverse $results]
        }
        set search [toggle::take $search $results]
    }
    return $search
}

check toggle/search-highest-rate {
    foreach reversed {0 1} {
        set search [run_search [toggle::search rate 10e9 60e9 1.01 12 {GHz 1e9}] {threshold_rate 32.3e9} $reversed]
        set result [toggle::outcome $search]
        expect_true {$result <= 32.3e9 && $result * 1.01 > 32.3e9} "result [format %.4g [expr {$result / 1e9}]] GHz within 1 % under 32.3 GHz"
        expect_true {[dict get $search runs] <= 10} "[dict get $search runs] runs"
    }
}

check toggle/search-least-amplitude {
    foreach reversed {0 1} {
        set search [run_search [toggle::search amplitude 0.4 0.002 [expr {pow(2, 0.125)}] 10 {mV 1e-3}] {threshold_amplitude 5.3e-3} $reversed]
        set result [toggle::outcome $search]
        expect_true {$result >= 5.3e-3 && $result < 5.3e-3 * pow(2, 0.125)} "result [format %.4g [expr {$result * 1e3}]] mV within a grid step over 5.3 mV"
    }
}

# Both ends in one round, in either order.
check toggle/take-ends-either-order {
    foreach results {{{10e9 1} {60e9 0}} {{60e9 0} {10e9 1}}} {
        set search [toggle::take [toggle::search rate 10e9 60e9 1.01 12 {GHz 1e9}] $results]
        expect_equal [dict get $search state] steps state
        expect_equal [dict get $search pass] 0 "passing end"
        expect_equal [dict get $search fail] [dict get $search steps] "failing end"
    }
}

fails toggle/search-count-limit {
    run_search [toggle::search rate 10e9 60e9 1.01 5 {GHz 1e9}] {threshold_rate 32.3e9}
} "search rate reached its limit of 5 runs with the edge still between * GHz and * GHz"

fails toggle/search-passing-end-fails {
    toggle::outcome [run_search [toggle::search rate 10e9 60e9 1.01 12 {GHz 1e9}] {threshold_rate 9e9}]
} "*does not divide at 10 GHz, the end of its bracket where it must"

fails toggle/search-failing-end-divides {
    toggle::outcome [run_search [toggle::search rate 10e9 60e9 1.01 12 {GHz 1e9}] {threshold_rate 60e9}]
} "*divides at 60 GHz, the end of its bracket where it must not"

fails toggle/search-not-asked {
    set search [toggle::search rate 10e9 60e9 1.01 12 {GHz 1e9}]
    toggle::take $search {{10e9 1} {30e9 0}}
} "*30 GHz was not asked for"

fails toggle/search-garbled-result {
    set search [toggle::search rate 10e9 60e9 1.01 12 {GHz 1e9}]
    toggle::take $search {{10e9 1} {60e9 maybe}}
} "*result '60e9 maybe' is no {value divides} pair"

fails toggle/bench-needs-signoff {
    with_env SIGNOFF_HEADER unset {
        toggle::signoff_head test
    }
} "SIGNOFF_HEADER is not set*"

# ---- sensitivity curve ------------------------------------------------------------

check toggle/curve-round-trip {
    set path [work_path toggle round_trip.csv]
    sensitivity::write_curve $path {{tt 10 20.1 divides} {tt 34 {} none} {ss 16 2 below}} "test"
    set curve [jeml::datasheet::read_curve $path]
    expect_equal [dict get $curve run] test "run"
    expect_equal [dict get $curve points tt 10] {20.1 divides} "tt at 10 GHz"
    expect_equal [dict get $curve points tt 34] {{} none} "tt at 34 GHz"
    expect_equal [dict get $curve points ss 16] {2 below} "ss at 16 GHz"
}

fails toggle/curve-garbled {
    set path [work_path toggle curve.csv]
    write_text $path "# run: test\ncorner,rate_ghz,amplitude_mv,status\ntt,10,,divides\n"
    jeml::datasheet::read_curve $path
} "*garbled line 'tt,10,,divides'"

fails toggle/curve-missing {
    jeml::datasheet::read_curve [work_path toggle no_curve.csv]
} "sensitivity curve '*' cannot be read"

# ---- second simulations -----------------------------------------------------------

# Runs the sine clock at tt at each {rate amplitude} of POINTS in one round
# and gives their verdicts.
proc sine_verdicts {slug points} {
    set config [jeml::config::read [repo_path signoff ecl.toml]]
    set sensitivity::heads [sensitivity::heads $config tt [repo_path build extracted]]
    set decks {}
    foreach point $points {
        lassign $point rate amplitude
        set label [format "%s_%.4g_%.4g" $slug [expr {$rate / 1e9}] [expr {$amplitude * 1e3}]]
        lappend decks [list $label [work_path toggle $label] [sensitivity::deck tt $rate $amplitude]]
    }
    set tables [toggle::simulate $decks [llength $points]]
    set verdicts {}
    foreach item $decks {
        lappend verdicts [toggle::judge [dict get $tables [lindex $item 0]]]
    }
    return $verdicts
}

# One point of the committed curve: 10 % above its amplitude the divider
# divides, and 10 % below it does not.
check toggle/sensitivity-point {
    set curve [jeml::datasheet::read_curve [repo_path doc datasheet ecl_div2_1_sensitivity.csv]]
    lassign [dict get $curve points tt 10] amplitude status
    expect_equal $status divides "status at 10 GHz"
    set amplitude [expr {$amplitude * 1e-3}]
    lassign [sine_verdicts curve [list [list 10e9 [expr {1.1 * $amplitude}]] [list 10e9 [expr {$amplitude / 1.1}]]]] above below
    expect_equal [lindex $above 0] 1 "verdict 10 % above ([lindex $above 1])"
    expect_equal [lindex $below 0] 0 "verdict 10 % below ([lindex $below 1])"
}

# At the highest rate the data reach each latch while it is open, and each
# latch has half a clock period to pass them on, so the rate is about
# 1 / (2 t_DQ). t_DQ is the mean D to Q delay of ecl_latch_1 at tt, 0.010 ns
# slew, with the load that the slave's Q carries in the divider: 4 fF and
# the master's data input. The L0 sine must divide at 0.8 of that rate and
# fail at 1.25 of it, which a factor of 2 either way would break.
check toggle/hand-rate-tt {
    set library [jeml::libread::read [repo_path lib jeml_ecl_tt.lib]]
    set latch [dict get $library cells ecl_latch_1]
    set input [expr {([dict get $latch pins D capacitance] + [dict get $latch pins D_N capacitance]) / 2}]
    set load [expr {0.004 + $input}]
    set delays {}
    foreach arc [dict get $latch pins Q timing] {
        if {[dict get $arc related_pin] eq "D"} {
            foreach quantity {cell_rise cell_fall} {
                lappend delays [jeml::libread::lookup [dict get $arc tables $quantity] 0.010 $load]
            }
        }
    }
    expect_equal [llength $delays] 2 "D to Q delays"
    set delay [expr {([lindex $delays 0] + [lindex $delays 1]) / 2 * 1e-9}]
    set estimate [expr {1.0 / (2 * $delay)}]
    lassign [sine_verdicts hand [list [list [expr {0.8 * $estimate}] 0.4] [list [expr {1.25 * $estimate}] 0.4]]] slower faster
    set shown [format "%.4g GHz from t_DQ %.4g ps" [expr {$estimate / 1e9}] [expr {$delay * 1e12}]]
    expect_equal [lindex $slower 0] 1 "verdict at 0.8 of $shown ([lindex $slower 1])"
    expect_equal [lindex $faster 0] 0 "verdict at 1.25 of $shown ([lindex $faster 1])"
}

# A deck of its own, apart from the bench's waves and judgement: the clock
# held at its balance point from a power-up state, and ngspice's own measure
# of four periods of Q - Q_N after the third rising crossing. It must give the
# self-oscillation rate of the committed bench figures at tt within 2 %.
check toggle/self-oscillation-second-run {
    set config [jeml::config::read [repo_path signoff ecl.toml]]
    set corner [jeml::config::corner $config tt]
    set vdd [dict get $corner vdd]
    set netlists [jeml::char::netlists $config ecl_div2_1 [repo_path build extracted]]
    set high [format %.4f $vdd]
    set low [format %.4f [expr {$vdd - 0.4}]]
    set lines [list [jeml::deck::header "ecl_div2_1 with its clock at the balance point" [jeml::tools::kit] $corner $netlists]]
    lappend lines "vcc vcc 0 $high" "vee vee 0 0" "xbias vee vcc vee vcs vref ecl_bias_1"
    lappend lines "vck ck 0 [format %.4f [expr {$vdd - 0.2}]]" "vckn ck_n 0 [format %.4f [expr {$vdd - 0.2}]]"
    lappend lines "xdut ck ck_n q q_n vcc vee vcs vref ecl_div2_1" "cq q 0 4f" "cqn q_n 0 4f"
    lappend lines ".ic v(xdut.m)=$high v(xdut.m_n)=$low v(q)=$low v(q_n)=$high"
    lappend lines ".control" "set num_threads=1" "tran 0.2p 2n" "let d = v(q) - v(q_n)"
    lappend lines "meas tran first when d=0 rise=3" "meas tran last when d=0 rise=7"
    lappend lines "let rate = 4 / (last - first)" "print rate" ".endc" ".end"
    set folder [work_path toggle self_oscillation]
    write_text [file join $folder deck.sp] [join $lines \n]\n
    jeml::pool::run [list [list $folder deck.sp self_oscillation]] 1 [jeml::tools::kit]
    set log [read_text [file join $folder run.out]]
    if {![regexp -line {^rate = (\S+)$} $log -> rate] || ![string is double -strict $rate]} {
        error "the run prints no rate (see [file join $folder run.out])"
    }
    set bench [jeml::datasheet::read_bench [repo_path lib jeml_ecl_bench.csv]]
    lassign [dict get $bench ecl_div2_1 self_oscillation tt] figure unit
    expect_equal $unit GHz "unit of the bench figure"
    expect_near [expr {$rate * 1e-9 / $figure}] 1.0 0.02 \
        "second run over the bench figure ([format %.3f [expr {$rate * 1e-9}]] against $figure GHz)"
}
