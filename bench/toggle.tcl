# ============================================================================
#  toggle.tcl    highest toggle rate of ecl_div2_1
# ============================================================================
#
# tclsh bench/toggle.tcl [-jobs 3] [-work DIR]
#
# signoff runs it once a corner as the command of the toggle bench, with
# SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set.

# The own tests have the characteriser loaded already.
if {[info commands jeml::char::netlists] eq {}} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] char char.tcl]
}

namespace eval toggle {
    # L0 swing of a pin, and the library's fastest edge: the 0.010 ns slew of
    # the Liberty grid (20 to 80 %) as a straight ramp from 0 to 100 %
    variable swing      0.4
    variable ramp       [expr {10e-12 / 0.6}]

    # Above 30 GHz the half period is shorter than the ramp. The square clock
    # then keeps the ramp's slope and turns back at each half period, so it
    # becomes a triangle whose peak falls as 30 GHz / rate. At 60 GHz it has
    # half the L0 swing, and no deck is written past that rate.
    variable top        60e9

    # search ends (Hz), grid step as a ratio, and runs allowed per search
    variable rates      {10e9 60e9}
    variable grid       1.01
    variable limit      12

    # Each run settles for a fixed count of clock cycles, and is then judged
    # over a fixed count of output cycles.
    variable settle     10
    variable cycles     8

    # Q - Q_N must reach the gap between the configured output levels (vdd -
    # 0.3 and vdd - 0.1) for an edge to count.
    variable level      0.2

    # edge spacing allowed, and phase wander of a locked output, in clock periods
    variable spacing    {0.6 1.4}
    variable wander     0.15

    # lightest load of the Liberty grid, on each output
    variable load       4e-15

    # self-oscillation run: length, edges left to settle, spread of half periods
    variable hold_time  3e-9
    variable hold_skip  8
    variable hold_spread 0.1

    # time step, as a share of the clock period
    variable step_share 0.01

    variable jobs       3

    # runs and core-seconds of this process
    variable runs       0
    variable core       0.0
}

# ---- clock waves ---------------------------------------------------------------

proc toggle::check_rate {rate} {
    variable top
    if {![string is double -strict $rate] || $rate <= 0} {
        error "rate '$rate' is no positive number"
    }
    if {$rate > $top} {
        error [format "rate %.4g GHz is past the bracket's top of %.4g GHz, where the square clock has half the L0 swing" \
            [expr {$rate / 1e9}] [expr {$top / 1e9}]]
    }
}

# Corners of the square clock as {time share ...}, share 1 at the high level
# and -1 at the low one, from a low start to STOP. The rising ramp starts each
# period.
proc toggle::square_points {rate stop} {
    variable ramp
    check_rate $rate
    set period [expr {1.0 / $rate}]
    set half [expr {0.5 * $period}]
    set rise [expr {min($ramp, $half)}]
    set peak [expr {$rise / $ramp}]
    set points {}
    set last -1.0
    for {set index 0} {$index * $period <= $stop} {incr index} {
        set start [expr {$index * $period}]
        foreach {offset share} [list 0 -$peak $rise $peak $half $peak [expr {$half + $rise}] -$peak] {
            set time [expr {$start + $offset}]
            if {$time > $last} {
                lappend points $time $share
                set last $time
            }
        }
    }
    return $points
}

# Sources of CK and CK_N. WAVE is square, sine or hold (both at the balance
# point); AMPLITUDE is the sine's differential peak, CK - CK_N.
proc toggle::clock_lines {wave rate amplitude vdd stop} {
    variable swing
    set middle [expr {$vdd - 0.5 * $swing}]
    switch -- $wave {
        square {
            set half [expr {0.5 * $swing}]
            set true {}
            set complement {}
            foreach {time share} [square_points $rate $stop] {
                lappend true [format "%.6g %.6g" $time [expr {$middle + $half * $share}]]
                lappend complement [format "%.6g %.6g" $time [expr {$middle - $half * $share}]]
            }
            return [list "vck ck 0 pwl([join $true { }])" "vck_n ck_n 0 pwl([join $complement { }])"]
        }
        sine {
            check_rate $rate
            if {![string is double -strict $amplitude] || $amplitude <= 0} {
                error "sine amplitude '$amplitude' is no positive number"
            }
            set peak [expr {0.5 * $amplitude}]
            return [list [format "vck ck 0 sin(%.6g %.6g %.6g)" $middle $peak $rate] \
                [format "vck_n ck_n 0 sin(%.6g %.6g %.6g)" $middle -$peak $rate]]
        }
        hold {
            return [list [format "vck ck 0 %.6g" $middle] [format "vck_n ck_n 0 %.6g" $middle]]
        }
        default {
            error "clock wave '$wave' is none of square, sine and hold"
        }
    }
}

