# ============================================================================
#  test_datasheet.tcl    datasheet generator and the figures files
# ============================================================================

proc kit_typical {} {
    return [file join [jeml::tools::kit] libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
}

# ---- committed views -----------------------------------------------------------

check datasheet/committed-equals-generated {
    set out [work_path datasheet ecl_buf_1.rst]
    jeml::datasheet::write ecl_buf_1 [repo_path lib] $out [jeml::tools::kit]
    expect_equal [read_text $out] [read_text [repo_path doc datasheet ecl_buf_1.rst]] "doc/datasheet/ecl_buf_1.rst"
}

check datasheet/committed-divider-equals-generated {
    set out [work_path datasheet committed ecl_div2_1.rst]
    jeml::datasheet::write ecl_div2_1 [repo_path lib] $out [jeml::tools::kit] \
        [repo_path lib jeml_ecl_bench.csv] \
        [dict create curves [repo_path doc datasheet] config [repo_path signoff ecl.toml]]
    expect_equal [read_text $out] [read_text [repo_path doc datasheet ecl_div2_1.rst]] "doc/datasheet/ecl_div2_1.rst"
}

# The figures files have no [[rebuilt]] entry of their own, so they are held
# to the same 1 % here.
check datasheet/figures-rebuilt {
    foreach corner {tt ss} {
        set committed [jeml::datasheet::read_figures [repo_path lib jeml_ecl_$corner.csv]]
        set built [jeml::datasheet::read_figures [repo_path build lib jeml_ecl_$corner.csv]]
        expect_equal [lsort [dict keys $built]] [lsort [dict keys $committed]] "cells at $corner"
        dict for {cell figures} $committed {
            dict for {figure value} $figures {
                set again [dict get $built $cell $figure]
                expect_true [expr {abs($again - $value) <= 0.01 * abs($value)}] "$cell $figure at $corner: $again against $value"
            }
        }
    }
}

# ---- bias fixture ---------------------------------------------------------------

proc fixture_text {} {
    return "The cell is characterised with the extracted ecl_bias_1 as its bias fixture, and the\
        current that the fixture draws for itself is left out of the supply current and the static\
        power."
}

# The DC paragraph of every kind of sheet names the fixture of signoff/ecl.toml.
check datasheet/fixture-each-sheet {
    set sheets [list \
        ecl_buf_1 [split [read_text [repo_path doc datasheet ecl_buf_1.rst]] \n] \
        ecl_latch_1 [latch_sheet] \
        ecl_div2_1 [toggle_sheet]]
    foreach {cell lines} $sheets {
        set text [regsub -all {\s+} [join $lines " "] " "]
        expect_match "*[fixture_text]*" $text "$cell sheet"
        expect_true {![string match "*stand-in*" $text]} "$cell sheet without the stand-in"
    }
}

check datasheet/fixture-stand-in {
    set config {cells {ecl_buf_1 {fixture "xbias vee vcc vee vcs vref bias_stand"}}}
    expect_match "The cell is characterised with bias_stand as its bias fixture, *" \
        [jeml::datasheet::fixture_sentence ecl_buf_1 $config]
}

check datasheet/fixture-none {
    expect_equal [jeml::datasheet::fixture_sentence ecl_buf_1 {cells {ecl_buf_1 {legal "A ^ A_N"}}}] {}
}

fails datasheet/fixture-cell-not-listed {
    jeml::datasheet::fixture_sentence ecl_buf_1 {cells {ecl_latch_1 {}}}
} {the configuration does not list cell 'ecl_buf_1'}

# ---- figures files --------------------------------------------------------------

check datasheet/read-figures {
    set figures [jeml::datasheet::read_figures [repo_path lib jeml_ecl_tt.csv]]
    expect_true [expr {abs([dict get $figures ecl_buf_1 swing] - 0.400) < 0.01}] "tt swing near 0.400 V"
}

fails datasheet/figures-missing {
    jeml::datasheet::read_figures [repo_path tests cases datasheet no_such.csv]
} {figures file '*no_such.csv' cannot be read}

fails datasheet/figures-garbled {
    jeml::datasheet::read_figures [repo_path tests cases datasheet garbled.csv]
} {figures file '*garbled.csv' has a garbled line 'ecl_buf_1,swing,0.4000'}

fails datasheet/figures-no-header {
    jeml::datasheet::read_figures [repo_path tests cases datasheet no_header.csv]
} {figures file '*no_header.csv' has a garbled line *}

# ---- kit library ----------------------------------------------------------------

check datasheet/kit-buffer {
    set data [jeml::datasheet::kit_buffer [kit_typical] sg13g2_buf_1]
    expect_equal [dict get $data output] X
    expect_near [dict get $data capacitance] 0.00226339 1e-9 "pin A capacitance"
    expect_near [dict get $data area] 7.2576 1e-9 area
    expect_near [dict get $data leakage] 110.317 1e-9 leakage
    expect_near [jeml::libread::lookup [dict get $data cell_rise] 0.0186 0.001] 0.0497009 1e-9 "first cell_rise entry"
}

fails datasheet/kit-cell-missing {
    jeml::datasheet::kit_buffer [kit_typical] sg13g2_nokit_1
} {Liberty file '*' has no cell sg13g2_nokit_1}

# Q of the kit latch case has an arc from D and one from GATE.
fails datasheet/kit-buffer-two-arcs {
    jeml::datasheet::kit_buffer [kit_case] sg13g2_dlhq_1
} {output Q of kit cell sg13g2_dlhq_1 has 2 arcs, not one}

# ---- kit gates ------------------------------------------------------------------

check datasheet/kit-gate {
    set data [jeml::datasheet::kit_gate [kit_typical] sg13g2_and2_1 {A & B}]
    expect_equal [dict get $data output] X
    expect_equal [lsort [dict keys [dict get $data arcs]]] {A B} "arcs by input"
    expect_near [dict get $data capacitance] 0.00254256 1e-9 "larger input capacitance"
    expect_true {[dict exists $data arcs B cell_fall]} "cell_fall table of the B arc"
}

check datasheet/kit-gate-negated {
    set data [jeml::datasheet::kit_gate [kit_typical] sg13g2_nand2_1 {!(A & B)}]
    expect_equal [dict get $data output] Y
}

fails datasheet/kit-gate-other-function {
    jeml::datasheet::kit_gate [kit_typical] sg13g2_nand2_1 {A & B}
} {kit cell sg13g2_nand2_1 has the function '!(A*B)', not 'A & B'}

check datasheet/normal-function {
    expect_equal [jeml::datasheet::normal_function {(A*B)}] {A&B}
    expect_equal [jeml::datasheet::normal_function {A & B}] {A&B}
    expect_equal [jeml::datasheet::normal_function {!(A*B)}] {!(A&B)}
    expect_equal [jeml::datasheet::normal_function {(A+B)&(C)}] {(A|B)&(C)}
}

# The gate sheet lists the bench figures, so a bench file without the cell
# fails it.
fails datasheet/gate-bench-missing {
    set out [work_path datasheet gate none.rst]
    jeml::datasheet::write ecl_and2_1 [repo_path lib] $out [jeml::tools::kit] [bench_case]
} {bench figures file '*bench_figures.csv' has no tail_current of ecl_and2_1 at tt}

fails datasheet/cell-missing {
    jeml::datasheet::write ecl_nocell_1 [repo_path lib] [work_path datasheet nocell.rst] [jeml::tools::kit]
} {lib/jeml_ecl_tt.lib has no cell ecl_nocell_1}

# ---- latch datasheet ------------------------------------------------------------

proc latch_folder {} {
    return [repo_path tests cases datasheet latch]
}

proc bench_case {} {
    return [file join [latch_folder] bench_figures.csv]
}

# A copy of the case folder SOURCE with, in FILE, each FROM replaced by its
# TO. Each FROM must occur exactly once.
proc case_copy {source name file args} {
    set folder [work_path datasheet $name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory $source *] {
        file copy $path $folder
    }
    set path [file join $folder $file]
    set text [read_text $path]
    foreach {from to} $args {
        set count [regexp -all -- "***=$from" $text]
        if {$count != 1} {
            error "case copy $name: '$from' occurs $count times in $file"
        }
        set text [string map [list $from $to] $text]
    }
    write_text $path $text
    return $folder
}

proc latch_copy {slug file args} {
    return [case_copy [latch_folder] latch_$slug $file {*}$args]
}

# Lines of the latch datasheet written from FOLDER with the bench figures BENCH.
proc latch_sheet {{folder {}} {bench {}}} {
    if {$folder eq {}} {
        set folder [latch_folder]
    }
    if {$bench eq {}} {
        set bench [bench_case]
    }
    set out [work_path datasheet sheets [file tail $folder] ecl_latch_1.rst]
    jeml::datasheet::write ecl_latch_1 $folder $out [jeml::tools::kit] $bench
    return [split [read_text $out] \n]
}

# The table row of LINES that starts with the words of FIRST, less them. With
# several such rows, PLACE picks one of them by its order in the sheet.
proc row {lines first {place {}}} {
    set found [lsearch -all -inline -regexp $lines "^[string map {. \\.} $first]\\s{2}"]
    if {$place ne {}} {
        set found [lrange $found $place $place]
    }
    if {[llength $found] != 1} {
        error "[llength $found] rows start with '$first'"
    }
    return [regexp -all -inline {\S+} [string range [lindex $found 0] [string length $first] end]]
}

check datasheet/latch-sections {
    set headings [lsearch -all -inline -regexp [latch_sheet] {^[0-9]+\. }]
    expect_equal $headings {{1. DC Figures} {2. Pin Capacitance} {3. Timing} {4. Setup and Hold} {5. Static Power by State} {6. Beside sg13g2_dlhq_1}}
}

check datasheet/latch-dc {
    set lines [latch_sheet]
    expect_equal [row $lines "Output swing"] {0.406 0.411 V}
    expect_equal [row $lines "Supply current"] {1.221 1.063 mA}
    expect_equal [row $lines "Static power" 0] {3.035 2.630 mW}
}

check datasheet/latch-bench-figures {
    set lines [latch_sheet]
    expect_equal [row $lines "Tail current" 0] {tt 0.603 mA signoff sim signoff/ecl.toml swing_tail}
    expect_equal [row $lines "Tail current" 1] {ss 0.552 mA signoff sim signoff/ecl.toml swing_tail --corner ss}
    expect_equal [row $lines "Standby current" 0] {tt 12.4 nA signoff sim signoff/ecl.toml bias_cycle}
    expect_equal [row $lines "Standby current" 1] {ss 3.10 nA signoff sim signoff/ecl.toml bias_cycle --corner ss}
}

check datasheet/latch-follower-current {
    set lines [latch_sheet]
    expect_equal [row $lines "Follower current, least" 0] {tt 0.304 mA signoff sim signoff/ecl.toml swing_tail}
    expect_equal [row $lines "Follower current, least" 1] {ss 0.280 mA signoff sim signoff/ecl.toml swing_tail --corner ss}
    expect_equal [row $lines "Follower current, greatest" 0] {tt 0.305 mA signoff sim signoff/ecl.toml swing_tail}
    expect_equal [row $lines "Follower current, greatest" 1] {ss 0.281 mA signoff sim signoff/ecl.toml swing_tail --corner ss}
    expect_match "*tail, follower and standby currents come from the bench figures file*" [join $lines " "] sheet
}

check datasheet/latch-pins {
    set lines [latch_sheet]
    expect_equal [row $lines D] {10.50 12.80 fF}
    expect_equal [row $lines CK_N] {11.90 14.50 fF}
}

# The load of one fanout is the larger input capacitance: CK (12.1 fF) at
# tt and CK_N (14.5 fF) at ss. D to Q rise is 1.28 * (8 + 4 + 0.45 C) ps at ss.
check datasheet/latch-timing {
    set lines [latch_sheet]
    expect_equal [row $lines "D to Q        Delay, rise   FO1"] {17.4 23.7 ps}
    expect_equal [row $lines "CK to Q_N     Delay, fall   FO4"] {38.0 53.9 ps}
    expect_equal [row $lines "CK to Q       Slew, rise    FO1"] {22.9 32.1 ps}
}

# With D made the largest input at tt (13.0 fF), D to Q rise is 17.85 ps.
check datasheet/latch-load-from-data {
    set folder [latch_copy data_largest jeml_ecl_tt.lib "capacitance        : 0.0105;" "capacitance        : 0.0130;"]
    expect_equal [row [latch_sheet $folder] "D to Q        Delay, rise   FO1"] {17.9 23.7 ps}
}

check datasheet/latch-setup-hold {
    set lines [latch_sheet]
    expect_equal [row $lines "Setup         D       rise"] {13.0 16.6 ps}
    expect_equal [row $lines "Setup         D       fall"] {10.2 13.1 ps}
    expect_equal [row $lines "Hold          D       rise"] {-7.6 -9.7 ps}
    expect_equal [row $lines "Hold          D       fall"] {-4.2 -5.4 ps}
}

check datasheet/latch-states {
    set lines [latch_sheet]
    expect_equal [row $lines "D = 1, CK = 0, Q = 0"] {3.050 2.640 mW}
    expect_equal [row $lines "D = 1, CK = 1, Q = 1"] {3.060 2.650 mW}
}

# The kit's figures of sg13g2_dlhq_1 are checked by hand from its tables in
# datasheet/kit-latch; here they only have to land in the right rows.
check datasheet/latch-beside-kit {
    set lines [latch_sheet]
    expect_equal [row $lines "D to Q, rise, FO1"] {17.4 189.5 ps}
    expect_equal [row $lines "CK to Q, fall, FO4"] {38.7 190.6 ps}
    expect_equal [row $lines "Setup, D rise"] {13.0 106.8 ps}
    expect_equal [row $lines "Hold, D fall"] {-4.2 -36.4 ps}
    expect_equal [row $lines "Input capacitance"] {12.10 2.28 fF}
    expect_equal [row $lines "Static power" 1] {3.035e+06 0.3685 nW}
    expect_equal [row $lines "Area"] {749.95 30.84 µm²}
}

# A table opens with a rule of several columns after a blank line, and the
# sentence before that blank line introduces it.
check datasheet/latch-tables-introduced {
    set lines [latch_sheet]
    set tables 0
    for {set index 2} {$index < [llength $lines]} {incr index} {
        if {[regexp {^=+(  =+)+$} [lindex $lines $index]] && [lindex $lines $index-1] eq {}} {
            expect_match {*.} [lindex $lines $index-2] "line before the table at line [expr {$index + 1}]"
            incr tables
        }
    }
    expect_equal $tables 7 "table count"
}

check datasheet/buf-unchanged-by-bench {
    set out [work_path datasheet with_bench ecl_buf_1.rst]
    jeml::datasheet::write ecl_buf_1 [repo_path lib] $out [jeml::tools::kit] [bench_case]
    expect_equal [read_text $out] [read_text [repo_path doc datasheet ecl_buf_1.rst]] "doc/datasheet/ecl_buf_1.rst"
}

# ---- bench figures -----------------------------------------------------------------

fails datasheet/latch-bench-not-given {
    jeml::datasheet::write ecl_latch_1 [latch_folder] [work_path datasheet none.rst] [jeml::tools::kit]
} {no bench figures file is given (-bench)}

fails datasheet/latch-bench-missing-file {
    latch_sheet [latch_folder] [repo_path tests cases datasheet no_such_bench.csv]
} {bench figures file '*no_such_bench.csv' cannot be read}

fails datasheet/latch-bench-row-missing {
    set folder [latch_copy no_standby_ss bench_figures.csv \
        "ecl_latch_1,standby_current,ss,3.1,nA,signoff sim signoff/ecl.toml bias_cycle --corner ss\n" {}]
    latch_sheet $folder [file join $folder bench_figures.csv]
} {bench figures file '*latch_no_standby_ss/bench_figures.csv' has no standby_current of ecl_latch_1 at ss}

fails datasheet/latch-follower-row-missing {
    set folder [latch_copy no_follower_ss bench_figures.csv \
        "ecl_latch_1,follower_current_max,ss,0.2814,mA,signoff sim signoff/ecl.toml swing_tail --corner ss\n" {}]
    latch_sheet $folder [file join $folder bench_figures.csv]
} {bench figures file '*latch_no_follower_ss/bench_figures.csv' has no follower_current_max of ecl_latch_1 at ss}

fails datasheet/latch-bench-other-cell-only {
    set folder [latch_copy buf_only bench_figures.csv \
        "ecl_latch_1,tail_current,tt,0.6034" "ecl_buf_1,tail_current,ss,0.6034"]
    latch_sheet $folder [file join $folder bench_figures.csv]
} {bench figures file '*latch_buf_only/bench_figures.csv' has no tail_current of ecl_latch_1 at tt}

fails datasheet/bench-value-garbled {
    set folder [latch_copy garbled bench_figures.csv ",12.4,nA," ",12.4x,nA,"]
    jeml::datasheet::read_bench [file join $folder bench_figures.csv]
} {bench figures file '*' has a garbled line 'ecl_latch_1,standby_current,tt,12.4x,nA,signoff sim signoff/ecl.toml bias_cycle'}

fails datasheet/bench-run-blank {
    set folder [latch_copy run_blank bench_figures.csv ",nA,signoff sim signoff/ecl.toml bias_cycle\n" ",nA, \n"]
    jeml::datasheet::read_bench [file join $folder bench_figures.csv]
} {bench figures file '*' has a garbled line 'ecl_latch_1,standby_current,tt,12.4,nA, '}

fails datasheet/bench-field-missing {
    set folder [latch_copy field_missing bench_figures.csv ",3.1,nA,signoff" ",3.1,signoff"]
    jeml::datasheet::read_bench [file join $folder bench_figures.csv]
} {bench figures file '*' has a garbled line 'ecl_latch_1,standby_current,ss,3.1,signoff sim signoff/ecl.toml bias_cycle --corner ss'}

fails datasheet/bench-no-header {
    set folder [latch_copy no_header bench_figures.csv "cell,figure,corner,value,unit,run\n" {}]
    jeml::datasheet::read_bench [file join $folder bench_figures.csv]
} {bench figures file '*' has a garbled line 'ecl_buf_1,tail_current,tt,0.6012,mA,signoff sim signoff/ecl.toml swing_tail'}

# bench/figures.tcl quotes a run name that holds a comma or a quote.
check datasheet/bench-run-quoted {
    set folder [latch_copy quoted bench_figures.csv ",nA,signoff sim signoff/ecl.toml bias_cycle\n" \
        ",nA,\"build/signoff/ecl, \"\"tt\"\"\"\n"]
    set bench [jeml::datasheet::read_bench [file join $folder bench_figures.csv]]
    expect_equal [dict get $bench ecl_latch_1 standby_current tt] {12.4 nA {build/signoff/ecl, "tt"}}
    expect_equal [row [latch_sheet $folder [file join $folder bench_figures.csv]] "Standby current" 0] \
        [list tt 12.4 nA build/signoff/ecl, {"tt"}]
}

fails datasheet/bench-run-unclosed {
    set folder [latch_copy unclosed bench_figures.csv ",nA,signoff sim signoff/ecl.toml bias_cycle\n" ",nA,\"build, tt\n"]
    jeml::datasheet::read_bench [file join $folder bench_figures.csv]
} {bench figures file '*' has a garbled line 'ecl_latch_1,standby_current,tt,12.4,nA,"build, tt'}

fails datasheet/bench-twice {
    set folder [latch_copy twice bench_figures.csv "ecl_latch_1,tail_current,ss" "ecl_latch_1,tail_current,tt"]
    jeml::datasheet::read_bench [file join $folder bench_figures.csv]
} {bench figures file '*' gives tail_current of ecl_latch_1 at tt twice}

fails datasheet/bench-units-differ {
    set folder [latch_copy units bench_figures.csv ",3.1,nA," ",0.0031,uA,"]
    latch_sheet $folder [file join $folder bench_figures.csv]
} {bench figures file '*' gives standby_current of ecl_latch_1 in nA and uA}

# ---- latch Liberty faults ----------------------------------------------------------

fails datasheet/latch-states-differ {
    set folder [latch_copy states_differ jeml_ecl_ss.lib "when  : \"D&CK&IQ\";" "when  : \"D&CK&!IQ\";"]
    latch_sheet $folder
} {ecl_latch_1 has other leakage states at ss than at tt}

# pin D without its two constraint groups
fails datasheet/latch-without-constraints {
    set folder [latch_copy no_constraints jeml_ecl_tt.lib]
    set path [file join $folder jeml_ecl_tt.lib]
    set text [read_text $path]
    set start [string first "            timing () \{\n                related_pin : \"CK\";" $text]
    set end [string first "        pin (D_N)" $text]
    expect_true {$start > 0 && $end > $start} "constraint groups found"
    write_text $path "[string range $text 0 $start-1]        \}\n[string range $text $end end]"
    latch_sheet $folder
} {ecl_latch_1 has no setup or hold in lib/jeml_ecl_tt.lib}

fails datasheet/latch-group-differs {
    set folder [latch_copy group_differs jeml_ecl_ss.lib "data_in : \"D\";" "data_in : \"D_N\";"]
    latch_sheet $folder
} {ecl_latch_1 has another latch group at ss than at tt}

fails datasheet/latch-figures-missing {
    set folder [latch_copy no_figures jeml_ecl_ss.csv "ecl_latch_1,swing,0.4113,V\necl_latch_1,vcc_current,1.0630,mA\n" "ecl_buf_1,swing,0.4113,V\n"]
    latch_sheet $folder
} {lib/jeml_ecl_ss.csv has no figures of ecl_latch_1}

check datasheet/state-text {
    expect_equal [jeml::datasheet::state_text "!D&CK&IQ" {IQ Q}] "D = 0, CK = 1, Q = 1"
    expect_equal [jeml::datasheet::state_text " D & !CK " {IQ Q}] "D = 1, CK = 0"
}

fails datasheet/state-text-not-conjunction {
    jeml::datasheet::state_text "D|CK" {IQ Q}
} {leakage state 'D|CK' is no plain conjunction of pins}

# ---- kit latch -------------------------------------------------------------------

proc kit_case {{slug {}} args} {
    set path [repo_path tests cases datasheet kit_latch.lib]
    if {$slug eq {}} {
        return $path
    }
    set text [read_text $path]
    foreach {from to} $args {
        set count [regexp -all -- "***=$from" $text]
        if {$count != 1} {
            error "kit case $slug: '$from' occurs $count times"
        }
        set text [string map [list $from $to] $text]
    }
    return [write_text [work_path datasheet kit_$slug.lib] $text]
}

# Grid points of the kit's own tables, from its typical library.
check datasheet/kit-latch {
    set data [jeml::datasheet::kit_latch [kit_typical] sg13g2_dlhq_1]
    expect_equal [list [dict get $data data] [dict get $data enable] [dict get $data output]] {D GATE Q}
    expect_near [dict get $data capacitance] 0.00228336 1e-12 "larger of D and GATE"
    expect_near [dict get $data area] 30.8448 1e-9 area
    expect_near [dict get $data leakage] 368.537 1e-9 leakage
    expect_near [jeml::libread::lookup [dict get $data D cell_rise] 0.0186 0.001] 0.17648 1e-12 "D to Q cell_rise"
    expect_near [jeml::libread::lookup [dict get $data GATE cell_fall] 0.0966 0.0234] 0.251575 1e-12 "GATE to Q cell_fall"
    expect_near [jeml::libread::constraint [dict get $data setup_falling rise_constraint] 0.0186 0.0186] 0.102698 1e-12 "setup rise"
    expect_near [jeml::libread::constraint [dict get $data hold_falling fall_constraint] 0.51636 0.0186] 0.0796199 1e-12 "hold fall"
}

# D (3 fF) over GATE (2 fF) in the case, then GATE (4 fF) over D.
check datasheet/kit-latch-data-larger {
    expect_near [dict get [jeml::datasheet::kit_latch [kit_case] sg13g2_dlhq_1] capacitance] 0.003 1e-12
}

check datasheet/kit-latch-enable-larger {
    set path [kit_case enable_larger "capacitance : 0.002;" "capacitance : 0.004;"]
    expect_near [dict get [jeml::datasheet::kit_latch $path sg13g2_dlhq_1] capacitance] 0.004 1e-12
}

# setup rise 0.10 at the first grid point, hold fall 0.08 with the related
# (GATE) slew at 0.5 ns and the constrained (D) slew at 0.02 ns, and -0.14
# the other way round
check datasheet/kit-latch-constraint-tables {
    set data [jeml::datasheet::kit_latch [kit_case] sg13g2_dlhq_1]
    expect_near [jeml::libread::constraint [dict get $data setup_falling rise_constraint] 0.02 0.02] 0.10 1e-12
    expect_near [jeml::libread::constraint [dict get $data hold_falling fall_constraint] 0.5 0.02] 0.08 1e-12
    expect_near [jeml::libread::constraint [dict get $data hold_falling fall_constraint] 0.02 0.5] -0.14 1e-12
}

fails datasheet/kit-latch-garbled {
    jeml::datasheet::kit_latch [kit_case garbled {"0.05, -0.07"} {"0.05, -0.o7"}] sg13g2_dlhq_1
} {*kit_garbled.lib line 143: '-0.o7' is no number}

fails datasheet/kit-latch-short-row {
    jeml::datasheet::kit_latch [kit_case short_row {"0.16, 0.26"} {"0.16"}] sg13g2_dlhq_1
} {*kit_short_row.lib line 90: row 1 of cell_fall of the arc from GATE to Q has 1 values, where index_2 has 2}

# A table without its own index_2 takes the template's, and with neither
# it is refused.
check datasheet/kit-latch-index-from-template {
    set path [kit_case index_from_template "          index_2 (\"0.02, 0.5\");\n          values ( \\\n            \"0.10, 0.09\"" \
        "          values ( \\\n            \"0.10, 0.09\""]
    set table [dict get [jeml::datasheet::kit_latch $path sg13g2_dlhq_1] setup_falling rise_constraint]
    expect_values [dict get $table index_1] {0.02 0.5}
    expect_near [jeml::libread::constraint $table 0.5 0.02] 0.09 1e-12
}

fails datasheet/kit-latch-no-index {
    jeml::datasheet::kit_latch [kit_case no_index "          index_2 (\"0.02, 0.5\");\n          values ( \\\n            \"0.10, 0.09\"" \
        "          values ( \\\n            \"0.10, 0.09\"" "    index_2 (\"0.02, 0.5\");\n  \}\n  cell" "  \}\n  cell"] sg13g2_dlhq_1
} {*kit_no_index.lib line 110: rise_constraint of the arc from GATE to D uses template 'CONSTRAINT_2x2', which is refused: *kit_no_index.lib line 16: template CONSTRAINT_2x2 has no index_2}

fails datasheet/kit-latch-no-setup {
    jeml::datasheet::kit_latch [kit_case no_setup "timing_type : setup_falling;" "timing_type : setup_rising;"] sg13g2_dlhq_1
} {pin D of kit cell sg13g2_dlhq_1 has no setup_falling arc from GATE}

fails datasheet/kit-latch-not-a-latch {
    jeml::datasheet::kit_latch [kit_typical] sg13g2_buf_1
} {kit cell sg13g2_buf_1 has no latch group}

fails datasheet/kit-latch-absent {
    jeml::datasheet::kit_latch [kit_case] sg13g2_nokit_1
} {Liberty file '*kit_latch.lib' has no cell sg13g2_nokit_1}

fails datasheet/kit-latch-wrong-units {
    jeml::datasheet::kit_latch [kit_case units {leakage_power_unit : "1pW";} {leakage_power_unit : "1nW";}] sg13g2_dlhq_1
} {kit library '*kit_units.lib' gives leakage in a unit other than 1pW}

# The invented libraries are those that their generator writes.
check datasheet/latch-case-generated {
    set folder [work_path datasheet generated]
    file mkdir $folder
    exec [info nameofexecutable] [file join [latch_folder] make_lib.tcl] $folder
    foreach corner {tt ss} {
        expect_equal [read_text [file join $folder jeml_ecl_$corner.lib]] \
            [read_text [file join [latch_folder] jeml_ecl_$corner.lib]] "jeml_ecl_$corner.lib"
    }
}

# ---- divider datasheet ----------------------------------------------------------

proc toggle_folder {} {
    return [repo_path tests cases datasheet toggle]
}

proc toggle_copy {slug file args} {
    return [case_copy [toggle_folder] toggle_$slug $file {*}$args]
}

# Lines of the divider datasheet, from the committed Liberty and the case
# folder's bench figures and curve.
proc toggle_sheet {{folder {}} {config {}} {lib {}}} {
    if {$folder eq {}} {
        set folder [toggle_folder]
    }
    if {$config eq {}} {
        set config [repo_path signoff ecl.toml]
    }
    if {$lib eq {}} {
        set lib [repo_path lib]
    }
    set out [work_path datasheet sheets toggle_[file tail $folder]_[file tail $lib] ecl_div2_1.rst]
    jeml::datasheet::write ecl_div2_1 $lib $out [jeml::tools::kit] \
        [file join $folder bench_figures.csv] [dict create curves $folder config $config]
    return [split [read_text $out] \n]
}

check datasheet/toggle-sections {
    set headings [lsearch -all -inline -regexp [toggle_sheet] {^[0-9]+\. }]
    expect_equal $headings {{1. DC Figures} {2. Toggle Rate} {3. Input Sensitivity} {4. Pin Capacitance} {5. Timing} {6. Static Power by State} {7. Beside sg13g2_dfrbp_1}}
}

check datasheet/toggle-rates-and-claims {
    set lines [toggle_sheet]
    expect_equal [row $lines "Toggle rate, sine clock" 0] {tt 33.25 GHz case run B}
    expect_equal [row $lines "Toggle rate, sine clock" 1] {ss 25.75 GHz case run B}
    expect_equal [row $lines "Toggle rate claimed, sine clock" 0] {tt 30.00 GHz row of signoff/ecl.toml}
    expect_equal [row $lines "Toggle rate claimed, square clock" 1] {ss 23.00 GHz row of signoff/ecl.toml}
    expect_equal [row $lines "Self-oscillation" 1] {ss 7.25 GHz case run B}
    expect_equal [row $lines "Tail current, greatest" 1] {ss 0.559 mA case run A}
}

check datasheet/toggle-follower-current {
    set lines [toggle_sheet]
    expect_equal [row $lines "Follower current, least" 0] {tt 0.303 mA case run D}
    expect_equal [row $lines "Follower current, least" 1] {ss 0.279 mA case run D}
    expect_equal [row $lines "Follower current, greatest" 0] {tt 0.306 mA case run D}
    expect_equal [row $lines "Follower current, greatest" 1] {ss 0.282 mA case run D}
    expect_match "*tail, follower and standby currents come from the bench figures file*" [join $lines " "] sheet
}

check datasheet/toggle-curve {
    set lines [toggle_sheet]
    expect_equal [row $lines "1 GHz"] {90.5 120 mV}
    expect_equal [row $lines "30 GHz"] {80 – mV}
    expect_match "*the run 'case run C'.*" [join $lines " "] sheet
    expect_contains ".. image:: ecl_div2_1_sensitivity.png" $lines sheet
}

# ---- divider clock limits -------------------------------------------------------

proc clock_sentence {lines} {
    set text [join $lines " "]
    if {![regexp {must pass between the L0 levels in (\S+) ns .* specified from (\S+) GHz} $text -> slew rate]} {
        error "the sheet states no clock limits"
    }
    return [list $slew $rate]
}

# The Liberty of ecl_div2_1 with the slew axis of every delay table cut
# from 0.16 to 0.12 ns at one corner.
proc short_slew_lib {corner} {
    set from "variable_2 : total_output_net_capacitance;\n        index_1 (\"0.01, 0.02, 0.04, 0.08, 0.16\");\n        index_2 (\"0.004, 0.01, 0.02, 0.04, 0.08\");\n    \}\n    power_lut_template"
    return [case_copy [repo_path lib] short_slew_$corner jeml_ecl_$corner.lib $from [string map {0.16 0.12} $from]]
}

check datasheet/toggle-clock-limits {
    expect_equal [clock_sentence [toggle_sheet]] {0.160 1}
    expect_match "*signoff row holds the cell to at that corner, with matched devices.*" [join [toggle_sheet] " "] sheet
}

check datasheet/toggle-slowest-slew-tt-shorter {
    expect_equal [lindex [clock_sentence [toggle_sheet {} {} [short_slew_lib tt]]] 0] 0.120
}

check datasheet/toggle-slowest-slew-ss-shorter {
    expect_equal [lindex [clock_sentence [toggle_sheet {} {} [short_slew_lib ss]]] 0] 0.120
}

check datasheet/toggle-lowest-rate-first-in-file {
    set folder [toggle_copy low_first ecl_div2_1_sensitivity.csv "tt,1,90.5," "tt,0.5,150,divides\nss,0.5,180,divides\ntt,1,90.5,"]
    expect_equal [lindex [clock_sentence [toggle_sheet $folder]] 1] 0.5
}

check datasheet/toggle-lowest-rate-last-in-file {
    set folder [toggle_copy low_last ecl_div2_1_sensitivity.csv "ss,30,,none\n" "ss,30,,none\ntt,0.5,150,divides\nss,0.5,180,divides\n"]
    expect_equal [lindex [clock_sentence [toggle_sheet $folder]] 1] 0.5
}

fails datasheet/toggle-lowest-rate-fails {
    toggle_sheet [toggle_copy low_none ecl_div2_1_sensitivity.csv "ss,30,,none\n" "ss,30,,none\ntt,0.5,150,divides\nss,0.5,,none\n"]
} {sensitivity curve '*' does not divide at ss at its lowest rate, 0.5 GHz}

fails datasheet/toggle-lowest-rate-corner-missing {
    toggle_sheet [toggle_copy low_one_corner ecl_div2_1_sensitivity.csv "ss,30,,none\n" "ss,30,,none\ntt,0.5,150,divides\n"]
} {sensitivity curve '*' has no ss point at 0.5 GHz}

check datasheet/toggle-pulse-widths {
    set lines [toggle_sheet]
    set tt [jeml::libread::read [repo_path lib jeml_ecl_tt.lib]]
    set width [jeml::datasheet::pulse_width [dict get $tt cells ecl_div2_1] CK fall_constraint]
    expect_equal [lindex [row $lines "Low pulse"] 0] [format %.1f [expr {$width * 1e3}]]
}

# The kit divider's rate from the case's flat tables: the falling period,
# 0.120 + 0.060 ns, is the longer.
check datasheet/kit-divider-fall-slower {
    set data [jeml::datasheet::kit_flop [repo_path tests cases datasheet kit_flop.lib] sg13g2_dfrbp_1]
    expect_near [jeml::datasheet::kit_divider_rate $data] [expr {1 / 0.180e-9}] 1e3
}

check datasheet/kit-divider-rise-slower {
    set path [write_text [work_path datasheet kit_flop_rise.lib] [string map \
        {{"0.100, 0.100"} {"0.150, 0.150"}} [read_text [repo_path tests cases datasheet kit_flop.lib]]]]
    set data [jeml::datasheet::kit_flop $path sg13g2_dfrbp_1]
    expect_near [jeml::datasheet::kit_divider_rate $data] [expr {1 / 0.200e-9}] 1e3
}

# sg13g2_dfrbp_1 of the kit's typical library at 40 ps and its D pin
# (1.54954 fF): CLK to Q_N falls in 0.158698 ns, and D sets up falling in
# 0.117174 ns, each interpolated by hand between the first two rows and
# columns of its table; the rising period is shorter.
check datasheet/kit-divider-typical {
    set data [jeml::datasheet::kit_flop [kit_typical] sg13g2_dfrbp_1]
    expect_equal [list [dict get $data data] [dict get $data clock] [dict get $data output]] {D CLK Q_N}
    expect_near [jeml::datasheet::kit_divider_rate $data] [expr {1 / ((0.158698 + 0.117174) * 1e-9)}] 1e6
}

fails datasheet/kit-flop-not-a-flop {
    jeml::datasheet::kit_flop [kit_typical] sg13g2_dlhq_1
} {kit cell sg13g2_dlhq_1 has no ff group}

fails datasheet/kit-flop-no-setup {
    set path [write_text [work_path datasheet kit_flop_nosetup.lib] [string map \
        {{timing_type : setup_rising;} {timing_type : hold_rising;}} [read_text [repo_path tests cases datasheet kit_flop.lib]]]]
    jeml::datasheet::kit_flop $path sg13g2_dfrbp_1
} {pin D of kit cell sg13g2_dfrbp_1 has no setup_rising arc from CLK}

fails datasheet/toggle-rate-below-claim {
    toggle_sheet [toggle_copy below_claim bench_figures.csv {sine_rate,ss,25.75} {sine_rate,ss,22.75}]
} {ecl_div2_1 toggles at 22.75 GHz at ss, below its claim of 23}

fails datasheet/toggle-bench-row-missing {
    toggle_sheet [toggle_copy no_self bench_figures.csv "ecl_div2_1,self_oscillation,ss,7.25,GHz,case run B\n" {}]
} {bench figures file '*bench_figures.csv' has no self_oscillation of ecl_div2_1 at ss}

fails datasheet/toggle-follower-row-missing {
    toggle_sheet [toggle_copy no_follower_ss bench_figures.csv "ecl_div2_1,follower_current_max,ss,0.282,mA,case run D\n" {}]
} {bench figures file '*toggle_no_follower_ss/bench_figures.csv' has no follower_current_max of ecl_div2_1 at ss}

fails datasheet/toggle-curve-missing {
    set folder [toggle_copy no_curve bench_figures.csv {self_oscillation,tt} {self_oscillation,tt}]
    file delete [file join $folder ecl_div2_1_sensitivity.csv]
    toggle_sheet $folder
} {sensitivity curve '*ecl_div2_1_sensitivity.csv' cannot be read}

fails datasheet/toggle-curve-garbled {
    toggle_sheet [toggle_copy curve_garbled ecl_div2_1_sensitivity.csv {tt,20,4.5,divides} {tt,20,4.5,none}]
} {sensitivity curve '*' has a garbled line 'tt,20,4.5,none'}

fails datasheet/toggle-curve-no-run {
    toggle_sheet [toggle_copy curve_no_run ecl_div2_1_sensitivity.csv "# run: case run C\n" {}]
} {sensitivity curve '*' names no run}

fails datasheet/toggle-curve-corner-missing {
    toggle_sheet [toggle_copy curve_corner ecl_div2_1_sensitivity.csv "ss,20,40.75,divides\n" {}]
} {sensitivity curve '*' has no ss point at 20 GHz}

fails datasheet/toggle-curve-twice {
    toggle_sheet [toggle_copy curve_twice ecl_div2_1_sensitivity.csv "ss,20,40.75,divides\n" "ss,20,40.75,divides\nss,20,41,divides\n"]
} {sensitivity curve '*' gives ss at 20 GHz twice}

fails datasheet/toggle-config-no-claim {
    set config [write_text [work_path datasheet no_claim.toml] [string map \
        {{name    = "div2_sine_rate_ss"} {name    = "div2_sine_rate_ss"
stretch = true}} [read_text [repo_path signoff ecl.toml]]]]
    toggle_sheet {} $config
} {the configuration has 0 binding rows of toggle.sine_max_ghz at ss alone, not one}

fails datasheet/config-missing {
    toggle_sheet {} [repo_path tests cases datasheet no_such.toml]
} {configuration '*no_such.toml' cannot be read}

# A configuration written again under the same name is read again.
check datasheet/config-read-again {
    set path [write_text [work_path datasheet again.toml] [read_text [repo_path signoff ecl.toml]]]
    expect_match "*extracted ecl_bias_1*" [jeml::datasheet::fixture_sentence ecl_buf_1 [jeml::datasheet::configuration $path]]
    write_text $path [string map {"vref ecl_bias_1" "vref bias_stand"} [read_text $path]]
    expect_match "*with bias_stand as*" [jeml::datasheet::fixture_sentence ecl_buf_1 [jeml::datasheet::configuration $path]]
}
