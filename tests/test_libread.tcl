# ============================================================================
#  test_libread.tcl    Liberty reader on latch groups and constraints
# ============================================================================

proc latch_case {} {
    return [repo_path tests cases datasheet latch jeml_ecl_tt.lib]
}

# A copy of the latch case with each FROM replaced by its TO. Each FROM must
# occur exactly once, since an edit that missed would pass unnoticed.
proc latch_variant {slug args} {
    set text [read_text [latch_case]]
    foreach {from to} $args {
        set text [replace $slug $text $from $to 1]
    }
    return [write_text [work_path libread $slug.lib] $text]
}

# The same with FROM replaced at each of its COUNT places.
proc latch_variant_all {slug count from to} {
    set text [replace $slug [read_text [latch_case]] $from $to $count]
    return [write_text [work_path libread $slug.lib] $text]
}

proc replace {slug text from to count} {
    set found [regexp -all -- "***=$from" $text]
    if {$found != $count} {
        error "variant $slug: '$from' occurs $found times in the latch case, not $count"
    }
    return [string map [list $from $to] $text]
}

proc latch_cell {} {
    return [dict get [jeml::libread::read [latch_case]] cells ecl_latch_1]
}

proc arc_of {cell pin related type} {
    foreach arc [dict get $cell pins $pin timing] {
        if {[dict get $arc related_pin] eq $related && [dict get $arc timing_type] eq $type} {
            return $arc
        }
    }
    error "no $type arc from $related to $pin"
}

proc expect_false_key {dictionary key} {
    if {[dict exists $dictionary $key]} {
        error "key $key is present, with '[dict get $dictionary $key]'"
    }
}

# ---- the latch case ----------------------------------------------------------------

check libread/latch-group {
    expect_equal [dict get [latch_cell] latch] {state IQ negated IQN enable CK data_in D}
}

check libread/latch-pins {
    set pins [dict get [latch_cell] pins]
    expect_equal [dict keys $pins] {VCS VREF D D_N CK CK_N Q Q_N}
    expect_equal [dict get $pins Q function] IQ
    expect_equal [dict get $pins Q_N function] IQN
    expect_values [dict get $pins CK_N capacitance] 0.0119
    expect_values [dict get $pins D rise_capacitance] 0.010521
}

check libread/latch-edge-arc {
    set arc [arc_of [latch_cell] Q_N CK rising_edge]
    expect_equal [dict get $arc timing_sense] non_unate
    expect_equal [dict keys [dict get $arc tables]] {cell_rise cell_fall rise_transition fall_transition}
    expect_values [lindex [dict get $arc tables cell_fall values] 2 2] 0.0258
}

check libread/latch-data-arc {
    set arc [arc_of [latch_cell] Q D combinational]
    expect_equal [dict get $arc timing_sense] positive_unate
    expect_values [lindex [dict get $arc tables cell_rise values] 2 2] 0.021
}

check libread/latch-constraints {
    set cell [latch_cell]
    set setup [arc_of $cell D CK setup_falling]
    set hold [arc_of $cell D CK hold_falling]
    expect_false_key $setup timing_sense
    expect_equal [dict keys [dict get $setup tables]] {rise_constraint fall_constraint}
    expect_values [dict get $setup tables rise_constraint index_1] {0.01 0.04 0.16}
    expect_values [lindex [dict get $setup tables fall_constraint values] 1] {0.0048 0.0102 0.0318}
    expect_values [lindex [dict get $hold tables rise_constraint values] 2] {0.0026 -0.0004 -0.0124}
}

check libread/latch-leakage-states {
    set states [lmap item [dict get [latch_cell] leakage_power] {dict get $item when}]
    expect_equal $states {!D&!CK&!IQ !D&!CK&IQ D&!CK&!IQ D&!CK&IQ !D&CK&!IQ D&CK&IQ}
}

# Spacing and line breaks carry no meaning in Liberty.
check libread/latch-one-line {
    set text [read_text [latch_case]]
    set text [regsub -all {\\\s*\n} $text { }]
    set text [regsub -all {\s+} $text { }]
    set flat [write_text [work_path libread one_line.lib] $text]
    expect_equal [jeml::libread::read $flat] [jeml::libread::read [latch_case]]
}

