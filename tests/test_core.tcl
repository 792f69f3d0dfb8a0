# ============================================================================
#  test_core.tcl    cores placed by cell sources
# ============================================================================

variable twin [repo_path tests cases core ecl_twin_1.tcl]

# A copy of the twin case and its core folder, with edits to the cell (CELL)
# and to the pair core (CORE), each FROM occurring exactly once.
proc twin_variant {slug cell_edits {core_edits {}} {extra {}}} {
    set folder [work_path core $slug]
    file delete -force $folder
    set cell_text [read_text [repo_path tests cases core ecl_twin_1.tcl]]
    set core_text [read_text [repo_path tests cases core core pair.tcl]]
    foreach {text_var edits} [list cell_text $cell_edits core_text $core_edits] {
        foreach {from to} $edits {
            set count [regexp -all -- "***=$from" [set $text_var]]
            if {$count != 1} {
                error "variant $slug: '$from' occurs $count times"
            }
            set $text_var [string map [list $from $to] [set $text_var]]
        }
    }
    write_text [file join $folder core pair.tcl] $core_text
    foreach {name text} $extra {
        write_text [file join $folder core $name.tcl] $text
    }
    return [jeml::source::read [write_text [file join $folder ecl_twin_1.tcl] $cell_text]]
}

proc core_text {name body} {
    return "core $name \{\n    sites 20\n    pins A\n$body\n\}\n"
}

# ---- placing ---------------------------------------------------------------------

check core/twin-reads {
    variable twin
    set cell [jeml::source::read $twin]
    expect_equal [lsort [dict keys [dict get $cell devices]]] \
        {left_q1 left_q2 left_rc1 left_rc2 right_q1 right_q2 right_rc1 right_rc2}
    expect_equal [dict get $cell devices left_q1 nets] {c mid_n b A e left_tail bn VEE}
    expect_equal [dict get $cell devices right_q2 nets] {c Y b mid_n e right_tail bn VEE}
    expect_equal [dict get $cell devices right_rc2 nets] {1 VCC 2 Y bn VEE}
    expect_equal [dict exists $cell pins] 0 "pins key of a cell"
}

check core/offset {
    variable twin
    set cell [jeml::source::read $twin]
    set device [dict get $cell devices left_q1]
    expect_equal [list [dict get $device x] [dict get $device y] [dict get $device orientation]] {4.810 12.600 0}
    expect_equal [dict get $cell devices left_q2 orientation] 180
    expect_equal [lindex [dict get $cell taps] 0] {1.96 -0.300 5.96 0.300}
}

# MY mirrors about the core's own width: 9.60 - 3.85 + 10.56 = 16.31.
check core/mirrored {
    variable twin
    set cell [jeml::source::read $twin]
    set device [dict get $cell devices right_q1]
    expect_equal [list [dict get $device x] [dict get $device y] [dict get $device orientation]] {16.310 12.600 h}
    expect_equal [dict get $cell devices right_q2 orientation] v
    expect_equal [dict get $cell devices right_rc2 x] 12.360
}

# A two-cut via array keeps its cuts: 8.00 and 8.42 mirror to 12.16 and 11.74.
check core/mirrored-via-array {
    variable twin
    set cell [jeml::source::read $twin]
    set via [lindex [dict get $cell vias] 1]
    expect_equal [dict get $via net] right_tail
    expect_equal [list [dict get $via x] [dict get $via columns]] {11.740 2}
}

check core/mirrored-wire {
    variable twin
    set cell [jeml::source::read $twin]
    set wire [lindex [dict get $cell wires] 3]
    expect_equal [dict get $wire points] {{16.310 12.600} {12.160 12.600} {12.160 5.000} {16.310 5.000}}
}

check core/term-of-placed-device {
    variable twin
    set cell [jeml::source::read $twin]
    expect_equal [lindex [dict get $cell wires] end] \
        [dict create layer metal1 width 0.30 net A points {{0.960 11.460} {4.810 11.460}}]
}

# A change to the core reaches every cell that places it.
check core/change-reaches-cell {
    set cell [twin_variant resized {} {{{w 1.0 l 2.36} {3.850 21.500}} {{w 1.0 l 3.00} {3.850 21.500}}}]
    expect_equal [dict get $cell devices left_rc1 params] {w 1.0 l 3.00}
    expect_equal [dict get $cell devices right_rc1 params] {w 1.0 l 3.00}
}

check core/latch-cell {
    set cell [jeml::source::read [repo_path cells ecl_latch_1.tcl]]
    expect_equal [llength [dict keys [dict get $cell devices]]] 21
    expect_equal [dict get $cell devices core_qc1 nets] {c core_ed b ckl e core_tail bn VEE}
    expect_equal [dict get $cell devices core_rba nets] {1 core_bleed_a 2 core_ed bn VEE}
    expect_equal [dict get $cell devices core_rbc nets] {1 core_eh 2 core_bleed_b bn VEE}
    expect_equal [dict get $cell devices core_qd1 x] 23.050
    expect_equal [dict get $cell enable] CK
}

# ---- inline ----------------------------------------------------------------------

