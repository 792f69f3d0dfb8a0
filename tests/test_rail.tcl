# ============================================================================
#  test_rail.tcl    VCC rail resistance of the routed block
# ============================================================================

proc rail_case {name} {
    return [repo_path tests cases rail $name.rpt]
}

proc rail_figures {} {
    return [dict create \
        design         jeml_block \
        database       build/block/6_final.odb \
        net            VCC \
        layer          Metal1 \
        sheet_ohm_sq   0.135 \
        rail_width_um  2.0 \
        rails          2 \
        straps         5 \
        cells          9 \
        largest_gap_um 40.0 \
        farthest_cell  buf_0_0 \
        cell_x_um      67.44 \
        strap_x_um     79.6 \
        distance_um    12.16 \
        resistance_ohm 0.8208]
}

# ---- farthest cell ---------------------------------------------------------------

check rail/farthest-far-first {
    set result [jeml::rail::farthest {{far 10.0} {near 38.0}} {40.0 80.0}]
    expect_values $result {far 30.0}
}

check rail/farthest-far-last {
    set result [jeml::rail::farthest {{near 38.0} {far 10.0}} {40.0 80.0}]
    expect_values $result {far 30.0}
}

# Straps at 40 and 80 um meet at 60 um, so 60.5 um belongs to the strap at 80.
check rail/past-midpoint {
    expect_values [jeml::rail::nearest 60.5 {40.0 80.0}] 80.0
    expect_values [jeml::rail::nearest 60.5 {80.0 40.0}] 80.0
    expect_values [jeml::rail::farthest {{past 60.5}} {40.0 80.0}] {past 19.5}
}

fails rail/farthest-no-straps {
    jeml::rail::farthest {{buf_0_0 67.44}} {}
} {no strap on the rail}

fails rail/farthest-no-cells {
    jeml::rail::farthest {} {39.6 79.6}
} {no cell on the rail}

# ---- resistance --------------------------------------------------------------------

check rail/resistance-by-hand {
    expect_near [jeml::rail::resistance 0.135 20.0 2.0] 1.35 0.0135 "20 um of 2 um Metal1 in ohm"
}

fails rail/resistance-no-sheet {
    jeml::rail::resistance 0.0 20.0 2.0
} {sheet resistance 0.0 ohm/sq is not above zero}

# The farther cell sits on the narrower rail, whose width sets the resistance.
check rail/figures-two-rails {
    set rails [list \
        [dict create label upper x0 9.6 x1 96.96 width 2.0 straps {39.6 79.6} \
            cells {{bias_1 33.6} {buf_1_0 67.44}}] \
        [dict create label lower x0 9.6 x1 96.96 width 1.0 straps {39.6} \
            cells {{bias_0 33.6} {buf_0_0 67.44}}]]
    set figures [jeml::rail::figures 0.135 $rails]
    expect_equal [dict get $figures farthest_cell] buf_0_0
    expect_values [dict get $figures rail_width_um] 1.0
    expect_values [dict get $figures distance_um] 27.84
    expect_values [dict get $figures strap_x_um] 39.6
    expect_values [dict get $figures largest_gap_um] 57.36
    expect_equal [dict get $figures straps] 3
    expect_equal [dict get $figures cells] 4
    expect_near [dict get $figures resistance_ohm] 3.7584 1e-9 "resistance in ohm"
}

fails rail/figures-rail-without-cell {
    jeml::rail::figures 0.135 [list [dict create label "VCC rail at y 50.400 um" \
        x0 9.6 x1 96.96 width 2.0 straps {39.6 79.6} cells {}]]
} {VCC rail at y 50.400 um has no cell}

# ---- report ------------------------------------------------------------------------

check rail/text-header {
    set text [jeml::rail::text [rail_figures]]
    expect_match "# rail.rpt    VCC rail resistance of jeml_block\n# Written by block/rail.tcl *" $text
    expect_match "*centre x to the nearest strap x*" $text
    expect_contains "resistance_ohm   0.8208" [split $text \n] "rail report"
}

check rail/read-round-trip {
    set figures [rail_figures]
    set path [write_text [work_path rail round.rpt] [jeml::rail::text $figures]]
    set back [jeml::rail::read $path]
    expect_equal [lsort [dict keys $back]] [lsort [dict keys $figures]]
    dict for {key value} $figures {
        expect_values [dict get $back $key] $value $key
    }
}

check rail/read-good {
    set figures [jeml::rail::read [rail_case good]]
    expect_equal [dict get $figures farthest_cell] buf_0_0
    expect_near [dict get $figures distance_um] 12.16 1e-9 "distance in um"
    expect_near [dict get $figures resistance_ohm] 0.8208 1e-9 "resistance in ohm"
}

fails rail/read-missing {
    jeml::rail::read [rail_case no_such_report]
} {rail report '*no_such_report.rpt' cannot be read}

fails rail/read-lacking {
    jeml::rail::read [rail_case lacking]
} {rail report '*lacking.rpt' lacks distance_um}

fails rail/read-garbled {
    jeml::rail::read [rail_case garbled]
} {rail report '*garbled.rpt' has a garbled line 'sheet_ohm_sq=0.135'}

fails rail/read-word-resistance {
    jeml::rail::read [rail_case word]
} {rail report '*word.rpt' gives resistance_ohm as 'O.8208', no number}
