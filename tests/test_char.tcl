# ============================================================================
#  test_char.tcl    characteriser measurements, decks, tables and Liberty
# ============================================================================

variable config {}

# test_char_toggle.tcl takes these two as well
namespace export case_path signoff_config

# The .txt tables under tests/cases/char, wave.txt among them, are test inputs
# in ngspice wrdata form, which allows no comment line.
proc case_path {args} {
    return [repo_path tests cases char {*}$args]
}

# The sign-off configuration, read once for the cases that need it.
proc signoff_config {} {
    variable config
    if {$config eq {}} {
        set config [jeml::config::read signoff/ecl.toml]
    }
    return $config
}

proc buf_setup {} {
    set config [signoff_config]
    return [jeml::char::cell_setup [repo_path] $config ecl_buf_1 [case_path ecl_buf_1.spice]]
}

# ---- measure: reading tables -------------------------------------------------------

check char/measure-read-table {
    set table [jeml::measure::read_table [case_path table_good.txt]]
    expect_equal [dict keys $table] {time v(a) v(y)}
    expect_values [dict get $table time] {0 1e-12 2e-12}
    expect_values [dict get $table v(y)] {2.5 2.4 2.1}
}

fails char/measure-missing-file {
    jeml::measure::read_table [case_path no_such_table.txt]
} {waveform table '*no_such_table.txt' cannot be read}

fails char/measure-empty-file {
    jeml::measure::read_table [case_path table_empty.txt]
} {waveform table '*table_empty.txt' holds no samples}

fails char/measure-no-time-first {
    jeml::measure::read_table [case_path table_no_time.txt]
} {waveform table '*table_no_time.txt' has no time column first}

fails char/measure-short-line {
    jeml::measure::read_table [case_path table_short_line.txt]
} {waveform table '*table_short_line.txt' line 3 has 2 values for 3 columns}

fails char/measure-word {
    jeml::measure::read_table [case_path table_word.txt]
} {waveform table '*table_word.txt' line 3 holds '2.4OOOOOOOOe+00', no number}

fails char/measure-nan {
    jeml::measure::read_table [case_path table_nan.txt]
} {waveform table '*table_nan.txt' line 3 holds 'nan', no number}

fails char/measure-time-backwards {
    jeml::measure::read_table [case_path table_backwards.txt]
} {waveform table '*table_backwards.txt' goes back in time at line 4}

# ---- measure: crossings and integrals ----------------------------------------------

check char/measure-cross-rise {
    expect_near [jeml::measure::cross {0 1 2 3} {0 0 1 1} 0.25 rise] 1.25 1e-12
}

check char/measure-cross-fall {
    expect_near [jeml::measure::cross {0 1 2 3} {1 1 0.5 0} 0.2 fall] 2.6 1e-12
}

fails char/measure-cross-never {
    jeml::measure::cross {0 1e-9 2e-9} {0 0.2 0.3} 0.5 rise
} {no rise through 0.5 V after 0 ns}

# The first rise, at 1.25, lies before FROM and must be passed over.
check char/measure-cross-after-from {
    expect_near [jeml::measure::cross {0 1 2 3 4 5 6} {0 0 1 0 0 0 2} 0.5 rise 2] 5.25 1e-12
}

fails char/measure-at-outside {
    jeml::measure::at {0 1e-9 2e-9} {0 1 2} 3e-9
} {time 3 ns is outside the run}

# Integral of t from 0.5 to 2.5 is (2.5^2 - 0.5^2) / 2 = 3.
check char/measure-integral-ramp {
    expect_near [jeml::measure::integral {0 1 2 3} {0 1 2 3} 0.5 2.5] 3.0 1e-12
}

fails char/measure-integral-empty {
    jeml::measure::integral {0 1 2 3} {0 1 2 3} 1.5 1.5
} {integral over an empty window}

# ---- measure: one edge -------------------------------------------------------------

# Input through 0.5 at 1.5, output through 0.5 at 2.5, 0.2 at 2.2 and 0.8 at 2.8.
check char/measure-edge-rise {
    set figures [jeml::measure::edge {0 1 2 3 4} {0 0 1 1 1} {0 0 0 1 1} \
        0.5 rise 0.0 1.0 rise 0 {0.5 0.2 0.8}]
    expect_near [dict get $figures delay] 1.0 1e-12 delay
    expect_near [dict get $figures slew]  0.6 1e-12 slew
}

# Input through 0.5 at 1.5, output through 0.8 at 2.4, 0.5 at 3.0 and 0.2 at 3.6.
check char/measure-edge-fall {
    set figures [jeml::measure::edge {0 1 2 3 4} {1 1 0 0 0} {1 1 1 0.5 0} \
        0.5 fall 0.0 1.0 fall 0 {0.5 0.2 0.8}]
    expect_near [dict get $figures delay] 1.5 1e-12 delay
    expect_near [dict get $figures slew]  1.2 1e-12 slew
}

fails char/measure-edge-zero-swing {
    jeml::measure::edge {0 1 2 3 4} {0 0 1 1 1} {1 1 1 1 1} 0.5 rise 1.0 1.0 rise 0 {0.5 0.2 0.8}
} {output swing 0 V is not positive}

# ---- measure: worst of several -----------------------------------------------------

# As text 9e-12 sorts after 1.2e-11, so only a numeric pick is right.
check char/measure-worst-greater-first {
    expect_equal [jeml::measure::worst {1.2e-11 9e-12}] 1.2e-11
}

check char/measure-worst-greater-second {
    expect_equal [jeml::measure::worst {9e-12 1.2e-11}] 1.2e-11
}

fails char/measure-worst-empty {
    jeml::measure::worst {}
} {no value to pick the worst from}

# ---- config ------------------------------------------------------------------------

check char/config-volts {
    expect_near [jeml::config::volts "vdd - 0.4" 2.5] 2.1 1e-12
}

fails char/config-volts-garbled {
    jeml::config::volts "vdd - 0.4V" 2.5
} {level 'vdd - 0.4V' is no expression of vdd}

check char/config-read-corners {
    set config [signoff_config]
    expect_equal [lsort [dict keys [dict get $config corners]]] {ss tt}
    set tt [jeml::config::corner $config tt]
    expect_values [list [dict get $tt vdd] [dict get $tt temp]] {2.5 27}
    set ss [jeml::config::corner $config ss]
    expect_values [list [dict get $ss vdd] [dict get $ss temp]] {2.375 125}
}