# The right pair placed inline: its devices and its inner net keep their
# names, and the template's nets pass through as with place.
check core/inline-keeps-names {
    set cell [twin_variant inline [list {place right pair} {inline pair}]]
    expect_equal [lsort [dict keys [dict get $cell devices]]] \
        {left_q1 left_q2 left_rc1 left_rc2 q1 q2 rc1 rc2}
    expect_equal [dict get $cell devices q2 nets] {c Y b mid_n e tail bn VEE}
    expect_equal [dict get $cell devices rc2 nets] {1 VCC 2 Y bn VEE}
    expect_equal [dict get $cell devices q1 x] 16.310
}

# An inner net of an inlined core joins the placer's net of that name.
check core/inline-joins-nets {
    set wire "    wire metal1 0.30 tail {16.310 12.600} {16.310 13.000}"
    set cell [twin_variant inline-join [list {place right pair} {inline pair} "Y_N Y_N\}" "Y_N Y_N\}\n$wire"]]
    set nets [lmap item [dict get $cell wires] {
        expr {[dict get $item points] eq {{16.310 12.600} {16.310 13.000}} ? [dict get $item net] : [continue]}
    }]
    expect_equal $nets tail "net of the added wire"
    expect_equal [dict get $cell devices q1 nets] {c Y_N b mid e tail bn VEE}
}

fails core/inline-twice {
    set again "    inline pair {20.160 0.000} {A A A_N A_N Y Y Y_N Y_N}"
    twin_variant inline-twice [list {place right pair} {inline pair} "Y_N Y_N\}" "Y_N Y_N\}\n$again"]
} {*inline pair: device q1 is declared twice}

fails core/inline-off-grid {
    twin_variant inline-off [list "place right pair \{10.560" "inline pair \{10.570"]
} {*inline pair: '10.570 0.000 MY' is off the template grid (0.48 um across)}

# The latch core inlines the lower level, so the latch keeps the names of
# the devices and nets that benches probe.
check core/latch-inlines-lower {
    set cell [jeml::source::read [repo_path cells ecl_latch_1.tcl]]
    expect_equal [dict get $cell devices core_qc2 nets] {c core_eh b ckl_n e core_tail bn VEE}
    expect_equal [dict get $cell devices core_qt nets] {c core_tail b VCS e core_source bn VEE}
    expect_equal [dict get $cell devices core_rcs nets] {1 core_source 2 VEE bn VEE}
}

# ---- faults ----------------------------------------------------------------------

fails core/missing {
    twin_variant missing {{place left  pair} {place left  nothere}}
} {*ecl_twin_1.tcl: place: core nothere has no source '*core/nothere.tcl'}

fails core/off-grid-across {
    twin_variant off-across {{{0.960 0.000}} {{0.970 0.000}}}
} {*place left: '0.970 0.000' is off the template grid (0.48 um across)}

fails core/off-grid-up {
    twin_variant off-up {{{0.960 0.000}} {{0.960 0.100}}}
} {*place left: '0.960 0.100' is off the template grid (0.42 um up)}

fails core/places-itself {
    twin_variant itself {} {{tap  1.000} {place inner pair {0.000 0.000} {A A A_N A_N Y Y Y_N Y_N}
    tap  1.000}}
} {*core pair: core pair places itself (through pair > pair)}

fails core/places-itself-through-another {
    twin_variant loop {} {{tap  1.000} {place inner other {0.000 0.000} {A A}
    tap  1.000}} [list other [core_text other "    place back pair {0.000 0.000} {A A}"]]
} {*core pair: core other: core pair places itself (through pair > other > pair)}

fails core/pin-without-net {
    twin_variant no-net [list "Y_N mid_n\}" "\}"]
} {*place left: pin Y_N of core pair is given no net}

fails core/unknown-pin {
    twin_variant unknown-pin [list "Y_N mid_n\}" "Y_N mid_n B b\}"]
} {*place left: core pair has no pin B}

fails core/bad-orientation {
    twin_variant turned {{{10.560 0.000 MY}} {{10.560 0.000 90}}}
} {*place right: orientation '90' is not 0 or MY}

fails core/turned-device-mirrored {
    twin_variant turned-device {} {{{3.850 5.000 180}} {{3.850 5.000 90}}}
} {*place: device right_q2 at 90 cannot be mirrored}

fails core/read-alone {
    jeml::source::read [repo_path tests cases core core pair.tcl]
} {*pair.tcl: core pair is read only where a cell places it}

fails core/port-in-core {
    twin_variant port {} {{pins  A A_N Y Y_N} {pins  A A_N Y Y_N
    port B input 4}}
} {*core pair: 'port' belongs in a cell, not in core pair}

fails core/pins-in-cell {
    twin_variant pins {{port A    input   2} {port A    input   2
    pins B}}
} {*'pins' belongs in a core, not in cell ecl_twin_1}

fails core/device-outside {
    twin_variant outside {} {{{7.800 21.500}} {{9.500 21.500}}}
} {*core pair: device rc2 reaches outside the core (8.8 19.71 10.2 23.29)}

fails core/wrong-name {
    twin_variant wrong-name {} {{core pair} {core twin}}
} {*core pair: core/pair.tcl defines core 'twin'}

fails core/no-pins {
    twin_variant no-pins {} {{    pins  A A_N Y Y_N} {}}
} {*core pair: no pins}
