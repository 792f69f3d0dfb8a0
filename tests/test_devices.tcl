# ============================================================================
#  test_devices.tcl    kit device parameters, terminals and outlines
# ============================================================================

# ---- npn13G2 Nx ------------------------------------------------------------------

check devices/npn-nx-1 {
    jeml::devices::check_params q1 npn13G2 {Nx 1}
}

check devices/npn-nx-10 {
    jeml::devices::check_params q1 npn13G2 {Nx 10}
}

fails devices/npn-nx-0 {
    jeml::devices::check_params q1 npn13G2 {Nx 0}
} {q1: Nx '0' is outside 1 to 10}

fails devices/npn-nx-11 {
    jeml::devices::check_params q1 npn13G2 {Nx 11}
} {q1: Nx '11' is outside 1 to 10}

fails devices/npn-nx-fraction {
    jeml::devices::check_params q1 npn13G2 {Nx 1.5}
} {q1: Nx '1.5' is outside 1 to 10}

fails devices/npn-without-nx {
    jeml::devices::check_params q1 npn13G2 {}
} {q1: npn13G2 needs Nx}

fails devices/npn-unknown-parameter {
    jeml::devices::check_params q1 npn13G2 {Nx 1 le 0.9}
} {q1: npn13G2 has no parameter 'le'}

# ---- rppd w and l --------------------------------------------------------------

check devices/rppd-w-0.50 {
    jeml::devices::check_params r1 rppd {w 0.50 l 2.0}
}

fails devices/rppd-w-0.495 {
    jeml::devices::check_params r1 rppd {w 0.495 l 2.0}
} {r1: rppd w 0.495 um is below Rppd.a (0.50 um)}

check devices/rppd-l-0.50 {
    jeml::devices::check_params r1 rppd {w 1.0 l 0.50}
}

