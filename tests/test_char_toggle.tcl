# ============================================================================
#  test_char_toggle.tcl    toggle stage: arcs, decks, pulse widths, Liberty
# ============================================================================

# the case folder and configuration of test_char.tcl, which loads first
namespace import ::tests::test_char::case_path ::tests::test_char::signoff_config

# The library's own divider source, with the netlist case for its ports.
proc div2_setup {} {
    return [jeml::char::cell_setup [repo_path] [signoff_config] ecl_div2_1 [case_path ecl_div2_1.spice]]
}

proc tt_corner {} {
    return [jeml::config::corner [signoff_config] tt]
}

# ---- arcs and states ---------------------------------------------------------------

check char/toggle-arcs {
    expect_equal [jeml::arcs::toggle_arcs "Q = !Q" CK] \
        {{Q CK non_unate {{}} rising_edge} {Q_N CK non_unate {{}} rising_edge}}
}

check char/toggle-flop-group {
    expect_equal [jeml::arcs::flop_group "Q = !Q" CK] {state {IQ IQN} clocked_on CK next_state IQN}
}

# Power-up, then each clock edge in turn: a rise toggles, a fall holds.
check char/toggle-states {
    expect_equal [jeml::arcs::toggle_states "Q = !Q" CK] {{CK 0 Q 0} {CK 1 Q 1} {CK 0 Q 1} {CK 1 Q 0}}
}

fails char/toggle-other-input {
    jeml::arcs::toggle_arcs "Q = D" CK
} {function 'Q = D' clocked on CK is no toggle stage: only Q = !Q can be characterised as a flip-flop yet}

fails char/toggle-keeps-value {
    jeml::arcs::toggle_arcs "Q = Q" CK
} {function 'Q = Q' clocked on CK is no toggle stage: Q keeps its value at 0}

check char/toggle-setup {
    set setup [div2_setup]
    expect_equal [dict get $setup clock] CK clock
    expect_equal [dict get $setup enable] {} enable
    expect_equal [dict get $setup functions] {Q IQ Q_N IQN} functions
    expect_equal [dict get $setup flop] {state {IQ IQN} clocked_on CK next_state IQN} flop
    expect_equal [dict get $setup arcs] [jeml::arcs::toggle_arcs "Q = !Q" CK] arcs
    expect_equal [dict get $setup ports] {CK CK_N Q Q_N VCC VEE VCS VREF} ports
    expect_equal [lsort [dict keys [dict get $setup start]]] {Q Q_N m m_n} "start nets"
}

# ---- decks: held states ------------------------------------------------------------

check char/toggle-held-power-up {
    expect_equal [jeml::deck::toggle_held [div2_setup] 2.5 0 0] \
        ".ic v(q)=2.1 v(q_n)=2.5 v(xdut.m)=2.5 v(xdut.m_n)=2.1"
}

# Clock low with 1 stored: the master follows Q_N, so it holds 0 as well.
check char/toggle-held-low-one {
    expect_equal [jeml::deck::toggle_held [div2_setup] 2.5 0 1] \
        ".ic v(q)=2.5 v(q_n)=2.1 v(xdut.m)=2.1 v(xdut.m_n)=2.5"
}

# Clock high with 1 stored: the master keeps the value it passed on.
check char/toggle-held-high-one {
    expect_equal [jeml::deck::toggle_held [div2_setup] 2.5 1 1] \
        ".ic v(q)=2.5 v(q_n)=2.1 v(xdut.m)=2.5 v(xdut.m_n)=2.1"
}

fails char/toggle-held-no-partner {
    set setup [div2_setup]
    dict set setup start {Q {vdd - 0.4} Q_N vdd m vdd}
    jeml::deck::toggle_held $setup 2.5 0 1
} {start net m has no complement among the start nets}

fails char/toggle-held-no-start {
    set setup [div2_setup]
    dict unset setup start
    jeml::deck::toggle_held $setup 2.5 0 1
} {the configuration gives cell ecl_div2_1 no start nets, so its stored value cannot be set}