# ---- decks ------------------------------------------------------------------------

# Time step and stop time of a run.
proc toggle::timing {wave rate} {
    variable settle
    variable cycles
    variable step_share
    variable hold_time
    if {$wave eq "hold"} {
        return [list 0.5e-12 $hold_time]
    }
    check_rate $rate
    set period [expr {1.0 / $rate}]
    return [list [expr {$step_share * $period}] [expr {($settle + 2 * $cycles + 3) * $period}]]
}

# HEAD holds the title line, the models and the netlists of ecl_div2_1 and
# ecl_bias_1. The run starts with Q low and the master storing 1, as the
# configuration's start, and writes CK - CK_N and Q - Q_N to wave.txt.
proc toggle::deck {head vdd wave rate amplitude} {
    variable swing
    variable load
    lassign [timing $wave $rate] step stop
    set low [expr {$vdd - $swing}]
    set lines [list [string trimright $head]]
    lappend lines \
        "vcc vcc 0 $vdd" \
        "vee vee 0 0" \
        "xbias vee vcc vee vcs vref ecl_bias_1" \
        {*}[clock_lines $wave $rate $amplitude $vdd $stop] \
        "xdut ck ck_n q q_n vcc vee vcs vref ecl_div2_1" \
        "cload_q q 0 $load" \
        "cload_q_n q_n 0 $load" \
        [format ".ic v(xdut.m)=%.6g v(xdut.m_n)=%.6g v(q)=%.6g v(q_n)=%.6g" $vdd $low $low $vdd] \
        ".option klu reltol=1e-4 abstol=1e-12 vntol=1e-7 method=gear" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=9" \
        [format "tran %.6g %.12g 0 %.6g" $step $stop $step] \
        "let clock = v(ck) - v(ck_n)" \
        "let output = v(q) - v(q_n)" \
        "wrdata wave.txt clock output" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

# The head of a deck that signoff runs: its header and netlists.
proc toggle::signoff_head {title} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || ![file readable $env($name)]} {
            error "$name is not set or names no readable file; signoff runs this bench"
        }
    }
    return "* $title\n.include \"$env(SIGNOFF_HEADER)\"\n.include \"$env(SIGNOFF_NETLIST)\""
}

# ---- reading a run ------------------------------------------------------------------

proc toggle::read_run {folder} {
    set table [jeml::measure::read_table [file join $folder wave.txt]]
    foreach name {clock output} {
        jeml::measure::column $table $name
    }
    return $table
}

