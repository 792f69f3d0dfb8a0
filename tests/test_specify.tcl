# ============================================================================
#  test_specify.tcl    Liberty reader, table lookup and timed models
# ============================================================================

variable typical [repo_path lib jeml_ecl_tt.lib]

# A 3 x 3 table whose two axes give different results when swapped.
variable grid {
    index_1 {0.01 0.02 0.04}
    index_2 {0.004 0.01 0.02}
    values  {{1.0 2.0 3.0} {5.0 7.0 11.0} {13.0 17.0 19.0}}
}

proc case_path {name} {
    return [repo_path tests cases specify $name.lib]
}

# A copy of rise_first.lib with each FROM replaced by its TO. Each FROM must
# occur exactly once, since an edit that missed would pass unnoticed.
proc variant {slug args} {
    set text [read_text [case_path rise_first]]
    foreach {from to} $args {
        set count [regexp -all -- "***=$from" $text]
        if {$count != 1} {
            error "variant $slug: '$from' occurs $count times in rise_first.lib"
        }
        set text [string map [list $from $to] $text]
    }
    return [write_text [work_path specify $slug.lib] $text]
}

# A number of the committed typical library read straight from its text, to
# hold the reader to it without copying values that change at every
# characterisation: the pin's capacitance, or row ROW, column COLUMN of the
# first QUANTITY table under the pin.
proc raw_number {pin what {row 0} {column 0}} {
    variable typical
    set text [read_text $typical]
    set start [string first "pin ($pin)" $text]
    if {$start < 0} {
        error "no pin $pin in $typical"
    }
    set text [string range $text $start end]
    if {$what eq "capacitance"} {
        regexp {\mcapacitance\s*:\s*([-0-9.e]+)} $text -> value
        return $value
    }
    set pattern [format {%s \(\w+\) \{\s*values \(([^;]+)\);} $what]
    if {![regexp $pattern $text -> body]} {
        error "no $what table under pin $pin"
    }
    set rows [regexp -all -inline {"[^"]+"} $body]
    set numbers [split [string trim [lindex $rows $row] {"}] ,]
    return [string trim [lindex $numbers $column]]
}

proc typical_arc {pin} {
    variable typical
    set library [jeml::libread::read $typical]
    return [lindex [dict get $library cells ecl_buf_1 pins $pin timing] 0]
}

# Lines of the model of CELL written from LIBERTY.
proc model_lines {liberty cell} {
    set out [work_path specify [file rootname [file tail $liberty]]]
    jeml::specify::write $liberty $out [list $cell]
    return [split [read_text [file join $out $cell.v]] \n]
}

# ---- reading the committed Liberty -----------------------------------------------

check specify/read-tt-library {
    variable typical
    set library [jeml::libread::read $typical]
    expect_equal [dict get $library name] jeml_ecl_tt
    expect_equal [dict get $library time_unit] 1ns
    expect_values [dict get $library capacitive_load_unit] {1 pf}
    expect_values [dict get $library thresholds slew_upper_threshold_pct_fall] 80
    expect_equal [dict keys [dict get $library cells]] ecl_buf_1
    expect_values [dict get $library cells ecl_buf_1 area] 495.936
}

check specify/read-tt-pins {
    variable typical
    set pins [dict get [jeml::libread::read $typical] cells ecl_buf_1 pins]
    expect_equal [dict keys $pins] {VCS VREF A A_N Y Y_N}
    expect_equal [dict get $pins A_N direction] input
    expect_values [dict get $pins A capacitance] [raw_number A capacitance]
    expect_equal [dict get $pins Y direction] output
    expect_equal [dict get $pins Y function] A
    expect_equal [dict get $pins Y_N function] !(A)
}

check specify/read-tt-senses {
    expect_equal [dict get [typical_arc Y] related_pin] A
    expect_equal [dict get [typical_arc Y] timing_sense] positive_unate
    expect_equal [dict get [typical_arc Y_N] timing_sense] negative_unate
}

check specify/read-tt-table {
    set table [dict get [typical_arc Y_N] tables cell_fall]
    expect_values [dict get $table index_1] {0.01 0.02 0.04 0.08 0.16}
    expect_values [dict get $table index_2] {0.004 0.01 0.02 0.04 0.08}
    expect_equal [lindex [dict get $table values] 3 1] [raw_number Y_N cell_fall 3 1]
}

# Liberty gives spacing and line breaks no meaning, so the case read from one
# line must equal the case as written.
check specify/read-one-line {
    set text [read_text [case_path rise_first]]
    set text [regsub -all {\\\s*\n} $text { }]
    set text [regsub -all {\s+} $text { }]
    set flat [write_text [work_path specify one_line.lib] $text]
    expect_equal [llength [split [read_text $flat] \n]] 1 "line count"
    set want [jeml::libread::read [case_path rise_first]]
    expect_equal [jeml::libread::read $flat] $want
}

# ---- faulty Liberty ----------------------------------------------------------------

fails specify/read-missing-file {
    jeml::libread::read [case_path no_such_case]
} {Liberty file '*no_such_case.lib' cannot be read}

fails specify/read-unbalanced {
    jeml::libread::read [variant unbalanced "pin (VCS) \{ direction : input; \}" "pin (VCS) \{ direction : input;"]
} {*unbalanced.lib: the file ends inside 'library (specify_case)' opened at line 4}

fails specify/read-garbled {
    jeml::libread::read [variant garbled "area : 12.5;" "area 12.5;"]
} {*garbled.lib line 25: found '12.5' where ':' or '(' after 'area' was expected}

fails specify/read-short-row {
    jeml::libread::read [variant short_row {"0.031, 0.032, 0.033, 0.034, 0.035"} {"0.031, 0.032, 0.033, 0.034"}]
} {*short_row.lib line 41: row 3 of cell_rise of the arc from A to Y has 4 values, where index_2 has 5}

fails specify/read-missing-row {
    jeml::libread::read [variant missing_row "\"0.141, 0.142, 0.143, 0.144, 0.145\", \\\n" {}]
} {*missing_row.lib line 47: cell_fall of the arc from A to Y has 4 rows, where index_1 has 5}

fails specify/read-non-numeric {
    jeml::libread::read [variant non_numeric "0.133," "0.13x,"]
} {*non_numeric.lib line 50: '0.13x' is no number}

# ---- table lookup ----------------------------------------------------------------

check specify/lookup-grid-point {
    set table [dict get [typical_arc Y] tables cell_rise]
    expect_equal [jeml::libread::lookup $table 0.08 0.01] [raw_number Y cell_rise 3 1]
}

# slew share 0.5 and load share 0.2: rows 2.2 and 7.8, so 5.0
check specify/lookup-between {
    variable grid
    expect_near [jeml::libread::lookup $grid 0.015 0.012] 5.0 1e-12
}

check specify/lookup-edges {
    variable grid
    expect_equal [jeml::libread::lookup $grid 0.01 0.004] 1.0
    expect_equal [jeml::libread::lookup $grid 0.04 0.02] 19.0
}

fails specify/lookup-slew-low {
    variable grid
    jeml::libread::lookup $grid 0.009999 0.01
} {slew 0.009999 ns lies outside the table's range 0.01 to 0.04 ns}

fails specify/lookup-slew-high {
    variable grid
    jeml::libread::lookup $grid 0.040001 0.01
} {slew 0.040001 ns lies outside the table's range 0.01 to 0.04 ns}

fails specify/lookup-load-low {
    variable grid
    jeml::libread::lookup $grid 0.02 0.003999
} {load 0.003999 pF lies outside the table's range 0.004 to 0.02 pF}

fails specify/lookup-load-high {
    variable grid
    jeml::libread::lookup $grid 0.02 0.020001
} {load 0.020001 pF lies outside the table's range 0.004 to 0.02 pF}

# ---- timed models ----------------------------------------------------------------

check specify/rise-first {
    expect_contains "        (A => Y) = (0.033, 0.133);" [model_lines [case_path rise_first] ecl_inv_1] model
}

check specify/fall-first {
    expect_contains "        (A => Y) = (0.133, 0.033);" [model_lines [case_path fall_first] ecl_inv_1] model
}

check specify/centre-named {
    expect_contains "    // delays at the grid centre, input slew 0.04 ns and load 0.005 pF" \
        [model_lines [case_path rise_first] ecl_inv_1] model
}

# The timed buffer keeps the ports and logic of the committed model.
check specify/buf-logic-as-committed {
    variable typical
    set pattern {^\s*(input|output|assign|module|endmodule|`timescale)\M}
    set want [lsearch -all -inline -regexp [split [read_text [repo_path verilog ecl_buf_1.v]] \n] $pattern]
    set got [lsearch -all -inline -regexp [model_lines $typical ecl_buf_1] $pattern]
    expect_equal [join $got \n] [join $want \n] "model"
}

fails specify/cell-absent {
    jeml::specify::write [case_path rise_first] [work_path specify absent] ecl_nope_1
} {cell ecl_nope_1 is not in *rise_first.lib}

fails specify/output-without-function {
    jeml::specify::write [variant no_function "function  : \"!A\";" {}] [work_path specify no_function] ecl_inv_1
} {cell ecl_inv_1: output Y has no function in *no_function.lib}