fails char/toggle-held-output-left-out {
    set setup [div2_setup]
    dict set setup start {Q {vdd - 0.4} m vdd m_n {vdd - 0.4}}
    jeml::deck::toggle_held $setup 2.5 0 0
} {the start nets of cell ecl_div2_1 leave out output Q_N}

# ---- decks: clock runs -------------------------------------------------------------

# Rising to 1 from 0 stored: CK rises at 0.1 ns over 20 ps and falls at
# 0.7 ns; two loads, each its own transient.
proc clock_lines {analyses} {
    set deck [jeml::deck::toggle_clock [div2_setup] [tt_corner] /pdk/ihp-sg13g2 \
        [list [case_path ecl_div2_1.spice]] 1 20e-12 {1e-10 7e-10 1.3e-09} $analyses]
    return [split $deck \n]
}

check char/toggle-clock-deck {
    set lines [clock_lines {{4e-15 5e-10 wave_l0.txt} {8e-14 1.3e-9 wave_l4.txt}}]
    expect_contains "vck ck 0 pwl(0 2.1 1e-10 2.1 1.2e-10 2.5 7e-10 2.5 7.2e-10 2.1 1.3e-09 2.1)" $lines deck
    expect_contains "vck_n ck_n 0 pwl(0 2.5 1e-10 2.5 1.2e-10 2.1 7e-10 2.1 7.2e-10 2.5 1.3e-09 2.5)" $lines deck
    expect_contains ".ic v(q)=2.1 v(q_n)=2.5 v(xdut.m)=2.5 v(xdut.m_n)=2.1" $lines deck
    set first [lsearch -exact $lines "alter cload_q 4e-15"]
    set second [lsearch -exact $lines "alter cload_q 8e-14"]
    expect_true {$first > 0 && $second > $first} "a load for each transient, in order"
    expect_equal [lindex $lines $first+1] "alter cload_q_n 4e-15" "complement load"
    expect_equal [lindex $lines $first+2] "tran 2e-12 5e-10 0 2e-12" "first transient"
    expect_match "wrdata wave_l0.txt v(q) v(q_n) v(ck) v(ck_n) i(vck) i(vck_n) *" [lindex $lines $first+3] "first table"
    expect_equal [lindex $lines $second+2] "tran 2e-12 1.3e-09 0 2e-12" "second transient"
}

