# ============================================================================
#  test_oppoint.tcl    shared starting points of transient decks
# ============================================================================

# ---- decks ------------------------------------------------------------------------

# A transient deck of two pwl sources, a load and a latch nodeset, with
# CONTROL as the lines of its control block.
proc start_deck {control} {
    set lines {
        "* two points"
        ".include \"cell.spice\""
        "xdut a a_n q q_n vcc vee cell"
        "vvcc vcc 0 2.5"
        "vvee vee 0 0"
        "va a 0 pwl(0 2.1 1e-10 2.1 1.2e-10 2.5 4e-10 2.5)"
        "va_n a_n 0 pwl(0 2.5 1e-10 2.5 1.2e-10 2.1 4e-10 2.1)"
        ".nodeset v(q)=2.2 v(q_n)=2.4"
        "cload_q q 0 4e-15"
        ".option klu"
        ".control"
    }
    return [join [concat $lines $control {.endc .end}] \n]\n
}

check oppoint/deck-sources-at-start {
    set point [jeml::oppoint::deck [start_deck {
        "alter cload_q 1e-14"
        "alter @va[pwl] = [ 0 2.1 2e-10 2.1 2.2e-10 2.5 4e-10 2.5 ]"
        "tran 1e-12 4e-10 0 1e-12"
        "wrdata a.txt v(q)"
    }]]
    set lines [split $point \n]
    expect_contains "va a 0 2.1" $lines "op deck"
    expect_contains "va_n a_n 0 2.5" $lines "op deck"
    expect_contains ".nodeset v(q)=2.2 v(q_n)=2.4" $lines "op deck"
    expect_contains "tran 1e-12 1e-12" $lines "op deck"
    expect_contains "wrdata op.txt all" $lines "op deck"
    expect_true {[lsearch -glob $lines cload*] < 0} "no load in the op deck"
    expect_true {[lsearch -glob $lines alter*] < 0} "no alter in the op deck"
    expect_true {[lsearch -glob $lines *pwl*] < 0} "no pwl in the op deck"
}

# Two decks that differ only in their loads, titles and later source
# corners share one op deck.
check oppoint/deck-shared-by-loads {
    set first [start_deck {"tran 1e-12 4e-10 0 1e-12"}]
    set second [string map {"cload_q q 0 4e-15" "cload_q q 0 8e-14" "* two points" "* three points" "1.2e-10 2.5" "1.4e-10 2.5"} $first]
    expect_true {$first ne $second} "the decks differ"
    expect_equal [jeml::oppoint::deck $second] [jeml::oppoint::deck $first] "op deck"
}

check oppoint/deck-without-transient {
    expect_equal [jeml::oppoint::deck [start_deck {"alter va dc = 2.5" "op" "print v(q)"}]] {} "op deck"
}

# The first value of an alter is held to that of the netlist, so 1 uV is
# already another start.
fails oppoint/deck-alter-moves-start {
    jeml::oppoint::deck [start_deck {
        "alter @va[pwl] = [ 0 2.100001 2e-10 2.1 2.2e-10 2.5 4e-10 2.5 ]"
        "tran 1e-12 4e-10 0 1e-12"
    }]
} {'alter @va\[pwl\] = *' starts source va at 2.100001, not at 2.1, so its transient starts elsewhere}

fails oppoint/deck-alter-unknown-source {
    jeml::oppoint::deck [start_deck {
        "alter @vb[pwl] = [ 0 2.1 2e-10 2.5 ]"
        "tran 1e-12 4e-10 0 1e-12"
    }]
} {'alter @vb\[pwl\] = *' moves source vb, which has no pwl in the netlist}

fails oppoint/deck-alter-dc-in-transient {
    jeml::oppoint::deck [start_deck {"alter va_n dc = 2.1" "tran 1e-12 4e-10 0 1e-12"}]
} {'alter va_n dc = 2.1' changes more than a pwl or a capacitor, so the transients may not share a start}

fails oppoint/deck-pwl-odd {
    jeml::oppoint::deck [string map {"pwl(0 2.1 1e-10 2.1" "pwl(0 2.1 1e-10"} [start_deck {"tran 1e-12 4e-10 0 1e-12"}]]
} {pwl of source va has 7 numbers, not time and value pairs}

fails oppoint/deck-pwl-word {
    jeml::oppoint::deck [string map {"pwl(0 2.1 1e-10 2.1" "pwl(0 2.1 1e-10 high"} [start_deck {"tran 1e-12 4e-10 0 1e-12"}]]
} {pwl of source va holds 'high', which is no number}