# The latch group is read wherever it stands among the pins.
check libread/latch-after-pins {
    set group "        latch (IQ, IQN) \{\n            enable  : \"CK\";\n            data_in : \"D\";\n        \}\n"
    set path [latch_variant after_pins $group {} \
        "        pin (VCS)" "$group        pin (VCS)"]
    expect_equal [dict get [jeml::libread::read $path] cells ecl_latch_1 latch enable] CK
}

# ---- constraint lookup -------------------------------------------------------------

# related share 0.5 and constrained share 0.25: rows 0.01 and 0.0085, so 0.00925
check libread/constraint-between {
    set table [dict get [arc_of [latch_cell] D CK setup_falling] tables rise_constraint]
    expect_near [jeml::libread::constraint $table 0.025 0.0175] 0.00925 1e-12
}

check libread/constraint-axes-apart {
    set table [dict get [arc_of [latch_cell] D CK setup_falling] tables rise_constraint]
    expect_values [jeml::libread::constraint $table 0.01 0.16] 0.0385
    expect_values [jeml::libread::constraint $table 0.16 0.01] 0.001
}

fails libread/constraint-related-outside {
    set table [dict get [arc_of [latch_cell] D CK hold_falling] tables fall_constraint]
    jeml::libread::constraint $table 0.160001 0.04
} {related slew 0.160001 ns lies outside the table's range 0.01 to 0.16 ns}

fails libread/constraint-constrained-outside {
    set table [dict get [arc_of [latch_cell] D CK hold_falling] tables fall_constraint]
    jeml::libread::constraint $table 0.04 0.009999
} {constrained slew 0.009999 ns lies outside the table's range 0.01 to 0.16 ns}

# ---- faulty latch groups -----------------------------------------------------------

fails libread/latch-without-enable {
    jeml::libread::read [latch_variant no_enable "            enable  : \"CK\";\n" {}]
} {*no_enable.lib line 68: the latch of ecl_latch_1 has no 'enable'}

fails libread/latch-without-data-in {
    jeml::libread::read [latch_variant no_data_in "            data_in : \"D\";\n" {}]
} {*no_data_in.lib line 68: the latch of ecl_latch_1 has no 'data_in'}

fails libread/latch-empty-enable {
    jeml::libread::read [latch_variant empty_enable "enable  : \"CK\";" "enable  : \"\";"]
} {*empty_enable.lib line 68: the latch of ecl_latch_1 has an empty enable}

fails libread/latch-one-name {
    jeml::libread::read [latch_variant one_name "latch (IQ, IQN)" "latch (IQ)"]
} {*one_name.lib line 68: the latch of ecl_latch_1 takes a state and its negation, not 'IQ'}

fails libread/latch-enable-no-pin {
    jeml::libread::read [latch_variant enable_no_pin "enable  : \"CK\";" "enable  : \"CLK\";"]
} {*enable_no_pin.lib line 68: the latch of ecl_latch_1 takes enable from CLK, which is no input pin}

fails libread/latch-data-from-output {
    jeml::libread::read [latch_variant data_output "data_in : \"D\";" "data_in : \"Q_N\";"]
} {*data_output.lib line 68: the latch of ecl_latch_1 takes data_in from Q_N, which is no input pin}

fails libread/latch-with-clear {
    jeml::libread::read [latch_variant with_clear "data_in : \"D\";" "data_in : \"D\";\n            clear : \"R\";"]
} {*with_clear.lib line 71: the latch of ecl_latch_1 holds 'clear', which this reader does not take}

fails libread/latch-twice {
    set group "        latch (IQ, IQN) \{\n            enable  : \"CK\";\n            data_in : \"D\";\n        \}\n"
    jeml::libread::read [latch_variant twice $group "$group$group"]
} {*twice.lib line 72: cell ecl_latch_1 gives a second latch group}

# ---- faulty constraints and arcs ---------------------------------------------------

fails libread/constraint-template-missing {
    jeml::libread::read [latch_variant no_template \
        "    lu_table_template (constraint_3x3) \{\n        variable_1 : related_pin_transition;\n        variable_2 : constrained_pin_transition;\n        index_1 (\"0.01, 0.04, 0.16\");\n        index_2 (\"0.01, 0.04, 0.16\");\n    \}\n" {}]
} {*no_template.lib line 78: rise_constraint of the arc from CK to D uses the unknown template 'constraint_3x3'}

fails libread/constraint-template-unnamed {
    jeml::libread::read [latch_variant_all unnamed 2 {rise_constraint (constraint_3x3)} "rise_constraint ()"]
} {*unnamed.lib line 84: 'rise_constraint' takes one name, not ''}

fails libread/constraint-on-delay-template {
    jeml::libread::read [latch_variant_all on_delay 2 {fall_constraint (constraint_3x3)} "fall_constraint (slew_load_5x5)"]
} {*on_delay.lib line 91: fall_constraint of the arc from CK to D uses template 'slew_load_5x5', which varies input_net_transition and total_output_net_capacitance}

fails libread/delay-on-constraint-template {
    jeml::libread::read [latch_variant_all on_constraint 4 {cell_rise (slew_load_5x5)} "cell_rise (constraint_3x3)"]
} {*on_constraint.lib line 143: cell_rise of the arc from D to Q uses template 'constraint_3x3', which varies related_pin_transition and constrained_pin_transition}

fails libread/constraint-template-swapped {
    jeml::libread::read [latch_variant swapped \
        "variable_1 : related_pin_transition;\n        variable_2 : constrained_pin_transition;" \
        "variable_1 : constrained_pin_transition;\n        variable_2 : related_pin_transition;"]
} {*swapped.lib line 34: template constraint_3x3 varies constrained_pin_transition and related_pin_transition, not an input slew and then an output load, nor the related pin's slew and then the constrained pin's}

fails libread/constraint-garbled-value {
    jeml::libread::read [latch_variant garbled_value {"0.007, 0.013, 0.037"} {"0.007, 0.0l3, 0.037"}]
} {*garbled_value.lib line 87: '0.0l3' is no number}

fails libread/constraint-empty-value {
    jeml::libread::read [latch_variant empty_value {"0.0048, 0.0102, 0.0318"} {"0.0048, , 0.0318"}]
} {*empty_value.lib line 94: '' is no number}

fails libread/constraint-short-row {
    jeml::libread::read [latch_variant short_row {"-0.0046, -0.0076, -0.0196"} {"-0.0046, -0.0076"}]
} {*short_row.lib line 105: row 2 of rise_constraint of the arc from CK to D has 2 values, where index_2 has 3}

fails libread/timing-type-unknown {
    jeml::libread::read [latch_variant unknown_type "timing_type : hold_falling;" "timing_type : hold_fallen;"]
} {*unknown_type.lib line 99: a timing group of D has timing_type 'hold_fallen', which this reader does not take}

fails libread/timing-type-unread {
    jeml::libread::read [latch_variant recovery "timing_type : setup_falling;" "timing_type : recovery_falling;"]
} {*recovery.lib line 81: a timing group of D has timing_type 'recovery_falling', which this reader does not take}

fails libread/edge-arc-without-sense {
    jeml::libread::read [latch_variant_all no_sense 2 {timing_sense : non_unate;} {}]
} {*no_sense.lib line 180: a timing group of Q has no 'timing_sense'}

fails libread/sense-unknown {
    jeml::libread::read [latch_variant bad_sense "timing_sense : positive_unate;" "timing_sense : positive;"]
} {*bad_sense.lib line 139: a timing group of Q has timing_sense 'positive', not one of positive_unate, negative_unate, non_unate}

# A constraint group holds constraint tables only.
fails libread/delay-table-in-constraint {
    jeml::libread::read [latch_variant_all delay_in_constraint 2 \
        {rise_constraint (constraint_3x3)} "cell_rise (constraint_3x3)"]
} {*delay_in_constraint.lib line 84: the arc from CK to D holds 'cell_rise', which this reader does not take}

# ---- toggle stage ------------------------------------------------------------------

proc toggle_case {} {
    return [repo_path tests cases specify toggle.lib]
}

# A copy of the toggle case with each FROM, which must occur exactly once,
# replaced by its TO.
proc toggle_variant {slug args} {
    set text [read_text [toggle_case]]
    foreach {from to} $args {
        set text [replace $slug $text $from $to 1]
    }
    return [write_text [work_path libread $slug.lib] $text]
}

proc toggle_cell {} {
    return [dict get [jeml::libread::read [toggle_case]] cells ecl_div2_1]
}

check libread/toggle-ff {
    set cell [toggle_cell]
    expect_equal [dict get $cell ff] {state IQ negated IQN clocked_on CK next_state IQN}
    expect_false_key $cell latch
}

check libread/toggle-clock-pin {
    set pins [dict get [toggle_cell] pins]
    expect_equal [dict get $pins CK clock] true
    expect_false_key [dict get $pins CK_N] clock
}

check libread/toggle-pulse-width {
    set arc [arc_of [toggle_cell] CK CK min_pulse_width]
    expect_equal [dict get $arc tables rise_constraint] {kind pulse index_1 0.01 values 0.0205}
    expect_equal [dict get $arc tables fall_constraint] {kind pulse index_1 0.01 values 0.0221}
    expect_false_key $arc timing_sense
}

check libread/toggle-edge-arc {
    set arc [arc_of [toggle_cell] Q_N CK rising_edge]
    expect_values [lindex [dict get $arc tables cell_fall values] 1] {0.025 0.032 0.053}
}

fails libread/toggle-ff-with-clear {
    jeml::libread::read [toggle_variant ff_clear "clocked_on : \"CK\";" "clocked_on : \"CK\";\n            clear : \"R\";"]
} {*ff_clear.lib line 173: the ff of ecl_div2_1 holds 'clear', which this reader does not take}

fails libread/toggle-ff-next-from-output {
    jeml::libread::read [toggle_variant next_output "next_state : \"IQN\";" "next_state : \"!Q\";"]
} {*next_output.lib line 170: the ff of ecl_div2_1 takes next_state from Q, which is no input pin}

fails libread/toggle-ff-clock-no-pin {
    jeml::libread::read [toggle_variant clock_no_pin "clocked_on : \"CK\";" "clocked_on : \"CLK\";"]
} {*clock_no_pin.lib line 170: the ff of ecl_div2_1 takes clocked_on from CLK, which is no input pin}

fails libread/toggle-ff-without-next-state {
    jeml::libread::read [toggle_variant no_next "            next_state : \"IQN\";\n" {}]
} {*no_next.lib line 170: the ff of ecl_div2_1 has no 'next_state'}

fails libread/toggle-ff-and-latch {
    jeml::libread::read [toggle_variant ff_latch "        ff (IQ, IQN) \{" \
        "        latch (IQ, IQN) \{\n            enable  : \"CK\";\n            data_in : \"CK_N\";\n        \}\n        ff (IQ, IQN) \{"]
} {*ff_latch.lib line 174: cell ecl_div2_1 gives both a latch and an ff group}

fails libread/toggle-clock-garbled {
    jeml::libread::read [toggle_variant clock_yes "clock              : true;" "clock              : yes;"]
} {*clock_yes.lib line 56: pin CK of ecl_div2_1 gives clock as 'yes', neither true nor false}

fails libread/toggle-pulse-two-rows {
    jeml::libread::read [toggle_variant two_rows {values ("0.0205");} {values ("0.0205", "0.0206");}]
} {*two_rows.lib line 66: rise_constraint of the arc from CK to CK has 2 rows, where a pulse width has one}

fails libread/toggle-pulse-two-values {
    jeml::libread::read [toggle_variant two_values {values ("0.0221");} {values ("0.0221, 0.0223");}]
} {*two_values.lib line 69: fall_constraint of the arc from CK to CK has 2 values, where index_1 has 1}

fails libread/toggle-pulse-garbled {
    jeml::libread::read [toggle_variant pulse_garbled {values ("0.0221");} {values ("0.022l");}]
} {*pulse_garbled.lib line 69: '0.022l' is no number}

fails libread/toggle-pulse-template-index-2 {
    jeml::libread::read [toggle_variant pulse_index_2 "        index_1 (\"0.01\");\n    \}" "        index_1 (\"0.01\");\n        index_2 (\"0.01\");\n    \}"]
} {*pulse_index_2.lib line 36: template pulse_1 has an index_2 but no variable_2}

# A pulse width takes one-row tables, and a setup one of two slews.
fails libread/toggle-pulse-as-setup {
    jeml::libread::read [toggle_variant pulse_setup "timing_type  : min_pulse_width;" "timing_type  : setup_rising;"]
} {*pulse_setup.lib line 62: rise_constraint of the arc from CK to CK is a pulse-width table, which a setup_rising group does not take}

fails libread/toggle-setup-as-pulse {
    jeml::libread::read [latch_variant setup_pulse "timing_type : setup_falling;" "timing_type : min_pulse_width;"]
} {*setup_pulse.lib line 81: rise_constraint of the arc from CK to D is a table of two slews, which a min_pulse_width group does not take}

# ---- a foreign library -------------------------------------------------------------

proc kit_typical {} {
    return [file join [jeml::tools::kit] libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
}

proc kit_case {} {
    return [repo_path tests cases datasheet kit_latch.lib]
}

# A copy of the kit latch case with each FROM, which must occur exactly once,
# replaced by its TO.
proc kit_variant {slug args} {
    set text [read_text [kit_case]]
    foreach {from to} $args {
        set text [replace $slug $text $from $to 1]
    }
    return [write_text [work_path libread kit_$slug.lib] $text]
}

proc foreign_cell {path cell} {
    return [dict get [jeml::libread::read_cell $path $cell] cells $cell]
}

check libread/foreign-cell-found {
    set library [jeml::libread::read_cell [kit_typical] sg13g2_dlhq_1]
    expect_equal [dict keys [dict get $library cells]] sg13g2_dlhq_1
    expect_equal [dict get $library leakage_power_unit] 1pW
    expect_values [dict get $library capacitive_load_unit] {1 pf}
    set cell [dict get $library cells sg13g2_dlhq_1]
    expect_equal [dict get $cell latch] {state IQ negated IQN enable GATE data_in D}
    expect_values [dict get $cell area] 30.8448
    expect_values [dict get $cell pins GATE capacitance] 0.00228336
}

# The kit varies the constrained pin's slew first; its rows come back as
# columns. Setup grows with the data slew: 0.102698 to 0.374245 ns.
check libread/foreign-constraint-transposed {
    set table [dict get [jeml::libread::arc [foreign_cell [kit_typical] sg13g2_dlhq_1] dlhq D GATE setup_falling] tables rise_constraint]
    expect_values [lindex [dict get $table values] 0] {0.102698 0.214394 0.29161 0.374245}
    expect_values [jeml::libread::constraint $table 0.0186 2.5074] 0.374245
    expect_values [jeml::libread::constraint $table 2.5074 0.0186] 0.138445
}

check libread/foreign-case-transposed {
    set table [dict get [jeml::libread::arc [foreign_cell [kit_case] sg13g2_dlhq_1] dlhq D GATE hold_falling] tables fall_constraint]
    expect_values [join [dict get $table values]] {-0.03 -0.14 0.08 -0.02}
}

# The flip-flop keeps its clear, and the recovery, removal, pulse-width and
# clear arcs are left out.
check libread/foreign-left-out {
    set cell [foreign_cell [kit_typical] sg13g2_dfrbp_1]
    expect_equal [dict get $cell ff clear] !RESET_B
    expect_equal [dict get $cell pins RESET_B timing] {}
    expect_equal [lmap arc [dict get $cell pins Q timing] {dict get $arc timing_type}] rising_edge
}

# A template that no table uses may be one the reader does not take.
check libread/foreign-template-unused {
    set path [kit_variant odd_template "  cell (sg13g2_dlhq_1) \{" \
        "  lu_table_template (odd) \{\n    variable_1 : frequency;\n  \}\n  cell (sg13g2_dlhq_1) \{"]
    expect_values [dict get [foreign_cell $path sg13g2_dlhq_1] area] 30.8448
}

# The kit's file is parsed once while its text stays the same.
check libread/foreign-read-again {
    set path [kit_variant again "area : 30.8448;" "area : 30.8448;"]
    expect_values [dict get [foreign_cell $path sg13g2_dlhq_1] area] 30.8448
    write_text $path [string map {"area : 30.8448;" "area : 31.8448;"} [read_text $path]]
    expect_values [dict get [foreign_cell $path sg13g2_dlhq_1] area] 31.8448
}

fails libread/foreign-cell-missing {
    jeml::libread::read_cell [kit_case] sg13g2_nokit_1
} {Liberty file '*kit_latch.lib' has no cell sg13g2_nokit_1}

fails libread/foreign-file-missing {
    jeml::libread::read_cell [repo_path tests cases datasheet no_such.lib] sg13g2_dlhq_1
} {Liberty file '*no_such.lib' cannot be read}

fails libread/foreign-cell-twice {
    set text [read_text [kit_case]]
    set start [string first "  cell (sg13g2_dlhq_1)" $text]
    set end [string last "\}" $text]
    set cell [string range $text $start $end-1]
    jeml::libread::read_cell [write_text [work_path libread kit_twice.lib] "[string range $text 0 $end-1]$cell\}\n"] sg13g2_dlhq_1
} {*kit_twice.lib line 159: cell sg13g2_dlhq_1 is given twice}

fails libread/foreign-pin-missing {
    jeml::libread::arc [foreign_cell [kit_case] sg13g2_dlhq_1] "kit cell sg13g2_dlhq_1" QN GATE rising_edge
} {kit cell sg13g2_dlhq_1 has no pin QN}

fails libread/foreign-arc-missing {
    jeml::libread::arc [foreign_cell [kit_case] sg13g2_dlhq_1] "kit cell sg13g2_dlhq_1" Q GATE falling_edge
} {pin Q of kit cell sg13g2_dlhq_1 has no falling_edge arc from GATE}

fails libread/foreign-arc-twice {
    jeml::libread::arc [foreign_cell [kit_case] sg13g2_dlhq_1] "kit cell sg13g2_dlhq_1" D GATE
} {pin D of kit cell sg13g2_dlhq_1 has two arcs from GATE}

fails libread/foreign-garbled-capacitance {
    jeml::libread::read_cell [kit_variant garbled "capacitance : 0.003;" "capacitance : 0.0o3;"] sg13g2_dlhq_1
} {*kit_garbled.lib line 104 pin D of sg13g2_dlhq_1 capacitance: '0.0o3' is no number}

fails libread/foreign-garbled-table {
    jeml::libread::read_cell [kit_variant garbled_table {"0.18, 0.28"} {"0.18, 0.2B"}] sg13g2_dlhq_1
} {*kit_garbled_table.lib line 37: '0.2B' is no number}

# A table is refused when its template is one the reader does not take.
fails libread/foreign-template-refused {
    jeml::libread::read_cell [kit_variant odd_delay "variable_1 : input_net_transition;" "variable_1 : frequency;"] sg13g2_dlhq_1
} {*kit_odd_delay.lib line 32: cell_rise of the arc from D to Q uses template 'TIMING_2x2', which is refused: *kit_odd_delay.lib line 10: template TIMING_2x2 varies frequency and total_output_net_capacitance, *}

fails libread/foreign-no-time-unit {
    jeml::libread::read_cell [kit_variant no_time "  time_unit : \"1ns\";\n" {}] sg13g2_dlhq_1
} {*kit_no_time.lib line 6: library kit_case has no 'time_unit'}

# The library's own files stay strict after a foreign one, even one that failed.
fails libread/own-strict-after-foreign {
    catch {jeml::libread::read_cell [kit_case] sg13g2_nokit_1}
    jeml::libread::read_cell [kit_case] sg13g2_dlhq_1
    jeml::libread::read [latch_variant statetable "        latch (IQ, IQN) \{" "        statetable (\"D\", \"IQ\") \{\n        \}\n        latch (IQ, IQN) \{"]
} {*statetable.lib line 68: cell ecl_latch_1 holds 'statetable', which this reader does not take}