fails char/toggle-clock-past-end {
    clock_lines {{4e-15 1.4e-9 wave_l0.txt}}
} {a transient to 1.4 ns runs past the clock's end at 1.3 ns}

fails char/toggle-clock-ends-early {
    jeml::deck::toggle_clock [div2_setup] [tt_corner] /pdk/ihp-sg13g2 [list [case_path ecl_div2_1.spice]] \
        1 20e-12 {1e-10 7e-10 7.1e-10} {{4e-15 5e-10 wave_l0.txt}}
} {the clock ends at 0.71 ns, before its falling ramp at 0.7 ns is over}

# Five loads of two values at each of five slews: ten ngspice runs. Only
# slew 2 at load 0, which gives the pin capacitance, sees the falling edge.
check char/toggle-runs {
    set work [work_path char toggle runs]
    set runs [jeml::char::toggle_runs [div2_setup] [tt_corner] /pdk/ihp-sg13g2 [list [case_path ecl_div2_1.spice]] $work]
    expect_equal [llength $runs] 50 runs
    set folders [lsort -unique [lmap run $runs {dict get $run folder}]]
    expect_equal [llength $folders] 10 "ngspice runs"
    foreach run $runs {
        set both [expr {[dict get $run slew_index] == 2 && [dict get $run load_index] == 0}]
        expect_equal [llength [dict get $run charges]] [expr {$both ? 2 : 1}] "charges of [dict get $run folder] [dict get $run wave]"
        expect_equal [dict get $run key] CK/0 key
    }
    foreach run $runs {
        if {[dict get $run slew_index] == 0 && [dict get $run load_index] == 4} {
            break
        }
    }
    lassign [dict get $run timing] open stop
    expect_near $open 1e-10 1e-18 "clock rise"
    expect_near $stop [expr {1e-10 + 0.010e-9 / 0.6 + 0.5e-9}] 1e-18 "stop at the heaviest load"
    set deck [split [read_text [file join [lindex $folders 0] deck.sp]] \n]
    expect_equal [llength [lsearch -all -glob $deck "tran *"]] 5 "transients of one run"
}

# ---- decks: pulses -----------------------------------------------------------------

check char/toggle-pulse-points-wide {
    expect_values [jeml::deck::pulse_points 2.1 2.5 high 30e-12 20e-12 1e-10 4e-10] \
        {0 2.1 1e-10 2.1 1.2e-10 2.5 1.3e-10 2.5 1.5e-10 2.1 4e-10 2.1}
}

# A pulse shorter than its ramp rises for its width, stands and falls.
check char/toggle-pulse-points-narrow {
    expect_values [jeml::deck::pulse_points 2.1 2.5 high 10e-12 20e-12 1e-10 4e-10] \
        {0 2.1 1e-10 2.1 1.1e-10 2.3 1.2e-10 2.3 1.3e-10 2.1 4e-10 2.1}
}

check char/toggle-pulse-points-low {
    expect_values [jeml::deck::pulse_points 2.1 2.5 low 30e-12 20e-12 1e-10 4e-10] \
        {0 2.5 1e-10 2.5 1.2e-10 2.1 1.3e-10 2.1 1.5e-10 2.5 4e-10 2.5}
}

proc pulse_lines {edge width} {
    set deck [jeml::deck::toggle_pulse [div2_setup] [tt_corner] /pdk/ihp-sg13g2 \
        [list [case_path ecl_div2_1.spice]] $edge $width 20e-12 4e-15 1e-10 4e-10]
    return [split $deck \n]
}

check char/toggle-pulse-deck-high {
    set lines [pulse_lines high 30e-12]
    expect_contains "vck ck 0 pwl(0 2.1 1e-10 2.1 1.2e-10 2.5 1.3e-10 2.5 1.5e-10 2.1 4e-10 2.1)" $lines deck
    expect_contains ".ic v(q)=2.1 v(q_n)=2.5 v(xdut.m)=2.5 v(xdut.m_n)=2.1" $lines deck
    expect_contains "cload_q q 0 4e-15" $lines deck
}

check char/toggle-pulse-deck-low {
    set lines [pulse_lines low 30e-12]
    expect_contains "vck_n ck_n 0 pwl(0 2.1 1e-10 2.1 1.2e-10 2.5 1.3e-10 2.5 1.5e-10 2.1 4e-10 2.1)" $lines deck
    expect_contains ".ic v(q)=2.5 v(q_n)=2.1 v(xdut.m)=2.5 v(xdut.m_n)=2.1" $lines deck
}

fails char/toggle-pulse-no-width {
    pulse_lines high 0
} {a pulse 0 ps wide has no width}

fails char/toggle-pulse-edge-unknown {
    pulse_lines rising 30e-12
} {a pulse is high or low, not 'rising'}

# ---- decks: static power -----------------------------------------------------------

check char/toggle-static-deck {
    set setup [div2_setup]
    set states [jeml::arcs::toggle_states [dict get $setup function] CK]
    set lines [split [jeml::deck::toggle_static $setup [tt_corner] /pdk/ihp-sg13g2 \
        [list [case_path ecl_div2_1.spice]] $states 20e-12 0.5e-9] \n]
    expect_contains "vck ck 0 pwl(0 2.1 5e-10 2.1 5.2e-10 2.5 1e-09 2.5 1.02e-09 2.1 1.5e-09 2.1 1.52e-09 2.5 2e-09 2.5)" $lines deck
    expect_contains ".ic v(q)=2.1 v(q_n)=2.5 v(xdut.m)=2.5 v(xdut.m_n)=2.1" $lines deck
    expect_contains "meas tran power_ck0_q0 find cell_power at=4.75e-10" $lines deck
    expect_contains "meas tran power_ck1_q0 find cell_power at=1.975e-09" $lines deck
    foreach state $states {
        set name [jeml::deck::state_name $state]
        foreach figure [list power_$name current_$name level_q_$name level_q_n_$name] {
            expect_contains "print $figure" $lines deck
        }
    }
}

fails char/toggle-static-no-toggle {
    jeml::deck::toggle_static [div2_setup] [tt_corner] /pdk/ihp-sg13g2 [list [case_path ecl_div2_1.spice]] \
        {{CK 0 Q 0} {CK 1 Q 0}} 20e-12 0.5e-9
} {state ck1_q0 does not follow ck0_q0 by one clock edge}

fails char/toggle-static-not-power-up {
    jeml::deck::toggle_static [div2_setup] [tt_corner] /pdk/ihp-sg13g2 [list [case_path ecl_div2_1.spice]] \
        {{CK 1 Q 1} {CK 0 Q 1}} 20e-12 0.5e-9
} {the static run starts at power-up, with CK and Q at 0}

# ---- pulse runs --------------------------------------------------------------------

# A 20 ps pulse on 20 ps ramps from 0.1 ns ends at 0.14 ns; the outputs must
# be within 40 mV of their toggled levels from 0.24 ns to the stop.
proc pulse_run {edge folder} {
    return [dict create kind pulse edge $edge start 1e-10 gap 20e-12 ramp 20e-12 stop 4e-10 \
        outputs {Q Q_N} folder [case_path pulse $folder]]
}

proc pulse_setup {} {
    set output {{vdd - 0.3} {vdd - 0.1}}
    return [dict create function {Q = !Q} levels [dict create Q $output Q_N $output]]
}

proc pulse_measure {edge folder} {
    return [jeml::char::measure_pulse [pulse_run $edge $folder] [pulse_setup] {vdd 2.5}]
}

# Q and Q_N come into their bands at 0.238 ns, 2 ps inside the window.
check char/toggle-pulse-just-inside {
    set value [pulse_measure high high_inside]
    expect_near $value 0.098e-9 1e-15 "pulse measure"
    expect_true {$value <= $jeml::char::capture_window} "a pass"
}

# Q comes into its band at 0.242 ns, 2 ps past the window.
check char/toggle-pulse-just-past {
    set value [pulse_measure high high_past]
    expect_near $value 0.102e-9 1e-15 "pulse measure"
    expect_true {$value > $jeml::char::capture_window} "a miss"
}

# A low pulse starts with 1 stored: Q falls into its band at 0.216 ns and
# Q_N, the later, rises into its band at 0.238 ns.
check char/toggle-pulse-low-later-complement {
    expect_near [pulse_measure low low_inside] 0.098e-9 1e-15 "pulse measure"
}

# The same wave read as a high pulse: Q ends at the level it should have
# left, so the run counts as settling at its stop.
check char/toggle-pulse-wrong-way {
    expect_near [pulse_measure high low_inside] 0.26e-9 1e-15 "pulse measure"
}

check char/toggle-pulse-never {
    expect_near [pulse_measure high never] 0.26e-9 1e-15 "pulse measure"
}

# Q toggles, then falls back before the stop.
check char/toggle-pulse-falls-back {
    expect_near [pulse_measure high back] 0.26e-9 1e-15 "pulse measure"
}

fails char/toggle-pulse-garbled {
    pulse_measure high word
} {waveform table '*word/wave.txt' line 4 holds '2.3OOOOOO', no number}

fails char/toggle-pulse-missing {
    pulse_measure high no_such_run
} {waveform table '*no_such_run/wave.txt' cannot be read}

fails char/toggle-pulse-cut {
    pulse_measure high cut
} {the run ends at 0.3 ns, short of its stop at 0.4 ns}

# ---- pulse searches ----------------------------------------------------------------

# The searches of one corner, with the characteriser's shared state put
# back afterwards.
proc pulse_searches {} {
    set saved $jeml::char::searching
    try {
        set jeml::char::searching [dict create runs {}]
        set searches [jeml::char::pulse_searches [div2_setup] [tt_corner] /pdk/ihp-sg13g2 \
            [list [case_path ecl_div2_1.spice]] [work_path char toggle search]]
        set runs [dict get $jeml::char::searching runs]
    } finally {
        set jeml::char::searching $saved
    }
    return [list $searches $runs]
}

check char/toggle-pulse-search-setup {
    lassign [pulse_searches] searches runs
    expect_equal [dict keys $searches] {{ecl_div2_1 tt CK/high} {ecl_div2_1 tt CK/low}} searches
    set search [dict get $searches {ecl_div2_1 tt CK/low}]
    expect_values [list [dict get $search pass] [dict get $search fail]] {40e-12 8e-12} ends
    expect_values [dict get $search allowance] $jeml::char::capture_window allowance
    set run [dict get $runs {ecl_div2_1 tt CK/low}]
    expect_equal [dict get $run edge] low edge
    expect_near [dict get $run ramp] [expr {0.010e-9 / 0.6}] 1e-18 ramp
    expect_near [dict get $run load] 4e-15 1e-21 load
}

# The toggled output settles 30 ps after a pulse from EDGE on and never
# below it, as a cell that resolves within the window or not at all.
proc cell_measure {edges round wanted} {
    set measured [dict create]
    foreach item $wanted {
        lassign $item name width
        set edge [dict get $edges [lindex $name end]]
        dict lappend measured $name [expr {$width >= $edge ? 30e-12 : 200e-12}]
    }
    return $measured
}

# Each search ends on the passing side of its edge within the 1 ps
# tolerance, and the width 30 % short of it fails.
check char/toggle-pulse-search-edges {
    lassign [pulse_searches] searches
    set edges {CK/high 20.3e-12 CK/low 22.1e-12}
    set done [jeml::search::rounds $searches [list [namespace current]::cell_measure $edges]]
    dict for {name search} $done {
        set edge [dict get $edges [lindex $name end]]
        set width [jeml::search::result $search]
        expect_true {$width >= $edge && $width - $edge <= 1e-12} \
            "$name ends at [format %.3f [expr {$width * 1e12}]] ps, just past its edge at [format %.1f [expr {$edge * 1e12}]] ps"
        expect_true {0.7 * $width < $edge} "$name fails 30 % short"
    }
}

fails char/toggle-pulse-search-count {
    set saved $jeml::char::search_limit
    try {
        set jeml::char::search_limit 4
        lassign [pulse_searches] searches
    } finally {
        set jeml::char::search_limit $saved
    }
    jeml::search::rounds $searches [list [namespace current]::cell_measure {CK/high 20.3e-12 CK/low 22.1e-12}]
} {search ecl_div2_1 tt CK/high reached its limit of 4 runs with the edge still between * and * ps, wider than its tolerance of 1 ps}

# ---- tables and Liberty ------------------------------------------------------------

# Clock runs on the whole grid, every figure 1 ps.
proc toggle_grid {} {
    set measured [dict create]
    for {set slew 0} {$slew < 5} {incr slew} {
        for {set load 0} {$load < 5} {incr load} {
            set run [dict create charge {CK {1e-15 2e-15} CK_N {3e-15 4e-15}} swing {CK 0.4 CK_N 0.4}]
            foreach output {Q Q_N} {
                foreach direction {rise fall} {
                    dict set run $output $direction [dict create delay 1e-12 slew 1e-12 energy 1e-15 input_direction rise]
                }
            }
            dict set measured CK/0/$slew/$load $run
        }
    }
    return $measured
}

proc toggle_tables {constraints} {
    set setup [div2_setup]
    dict set setup area 10.0
    return [jeml::char::cell_tables $setup [toggle_grid] {{CK 0 Q 0} 4e-3} $constraints]
}

check char/toggle-tables {
    set tables [toggle_tables {CK/high 2.03e-11 CK/low 2.21e-11}]
    expect_equal [dict get $tables flop] {state {IQ IQN} clocked_on CK next_state IQN} flop
    expect_equal [dict get $tables pulse] {CK {high 2.03e-11 low 2.21e-11}} pulse
    expect_equal [llength [dict get $tables arcs]] 2 arcs
    expect_equal [dict exists $tables latch] 0 "a latch group"
}

fails char/toggle-tables-no-low-pulse {
    toggle_tables {CK/high 2.03e-11}
} {ecl_div2_1: no low pulse-width search for CK}

proc toggle_library {{pulse_slew 0.01}} {
    set data [toggle_tables {CK/high 2.03e-11 CK/low 2.21e-11}]
    set path [work_path char toggle.lib]
    jeml::liberty::write $path jeml_made {name tt vdd 2.5 temp 27} [dict create ecl_div2_1 $data] \
        {0.01 0.02 0.04 0.08 0.16} {0.004 0.01 0.02 0.04 0.08} {0.5 0.2 0.8} {} $pulse_slew
    return [split [read_text $path] \n]
}

check char/toggle-liberty-ff {
    set lines [toggle_library]
    set start [lsearch -exact $lines "        ff (IQ, IQN) \{"]
    expect_true {$start >= 0} "an ff group"
    expect_equal [lrange $lines $start+1 $start+3] \
        [list {            next_state : "IQN";} {            clocked_on : "CK";} "        \}"] "ff group"
    expect_contains {            function           : "IQ";} $lines library
    expect_contains {            function           : "IQN";} $lines library
    expect_true {[lsearch -glob $lines "*latch (*"] < 0} "no latch group"
}

# CK is the clock and carries both pulse widths in ns; CK_N carries neither.
check char/toggle-liberty-clock-pin {
    set lines [toggle_library]
    set pin [lsearch -exact $lines "        pin (CK) \{"]
    set next [lsearch -exact $lines "        pin (CK_N) \{"]
    expect_true {$pin >= 0 && $next > $pin} "pins CK and CK_N"
    set group [lrange $lines $pin $next]
    expect_equal [lindex $group 2] "            clock              : true;" "clock attribute"
    set start [lsearch -exact $group "                timing_type  : min_pulse_width;"]
    expect_true {$start > 0} "a pulse-width group under CK"
    expect_equal [lindex $group $start-1] {                related_pin  : "CK";} "related pin"
    expect_equal [lrange $group $start+1 $start+6] [list \
        "                rise_constraint (pulse_1) \{" \
        {                    values ("0.0203");} \
        "                \}" \
        "                fall_constraint (pulse_1) \{" \
        {                    values ("0.0221");} \
        "                \}"] "pulse widths"
    set tail [lrange $lines $next end]
    expect_true {[lsearch -glob $tail "*clock  *"] < 0 && [lsearch -glob $tail "*min_pulse_width*"] < 0} "nothing of the clock on CK_N"
}

check char/toggle-liberty-pulse-template {
    set lines [toggle_library]
    set start [lsearch -exact $lines "    lu_table_template (pulse_1) \{"]
    expect_true {$start >= 0} "a pulse template"
    expect_equal [lrange $lines $start+1 $start+3] \
        [list "        variable_1 : related_pin_transition;" {        index_1 ("0.01");} "    \}"] "pulse template"
}

fails char/toggle-liberty-no-pulse-slew {
    toggle_library {}
} {the pulse-width tables need one slew, got ''}
