# ============================================================================
#  test_check.tcl    bias nets and strap pitch of routed DEF
# ============================================================================

proc def_case {name} {
    return [repo_path tests cases block $name.def]
}

# Raises the findings of both checks, joined, and returns the count of bias
# nets when there is none.
proc findings_of {name} {
    set def [jeml::check::read_def [def_case $name]]
    lassign [jeml::check::bias $def] nets bias_findings
    lassign [jeml::check::pitch $def] lines pitch_findings
    set findings [concat $bias_findings $pitch_findings]
    if {[llength $findings]} {
        error [join $findings "; "]
    }
    return $nets
}

proc strap_lines {name} {
    return [lindex [jeml::check::pitch [jeml::check::read_def [def_case $name]]] 0]
}

# ---- good block --------------------------------------------------------------

check check/good-passes {
    expect_equal [findings_of good] 4 "bias nets"
    expect_equal [strap_lines good] [list \
        "VCC   3 straps, largest gap 40.00 um (19.6 to 59.6 um)" \
        "VEE   2 straps, largest gap 49.44 um (row start)"] "strap lines"
}

check check/good-parts {
    set def [jeml::check::read_def [def_case good]]
    expect_equal [dict get $def units] 1000 "DEF units"
    expect_equal [jeml::check::rows $def] {{ROW_0 9.6 96.96 25.2} {ROW_1 9.6 96.96 50.4}} "rows"
    expect_equal [dict size [jeml::check::placements $def]] 6 "placed components"
    expect_values [jeml::check::straps $def VCC] {19.6 59.6 89.6} "VCC straps"
    expect_values [jeml::check::straps $def VEE] {34.32 74.32} "VEE straps"
}

# ---- bias nets ---------------------------------------------------------------

fails check/vcs-routed {
    findings_of vcs_routed
} {vcs_0 has wires; the bias track must join it by abutment alone}

fails check/vcs-in-nets {
    findings_of vcs_in_nets
} {vcs_1 joins r1_buf_1_1 VCS as a routed net; vcs_1 joins r1_buf_1_0 VCS as a routed net; vcs_1 joins bias_1 VCS as a routed net; the row at y = 50.4 um has no VCS net}

fails check/vcs-spans-two-rows {
    findings_of vcs_two_rows
} {vcs_0 spans the rows at y = 25.2, 50.4 um;*}

fails check/row-with-two-vcs-nets {
    findings_of vcs_two_nets
} {*the row at y = 25.2 um has 2 VCS nets (vcs_0, vcs_0_1)}

fails check/no-bias-net {
    findings_of no_bias_net
} {no special net holds a VCS or VREF pin; the row at y = 25.2 um has no VCS net;*}

# Row 1 has VREF on vref_1 but its VCS pins are on no net at all.
fails check/row-without-vcs-net {
    findings_of vcs_missing
} {the row at y = 50.4 um has no VCS net}

# ---- strap pitch -------------------------------------------------------------

check check/gap-larger-first {
    lassign [jeml::check::largest_gap {20.0 70.0 90.0} 20.0 90.0] gap where
    expect_near $gap 50.0 1e-9 "gap"
    expect_equal $where "20.0 to 70.0 um"
}

check check/gap-larger-last {
    lassign [jeml::check::largest_gap {20.0 40.0 90.0} 20.0 90.0] gap where
    expect_near $gap 50.0 1e-9 "gap"
    expect_equal $where "40.0 to 90.0 um"
}

check check/gap-unsorted-straps {
    lassign [jeml::check::largest_gap {90.0 20.0 40.0} 20.0 90.0] gap where
    expect_near $gap 50.0 1e-9 "gap"
    expect_equal $where "40.0 to 90.0 um"
}

# The row end lies 26 um past the last strap, less than the 45 um between
# straps, and still sets the gap once doubled.
check check/gap-row-end-twice {
    lassign [jeml::check::largest_gap {10.0 55.0} 10.0 81.0] gap where
    expect_near $gap 52.0 1e-9 "gap"
    expect_equal $where "row end"
}

check check/gap-row-start-twice {
    lassign [jeml::check::largest_gap {36.0 81.0} 10.0 81.0] gap where
    expect_near $gap 52.0 1e-9 "gap"
    expect_equal $where "row start"
}

fails check/gap-no-strap {
    jeml::check::largest_gap {} 10.0 81.0
} {no strap}

fails check/strap-gap-over {
    findings_of gap_over
} {VEE straps leave 50.10 um at 34.32 to 84.42 um, over 50 um}

check check/strap-gap-inside {
    expect_equal [findings_of gap_inside] 4 "bias nets"
    expect_contains "VEE   2 straps, largest gap 49.90 um (34.32 to 84.22 um)" [strap_lines gap_inside] "strap lines"
}

# ---- unreadable DEF ----------------------------------------------------------

fails check/def-missing {
    jeml::check::read_def [def_case no_such_block]
} {no DEF at */tests/cases/block/no_such_block.def}

fails check/def-cut-off {
    jeml::check::read_def [def_case cut_off]
} {*/tests/cases/block/cut_off.def is cut off or is not DEF}

fails check/def-without-specialnets {
    findings_of no_specialnets
} {the DEF has no SPECIALNETS section}

fails check/component-unplaced {
    findings_of unplaced
} {unplaced or unreadable component 'r0_buf_1_1 ecl_buf_1'}

# ---- rail report against the DEF ----------------------------------------------

# One LEF of both cells, as the block's platform writes it.
proc both_lef {} {
    set text [jeml::block::merged_lef [repo_path lef ecl_site.lef] [repo_path lef] {ecl_bias_1 ecl_buf_1}]
    return [write_text [work_path check both.lef] $text]
}

# Raises the findings of the rail comparison, or returns its line.
proc rail_line {report} {
    set def [jeml::check::read_def [def_case good]]
    lassign [jeml::check::rail $def [repo_path tests cases block $report.rpt] [both_lef]] line findings
    if {[llength $findings]} {
        error [join $findings "; "]
    }
    return $line
}

# bias_0 has its centre at 33.60 um and the nearest strap at 19.60 um, so
# 14.00 um and 0.135 * 14 / 2 = 0.945 ohm by hand.
check check/rail-agrees {
    expect_equal [rail_line rail_good] \
        "farthest cell 14.000 um from a strap, 0.945 ohm; the report gives 14.000 um, 0.945 ohm"
}

fails check/rail-distance-doubled {
    rail_line rail_double
} {the rail report disagrees with the DEF: *the report gives 28.000 um, 1.890 ohm}

fails check/rail-nearest-cell-reported {
    rail_line rail_nearest
} {the rail report disagrees with the DEF: *the report gives 2.480 um, 0.1674 ohm}

fails check/rail-report-missing {
    rail_line no_such
} {rail report '*no_such.rpt' cannot be read}
