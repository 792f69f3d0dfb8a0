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

# A copy of the Liberty file SOURCE, called WHAT, at PATH with each FROM of
# EDITS replaced by its TO. Each FROM must occur exactly once, since an edit
# that missed would pass unnoticed.
proc edited_copy {source what path slug edits} {
    set text [read_text $source]
    foreach {from to} $edits {
        set count [regexp -all -- "***=$from" $text]
        if {$count != 1} {
            error "variant $slug: '$from' occurs $count times in $what"
        }
        set text [string map [list $from $to] $text]
    }
    return [write_text $path $text]
}

proc variant {slug args} {
    return [edited_copy [case_path rise_first] rise_first.lib [work_path specify $slug.lib] $slug $args]
}

# A number of ecl_buf_1 in the committed typical library read straight from
# its text, to hold the reader to it without copying values that change at
# every characterisation: the pin's capacitance, or row ROW, column COLUMN of
# the first QUANTITY table under the pin.
proc raw_number {pin what {row 0} {column 0}} {
    variable typical
    set text [read_text $typical]
    set cell [string first "cell (ecl_buf_1)" $text]
    if {$cell < 0} {
        error "no cell ecl_buf_1 in $typical"
    }
    set text [string range $text $cell end]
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
    expect_equal [dict keys [dict get $library cells]] {ecl_and2_1 ecl_buf_1 ecl_div2_1 ecl_latch_1}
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

# ---- latch models ----------------------------------------------------------------

variable latch_case [file join tests cases datasheet latch jeml_ecl_tt.lib]

proc latch_variant {slug args} {
    variable latch_case
    return [edited_copy [repo_path $latch_case] "the latch case" [work_path specify latch $slug.lib] $slug $args]
}

proc latch_model {{liberty {}}} {
    variable latch_case
    if {$liberty eq {}} {
        set liberty $latch_case
    }
    return [model_lines $liberty ecl_latch_1]
}

# The STEP lines of the testbench NAME_bench (tests/cases/specify) run on the
# model of CELL from LIBERTY, compiled with the iverilog options OPTIONS in
# a folder named after TAG and them.
proc bench_steps {name cell liberty tag options} {
    set folder [work_path specify iverilog [join [list $tag {*}$options] _]]
    file mkdir $folder
    jeml::specify::write $liberty $folder $cell
    set program [file join $folder bench.vvp]
    exec iverilog -g2012 {*}$options -s ${name}_bench -o $program \
        [file join $folder $cell.v] [repo_path tests cases specify ${name}_bench.v] 2>@1
    set output [exec vvp -n $program]
    set steps [dict create]
    foreach line [split $output \n] {
        if {[regexp {^STEP (\S+) ([01xz]) ([01xz])$} $line -> step q q_n]} {
            dict set steps $step "$q$q_n"
        }
    }
    if {![dict size $steps]} {
        error "the $name testbench printed no step: $output"
    }
    return $steps
}

# Q and Q_N at each {step levels what} of WANT.
proc expect_steps {steps want} {
    foreach {step levels what} $want {
        expect_equal [dict get $steps $step] $levels "Q and Q_N $what"
    }
}

# Q and Q_N at each {step levels} of WANT.
proc expect_levels {steps want} {
    dict for {step levels} $want {
        expect_equal [dict get $steps $step] $levels "Q and Q_N at $step"
    }
}

# The model text from the timescale line on.
proc expect_model_text {lines want what} {
    set start [lsearch -exact $lines "`timescale 1ns / 1ps"]
    expect_true {$start > 0} "the timescale line"
    expect_equal [join [lrange $lines $start end] \n] [string range $want 1 end] $what
}

proc latch_steps {options {liberty {}}} {
    variable latch_case
    if {$liberty eq {}} {
        set liberty $latch_case
    }
    return [bench_steps latch ecl_latch_1 $liberty run $options]
}

# Every line from the timescale on, with the invented tt figures of the case.
check specify/latch-model-text {
    set want {
`timescale 1ns / 1ps

module ecl_latch_1 (
    input  wire D,
    input  wire D_N,
    input  wire CK,
    input  wire CK_N,
    output wire Q,
    output wire Q_N
);

    // IQ powers up at 0, the state that Liberty gives the start nets of
    // signoff's logic check. always_latch runs once at time zero, so an
    // enable that is already high at power-up is followed.
    reg  IQ = 1'b0;
    wire IQN = ~IQ;

    always_latch
        if (CK)
            IQ <= D;

    assign Q   = IQ;
    assign Q_N = IQN;

    // delays at the grid centre, input slew 0.04 ns and load 0.02 pF
    // setup and hold at the grid centre, clock slew 0.04 ns and data
    // slew 0.04 ns, each the larger of its rise and fall constraint
    specify
        (D => Q)                   = (0.021, 0.0206);
        (posedge CK => (Q +: D))   = (0.0258, 0.0268);
        (D => Q_N)                 = (0.0214, 0.0211);
        (posedge CK => (Q_N -: D)) = (0.0263, 0.0258);
        $setup(D, negedge CK, 0.013);
        $hold(negedge CK, D, -0.0042);
    endspecify

endmodule
}
    expect_model_text [latch_model] $want "latch model"
}

check specify/latch-header {
    variable latch_case
    expect_equal [lindex [latch_model] 3] "//  Written by char/specify.tcl from $latch_case."
}

# setup: rise 0.013 over fall 0.0102 in the case, then fall 0.0152 over rise
check specify/latch-setup-rise-larger {
    expect_contains "        \$setup(D, negedge CK, 0.013);" [latch_model] model
}

check specify/latch-setup-fall-larger {
    set path [latch_variant setup_fall {"0.0048, 0.0102, 0.0318"} {"0.0048, 0.0152, 0.0318"}]
    expect_contains "        \$setup(D, negedge CK, 0.0152);" [latch_model $path] model
}

# hold: fall -0.0042 over rise -0.0076 in the case, then rise -0.0012 over fall
check specify/latch-hold-fall-larger {
    expect_contains "        \$hold(negedge CK, D, -0.0042);" [latch_model] model
}

check specify/latch-hold-rise-larger {
    set path [latch_variant hold_rise {"-0.0046, -0.0076, -0.0196"} {"-0.0046, -0.0012, -0.0196"}]
    expect_contains "        \$hold(negedge CK, D, -0.0012);" [latch_model $path] model
}

check specify/latch-setup-rising {
    set path [latch_variant setup_rising "timing_type : setup_falling;" "timing_type : setup_rising;"]
    expect_contains "        \$setup(D, posedge CK, 0.013);" [latch_model $path] model
}

check specify/latch-falling-edge-arc {
    set path [latch_variant falling_edge "timing_sense : non_unate;\n                timing_type  : rising_edge;\n                cell_rise (slew_load_5x5) \{\n                    values ( \\\n                        \"0.015," \
        "timing_sense : non_unate;\n                timing_type  : falling_edge;\n                cell_rise (slew_load_5x5) \{\n                    values ( \\\n                        \"0.015,"]
    expect_contains "        (negedge CK => (Q +: D))   = (0.0258, 0.0268);" [latch_model $path] model
}

# The buffer, with no constraint, keeps its model to the byte.
check specify/buf-model-as-committed {
    set out [work_path specify committed]
    jeml::specify::write lib/jeml_ecl_tt.lib $out ecl_buf_1
    expect_equal [read_text [file join $out ecl_buf_1.v]] [read_text [repo_path verilog ecl_buf_1.v]] "ecl_buf_1.v"
}

check specify/latch-compiles {
    latch_steps {}
}

check specify/latch-power-up {
    set steps [latch_steps {}]
    expect_equal [dict get $steps power-up] 01 "Q and Q_N at power-up"
    expect_equal [dict get $steps early] 10 "Q and Q_N with CK and D high from time zero"
}

check specify/latch-follows-and-holds {
    expect_levels [latch_steps {}] \
        {closed 01 opened 10 follows-0 01 follows-1 10 closed-1 10 holds-1 10 ck_n-alone 10 opened-0 01 holds-0 01}
}

# D to Q rises 0.021 ns after D, CK to Q falls 0.0268 ns after CK.
check specify/latch-path-delays {
    expect_steps [latch_steps -gspecify] {
        d-before   01  "20 ps after D rises"
        d-after    10  "22 ps after D rises"
        ck-before  10  "25 ps after CK rises"
        ck-after   01  "27 ps after CK rises"
    }
}

# Without the specify option the paths take no time, which the delay case
# must tell apart.
check specify/latch-untimed-apart {
    set steps [latch_steps {}]
    expect_equal [dict get $steps d-before] 10 "Q and Q_N 20 ps after D rises, untimed"
}

fails specify/edge-arc-without-latch {
    jeml::specify::write [variant edge_arc "timing_sense : negative_unate;" "timing_sense : negative_unate;\n                timing_type  : rising_edge;"] \
        [work_path specify edge_arc] ecl_inv_1
} {cell ecl_inv_1: Y has an arc from a clock edge, and the cell has no latch or ff group}

fails specify/edge-arc-other-function {
    set path [latch_variant other_function "function           : \"IQN\";" "function           : \"IQN&D\";"]
    jeml::specify::write $path [work_path specify other_function] ecl_latch_1
} {cell ecl_latch_1: Q_N has an arc from a clock edge, and its function IQN&D is neither the stored state nor its negation}

fails specify/function-names-state-without-latch {
    set group "        latch (IQ, IQN) \{\n            enable  : \"CK\";\n            data_in : \"D\";\n        \}\n"
    jeml::specify::write [latch_variant no_latch $group {}] [work_path specify no_latch] ecl_latch_1
} {cell ecl_latch_1 output Q: function "IQ" names IQ, which is no input of the cell}

fails specify/constraint-without-fall {
    set path [latch_variant no_fall "                fall_constraint (constraint_3x3) \{\n                    values ( \\\n                        \"0.0063, 0.0117, 0.0333\", \\\n                        \"0.0048, 0.0102, 0.0318\", \\\n                        \"-0.0012, 0.0042, 0.0258\" \\\n                    );\n                \}\n" {}]
    jeml::specify::write $path [work_path specify no_fall] ecl_latch_1
} {cell ecl_latch_1: the arc from CK to D has no fall_constraint table}

fails specify/constraint-off-centre {
    set path [latch_variant off_centre "rise_constraint (constraint_3x3) \{\n                    values ( \\\n                        \"0.0085," \
        "rise_constraint (constraint_3x3) \{\n                    index_2 (\"0.01, 0.05, 0.16\");\n                    values ( \\\n                        \"0.0085,"]
    jeml::specify::write $path [work_path specify off_centre] ecl_latch_1
} {cell ecl_latch_1: fall_constraint from CK to D is centred at 0.04/0.04, other tables at 0.04/0.05}

fails specify/centre-even-index {
    jeml::specify::middle {index_1 {0.01 0.02 0.04 0.08} index_2 {0.01 0.04 0.16}} "cell x: setup"
} {cell x: setup has 4 entries in index_1, so no centre point}

fails specify/centre-short-index {
    jeml::specify::middle {index_1 {0.01 0.04 0.16} index_2 {0.04}} "cell x: setup"
} {cell x: setup has 1 entries in index_2, so no centre point}

# ---- toggle models ---------------------------------------------------------------

variable toggle_case [file join tests cases specify toggle.lib]

proc toggle_variant {slug args} {
    variable toggle_case
    return [edited_copy [repo_path $toggle_case] "the toggle case" [work_path specify toggle $slug.lib] $slug $args]
}

proc toggle_steps {options} {
    variable toggle_case
    return [bench_steps toggle ecl_div2_1 $toggle_case toggle $options]
}

# Every line from the timescale on, with the invented figures of the case.
check specify/toggle-model-text {
    variable toggle_case
    set want {
`timescale 1ns / 1ps

module ecl_div2_1 (
    input  wire CK,
    input  wire CK_N,
    output wire Q,
    output wire Q_N
);

    // IQ powers up at 0, the state that Liberty gives the start nets of
    // signoff's logic check.
    reg  IQ = 1'b0;
    wire IQN = ~IQ;

    always @(posedge CK)
        IQ <= IQN;

    assign Q   = IQ;
    assign Q_N = IQN;

    // delays at the grid centre, input slew 0.04 ns and load 0.02 pF
    // least high and low pulse widths at the centre of their tables
    specify
        (posedge CK => (Q +: IQN))   = (0.029, 0.033);
        (posedge CK => (Q_N -: IQN)) = (0.031, 0.032);
        $width(posedge CK, 0.0205);
        $width(negedge CK, 0.0221);
    endspecify

endmodule
}
    expect_model_text [model_lines $toggle_case ecl_div2_1] $want "toggle model"
}

# The middle of three slews: rise 0.0207, fall 0.0224.
check specify/toggle-width-centre {
    set path [toggle_variant three_slews \
        {index_1 ("0.01");} {index_1 ("0.01, 0.04, 0.16");} \
        {values ("0.0205");} {values ("0.0205, 0.0207, 0.0290");} \
        {values ("0.0221");} {values ("0.0221, 0.0224, 0.0310");}]
    set lines [model_lines $path ecl_div2_1]
    expect_contains "        \$width(posedge CK, 0.0207);" $lines model
    expect_contains "        \$width(negedge CK, 0.0224);" $lines model
}

fails specify/toggle-width-even {
    set path [toggle_variant two_slews \
        {index_1 ("0.01");} {index_1 ("0.01, 0.04");} \
        {values ("0.0205");} {values ("0.0205, 0.0207");} \
        {values ("0.0221");} {values ("0.0221, 0.0224");}]
    jeml::specify::write $path [work_path specify two_slews] ecl_div2_1
} {cell ecl_div2_1: the rise_constraint pulse width of CK has 2 entries, so no centre point}

fails specify/toggle-width-other-pin {
    set path [toggle_variant other_pin "related_pin  : \"CK\";\n                timing_type  : min_pulse_width;" \
        "related_pin  : \"CK_N\";\n                timing_type  : min_pulse_width;"]
    jeml::specify::write $path [work_path specify other_pin] ecl_div2_1
} {cell ecl_div2_1: the pulse width of CK is given against CK_N}

fails specify/toggle-clock-expression {
    set path [toggle_variant clock_expression "clocked_on : \"CK\";" "clocked_on : \"CK&!CK_N\";"]
    jeml::specify::write $path [work_path specify clock_expression] ecl_div2_1
} {cell ecl_div2_1: the ff is clocked on "CK&!CK_N", and the model takes the rising edge of one input pin}

check specify/toggle-compiles {
    toggle_steps {}
}

# Q powers up at 0 and toggles on each rising CK alone.
check specify/toggle-toggles {
    expect_levels [toggle_steps {}] \
        {power-up 01 clock-low 01 first-rise 10 first-fall 10 second-rise 01 ck_n-alone 01 second-fall 01}
}

# CK to Q rises 0.029 ns and falls 0.033 ns after CK.
check specify/toggle-path-delays {
    expect_steps [toggle_steps -gspecify] {
        rise-before  01  "28 ps after CK rises"
        rise-after   11  "30 ps after CK rises"
        fall-before  11  "32 ps after CK rises again"
        fall-after   01  "34 ps after CK rises again"
    }
}

check specify/toggle-untimed-apart {
    set steps [toggle_steps {}]
    expect_equal [dict get $steps rise-before] 10 "Q and Q_N 28 ps after CK rises, untimed"
}