check char/config-read-cell {
    set cell [jeml::config::cell [signoff_config] ecl_buf_1]
    expect_equal [dict get $cell levels A]   {{vdd - 0.4} vdd}
    expect_equal [dict get $cell levels A_N] {{vdd - 0.4} vdd}
    expect_equal [dict get $cell levels Y]   {{vdd - 0.3} {vdd - 0.1}}
    expect_equal [dict get $cell levels Y_N] {{vdd - 0.3} {vdd - 0.1}}
    set fixture [split [string trim [dict get $cell fixture]] \n]
    expect_contains "xbias vee vcc vee vcs vref ecl_bias_1" $fixture fixture
}

fails char/config-missing {
    jeml::config::read [case_path no_such.toml]
} {configuration '*no_such.toml' cannot be read}

fails char/config-unknown-corner {
    jeml::config::corner [signoff_config] ff
} {the configuration has no corner 'ff'}

fails char/config-unknown-cell {
    jeml::config::cell [signoff_config] ecl_nand9_1
} {the configuration does not list cell 'ecl_nand9_1'}

check char/config-models-ss {
    set corner [jeml::config::corner [signoff_config] ss]
    set lines [split [jeml::config::model_lines /pdk/ihp-sg13g2 $corner] \n]
    set models /pdk/ihp-sg13g2/libs.tech/ngspice/models
    expect_contains ".lib $models/cornerHBT.lib hbt_wcs" $lines "ss model lines"
    expect_contains ".lib $models/cornerRES.lib res_wcs" $lines "ss model lines"
    expect_contains ".lib $models/cornerCAP.lib cap_wcs" $lines "ss model lines"
}

# ---- arcs --------------------------------------------------------------------------

check char/arcs-buffer {
    expect_equal [jeml::arcs::list_arcs "Y = A"] \
        {{Y A positive_unate {{}}} {Y_N A negative_unate {{}}}}
}

check char/arcs-and-side {
    set arcs [jeml::arcs::list_arcs "Y = A & B"]
    expect_equal [lindex $arcs 0] {Y A positive_unate {{B 1}}}
    expect_equal [lindex $arcs 1] {Y_N A negative_unate {{B 1}}}
}

fails char/arcs-unknown-operator {
    jeml::arcs::list_arcs "Y = A + B"
} {function 'Y = A + B' uses an operator other than & | ^ ! and parentheses}

fails char/arcs-not-function {
    jeml::arcs::list_arcs "A & B"
} {function 'A & B' is not of the form OUTPUT = EXPRESSION}

# ---- deck --------------------------------------------------------------------------

# Transition deck of ecl_buf_1 at tt: 20 ps ramps at 0.1 ns and 1.12 ns, 10 fF.
proc buf_deck {} {
    set corner [jeml::config::corner [signoff_config] tt]
    set timing {1e-10 1.2e-10 1.12e-09 1.14e-09 2.14e-09}
    set deck [jeml::deck::transition [buf_setup] $corner /pdk/ihp-sg13g2 \
        [case_path ecl_buf_1.spice] A {} 2e-11 1e-14 $timing]
    return [split $deck \n]
}

check char/deck-drives-pair {
    set lines [buf_deck]
    expect_contains "va a 0 pwl(0 2.1 1e-10 2.1 1.2e-10 2.5 1.12e-09 2.5 1.14e-09 2.1 2.14e-09 2.1)" $lines deck
    expect_contains "va_n a_n 0 pwl(0 2.5 1e-10 2.5 1.2e-10 2.1 1.12e-09 2.1 1.14e-09 2.5 2.14e-09 2.5)" $lines deck
}

check char/deck-loads {
    set lines [buf_deck]
    expect_contains "cload_y y 0 1e-14" $lines deck
    expect_contains "cload_y_n y_n 0 1e-14" $lines deck
}

check char/deck-meters {
    set lines [buf_deck]
    expect_contains "xdut a a_n y y_n vcc_cell vee_cell vcs_cell vref_cell ecl_buf_1" $lines deck
    foreach node {vcc vee vcs vref} {
        expect_contains "vmeter_$node $node ${node}_cell 0" $lines deck
    }
}

check char/deck-fixture {
    set lines [buf_deck]
    expect_contains "xbias vee vcc vee vcs vref ecl_bias_1" $lines deck
    expect_contains ".include \"[case_path ecl_buf_1.spice]\"" $lines deck
}

# VCS and VREF are "open", so the fixture's bias cell alone drives them.
check char/deck-open-bias {
    set lines [buf_deck]
    expect_true {[lsearch -regexp $lines {^vvcs\s}] < 0} "no source on VCS"
    expect_true {[lsearch -regexp $lines {^vvref\s}] < 0} "no source on VREF"
}

# Two loads of one ramp in one deck: each transient sets its load and moves
# A's falling edge to its own timing before it runs.
check char/deck-transition-loads {
    set corner [jeml::config::corner [signoff_config] tt]
    set analyses {{4e-15 {1e-10 1.2e-10 3.7e-10 3.9e-10 6.4e-10} wave_l0.txt} {8e-14 {1e-10 1.2e-10 6.2e-10 6.4e-10 1.14e-09} wave_l4.txt}}
    set lines [split [jeml::deck::transition_loads [buf_setup] $corner /pdk/ihp-sg13g2 \
        [case_path ecl_buf_1.spice] A {} 2e-11 $analyses] \n]
    expect_contains "cload_y y 0 4e-15" $lines deck
    expect_contains "va a 0 pwl(0 2.1 1e-10 2.1 1.2e-10 2.5 3.7e-10 2.5 3.9e-10 2.1 6.4e-10 2.1)" $lines deck
    expect_contains "alter cload_y_n 8e-14" $lines deck
    expect_contains "alter @va\[pwl\] = \[ 0 2.1 1e-10 2.1 1.2e-10 2.5 6.2e-10 2.5 6.4e-10 2.1 1.14e-09 2.1 \]" $lines deck
    expect_contains "alter @va_n\[pwl\] = \[ 0 2.5 1e-10 2.5 1.2e-10 2.1 6.2e-10 2.1 6.4e-10 2.5 1.14e-09 2.5 \]" $lines deck
    expect_equal [lsearch -all -inline -glob $lines "tran *"] {{tran 1e-12 6.4e-10 0 1e-12} {tran 1e-12 1.14e-09 0 1e-12}} transients
    expect_equal [llength [lsearch -all -glob $lines "wrdata wave_l4.txt *"]] 1 "table of the second load"
}

