# ============================================================================
#  test_template.tcl    row template: width, tracks, pins, rails
# ============================================================================

# ---- cell width in sites -----------------------------------------------------

check template/width-41-sites {
    expect_equal [jeml::template::width 41] 19.680
}

check template/width-1-site {
    expect_equal [jeml::template::width 1] 0.480
}

fails template/width-0-sites {
    jeml::template::width 0
} {cell width must be a whole number of sites, got '0'}

fails template/width-fraction {
    jeml::template::width 1.5
} {cell width must be a whole number of sites, got '1.5'}

fails template/width-word {
    jeml::template::width wide
} {cell width must be a whole number of sites*}

# ---- cell width in um --------------------------------------------------------

check template/check-width-19.68 {
    expect_equal [jeml::template::check_width 19.68] 41
}

fails template/check-width-19.70 {
    jeml::template::check_width 19.70
} {cell width 19.70 um is off the 0.48 um pitch}

fails template/check-width-19.685 {
    jeml::template::check_width 19.685
} {*off the 0.48 um pitch*}

fails template/check-width-zero {
    jeml::template::check_width 0
} {cell width '0' is no positive number}

fails template/check-width-negative {
    jeml::template::check_width -0.48
} {cell width '-0.48' is no positive number}

fails template/check-width-word {
    jeml::template::check_width wide
} {cell width 'wide' is no positive number}

# ---- pin tracks ----------------------------------------------------------------

check template/track-1 {
    expect_equal [jeml::template::track_x 1 41] 0.480
}

check template/track-sites-less-one {
    expect_equal [jeml::template::track_x 40 41] 19.200
}

fails template/track-0 {
    jeml::template::track_x 0 41
} {pin track '0' is outside the cell (1 to 40)}

fails template/track-sites {
    jeml::template::track_x 41 41
} {pin track '41' is outside the cell (1 to 40)}

fails template/track-fraction {
    jeml::template::track_x 2.5 41
} {pin track '2.5' is outside the cell*}

check template/pin-rect {
    expect_equal [jeml::template::pin_rect 2 41] {0.860 10.08 1.060 15.12}
}

check template/pin-rect-last-track {
    expect_equal [jeml::template::pin_rect 40 41] {19.100 10.08 19.300 15.12}
}

fails template/pin-rect-track-sites {
    jeml::template::pin_rect 41 41
} {*outside the cell*}

# ---- rails and bias track ------------------------------------------------------

check template/rails {
    set rails [jeml::template::rail_rects 41]
    expect_equal [dict keys $rails] {VEE VCC}
    expect_equal [dict get $rails VEE] {0 -1.000 19.680 1.000}
    expect_equal [dict get $rails VCC] {0 24.200 19.680 26.200}
}

check template/bias-tracks {
    set tracks [jeml::template::track_rects 41]
    expect_equal [dict keys $tracks] {VCS VREF}
    expect_equal [dict get $tracks VCS] {0 3.060 19.680 3.660}
    expect_equal [dict get $tracks VREF] {0 3.900 19.680 4.500}
}

fails template/rails-0-sites {
    jeml::template::rail_rects 0
} {cell width must be a whole number of sites*}

# ---- grid ----------------------------------------------------------------------

check template/on-grid {
    foreach value {0 0.005 12.345 -0.005 19.68} {
        expect_true {[jeml::template::on_grid $value]} "$value on the 5 nm grid"
    }
}

check template/off-grid {
    foreach value {0.003 0.0075 12.347 -0.003 21.503} {
        expect_true {![jeml::template::on_grid $value]} "$value off the 5 nm grid"
    }
}
