# ============================================================================
#  test_model.tcl    port-only models of cells without logic
# ============================================================================

# The pair case with its function line taken out, and with bias nets driven.
proc logicless {slug args} {
    set text [read_text [repo_path tests cases ecl_pair_1.tcl]]
    set count [regsub -line {^\s*function .*$} $text {} text]
    if {$count != 1} {
        error "the pair case has no single function line"
    }
    foreach {from to} $args {
        set text [string map [list $from $to] $text]
    }
    return [jeml::source::read [write_text [work_path model $slug.tcl] $text]]
}

check model/ports-only {
    set cell [logicless ports]
    set text [jeml::model::text $cell]
    expect_match "*module ecl_pair_1 (\n    output wire Y,\n    output wire Y_N,\n    input  wire A,\n    input  wire A_N\n);\n\nendmodule\n" $text
    expect_match "*Written by tcl/model.tcl from cells/ecl_pair_1.tcl.*" $text
}

check model/driven-bias-named {
    set cell [logicless driven "sites" "drives VCS VREF\n    sites"]
    expect_match "*// VCS and VREF are analog bias outputs*" [jeml::model::text $cell]
}

fails model/cell-with-function {
    jeml::model::text [jeml::source::read [repo_path tests cases ecl_pair_1.tcl]]
} {ecl_pair_1 has a function; its model comes from the Liberty file}

fails model/no-signal-port {
    set cell [logicless no-ports]
    dict set cell ports {}
    jeml::model::text $cell
} {ecl_pair_1 has no signal port}

# ---- arguments shared with tcl/build.tcl ---------------------------------------

check model/arguments {
    lassign [jeml::tools::out_and_names {ecl_a_1 -out /tmp/x ecl_b_1} /default] out names
    expect_equal $out /tmp/x
    expect_equal $names {ecl_a_1 ecl_b_1}
    expect_equal [jeml::tools::out_and_names {ecl_a_1} /default] {/default ecl_a_1}
}

fails model/arguments-out-without-folder {
    jeml::tools::out_and_names {ecl_a_1 -out} /default
} {-out needs a folder}