# A buffer at one corner: five slews of one input in five ngspice runs of
# five loads each, and its static run. Each load settles for its own time,
# and only slew 2 at load 0, which gives the pin capacitance, keeps the
# whole window.
check char/plan-buffer {
    set corner [jeml::config::corner [signoff_config] tt]
    set runs [jeml::char::plan [buf_setup] $corner /pdk/ihp-sg13g2 [list [case_path ecl_buf_1.spice]] [work_path char plan buffer]]
    expect_equal [llength $runs] 26 runs
    expect_equal [llength [lsort -unique [lmap run $runs {dict get $run folder}]]] 6 "ngspice runs"
    foreach run [lrange $runs 0 end-1] {
        set charge [expr {[dict get $run slew_index] == 2 && [dict get $run load_index] == 0}]
        set settle [expr {$charge ? $jeml::char::settle : [lindex $jeml::char::load_settle [dict get $run load_index]]}]
        expect_near [dict get $run settle] $settle 1e-18 "settle of slew [dict get $run slew_index], load [dict get $run load_index]"
        expect_equal [dict exists $run charges] [expr {!$charge}] "charges left out of slew [dict get $run slew_index], load [dict get $run load_index]"
    }
}

# A latch: its D runs as a buffer's, and two clock runs per slew, one for
# each stored value, whose transients stop once the outputs have settled,
# but for slew 2 at load 0, which goes on through the closing edge.
check char/plan-latch {
    set corner [jeml::config::corner [signoff_config] tt]
    set runs [jeml::char::plan [latch_setup] $corner /pdk/ihp-sg13g2 [list [case_path ecl_latch_1.spice]] [work_path char plan latch]]
    set clock [lsearch -all -inline -index 1 [lmap run [lrange $runs 0 end-1] {list $run [dict get $run input]}] CK]
    expect_equal [llength $clock] 50 "clock runs"
    expect_equal [llength [lsort -unique [lmap item $clock {dict get [lindex $item 0] folder}]]] 10 "clock ngspice runs"
    foreach item $clock {
        set run [lindex $item 0]
        set charge [expr {[dict get $run slew_index] == 2 && [dict get $run load_index] == 0}]
        expect_equal [llength [dict get $run timing]] [expr {$charge ? 3 : 2}] "timing of [dict get $run folder] [dict get $run wave]"
        expect_equal [llength [dict get $run charges]] [expr {$charge ? 2 : 0}] "charges of [dict get $run folder] [dict get $run wave]"
    }
    set deck [split [read_text [file join [dict get [lindex $clock 0 0] folder] deck.sp]] \n]
    expect_equal [llength [lsearch -all -glob $deck "tran *"]] 5 "transients of one clock run"
    expect_equal [llength [lsort -unique [lmap run $runs {dict get $run folder}]]] 16 "ngspice runs"
}

