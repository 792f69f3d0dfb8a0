# ============================================================================
#  test_netlist.tcl    SPICE netlist writer against expected decks
# ============================================================================

# ---- expected netlists -----------------------------------------------------------

check netlist/pair-matches-case {
    set cell [jeml::source::read [repo_path tests cases ecl_pair_1.tcl]]
    expect_equal [jeml::netlist::text $cell] [read_text [repo_path tests cases ecl_pair_1.spice]] \
        "ecl_pair_1 netlist"
}

check netlist/hv-case-matches-case {
    set cell [jeml::source::read [repo_path tests cases mos ecl_hvcase_1.tcl]]
    expect_equal [jeml::netlist::text $cell] [read_text [repo_path tests cases mos ecl_hvcase_1.spice]] \
        "ecl_hvcase_1 netlist"
}

check netlist/buf-matches-committed {
    set cell [jeml::source::read [repo_path cells ecl_buf_1.tcl]]
    expect_equal [jeml::netlist::text $cell] [read_text [repo_path netlist ecl_buf_1.spice]] \
        "ecl_buf_1 netlist"
}

check netlist/write-matches-text {
    set cell [jeml::source::read [repo_path tests cases ecl_pair_1.tcl]]
    set path [work_path netlist ecl_pair_1.spice]
    jeml::netlist::write $cell $path
    expect_equal [read_text $path] [jeml::netlist::text $cell] "written netlist"
}

# ---- ports and device order ------------------------------------------------------

check netlist/ports-declared-then-template {
    set cell [jeml::source::read [repo_path tests cases ecl_pair_1.tcl]]
    expect_equal [jeml::netlist::ports $cell] {Y Y_N A A_N VCC VEE VCS VREF}
}

# Devices go in dictionary order (q2 before q10).
check netlist/device-order {
    set cell [dict create name ecl_order_1 ports {A {direction input track 2}} devices {
        q10 {kind npn13G2 nets {c VCC b A e VEE bn VEE} params {Nx 1}}
        r1  {kind rsil nets {1 VCC 2 A bn VEE} params {w 0.50 l 1.0}}
        q2  {kind npn13G2 nets {c VCC b A e VEE bn VEE} params {Nx 3}}
    }]
    set lines [split [jeml::netlist::text $cell] \n]
    expect_equal [lrange $lines 3 end] [list \
        ".subckt ecl_order_1 A VCC VEE VCS VREF" \
        "XQ2 VCC A VEE VEE npn13G2 Nx=3 le=0.90u we=0.07u" \
        "XQ10 VCC A VEE VEE npn13G2 Nx=1 le=0.90u we=0.07u" \
        "XR1 VCC A VEE rsil w=0.50u l=1.0u" \
        ".ends ecl_order_1" \
        ""]
}

check netlist/terminal-order {
    set cell [dict create name ecl_order_1 ports {} devices {
        q1 {kind npn13G2 nets {bn VEE e E b B c C} params {Nx 1}}
        r1 {kind rppd nets {bn VEE 2 E 1 C} params {w 1.0 l 2.0}}
    }]
    set lines [split [jeml::netlist::text $cell] \n]
    expect_equal [lindex $lines 4] "XQ1 C B E VEE npn13G2 Nx=1 le=0.90u we=0.07u"
    expect_equal [lindex $lines 5] "XR1 C E VEE rppd w=1.0u l=2.0u"
}

# Terminals go in the kit's order: d g s b, and the MIM's top plate first.
check netlist/hv-terminal-order {
    set cell [dict create name ecl_order_1 ports {} devices {
        m1 {kind sg13_hv_pmos nets {b W s S g G d D} params {w 4.0 l 0.45 ng 2}}
        c1 {kind cap_cmim nets {2 BOTTOM 1 TOP} params {w 5.0 l 5.0}}
    }]
    set lines [split [jeml::netlist::text $cell] \n]
    expect_equal [lindex $lines 4] "XC1 TOP BOTTOM cap_cmim w=5.0u l=5.0u"
    expect_equal [lindex $lines 5] "XM1 D G S W sg13_hv_pmos w=4.0u l=0.45u ng=2"
}