fails oppoint/deck-pwl-late {
    jeml::oppoint::deck [string map {"pwl(0 2.1 1e-10 2.1" "pwl(1e-15 2.1 1e-10 2.1"} [start_deck {"tran 1e-12 4e-10 0 1e-12"}]]
} {pwl of source va begins at 1e-15 s, not at 0}

fails oppoint/deck-pwl-unread {
    jeml::oppoint::deck [string map {"va a 0 pwl(" "va a 0 dc 0 pwl("} [start_deck {"tran 1e-12 4e-10 0 1e-12"}]]
} {source line 'va a 0 dc 0 pwl(*' has a pwl that cannot be read}

fails oppoint/deck-no-endc {
    jeml::oppoint::deck [string map {".endc" ""} [start_deck {"tran 1e-12 4e-10 0 1e-12"}]]
} {the control block has no .endc}

# ---- values of a starting point ----------------------------------------------------

proc op_case {name text} {
    set path [work_path oppoint $name op.txt]
    write_text $path $text
    return $path
}

check oppoint/words-nodes-only {
    set path [op_case good " time a xdut.tail q.xdut.xq1.qnpn13g2#base va#branch i(vmeter) time v(q)\n 0.000000000e+00 2.1 1.59 0.8 -1e-6 2e-6 0 2.2\n 1e-16 2.1 1.59 0.8 -1e-6 2e-6 1e-16 2.2\n"]
    expect_values [jeml::oppoint::words $path] {v(a)=2.1 v(xdut.tail)=1.59 v(q)=2.2} words
}

fails oppoint/words-missing {
    jeml::oppoint::words [work_path oppoint none op.txt]
} {the starting point left no values (*none/op.txt)}

fails oppoint/words-no-header {
    jeml::oppoint::words [op_case header " a b\n 0 1\n"]
} {*op.txt has no header of time and vectors}

fails oppoint/words-short-row {
    jeml::oppoint::words [op_case short " time a b\n 0 2.1\n"]
} {*op.txt has 2 values in its first row for 3 vectors}

fails oppoint/words-garbled {
    jeml::oppoint::words [op_case garbled " time a b\n 0 2.1 nan(0x1)\n"]
} {*op.txt holds 'nan(0x1)', which is no number}

fails oppoint/words-late-row {
    jeml::oppoint::words [op_case late " time a\n 1e-16 2.1\n"]
} {the first row of *op.txt is at 1e-16 s, not at 0}

fails oppoint/words-no-node {
    jeml::oppoint::words [op_case currents " time va#branch\n 0 1e-6\n"]
} {*op.txt gives no node voltage}

# ---- decks started there -----------------------------------------------------------

check oppoint/start-replaces-guesses {
    set text [string map {".option klu" ".ic v(q)=2.5 v(q_n)=2.1\n.option klu"} [start_deck {"tran 1e-12 4e-10 0 1e-12"}]]
    set lines [split [jeml::oppoint::with_start $text {v(a)=2.1 v(vcc)=2.5 v(q)=2.49 v(xdut.tail)=1.59}] \n]
    expect_equal [lsearch -all -inline -regexp $lines {^\.(ic|nodeset)}] {{.ic v(q)=2.49 v(xdut.tail)=1.59}} "start lines"
    expect_equal [lsearch -exact $lines .control] [expr {[lsearch -glob $lines .ic*] + 1}] "the .ic just ahead of the control block"
}

fails oppoint/start-sources-only {
    jeml::oppoint::with_start [start_deck {"tran 1e-12 4e-10 0 1e-12"}] {v(a)=2.1 v(vcc)=2.5}
} {the starting point leaves no node to hold beyond the sources}

fails oppoint/start-no-control {
    jeml::oppoint::with_start "* deck\nr1 a 0 1k\n.end\n" {v(b)=1}
} {the deck has no control block to put its starting point before}

# ---- runs ------------------------------------------------------------------------