fails char/deck-clock-past-end {
    set corner [jeml::config::corner [signoff_config] tt]
    jeml::deck::clock [latch_setup] $corner /pdk/ihp-sg13g2 [case_path ecl_latch_1.spice] {D 1} 2e-11 1e-14 \
        {1e-10 1e-09 2e-09} {{1e-14 2.1e-09 wave_l0.txt}}
} {a transient to 2.1 ns runs past the enable's end at 2 ns}

fails char/deck-no-complement {
    jeml::deck::input_pairs {inputs {A B B_N}}
} {input A has no complement A_N}

# ---- char: static power ------------------------------------------------------------

proc buf_states {} {
    return [list {A 0} {A 1}]
}

check char/leakage-read {
    set power [jeml::char::read_leakage [case_path leakage_good.out] [buf_states]]
    expect_equal [dict keys $power] {{A 0} {A 1}}
    expect_near [dict get $power {A 0}] 1.481312e-03 1e-12 power_a0
    expect_near [dict get $power {A 1}] 1.502000e-03 1e-12 power_a1
}

fails char/leakage-lacking {
    jeml::char::read_leakage [case_path leakage_lacking.out] [buf_states]
} {static-power log '*leakage_lacking.out' does not print power_a1}

fails char/leakage-garbled {
    jeml::char::read_leakage [case_path leakage_garbled.out] [buf_states]
} {static-power log '*leakage_garbled.out' gives power_a1 as '1.5O2000e-03', no number}

fails char/leakage-nan {
    jeml::char::read_leakage [case_path leakage_nan.out] [buf_states]
} {static-power log '*leakage_nan.out' gives power_a1 as 'nan', no number}

fails char/leakage-missing {
    jeml::char::read_leakage [case_path no_such_leakage.out] [buf_states]
} {static-power log '*no_such_leakage.out' cannot be read}

fails char/leakage-negative {
    jeml::char::read_leakage [case_path leakage_negative.out] [buf_states]
} {static-power log '*leakage_negative.out' gives power_a1 as -1.502000e-03 W, not drawn from the supplies}

# ---- char: one transition run ------------------------------------------------------

# A switches 2.1 to 2.5 V over 1-2 ns and back over 5-6 ns, so it crosses
# 2.3 V at 1.5 and 5.5 ns. Y rises over 2-3 ns and falls 2.5, 2.25, 2.1 V
# at 6, 7 and 8 ns.
proc wave_run {folder} {
    return [dict create input A outputs {Y Y_N} rails {VCC VEE VCS VREF} \
        folder [case_path $folder] timing {1e-9 2e-9 5e-9 6e-9 9e-9} settle 3e-9]
}

proc wave_setup {} {
    set input  {{vdd - 0.4} vdd}
    set output {{vdd - 0.3} {vdd - 0.1}}
    return [dict create levels [dict create A $input A_N $input Y $output Y_N $output]]
}

# Y crosses 2.3 V at 2.5 ns on the rise and at 6.8 ns on the fall.
check char/run-delay {
    set result [jeml::char::measure_run [wave_run switch] [wave_setup] {vdd 2.5}]
    expect_near [dict get $result Y rise delay] 1.0e-9 1e-15 "Y rise delay"
    expect_near [dict get $result Y fall delay] 1.3e-9 1e-15 "Y fall delay"
    expect_near [dict get $result Y_N fall delay] 1.0e-9 1e-15 "Y_N fall delay"
    expect_near [dict get $result Y_N rise delay] 1.3e-9 1e-15 "Y_N rise delay"
}

# From 2.42 V at 6.32 ns to 2.18 V at 7.4667 ns.
check char/run-slew {
    set result [jeml::char::measure_run [wave_run switch] [wave_setup] {vdd 2.5}]
    expect_near [dict get $result Y rise slew] 0.6e-9 1e-15 "Y rise slew"
    expect_near [dict get $result Y fall slew] [expr {(7.0 + 0.07 / 0.15 - 6.32) * 1e-9}] 1e-15 "Y fall slew"
}

# VCC draws 1 mA at 2.5 V but 2 mA at 3 ns, 2.5 pJ over the straight line.
check char/run-energy {
    set result [jeml::char::measure_run [wave_run switch] [wave_setup] {vdd 2.5}]
    expect_near [dict get $result Y rise energy] 2.5e-12 1e-18 "Y rise energy"
    expect_near [dict get $result Y fall energy] 0.0 1e-18 "Y fall energy"
}

# i(va) dips to -0.1 mA at 2 ns, 0.1 pC.
check char/run-charge {
    set result [jeml::char::measure_run [wave_run switch] [wave_setup] {vdd 2.5}]
    expect_values [dict get $result charge A] {1e-13 0}
    expect_near [dict get $result swing A] 0.4 1e-12 "swing of A"
}

fails char/run-no-switch {
    jeml::char::measure_run [wave_run stuck] [wave_setup] {vdd 2.5}
} {Y does not switch between its levels after the first input edge (2.1000 to 2.1000 V)}

# ---- char: tables ------------------------------------------------------------------

# One positive arc from A to Y with two side states of B.
proc grid_setup {} {
    return [dict create name ecl_test_1 area 10.0 functions {Y A} inputs {A A_N} outputs {Y} \
        arcs [list [list Y A positive_unate [list {B 0} {B 1}]]]]
}

# Measured runs on the whole grid. Every figure is its grid position plus one,
# plus 100 on side state SLOW.
proc grid_runs {slow} {
    set measured [dict create]
    foreach side {0 1} {
        for {set slew 0} {$slew < 5} {incr slew} {
            for {set load 0} {$load < 5} {incr load} {
                set value [expr {5 * $slew + $load + 1 + ($side == $slow ? 100 : 0)}]
                set run [dict create charge {A {1e-15 2e-15} A_N {3e-15 4e-15}} swing {A 0.4 A_N 0.4}]
                foreach direction {rise fall} {
                    dict set run Y $direction [dict create delay $value slew $value energy $value \
                        input_direction $direction]
                }
                dict set measured A/$side/$slew/$load $run
            }
        }
    }
    return $measured
}

proc slow_rows {} {
    set rows {}
    for {set slew 0} {$slew < 5} {incr slew} {
        set row {}
        for {set load 0} {$load < 5} {incr load} {
            lappend row [expr {5 * $slew + $load + 101}]
        }
        lappend rows $row
    }
    return $rows
}

check char/tables-slower-side-first {
    set result [jeml::char::cell_tables [grid_setup] [grid_runs 0] {}]
    set tables [dict get [lindex [dict get $result arcs] 0] tables]
    expect_equal [dict get $tables cell_rise] [slow_rows] cell_rise
    expect_equal [dict get $tables fall_transition] [slow_rows] fall_transition
}

check char/tables-slower-side-second {
    set result [jeml::char::cell_tables [grid_setup] [grid_runs 1] {}]
    set tables [dict get [lindex [dict get $result arcs] 0] tables]
    expect_equal [dict get $tables cell_rise] [slow_rows] cell_rise
    expect_equal [dict get $tables fall_transition] [slow_rows] fall_transition
}

fails char/tables-missing-run {
    set measured [grid_runs 0]
    dict unset measured A/1/3/2
    jeml::char::cell_tables [grid_setup] $measured {}
} {ecl_test_1: no run for A side 1 at slew 3, load 2}

fails char/tables-against-sense {
    set measured [grid_runs 0]
    dict set measured A/1/2/3 Y rise input_direction fall
    jeml::char::cell_tables [grid_setup] $measured {}
} {ecl_test_1: Y rises on the input's fall, against the positive_unate arc from A}

# ---- liberty -----------------------------------------------------------------------

proc made_tables {scale} {
    set tables [dict create]
    foreach quantity {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        dict set tables $quantity [list [list [expr {1 * $scale}] [expr {2 * $scale}]] \
            [list [expr {3 * $scale}] [expr {4 * $scale}]]]
    }
    return $tables
}

proc made_cell {functions} {
    return [dict create area 24.6 functions $functions inputs {A A_N} outputs {Y Y_N} \
        leakage {{A 0} 1e-3 {A 1} 2e-3} \
        capacitance {A {0.002 0.004} A_N {0.003 0.003}} \
        arcs [list \
            [dict create output Y input A sense positive_unate tables [made_tables 1e-11]] \
            [dict create output Y_N input A sense negative_unate tables [made_tables 1e-11]]]]
}

# Lines of a two-by-two library of one cell at a made-up corner.
proc made_library {functions} {
    set path [work_path char made.lib]
    jeml::liberty::write $path jeml_made {name tt vdd 2.5 temp 27} \
        [dict create ecl_test_1 [made_cell $functions]] {0.01 0.02} {0.004 0.01} {0.5 0.2 0.8}
    return [split [read_text $path] \n]
}

check char/liberty-thresholds {
    set lines [made_library {Y A Y_N !(A)}]
    foreach edge {rise fall} {
        foreach {name value} {input_threshold_pct 50 output_threshold_pct 50
                              slew_lower_threshold_pct 20 slew_upper_threshold_pct 80} {
            expect_contains [format "    %-30s : %s;" ${name}_$edge $value] $lines library
        }
    }
}

check char/liberty-index {
    set lines [made_library {Y A Y_N !(A)}]
    expect_contains {        index_1 ("0.01, 0.02");} $lines library
    expect_contains {        index_2 ("0.004, 0.01");} $lines library
}

# 1 mW and 2 mW in nW, and their mean.
check char/liberty-leakage {
    set lines [made_library {Y A Y_N !(A)}]
    expect_contains "        cell_leakage_power : 1.5e+06;" $lines library
    set first [lsearch -exact $lines {            when  : "!A";}]
    expect_true {$first >= 0} "a leakage group when !A"
    expect_equal [lindex $lines $first+1] "            value : 1e+06;" "value when !A"
    set second [lsearch -exact $lines {            when  : "A";}]
    expect_true {$second >= 0} "a leakage group when A"
    expect_equal [lindex $lines $second+1] "            value : 2e+06;" "value when A"
}

check char/liberty-capacitance {
    set lines [made_library {Y A Y_N !(A)}]
    set start [lsearch -exact $lines "        pin (A) \{"]
    expect_true {$start >= 0} "pin A"
    set group [lrange $lines $start $start+7]
    expect_contains "            capacitance        : 0.003;" $group "pin A"
    expect_contains "            rise_capacitance   : 0.002;" $group "pin A"
    expect_contains "            fall_capacitance   : 0.004;" $group "pin A"
}

# 10 ps and 20 ps in ns.
check char/liberty-table-row {
    set lines [made_library {Y A Y_N !(A)}]
    set start [lsearch -exact $lines "                cell_rise (slew_load_5x5) \{"]
    expect_true {$start >= 0} "a cell_rise table"
    expect_equal [lindex $lines $start+1] "                    values ( \\" "cell_rise line 2"
    expect_equal [lindex $lines $start+2] "                        \"0.01, 0.02\", \\" "cell_rise row 1"
    expect_equal [lindex $lines $start+3] "                        \"0.03, 0.04\" \\" "cell_rise row 2"
    expect_equal [lindex $lines $start+4] "                    );" "cell_rise end"
}

fails char/liberty-no-function {
    made_library {Y A}
} {ecl_test_1: output Y_N has no function}

# ---- pool --------------------------------------------------------------------------

# Runs one deck of tests/cases/char in its own work folder. The kit's start-up
# file is used, and PDK and OMP_NUM_THREADS are put back after the run
# because the pool sets them for the whole process.
proc pool_one {deck label} {
    set folder [work_path char pool [file rootname $deck]]
    file mkdir $folder
    file copy -force [case_path $deck] [file join $folder deck.sp]
    set kit [jeml::tools::kit]
    with_env PDK ihp-sg13g2 {
        with_env OMP_NUM_THREADS 1 {
            jeml::pool::run [list [list $folder deck.sp $label]] 1 $kit
        }
    }
    return $folder
}

fails char/pool-deck-error {
    pool_one error_deck.sp "ecl_test_1 tt error_deck"
} {1 of 1 ngspice runs failed:*ecl_test_1 tt error_deck: *}

fails char/pool-no-table {
    set folder [pool_one no_table_deck.sp "ecl_test_1 tt no_table_deck"]
    jeml::measure::read_table [file join $folder wave.txt]
} {waveform table '*no_table_deck/wave.txt' cannot be read}

# Tcl keeps where it last found a program, so that memory is cleared before
# and after the run with ngspice hidden.
fails char/pool-no-ngspice {
    set empty [work_path char empty_path]
    file mkdir $empty
    unset -nocomplain ::auto_execs(ngspice)
    try {
        with_env PATH $empty {
            jeml::pool::run [list [list [work_path char pool hidden] deck.sp hidden]] 1 [jeml::tools::kit]
        }
    } finally {
        unset -nocomplain ::auto_execs(ngspice)
    }
} {ngspice is not installed}

# The switch table cut after 8 ns, as a transient that ngspice stopped early.
fails char/run-ends-early {
    jeml::char::measure_run [wave_run short] [wave_setup] {vdd 2.5}
} {the run ends at 8 ns, short of its stop at 9 ns}

# ---- latch: arcs and states --------------------------------------------------------

check char/arcs-latch {
    expect_equal [jeml::arcs::latch_arcs "Q = D" CK] [list \
        {Q D positive_unate {{CK 1}} combinational} \
        {Q_N D negative_unate {{CK 1}} combinational} \
        {Q CK non_unate {{}} rising_edge} \
        {Q_N CK non_unate {{}} rising_edge}]
}

check char/arcs-latch-states {
    expect_equal [jeml::arcs::latch_states "Q = D" CK] [list \
        {D 0 CK 1 Q 0} {D 0 CK 0 Q 0} {D 0 CK 0 Q 1} \
        {D 1 CK 1 Q 1} {D 1 CK 0 Q 0} {D 1 CK 0 Q 1}]
}

check char/arcs-both-values {
    expect_equal [jeml::arcs::both_values "Q = D & E"] {{D 0 E 0} {D 1 E 1}}
}

fails char/arcs-enable-in-function {
    jeml::arcs::latch_arcs "Q = D & CK" CK
} {enable CK is also an input of 'Q = D & CK'}

fails char/arcs-constant-latch {
    jeml::arcs::both_values "Q = D & !D"
} {function 'Q = D & !D' is constant, so a latch of it stores nothing}

# The library's own latch source, with the netlist case for its ports.
proc latch_setup {} {
    set config [signoff_config]
    return [jeml::char::cell_setup [repo_path] $config ecl_latch_1 [case_path ecl_latch_1.spice]]
}

check char/latch-setup {
    set setup [latch_setup]
    expect_equal [dict get $setup enable] CK enable
    expect_equal [dict get $setup functions] {Q IQ Q_N IQN} functions
    expect_equal [dict get $setup latch] {state {IQ IQN} enable CK data_in D} latch
    expect_equal [dict get $setup ports] {D D_N CK CK_N Q Q_N VCC VEE VCS VREF} ports
    expect_equal [lsearch -all -inline -index 4 [dict get $setup arcs] rising_edge] \
        {{Q CK non_unate {{}} rising_edge} {Q_N CK non_unate {{}} rising_edge}} "clock arcs"
}

check char/buf-setup-no-enable {
    set setup [buf_setup]
    expect_equal [dict get $setup enable] {} enable
    expect_true {![dict exists $setup latch]} "no latch group"
}

# ---- latch: decks ------------------------------------------------------------------

# Clock deck at tt with 20 ps ramps: the run starts in the hold with D high
# and Q low, and the enable opens at 0.1 ns and closes at 1 ns.
proc clock_deck {{data {D 1}} {timing {1e-10 1e-09 2e-09}}} {
    set corner [jeml::config::corner [signoff_config] tt]
    set deck [jeml::deck::clock [latch_setup] $corner /pdk/ihp-sg13g2 [case_path ecl_latch_1.spice] \
        $data 2e-11 1e-14 $timing]
    return [split $deck \n]
}

check char/deck-clock-edges {
    set lines [clock_deck]
    expect_contains "vck ck 0 pwl(0 2.1 1e-10 2.1 1.2e-10 2.5 1e-09 2.5 1.02e-09 2.1 2e-09 2.1)" $lines deck
    expect_contains "vck_n ck_n 0 pwl(0 2.5 1e-10 2.5 1.2e-10 2.1 1e-09 2.1 1.02e-09 2.5 2e-09 2.5)" $lines deck
    expect_contains "vd d 0 pwl(0 2.5 2e-09 2.5)" $lines deck
    expect_contains "vd_n d_n 0 pwl(0 2.1 2e-09 2.1)" $lines deck
}

# The held value is the other one than the data give, and the operating
# point is found with the outputs held there: D high holds Q low, D low
# holds Q high.
check char/deck-clock-held {
    expect_contains ".ic v(q)=2.1 v(q_n)=2.5" [clock_deck] deck
    expect_contains ".ic v(q)=2.5 v(q_n)=2.1" [clock_deck {D 0}] deck
}

fails char/deck-clock-overlap {
    clock_deck {D 1} {1e-10 1.1e-10 2e-09}
} {input CK changes at 0.11 ns, before its last ramp ends}

fails char/deck-clock-no-data {
    clock_deck {E 1}
} {no value for input D}

# D falls against the closing CK: CK's ramp at 0.1 ns, D's at 0.12 ns.
check char/deck-constraint {
    set corner [jeml::config::corner [signoff_config] tt]
    set lines [split [jeml::deck::constraint [latch_setup] $corner /pdk/ihp-sg13g2 [case_path ecl_latch_1.spice] \
        D 1 {} 1e-10 2e-11 1.2e-10 5e-11 4e-15 5e-10] \n]
    expect_contains "vck ck 0 pwl(0 2.5 1e-10 2.5 1.2e-10 2.1 5e-10 2.1)" $lines deck
    expect_contains "vd d 0 pwl(0 2.5 1.2e-10 2.5 1.7e-10 2.1 5e-10 2.1)" $lines deck
    expect_contains ".nodeset v(q)=2.4 v(q_n)=2.2" $lines deck
    expect_contains "cload_q q 0 4e-15" $lines deck
}

# Two points of one search in one deck: the second moves every source to
# its own ramps before its transient.
check char/deck-constraints {
    set corner [jeml::config::corner [signoff_config] tt]
    set points {{1e-10 2e-11 1.2e-10 5e-11 5e-10 a.txt} {1e-10 2e-11 1.3e-10 5e-11 6e-10 b.txt}}
    set lines [split [jeml::deck::constraints [latch_setup] $corner /pdk/ihp-sg13g2 [case_path ecl_latch_1.spice] \
        D 1 {} 4e-15 $points] \n]
    expect_contains "vd d 0 pwl(0 2.5 1.2e-10 2.5 1.7e-10 2.1 5e-10 2.1)" $lines deck
    expect_contains "alter @vd\[pwl\] = \[ 0 2.5 1.3e-10 2.5 1.8e-10 2.1 6e-10 2.1 \]" $lines deck
    expect_contains "alter @vck_n\[pwl\] = \[ 0 2.1 1e-10 2.1 1.2e-10 2.5 6e-10 2.5 \]" $lines deck
    expect_equal [lsearch -all -inline -glob $lines "tran *"] {{tran 1e-12 5e-10 0 1e-12} {tran 1e-12 6e-10 0 1e-12}} transients
    expect_equal [lmap line [lsearch -all -inline -glob $lines "wrdata *"] {lindex $line 1}] {a.txt b.txt} tables
}

check char/deck-latch-static {
    set corner [jeml::config::corner [signoff_config] tt]
    set setup [latch_setup]
    set states [jeml::arcs::latch_states [dict get $setup function] CK]
    set lines [split [jeml::deck::latch_static $setup $corner /pdk/ihp-sg13g2 [case_path ecl_latch_1.spice] $states 2e-11 1e-9] \n]
    foreach state $states {
        set name [jeml::deck::state_name $state]
        foreach figure [list power_$name current_$name level_q_$name level_q_n_$name] {
            expect_contains "print $figure" $lines deck
        }
    }
    expect_contains "meas tran power_d0_ck1_q0 find cell_power at=9.5e-10" $lines deck
    expect_contains "meas tran power_d1_ck0_q1 find cell_power at=5.95e-09" $lines deck
}

# State d0_ck0_q1 is reached by opening the latch with D at 1, closing it at
# a quarter of its span and setting D to 0 at half: from 2 ns.
check char/deck-latch-static-walk {
    set corner [jeml::config::corner [signoff_config] tt]
    set setup [latch_setup]
    set lines [split [jeml::deck::latch_static $setup $corner /pdk/ihp-sg13g2 [case_path ecl_latch_1.spice] \
        {{D 0 CK 1 Q 0} {D 0 CK 0 Q 1}} 2e-11 1e-9] \n]
    expect_contains "vd d 0 pwl(0 2.1 5e-10 2.1 5.2e-10 2.1 1e-09 2.1 1.02e-09 2.5 1.5e-09 2.5 1.52e-09 2.1 2e-09 2.1)" $lines deck
    expect_contains "vck ck 0 pwl(0 2.5 5e-10 2.5 5.2e-10 2.5 1e-09 2.5 1.02e-09 2.5 1.25e-09 2.5 1.27e-09 2.1 1.5e-09 2.1 1.52e-09 2.1 2e-09 2.1)" $lines deck
}

# ---- latch: static power -----------------------------------------------------------

check char/latch-static-read {
    set states [jeml::arcs::latch_states "Q = D" CK]
    set power [jeml::char::read_leakage [case_path latch_static_good.out] $states]
    expect_equal [llength $power] 12 "states and figures"
    expect_near [dict get $power {D 0 CK 0 Q 1}] 3.028952e-03 1e-12 power_d0_ck0_q1
    set static [jeml::char::read_static [case_path latch_static_good.out] $states {Q Q_N}]
    expect_near [dict get $static {D 1 CK 0 Q 0} levels Q] 2.093868 1e-9 level_q_d1_ck0_q0
    expect_near [dict get $static {D 1 CK 1 Q 1} current] 1.209311e-03 1e-12 current_d1_ck1_q1
}

fails char/latch-static-lacking {
    jeml::char::read_leakage [case_path latch_static_lacking.out] [jeml::arcs::latch_states "Q = D" CK]
} {static-power log '*latch_static_lacking.out' does not print power_d1_ck0_q1}

# ---- latch: clock runs -------------------------------------------------------------

# CK rises through 2.3 V at 1.5 and 5.5 ns; Q crosses it at 2.5 ns rising and
# at 6.5 ns falling, and rests from 3 and 7 ns.
proc clock_run {{folder clock_rest} {edges {{1e-9 rise 4e-9} {5e-9 rise 9e-9}}}} {
    return [dict create input CK outputs {Q Q_N} rails {VCC} folder [case_path $folder] \
        timing [list 0 0 1e-9 3e-9 0 5e-9 [lindex $edges end end]] settle 2e-9 \
        edges $edges charges {1e-9 3e-9}]
}

proc clock_levels {} {
    set input  {{vdd - 0.4} vdd}
    set output {{vdd - 0.3} {vdd - 0.1}}
    return [dict create levels [dict create CK $input CK_N $input Q $output Q_N $output]]
}

check char/run-clock-delays {
    set result [jeml::char::measure_run [clock_run] [clock_levels] {vdd 2.5}]
    expect_near [dict get $result Q rise delay] 1e-9 1e-15 "Q rise delay"
    expect_near [dict get $result Q fall delay] 1e-9 1e-15 "Q fall delay"
    expect_near [dict get $result Q_N rise delay] 1e-9 1e-15 "Q_N rise delay"
    expect_equal [dict get $result Q fall input_direction] rise "input edge of the Q fall"
}

# i(vck) dips 0.1 mA at 2 ns and peaks 0.1 mA at 4 ns: 0.1 pC each.
check char/run-clock-charge {
    set result [jeml::char::measure_run [clock_run] [clock_levels] {vdd 2.5}]
    expect_values [dict get $result charge CK] {1e-13 1e-13}
}

# The window of the first edge ends as Q arrives, so Q moves its whole
# swing over the window's last fifth.
fails char/run-clock-not-at-rest {
    jeml::char::measure_run [clock_run clock_rest {{1e-9 rise 3e-9} {5e-9 rise 9e-9}}] [clock_levels] {vdd 2.5}
} {Q has not come to rest by the end of its window after the first input edge: it moves 160.00 mV over the last fifth, more than 0.01 of its swing}

# A window to 3.49 ns leaves 8 ps of the edge in its last fifth, 3.2 mV or
# 0.8 % of the swing, and one to 3.48 ns 16 ps, 6.4 mV or 1.6 %.
check char/run-at-rest-just-inside {
    set result [jeml::char::measure_run [clock_run clock_rest {{1e-9 rise 3.49e-9} {5e-9 rise 9e-9}}] [clock_levels] {vdd 2.5}]
    expect_near [dict get $result Q rise delay] 1e-9 1e-15 "Q rise delay"
}

fails char/run-at-rest-just-past {
    jeml::char::measure_run [clock_run clock_rest {{1e-9 rise 3.48e-9} {5e-9 rise 9e-9}}] [clock_levels] {vdd 2.5}
} {Q has not come to rest by the end of its window after the first input edge: it moves 6.40 mV over the last fifth, more than 0.01 of its swing}

# Q moves 0.4 V over 2-3 ns. The last fifth of a window from 0 to 3 ns
# starts at 2.4 ns, of one to 3.5 ns at 2.8 ns, and of one to 4 ns at
# 3.2 ns, after Q has arrived.
check char/rest-tail-movement {
    set times {0 1e-9 2e-9 3e-9 4e-9}
    set wave {2.1 2.1 2.1 2.5 2.5}
    expect_near [jeml::char::tail_movement $times $wave 0 3e-9] 0.24 1e-9 "window to 3 ns"
    expect_near [jeml::char::tail_movement $times $wave 0 3.5e-9] 0.08 1e-9 "window to 3.5 ns"
    expect_near [jeml::char::tail_movement $times $wave 0 4e-9] 0.0 1e-9 "window to 4 ns"
}

# A clock arc takes both output edges from the opening edge.
fails char/tables-clock-arc-on-fall {
    set setup [dict create name ecl_test_1 area 10.0 functions {Q IQ} inputs {CK CK_N} outputs {Q} \
        arcs [list [list Q CK non_unate [list {}] rising_edge]]]
    set measured [dict create]
    for {set slew 0} {$slew < 5} {incr slew} {
        for {set load 0} {$load < 5} {incr load} {
            set run [dict create charge {CK {1e-15 2e-15} CK_N {3e-15 4e-15}} swing {CK 0.4 CK_N 0.4}]
            foreach direction {rise fall} {
                dict set run Q $direction [dict create delay 1 slew 1 energy 1 input_direction rise]
            }
            dict set measured CK/0/$slew/$load $run
        }
    }
    dict set measured CK/0/1/1 Q fall input_direction fall
    jeml::char::cell_tables $setup $measured {}
} {ecl_test_1: Q falls on the input's fall, against the rising_edge arc from CK}

# ---- latch: constraint runs --------------------------------------------------------

# CK's ramp runs 0.1 to 0.2 ns; the outputs start at 2.1 and 2.5 V.
proc constraint_run {kind folder} {
    return [dict create kind $kind pin D value 0 side {} close 1e-10 close_ramp 1e-10 \
        move 6e-11 stop 5e-10 outputs {Q Q_N} folder [case_path constraint $folder]]
}

proc constraint_setup {} {
    set output {{vdd - 0.3} {vdd - 0.1}}
    return [dict create function {Q = D} levels [dict create Q $output Q_N $output]]
}

proc constraint_measure {kind folder} {
    return [jeml::char::measure_constraint [constraint_run $kind $folder] [constraint_setup] {vdd 2.5}]
}

# Q comes within 40 mV of 2.5 V at 0.29 ns and Q_N of 2.1 V at 0.33 ns, or
# the other way round: either way the later, 0.13 ns past the ramp's end.
check char/constraint-setup-q-first {
    expect_near [constraint_measure setup setup_q_first] 0.13e-9 1e-15 "setup measure"
}

check char/constraint-setup-q-n-first {
    expect_near [constraint_measure setup setup_qn_first] 0.13e-9 1e-15 "setup measure"
}

# Q falls back and ends outside the band, so it counts as settling at the stop.
check char/constraint-setup-lost {
    expect_near [constraint_measure setup setup_lost] 0.3e-9 1e-15 "setup measure"
}

# The levels are 2.2 and 2.4 V. Q rises 50 mV past 2.2 V and Q_N falls 20 mV
# past 2.4 V, or the other way round: either way 0.25 of the 0.2 V between.
check char/constraint-hold-q-worse {
    expect_near [constraint_measure hold hold_q_worse] 0.25 1e-12 "hold measure"
}

check char/constraint-hold-q-n-worse {
    expect_near [constraint_measure hold hold_qn_worse] 0.25 1e-12 "hold measure"
}

# Both outputs stay inside their levels.
check char/constraint-hold-inside {
    expect_near [constraint_measure hold hold_inside] 0.0 1e-12 "hold measure"
}

fails char/constraint-word {
    constraint_measure setup word
} {waveform table '*word/wave.txt' line 4 holds '2.3OOOOOOOe+00', no number}

fails char/constraint-nan {
    constraint_measure setup nan
} {waveform table '*nan/wave.txt' line 4 holds 'nan', no number}

fails char/constraint-no-complement {
    constraint_measure setup no_complement
} {waveform table has no column 'v(q_n)'}

fails char/constraint-cut {
    constraint_measure setup cut
} {the run ends at 0.35 ns, short of its stop at 0.5 ns}

fails char/constraint-cut-line {
    constraint_measure setup cut_line
} {waveform table '*cut_line/wave.txt' line 7 has 2 values for 3 columns}

fails char/constraint-no-file {
    constraint_measure setup no_such_run
} {waveform table '*no_such_run/wave.txt' cannot be read}

fails char/constraint-start-between {
    constraint_measure setup between
} {Q starts at 2.3000 V, between its levels}

# Setup puts D's 50 % point 5 ps before CK's, hold 5 ps after; the earlier
# ramp starts at 0.1 ns.
check char/constraint-timing-setup {
    lassign [jeml::char::constraint_timing setup 5e-12 1e-10 5e-11] close move stop
    expect_near [expr {($close + 0.5e-10) - ($move + 0.25e-10)}] 5e-12 1e-18 "gap"
    expect_near $close $jeml::char::constraint_lead 1e-18 "closing ramp start"
}

check char/constraint-timing-hold {
    lassign [jeml::char::constraint_timing hold 5e-12 1e-10 5e-11] close move stop
    expect_near [expr {($move + 0.25e-10) - ($close + 0.5e-10)}] 5e-12 1e-18 "gap"
    expect_near $stop [expr {$close + 1e-10 + 2 * $jeml::char::capture_window}] 1e-18 "stop"
}

# ---- latch: constraint tables ------------------------------------------------------

# A latch of Q = D ^ E: D has two side states of E. Every entry is its grid
# position, plus 100 ps on side state SLOW.
proc xor_setup {} {
    return [dict create name ecl_test_1 enable CK \
        arcs [jeml::arcs::latch_arcs "Q = D ^ E" CK]]
}

proc constraint_grid {slow} {
    set result [dict create]
    foreach pin {D E} {
        foreach side {0 1} {
            foreach kind {setup hold} {
                foreach direction {rise fall} {
                    for {set close 0} {$close < 3} {incr close} {
                        for {set move 0} {$move < 3} {incr move} {
                            set value [expr {(3 * $close + $move + ($side == $slow ? 100 : 0)) * 1e-12}]
                            dict set result $pin/$side/$kind/$direction/$close/$move $value
                        }
                    }
                }
            }
        }
    }
    return $result
}

proc slow_constraint_rows {} {
    set rows {}
    for {set close 0} {$close < 3} {incr close} {
        set row {}
        for {set move 0} {$move < 3} {incr move} {
            lappend row [expr {(3 * $close + $move + 100) * 1e-12}]
        }
        lappend rows $row
    }
    return $rows
}

check char/constraint-tables-worse-side-first {
    set groups [jeml::char::constraint_tables [xor_setup] [constraint_grid 0]]
    expect_equal [llength $groups] 4 "groups"
    set group [lindex $groups 0]
    expect_equal [dict get $group type] setup_falling type
    expect_equal [dict get $group related] CK related
    expect_values [concat {*}[dict get $group tables rise_constraint]] [concat {*}[slow_constraint_rows]] rise_constraint
}

check char/constraint-tables-worse-side-second {
    set groups [jeml::char::constraint_tables [xor_setup] [constraint_grid 1]]
    set group [lindex $groups 1]
    expect_equal [dict get $group type] hold_falling type
    expect_values [concat {*}[dict get $group tables fall_constraint]] [concat {*}[slow_constraint_rows]] fall_constraint
}

fails char/constraint-tables-missing {
    set grid [constraint_grid 0]
    dict unset grid D/1/hold/fall/2/1
    jeml::char::constraint_tables [xor_setup] $grid
} {ecl_test_1: no hold search for D falling at side 1, CK slew 2, D slew 1}

# ---- latch: Liberty ----------------------------------------------------------------

proc made_latch {} {
    set tables [made_tables 1e-11]
    set rows {{1e-11 2e-11 3e-11} {4e-11 5e-11 6e-11} {7e-11 8e-11 9e-11}}
    return [dict create area 30.0 functions {Q IQ Q_N IQN} inputs {D D_N CK CK_N} outputs {Q Q_N} \
        leakage {{D 0 CK 1 Q 0} 1e-3 {D 0 CK 0 Q 1} 2e-3} \
        capacitance {D {0.002 0.004} D_N {0.003 0.003} CK {0.002 0.002} CK_N {0.002 0.002}} \
        latch {state {IQ IQN} enable CK data_in D} \
        constraints [list \
            [dict create pin D related CK type setup_falling tables [dict create rise_constraint $rows fall_constraint $rows]] \
            [dict create pin D related CK type hold_falling tables [dict create rise_constraint $rows fall_constraint $rows]]] \
        arcs [list \
            [dict create output Q input D sense positive_unate type combinational tables $tables] \
            [dict create output Q input CK sense non_unate type rising_edge tables $tables] \
            [dict create output Q_N input CK sense non_unate type rising_edge tables $tables]]]
}

proc latch_library {} {
    set path [work_path char latch.lib]
    jeml::liberty::write $path jeml_made {name tt vdd 2.5 temp 27} \
        [dict create ecl_latch_1 [made_latch]] {0.01 0.02} {0.004 0.01} {0.5 0.2 0.8} {0.01 0.04 0.16}
    return [split [read_text $path] \n]
}

check char/liberty-latch-group {
    set lines [latch_library]
    set start [lsearch -exact $lines "        latch (IQ, IQN) \{"]
    expect_true {$start >= 0} "a latch group"
    expect_equal [lrange $lines $start+1 $start+3] [list {            enable  : "CK";} {            data_in : "D";} "        \}"] "latch group"
    expect_contains {            function           : "IQ";} $lines library
    expect_contains {            function           : "IQN";} $lines library
}

check char/liberty-latch-clock-arc {
    set lines [latch_library]
    set pin [lsearch -exact $lines "        pin (Q) \{"]
    set start [lsearch -start $pin -exact $lines {                related_pin  : "CK";}]
    expect_true {$pin >= 0 && $start >= 0} "an arc from CK under Q"
    expect_equal [lindex $lines $start+1] "                timing_sense : non_unate;" "CK arc sense"
    expect_equal [lindex $lines $start+2] "                timing_type  : rising_edge;" "CK arc type"
}

check char/liberty-latch-constraints {
    set lines [latch_library]
    expect_contains "        variable_1 : related_pin_transition;" $lines library
    expect_contains "        variable_2 : constrained_pin_transition;" $lines library
    expect_contains {        index_1 ("0.01, 0.04, 0.16");} $lines library
    set start [lsearch -exact $lines "                timing_type  : setup_falling;"]
    expect_true {$start >= 0} "a setup_falling group"
    expect_equal [lindex $lines $start-1] {                related_pin  : "CK";} "related pin"
    expect_equal [lindex $lines $start+1] "                rise_constraint (constraint_3x3) \{" "rise_constraint"
    expect_equal [lindex $lines $start+4] "                        \"0.04, 0.05, 0.06\", \\" "second row in ns"
    set pin [lsearch -exact $lines "        pin (D) \{"]
    set next [lsearch -exact $lines "        pin (D_N) \{"]
    expect_true {$pin < $start && $start < $next} "setup_falling under pin D"
    expect_true {[lsearch -exact $lines "                timing_type  : hold_falling;"] > $start} "a hold_falling group"
}

check char/liberty-no-constraint-template {
    set lines [made_library {Y A Y_N !(A)}]
    expect_true {[lsearch -glob $lines "*constraint_3x3*"] < 0} "no constraint template"
    expect_true {[lsearch -glob $lines "*latch (*"] < 0} "no latch group"
}

fails char/liberty-constraint-slews {
    jeml::liberty::write [work_path char bad.lib] jeml_made {name tt vdd 2.5 temp 27} \
        [dict create ecl_latch_1 [made_latch]] {0.01 0.02} {0.004 0.01} {0.5 0.2 0.8} {0.01 0.04}
} {the setup and hold tables need three slews, got '0.01 0.04'}