fails devices/rppd-l-0.495 {
    jeml::devices::check_params r1 rppd {w 1.0 l 0.495}
} {r1: rppd l 0.495 um is below the model's lmin (0.50 um)}

fails devices/rppd-w-off-grid {
    jeml::devices::check_params r1 rppd {w 1.003 l 2.0}
} {r1: rppd w 1.003 um is off the 5 nm grid}

fails devices/rppd-l-off-grid {
    jeml::devices::check_params r1 rppd {w 1.0 l 2.362}
} {r1: rppd l 2.362 um is off the 5 nm grid}

fails devices/rppd-w-word {
    jeml::devices::check_params r1 rppd {w wide l 2.0}
} {r1: rppd w 'wide' is no number}

fails devices/rppd-without-l {
    jeml::devices::check_params r1 rppd {w 1.0}
} {r1: rppd needs l}

fails devices/rppd-unknown-parameter {
    jeml::devices::check_params r1 rppd {w 1.0 l 2.0 m 2}
} {r1: rppd has no parameter 'm'}

# ---- EXTBlock ------------------------------------------------------------------

check devices/extblock-kinds {
    expect_equal [jeml::devices::needs_extblock rppd] 1
    expect_equal [jeml::devices::needs_extblock rsil] 0
    expect_equal [jeml::devices::needs_extblock npn13G2] 0
}

fails devices/extblock-unknown-kind {
    jeml::devices::needs_extblock rhigh
} {unknown device kind 'rhigh'*}

# ---- rsil w and l --------------------------------------------------------------

check devices/rsil-w-0.50 {
    jeml::devices::check_params r1 rsil {w 0.50 l 1.0}
}

fails devices/rsil-w-0.495 {
    jeml::devices::check_params r1 rsil {w 0.495 l 1.0}
} {r1: rsil w 0.495 um is below Rsil.a (0.50 um)}

check devices/rsil-l-0.50 {
    jeml::devices::check_params r1 rsil {w 1.0 l 0.50}
}

fails devices/rsil-l-0.495 {
    jeml::devices::check_params r1 rsil {w 1.0 l 0.495}
} {r1: rsil l 0.495 um is below the model's lmin (0.50 um)}

fails devices/rsil-unknown-parameter {
    jeml::devices::check_params r1 rsil {w 1.0 l 1.0 b 0}
} {r1: rsil has no parameter 'b'}

# ---- parameter lists -----------------------------------------------------------

fails devices/odd-parameter-list {
    jeml::devices::check_params r1 rppd {w 1.0 l}
} {r1: parameters 'w 1.0 l' are not name and value pairs}

fails devices/unknown-kind {
    jeml::devices::check_params x1 pnpMPA {a 1}
} {unknown device kind 'pnpMPA' (known: npn13G2, rppd*)}

# ---- terminals -------------------------------------------------------------------

check devices/terminals {
    expect_equal [jeml::devices::terminals npn13G2] {c b e bn}
    expect_equal [jeml::devices::terminals rppd] {1 2 bn}
    expect_equal [jeml::devices::terminals rsil] {1 2 bn}
}

fails devices/terminals-unknown-kind {
    jeml::devices::terminals pnpMPA
} {unknown device kind 'pnpMPA'*}

check devices/npn-pins-nx-1 {
    set pins [jeml::devices::npn_pins 1]
    expect_equal [dict keys $pins] {c b e}
    expect_values [dict get $pins c] {metal1 -0.925 1.01 0.925 1.25}
    expect_values [dict get $pins b] {metal1 -0.975 -1.26 0.975 -1.02}
    expect_values [dict get $pins e] {metal2 -0.745 -0.785 0.745 0.77}
}

# Pins of wider devices are stretched by 1.85 um a finger.
check devices/npn-pins-nx-3 {
    set pins [jeml::devices::npn_pins 3]
    expect_values [dict get $pins c] {metal1 -0.925 1.02 4.625 1.46}
    expect_values [dict get $pins b] {metal1 -0.975 -1.26 4.675 -1.02}
    expect_values [dict get $pins e] {metal2 -0.745 -0.785 4.445 0.77}
}

check devices/terminal-point-npn {
    expect_values [jeml::devices::terminal_point npn13G2 {Nx 1} c] {metal1 0 1.13}
    expect_values [jeml::devices::terminal_point npn13G2 {Nx 1} b] {metal1 0 -1.14}
    expect_values [jeml::devices::terminal_point npn13G2 {Nx 1} e] {metal2 0 -0.0075}
    expect_values [jeml::devices::terminal_point npn13G2 {Nx 2} c] {metal1 0.925 1.24}
}

check devices/terminal-point-rppd {
    expect_values [jeml::devices::terminal_point rppd {w 1.0 l 2.36} 1] {metal1 0 1.46}
    expect_values [jeml::devices::terminal_point rppd {w 1.0 l 2.36} 2] {metal1 0 -1.46}
}

check devices/terminal-point-rsil {
    expect_values [jeml::devices::terminal_point rsil {w 1.0 l 2.0} 1] {metal1 0 1.2}
    expect_values [jeml::devices::terminal_point rsil {w 1.0 l 2.0} 2] {metal1 0 -1.2}
}

fails devices/terminal-point-npn-bn {
    jeml::devices::terminal_point npn13G2 {Nx 1} bn
} {npn13G2 has no drawn terminal 'bn'}

fails devices/terminal-point-rppd-3 {
    jeml::devices::terminal_point rppd {w 1.0 l 2.36} 3
} {rppd has no drawn terminal '3'}

# ---- outlines and orientation ----------------------------------------------------

check devices/outline-npn {
    expect_values [jeml::devices::outline npn13G2 {Nx 1}] {-3.35 -3.33 3.35 3.78}
    expect_values [jeml::devices::outline npn13G2 {Nx 2}] {-3.35 -3.33 5.2 3.78}
}

check devices/outline-rppd {
    expect_values [jeml::devices::outline rppd {w 1.0 l 2.0}] {-0.7 -1.61 0.7 1.61}
}

check devices/outline-rsil {
    expect_values [jeml::devices::outline rsil {w 1.0 l 2.0}] {-0.68 -1.53 0.68 1.53}
}

check devices/orient {
    expect_equal [jeml::devices::orient 0 1 2] {1 2}
    expect_equal [jeml::devices::orient 90 1 2] {2 -1}
    expect_equal [jeml::devices::orient 180 1 2] {-1 -2}
    expect_equal [jeml::devices::orient 270 1 2] {-2 1}
}

fails devices/orient-45 {
    jeml::devices::orient 45 1 2
} {orientation '45' is not one of 0 90 180 270}

check devices/place-rect {
    expect_equal [jeml::devices::place_rect {-1 -2 3 4} 0 10 20] {9 18 13 24}
    expect_equal [jeml::devices::place_rect {-1 -2 3 4} 90 10 20] {8 17 14 21}
    expect_equal [jeml::devices::place_rect {-1 -2 3 4} 180 10 20] {7 16 11 22}
    expect_equal [jeml::devices::place_rect {-1 -2 3 4} 270 10 20] {6 19 12 23}
}

fails devices/place-rect-bad-orientation {
    jeml::devices::place_rect {-1 -2 3 4} 360 10 20
} {orientation '360' is not one of 0 90 180 270}