# A divider deck of TOP volts whose source steps to 2 V at 1 ns.
proc divider_deck {top load} {
    return [join [list "* divider, load $load" \
        "vin in 0 pwl(0 $top 1e-9 $top 1.1e-9 2 2e-9 2)" \
        "r1 in mid 1k" "r2 mid 0 3k" "cload mid 0 $load" \
        .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran 1e-11 2e-9 0 1e-11" "wrdata wave.txt v(mid)" .endc .end] \n]\n
}

proc divider_runs {base} {
    set runs {}
    foreach {name top load} {a 1 1e-12 b 1 2e-12 c 1.6 1e-12} {
        write_text [file join $base cell $name deck.sp] [divider_deck $top $load]
        lappend runs [list [file join $base cell $name] deck.sp "ecl_test_1 tt $name"]
    }
    return $runs
}

# Two decks that start alike share one run; a third starts elsewhere. Each
# is then started at the divider's own point, 3/4 of its source. The same
# decks written again, as by a later round, need no run.
check oppoint/prepare-shares-points {
    set base [work_path oppoint prepare]
    file delete -force $base
    jeml::oppoint::reset
    with_env PDK ihp-sg13g2 {
        with_env OMP_NUM_THREADS 1 {
            set points [jeml::oppoint::prepare [divider_runs $base] 1 [jeml::tools::kit]]
            set again [jeml::oppoint::prepare [divider_runs $base] 1 [jeml::tools::kit]]
        }
    }
    expect_equal [llength $points] 2 "runs that found points"
    expect_equal [llength $again] 0 "runs the second time"
    foreach {name want} {a 0.75 b 0.75 c 1.2} {
        set lines [split [read_text [file join $base cell $name deck.sp]] \n]
        set start [lsearch -inline -glob $lines .ic*]
        expect_true {[regexp {^\.ic v\(mid\)=(\S+)$} $start -> volts]} "start of deck $name: '$start'"
        expect_near $volts $want 1e-6 "start of deck $name"
    }
}

# An op run that fails leaves its deck unchanged and stops the pool.
fails oppoint/prepare-failed-point {
    set base [work_path oppoint failed]
    file delete -force $base
    write_text [file join $base cell a deck.sp] [string map {"r2 mid 0 3k" "r2 mid 0 nosuchmodel"} [divider_deck 1 1e-12]]
    jeml::oppoint::reset
    with_env PDK ihp-sg13g2 {
        with_env OMP_NUM_THREADS 1 {
            jeml::oppoint::prepare [list [list [file join $base cell a] deck.sp "ecl_test_1 tt a"]] 1 [jeml::tools::kit]
        }
    }
} {1 of 1 ngspice runs failed:*ecl_test_1 tt op_1*}

# ---- a second simulation ---------------------------------------------------------

# A setup point of ecl_latch_1 at ss, near its edge, run from its own
# operating point and from the shared starting point. The two runs of Q
# must agree to well under the search's 1 ps.
check oppoint/latch-start-second-simulation {
    set config [jeml::config::read [repo_path signoff ecl.toml]]
    set netlists [jeml::char::netlists $config ecl_latch_1 [repo_path build extracted]]
    set corner [jeml::config::corner $config ss]
    set setup [jeml::char::cell_setup [repo_path] $config ecl_latch_1 [lindex $netlists 0]]
    set side [dict create]
    lassign [jeml::char::constraint_timing setup 12e-12 16.67e-12 16.67e-12] close move stop
    set points [list [list $close 16.67e-12 $move 16.67e-12 $stop wave.txt]]
    set deck [jeml::deck::constraints $setup $corner [jeml::tools::kit] $netlists D 0 $side 4e-15 $points]

    set base [work_path oppoint latch]
    file delete -force $base
    set runs {}
    foreach name {own shared} {
        write_text [file join $base $name deck.sp] $deck
        lappend runs [list [file join $base $name] deck.sp "ecl_latch_1 ss $name"]
    }
    jeml::oppoint::reset
    with_env PDK ihp-sg13g2 {
        with_env OMP_NUM_THREADS 1 {
            jeml::oppoint::prepare [lrange $runs 1 1] 1 [jeml::tools::kit]
            jeml::pool::run $runs 2 [jeml::tools::kit]
        }
    }
    expect_true {[string match *.ic* [read_text [file join $base shared deck.sp]]]} "the shared deck starts at its point"
    set own [jeml::measure::read_table [file join $base own wave.txt]]
    set shared [jeml::measure::read_table [file join $base shared wave.txt]]
    set crossings {}
    foreach table [list $own $shared] {
        set times [dict get $table time]
        set difference [lmap q [dict get $table v(q)] q_n [dict get $table v(q_n)] {expr {$q - $q_n}}]
        lappend crossings [jeml::measure::cross $times $difference 0.0 rise]
    }
    puts [format "    Q crosses Q_N at %.4f ps from its own point, %.4f ps from the shared one" \
        [expr {[lindex $crossings 0] * 1e12}] [expr {[lindex $crossings 1] * 1e12}]]
    expect_near [lindex $crossings 1] [lindex $crossings 0] 0.05e-12 "crossing from the shared point"
}