# Times at which VALUES rises through zero, interpolated.
proc toggle::rising {times values} {
    set result {}
    for {set index 1} {$index < [llength $times]} {incr index} {
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]
        if {$v0 < 0 && $v1 >= 0} {
            set t0 [lindex $times $index-1]
            set t1 [lindex $times $index]
            lappend result [expr {$t0 + (0.0 - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    return $result
}

# Edges of the output as {time direction ...}: it must travel from -LEVEL to
# +LEVEL or back, and the edge is its last zero crossing on the way.
proc toggle::edges {times values level} {
    set result {}
    set side 0
    set zero {}
    for {set index 0} {$index < [llength $times]} {incr index} {
        set value [lindex $values $index]
        if {$index > 0} {
            set before [lindex $values $index-1]
            if {($before < 0) != ($value < 0)} {
                set t0 [lindex $times $index-1]
                set t1 [lindex $times $index]
                set zero [expr {$t0 + (0.0 - $before) * ($t1 - $t0) / ($value - $before)}]
            }
        }
        if {$value >= $level && $side != 1} {
            if {$side == -1} {
                lappend result $zero rise
            }
            set side 1
        } elseif {$value <= -$level && $side != -1} {
            if {$side == 1} {
                lappend result $zero fall
            }
            set side -1
        }
    }
    return $result
}

# Circular mean of phases in clock periods, between 0 and 1.
proc toggle::mean_phase {phases} {
    set pi [expr {acos(-1.0)}]
    set sine 0.0
    set cosine 0.0
    foreach phase $phases {
        set sine [expr {$sine + sin(2 * $pi * $phase)}]
        set cosine [expr {$cosine + cos(2 * $pi * $phase)}]
    }
    set mean [expr {atan2($sine, $cosine) / (2 * $pi)}]
    return [expr {$mean - floor($mean)}]
}

# Distance of PHASE from MEAN, both in clock periods, the short way round.
proc toggle::phase_gap {phase mean} {
    set gap [expr {$phase - $mean}]
    set gap [expr {$gap - round($gap)}]
    return [expr {abs($gap)}]
}

# ---- judgement --------------------------------------------------------------------

# Whether the run divides by exactly 2, as {divides reason}. After the
# settling cycles, the span of 2 x cycles clock periods, placed half a period
# from the edges' mean phase, must hold exactly one Q edge a period: as many
# edges as periods, each the next within the allowed spacing, rising and
# falling edges each at a steady phase of the clock. A run too short to judge
# is an error, not a fail.
proc toggle::judge {table} {
    variable settle
    variable cycles
    variable level
    variable spacing
    variable wander
    set times [jeml::measure::column $table time]
    set clock [jeml::measure::column $table clock]
    set output [jeml::measure::column $table output]

    set crossings [rising $times $clock]
    set periods [expr {2 * $cycles}]
    set needed [expr {$settle + $periods + 2}]
    if {[llength $crossings] < $needed} {
        error "the run holds [llength $crossings] rising clock crossings, and judging needs $needed"
    }
    set start [lindex $crossings $settle]
    set period [expr {([lindex $crossings end] - $start) / ([llength $crossings] - 1 - $settle)}]

    set judged {}
    foreach {time direction} [edges $times $output $level] {
        if {$time >= $start} {
            lappend judged $time $direction
        }
    }
    if {![llength $judged]} {
        return [list 0 [format "Q - Q_N makes no edge between -%.3g and +%.3g V after %d clock cycles" $level $level $settle]]
    }

    set phases {}
    foreach {time direction} $judged {
        lappend phases [expr {($time - $start) / $period}]
    }
    set mean [mean_phase $phases]
    set from [expr {$start + fmod($mean + 0.5, 1.0) * $period}]
    set to [expr {$from + $periods * $period}]
    if {$to > [lindex $times end]} {
        error [format "the run ends at %.4g ns, before the judged span ends at %.4g ns" \
            [expr {[lindex $times end] * 1e9}] [expr {$to * 1e9}]]
    }

    set inside {}
    foreach {time direction} $judged {
        if {$time >= $from && $time < $to} {
            lappend inside $time $direction
        }
    }
    set count [expr {[llength $inside] / 2}]
    if {$count != $periods} {
        return [list 0 "Q makes $count edges in $periods clock periods"]
    }

    lassign $spacing closest farthest
    set last {}
    foreach {time direction} $inside {
        if {$last ne {}} {
            set gap [expr {($time - $last) / $period}]
            if {$gap < $closest || $gap > $farthest} {
                return [list 0 [format "Q edges at %.4g and %.4g ns lie %.3g clock periods apart" \
                    [expr {$last * 1e9}] [expr {$time * 1e9}] $gap]]
            }
        }
        set last $time
    }

    foreach wanted {rise fall} {
        set own {}
        foreach {time direction} $inside {
            if {$direction eq $wanted} {
                lappend own [expr {($time - $start) / $period}]
            }
        }
        set centre [mean_phase $own]
        foreach phase $own {
            if {[phase_gap $phase $centre] > $wander} {
                return [list 0 [format "Q's %s edges wander %.3g clock periods from their mean phase, so Q is not locked to the clock" \
                    [expr {$wanted eq "rise" ? "rising" : "falling"}] [phase_gap $phase $centre]]]
            }
        }
    }
    return [list 1 [format "Q makes one edge a clock period over %d periods" $periods]]
}

# Frequency of Q with the clock held at its balance point (Hz). The first
# edges are left to settle, and the half periods after must be steady.
proc toggle::oscillation {table} {
    variable level
    variable cycles
    variable hold_skip
    variable hold_spread
    set times [jeml::measure::column $table time]
    set output [jeml::measure::column $table output]
    set found [edges $times $output $level]
    set count [expr {[llength $found] / 2}]
    set needed [expr {$hold_skip + 2 * $cycles + 1}]
    if {$count < $needed} {
        error [format "with the clock held at its balance point Q makes %d edges in %.4g ns, and a steady oscillation needs %d" \
            $count [expr {[lindex $times end] * 1e9}] $needed]
    }
    set kept {}
    foreach {time direction} [lrange $found [expr {2 * $hold_skip}] end] {
        lappend kept $time
    }
    set halves {}
    for {set index 1} {$index < [llength $kept]} {incr index} {
        lappend halves [expr {[lindex $kept $index] - [lindex $kept $index-1]}]
    }
    set mean [expr {([lindex $kept end] - [lindex $kept 0]) / [llength $halves]}]
    foreach half $halves {
        if {abs($half - $mean) > $hold_spread * $mean} {
            error [format "with the clock held, a half period of Q is %.4g ps against a mean of %.4g ps: no steady oscillation" \
                [expr {$half * 1e12}] [expr {$mean * 1e12}]]
        }
    }
    return [expr {0.5 / $mean}]
}

# ---- search ----------------------------------------------------------------------------

# A bisection between PASS, where the divider divides, and FAIL, where it
# does not, on a log grid whose steps are at most RATIO. Both ends are run
# first. It stops when the two are one grid step apart, and fails once it has
# spent LIMIT runs. UNIT is {name scale}.
proc toggle::search {name pass fail ratio limit unit} {
    foreach {word value} [list pass $pass fail $fail ratio $ratio] {
        if {![string is double -strict $value] || $value <= 0} {
            error "search $name: $word '$value' is no positive number"
        }
    }
    if {$pass == $fail} {
        error "search $name: both its ends are at $pass"
    }
    if {$ratio <= 1} {
        error "search $name: grid ratio $ratio is not above 1"
    }
    if {![string is integer -strict $limit] || $limit < 3} {
        error "search $name: a limit of '$limit' runs leaves no step between its ends"
    }
    set steps [expr {int(ceil(abs(log(double($fail) / $pass)) / log($ratio) - 1e-9))}]
    return [dict create name $name low $pass high $fail steps $steps pass 0 fail $steps \
        limit $limit unit $unit runs 0 state ends history {}]
}

proc toggle::value {search index} {
    set low [dict get $search low]
    set high [dict get $search high]
    return [expr {$low * pow(double($high) / $low, double($index) / [dict get $search steps])}]
}

proc toggle::index {search value} {
    set low [dict get $search low]
    set step [expr {log(double([dict get $search high]) / $low) / [dict get $search steps]}]
    return [expr {int(round(log($value / $low) / $step))}]
}

proc toggle::shown {search value} {
    lassign [dict get $search unit] name scale
    return [format "%.4g %s" [expr {$value / $scale}] $name]
}

# Points still to be run: both ends, or the middle of the grid between them.
proc toggle::wanted {search} {
    switch -- [dict get $search state] {
        ends {
            return [list [value $search 0] [value $search [dict get $search steps]]]
        }
        steps {
            set middle [expr {([dict get $search pass] + [dict get $search fail]) / 2}]
            return [list [value $search $middle]]
        }
        default {
            return {}
        }
    }
}

# Takes RESULTS, {value divides} pairs in any order. The passing end moves to
# the passing point nearest the failing end, and the failing end to the
# failing point nearest the passing end. An end that goes the wrong way ends
# the search in state no_pass (no division at its passing end) or no_fail
# (division at its failing end).
proc toggle::take {search results} {
    set name [dict get $search name]
    set asked [wanted $search]
    if {![llength $asked]} {
        error "search $name has finished and takes no more results"
    }
    if {[llength $results] != [llength $asked]} {
        error "search $name: [llength $results] results for [llength $asked] points"
    }
    set asked_indices [lmap point $asked {index $search $point}]
    set found {}
    foreach result $results {
        lassign $result value divides
        if {[llength $result] != 2 || ![string is double -strict $value] || $value <= 0
                || ![string is boolean -strict $divides]} {
            error "search $name: result '$result' is no {value divides} pair"
        }
        set at [index $search $value]
        if {abs([value $search $at] - $value) > 1e-6 * $value || $at ni $asked_indices} {
            error "search $name: [shown $search $value] was not asked for"
        }
        set divides [expr {$divides ? 1 : 0}]
        dict set found $at $divides
        dict lappend search history [list $value $divides]
    }
    dict incr search runs [llength $results]

    if {[dict get $search state] eq "ends"} {
        set wrong {}
        if {![dict get $found 0]} {
            lappend wrong no_pass
        }
        if {[dict get $found [dict get $search steps]]} {
            lappend wrong no_fail
        }
        if {[llength $wrong] == 2} {
            error "search $name: the divider divides at [shown $search [value $search [dict get $search steps]]]\
                but not at [shown $search [value $search 0]], the wrong way round"
        }
        if {[llength $wrong]} {
            dict set search state $wrong
            return $search
        }
        dict set search state steps
    }

    set pass [dict get $search pass]
    set fail [dict get $search fail]
    dict for {at divides} $found {
        if {$divides && $at > $pass} {
            set pass $at
        }
        if {!$divides && $at < $fail} {
            set fail $at
        }
    }
    if {$pass >= $fail} {
        error "search $name: the divider divides at [shown $search [value $search $pass]]\
            but not at [shown $search [value $search $fail]], nearer its passing end"
    }
    dict set search pass $pass
    dict set search fail $fail
    if {$fail - $pass <= 1} {
        dict set search state done
        return $search
    }
    if {[dict get $search runs] >= [dict get $search limit]} {
        error "search $name reached its limit of [dict get $search limit] runs with the edge still between\
            [shown $search [value $search $pass]] and [shown $search [value $search $fail]]"
    }
    return $search
}

# The passing end of a finished search: the highest rate or the least
# amplitude at which the divider divides.
proc toggle::outcome {search} {
    set name [dict get $search name]
    switch -- [dict get $search state] {
        done {
            return [value $search [dict get $search pass]]
        }
        no_pass {
            error "search $name: the divider does not divide at [shown $search [value $search 0]], the end of its bracket where it must"
        }
        no_fail {
            error "search $name: the divider divides at [shown $search [value $search [dict get $search steps]]], the end of its bracket where it must not"
        }
        default {
            error "search $name has not finished"
        }
    }
}

# ---- running -----------------------------------------------------------------------

# Runs DECKS ({label folder text} each) with ngspice, at most JOBS at a time,
# and returns each label's table.
proc toggle::simulate {decks jobs} {
    variable runs
    variable core
    set pool {}
    foreach item $decks {
        lassign $item label folder text
        file delete -force $folder
        jeml::tools::write_file [file join $folder deck.sp] $text
        lappend pool [list $folder deck.sp $label]
    }
    set core [expr {$core + [jeml::pool::run $pool $jobs [jeml::tools::kit]]}]
    incr runs [llength $pool]
    set tables [dict create]
    foreach item $decks {
        lassign $item label folder
        if {[catch {read_run $folder} table]} {
            error "$label: $table"
        }
        dict set tables $label $table
    }
    return $tables
}

# Runs SEARCHES (a dict of name to search) in rounds. DECK is a command that
# takes a search's name and a point and gives the deck. EXTRA ({label text}
# each) is run with the first round, and its tables are returned with the
# finished searches.
proc toggle::rounds {searches deck work jobs {extra {}}} {
    set round 0
    set extra_tables [dict create]
    while 1 {
        set decks {}
        set asked {}
        dict for {name search} $searches {
            foreach point [wanted $search] {
                lassign [dict get $search unit] unit scale
                set label [format "%s_%.5g%s" $name [expr {$point / $scale}] [string tolower $unit]]
                lappend decks [list $label [file join $work $label] [{*}$deck $name $point]]
                lappend asked [list $label $name $point]
            }
        }
        if {$round == 0} {
            foreach {label text} $extra {
                lappend decks [list $label [file join $work $label] $text]
            }
        }
        if {![llength $decks]} {
            return [list $searches $extra_tables]
        }
        incr round
        set tables [simulate $decks $jobs]
        if {$round == 1} {
            foreach {label text} $extra {
                dict set extra_tables $label [dict get $tables $label]
            }
        }

        set results [dict create]
        foreach item $asked {
            lassign $item label name point
            lassign [judge [dict get $tables $label]] divides reason
            dict lappend results $name [list $point $divides]
            puts "* $name round $round: [shown [dict get $searches $name] $point] [expr {$divides ? "divides" : "fails"}], $reason"
        }
        dict for {name found} $results {
            dict set searches $name [take [dict get $searches $name] $found]
        }
    }
}

# ---- main ------------------------------------------------------------------------------

proc toggle::main {argv} {
    variable rates
    variable grid
    variable limit
    variable jobs
    variable swing
    variable ramp
    variable runs
    variable core
    global env
    set work {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        switch -- $word {
            -jobs   { set jobs [lindex $argv [incr index]] }
            -work   { set work [lindex $argv [incr index]] }
            default { error "unknown argument '$word'" }
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 3} {
        error "jobs must be 1, 2 or 3, got '$jobs'"
    }
    if {$work eq {}} {
        if {![info exists env(SIGNOFF_DIR)]} {
            error "SIGNOFF_DIR is not set and no -work folder is given"
        }
        set work $env(SIGNOFF_DIR)
    }
    if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set to a supply voltage"
    }
    set vdd $env(SIGNOFF_VDD)
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unnamed"}]
    set head [signoff_head "ecl_div2_1 toggle rate, $corner"]
    set work [file normalize [file join $work toggle]]

    lassign $rates low high
    set searches [dict create]
    foreach wave {square sine} {
        dict set searches $wave [search $wave $low $high $grid $limit {GHz 1e9}]
    }
    set hold [deck $head $vdd hold {} {}]
    lassign [rounds $searches [list toggle::bench_deck $head $vdd] $work $jobs [list hold $hold]] searches extra

    set square [outcome [dict get $searches square]]
    set sine [outcome [dict get $searches sine]]
    set oscillation [oscillation [dict get $extra hold]]
    set full [expr {0.5 / $ramp}]
    set shape [format "ramp %.4g ps from 0 to 100 %%" [expr {$ramp * 1e12}]]
    if {$square > $full} {
        append shape [format ", a triangle of %.3g V peak at this rate" [expr {0.5 * $swing * $full / $square}]]
    }
    puts "* square clock, $shape"
    puts [format "square_max_ghz = %.4g" [expr {$square / 1e9}]]
    puts [format "* sine clock, each pin between vdd - %.3g V and vdd" $swing]
    puts [format "sine_max_ghz = %.4g" [expr {$sine / 1e9}]]
    puts "* Q with the clock held at its balance point"
    puts [format "self_oscillation_ghz = %.4g" [expr {$oscillation / 1e9}]]
    puts [format "* %d ngspice runs, %.1f core-s" $runs $core]
}

# Deck of a bench search, whose name is its clock wave.
proc toggle::bench_deck {head vdd name rate} {
    variable swing
    return [deck $head $vdd $name $rate $swing]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {toggle::main $argv} message]} {
        puts stderr "toggle.tcl: $message"
        exit 1
    }
}
