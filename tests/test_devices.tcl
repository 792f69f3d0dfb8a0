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

# ---- thick-oxide MOS sizes -------------------------------------------------------

check devices/hv-nmos-least {
    jeml::devices::check_params m1 sg13_hv_nmos {w 0.15 l 0.45 ng 1}
}

fails devices/hv-nmos-l-0.44 {
    jeml::devices::check_params m1 sg13_hv_nmos {w 2.0 l 0.44 ng 1}
} {m1: sg13_hv_nmos l 0.44 um is below Gat.a3 (0.45 um)}

check devices/hv-pmos-least {
    jeml::devices::check_params m2 sg13_hv_pmos {w 0.15 l 0.40 ng 1}
}

fails devices/hv-pmos-l-0.39 {
    jeml::devices::check_params m2 sg13_hv_pmos {w 2.0 l 0.39 ng 1}
} {m2: sg13_hv_pmos l 0.39 um is below Gat.a4 (0.40 um)}

fails devices/hv-nmos-w-0.14 {
    jeml::devices::check_params m1 sg13_hv_nmos {w 0.14 l 0.45 ng 1}
} {m1: sg13_hv_nmos finger width 0.140 um (w / ng) is below Act.a (0.15 um)}

fails devices/hv-pmos-finger-0.14 {
    jeml::devices::check_params m2 sg13_hv_pmos {w 0.28 l 0.40 ng 2}
} {m2: sg13_hv_pmos finger width 0.140 um (w / ng) is below Act.a (0.15 um)}

# A finger of a device with more fingers carries a source via.
check devices/hv-pmos-strap-least {
    jeml::devices::check_params m2 sg13_hv_pmos {w 1.2 l 0.40 ng 3}
}

fails devices/hv-pmos-strap-0.39 {
    jeml::devices::check_params m2 sg13_hv_pmos {w 0.78 l 0.40 ng 2}
} {m2: sg13_hv_pmos finger width 0.390 um is below 0.40 um, which the source via of a device with 2 fingers needs}

fails devices/hv-nmos-l-off-grid {
    jeml::devices::check_params m1 sg13_hv_nmos {w 2.0 l 0.455 ng 1}
} {m1: sg13_hv_nmos l 0.455 um is off the 10 nm grid}

fails devices/hv-nmos-finger-off-grid {
    jeml::devices::check_params m1 sg13_hv_nmos {w 1.0 l 0.45 ng 3}
} {m1: sg13_hv_nmos finger width (w / ng = 1.0 / 3 um) is off the 10 nm grid}

fails devices/hv-nmos-w-odd-nm {
    jeml::devices::check_params m1 sg13_hv_nmos {w 0.155 l 0.45 ng 1}
} {m1: sg13_hv_nmos finger width (w / ng = 0.155 / 1 um) is off the 10 nm grid}

fails devices/hv-nmos-ng-0 {
    jeml::devices::check_params m1 sg13_hv_nmos {w 2.0 l 0.45 ng 0}
} {m1: sg13_hv_nmos ng '0' is not a whole number of 1 or more}

fails devices/hv-nmos-ng-fraction {
    jeml::devices::check_params m1 sg13_hv_nmos {w 2.0 l 0.45 ng 1.5}
} {m1: sg13_hv_nmos ng '1.5' is not a whole number of 1 or more}

fails devices/hv-nmos-w-word {
    jeml::devices::check_params m1 sg13_hv_nmos {w wide l 0.45 ng 1}
} {m1: sg13_hv_nmos w 'wide' is no number}

foreach key {w l ng} {
    fails devices/hv-nmos-without-$key [list jeml::devices::check_params m1 sg13_hv_nmos \
        [dict remove {w 2.0 l 0.45 ng 1} $key]] "m1: sg13_hv_nmos needs $key"
}

fails devices/hv-pmos-unknown-parameter {
    jeml::devices::check_params m2 sg13_hv_pmos {w 2.0 l 0.45 ng 1 m 2}
} {m2: sg13_hv_pmos has no parameter 'm'}

# ---- MIM capacitor sizes ----------------------------------------------------------

check devices/cmim-least {
    jeml::devices::check_params c1 cap_cmim {w 2.0 l 2.0}
}

check devices/cmim-largest {
    jeml::devices::check_params c1 cap_cmim {w 30.0 l 30.0}
}

fails devices/cmim-w-1.99 {
    jeml::devices::check_params c1 cap_cmim {w 1.99 l 5.0}
} {c1: cap_cmim w 1.99 um is below 2.00 um, the least side that Magic's generator draws (MIM.a allows 1.14 um)}

fails devices/cmim-l-1.99 {
    jeml::devices::check_params c1 cap_cmim {w 5.0 l 1.99}
} {c1: cap_cmim l 1.99 um is below 2.00 um, *}

fails devices/cmim-w-30.01 {
    jeml::devices::check_params c1 cap_cmim {w 30.01 l 5.0}
} {c1: cap_cmim w 30.01 um is above 30.0 um, the largest side that Magic's generator draws}

fails devices/cmim-off-grid {
    jeml::devices::check_params c1 cap_cmim {w 5.005 l 5.0}
} {c1: cap_cmim w 5.005 um is off the 10 nm grid}

fails devices/cmim-without-l {
    jeml::devices::check_params c1 cap_cmim {w 5.0}
} {c1: cap_cmim needs l}

fails devices/cmim-unknown-parameter {
    jeml::devices::check_params c1 cap_cmim {w 5.0 l 5.0 m 2}
} {c1: cap_cmim has no parameter 'm'}

# ---- SPICE parameters -------------------------------------------------------------

check devices/spice-params {
    expect_equal [jeml::devices::spice_params sg13_hv_nmos {w 2.0 l 0.45 ng 1}] "w=2.0u l=0.45u ng=1"
    expect_equal [jeml::devices::spice_params sg13_hv_pmos {w 4.0 l 0.45 ng 2}] "w=4.0u l=0.45u ng=2"
    expect_equal [jeml::devices::spice_params cap_cmim {w 5.0 l 5.0}] "w=5.0u l=5.0u"
    expect_equal [jeml::devices::spice_params rppd {w 1.0 l 2.36}] "w=1.0u l=2.36u"
}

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
    expect_equal [jeml::devices::terminals sg13_hv_nmos] {d g s b}
    expect_equal [jeml::devices::terminals sg13_hv_pmos] {d g s b}
    expect_equal [jeml::devices::terminals cap_cmim] {1 2}
}

check devices/no-extblock-for-new-kinds {
    foreach kind {sg13_hv_nmos sg13_hv_pmos cap_cmim} {
        expect_equal [jeml::devices::needs_extblock $kind] 0 $kind
    }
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

# Points as Magic's generator draws them, to the tenth of a nanometre.
check devices/terminal-point-hv-nmos {
    set params {w 2.0 l 0.45 ng 1}
    expect_values [jeml::devices::terminal_point sg13_hv_nmos $params d] {metal1 -0.415 -0.095}
    expect_values [jeml::devices::terminal_point sg13_hv_nmos $params g] {metal1 0 1.195}
    expect_values [jeml::devices::terminal_point sg13_hv_nmos $params s] {metal1 0.415 -0.095}
}

check devices/terminal-point-hv-pmos-two-fingers {
    set params {w 4.0 l 0.45 ng 2}
    expect_values [jeml::devices::terminal_point sg13_hv_pmos $params d] {metal1 -0.83 -0.095}
    expect_values [jeml::devices::terminal_point sg13_hv_pmos $params g] {metal1 -0.415 1.195}
    expect_values [jeml::devices::terminal_point sg13_hv_pmos $params s] {metal2 0 -0.095}
}

# A dogbone finger has its contacts 0.03 um further out; at 0.15 um the gate
# contact moves out by 0.01 um and the fingers by 0.005 um down.
check devices/terminal-point-hv-nmos-dogbone {
    set params {w 0.15 l 0.45 ng 1}
    expect_values [jeml::devices::terminal_point sg13_hv_nmos $params d] {metal1 -0.445 -0.1}
    expect_values [jeml::devices::terminal_point sg13_hv_nmos $params g] {metal1 0 0.275}
    set params {w 0.2 l 0.45 ng 1}
    expect_values [jeml::devices::terminal_point sg13_hv_nmos $params d] {metal1 -0.445 -0.095}
}

check devices/terminal-point-cmim {
    expect_values [jeml::devices::terminal_point cap_cmim {w 5.0 l 5.0} 1] {metal3 0 3.71}
    expect_values [jeml::devices::terminal_point cap_cmim {w 5.0 l 5.0} 2] {metal3 0 -2.8}
}

fails devices/terminal-point-hv-pmos-b {
    jeml::devices::terminal_point sg13_hv_pmos {w 4.0 l 0.45 ng 2} b
} {sg13_hv_pmos has no drawn terminal 'b'}

fails devices/terminal-point-cmim-3 {
    jeml::devices::terminal_point cap_cmim {w 5.0 l 5.0} 3
} {cap_cmim has no drawn terminal '3'}

# Every drawn terminal lies inside the outline and on the metal the device
# lists for its layer.
check devices/terminal-points-inside {
    foreach {kind params} {
        sg13_hv_nmos {w 0.15 l 0.45 ng 1}
        sg13_hv_nmos {w 2.0 l 0.45 ng 1}
        sg13_hv_nmos {w 1.2 l 0.5 ng 3}
        sg13_hv_pmos {w 0.3 l 0.40 ng 1}
        sg13_hv_pmos {w 4.0 l 0.45 ng 2}
        sg13_hv_pmos {w 8.0 l 1.0 ng 4}
        cap_cmim     {w 2.0 l 2.0}
        cap_cmim     {w 12.0 l 5.0}
    } {
        lassign [jeml::devices::outline $kind $params] x0 y0 x1 y1
        foreach terminal [jeml::devices::terminals $kind] {
            if {[catch {jeml::devices::terminal_point $kind $params $terminal} point]} {
                continue
            }
            lassign $point layer x y
            expect_true {$x > $x0 && $x < $x1 && $y > $y0 && $y < $y1} "$kind $params $terminal inside the outline"
            if {$layer eq "metal2"} {
                continue
            }
            set found 0
            foreach rect [jeml::devices::metal_rects $kind $params] {
                lassign $rect rect_layer rx0 ry0 rx1 ry1
                if {$rect_layer eq $layer && $x >= $rx0 && $x <= $rx1 && $y >= $ry0 && $y <= $ry1} {
                    set found 1
                }
            }
            expect_true {$found} "$kind $params $terminal on its $layer"
        }
    }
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

# Outlines hold the ThickGateOx that Magic writes, and the NWell of a PMOS.
check devices/outline-hv-nmos {
    expect_values [jeml::devices::outline sg13_hv_nmos {w 2.0 l 0.45 ng 1}] {-0.835 -1.365 0.835 1.275}
    expect_values [jeml::devices::outline sg13_hv_nmos {w 0.15 l 0.45 ng 1}] {-0.875 -0.9 0.875 0.7}
}

check devices/outline-hv-pmos {
    expect_values [jeml::devices::outline sg13_hv_pmos {w 4.0 l 0.45 ng 2}] {-1.6 -1.715 1.6 1.525}
}

check devices/outline-cmim {
    expect_values [jeml::devices::outline cap_cmim {w 5.0 l 5.0}] {-3.1 -3.1 3.1 4.34}
    expect_values [jeml::devices::outline cap_cmim {w 2.0 l 2.0}] {-1.6 -1.6 1.6 2.84}
}

# ---- straps of a device with more fingers -----------------------------------------

check devices/straps-one-finger {
    expect_equal [jeml::devices::mos_straps {w 2.0 l 0.45 ng 1}] {{} {}}
}

check devices/straps-three-fingers {
    lassign [jeml::devices::mos_straps {w 1.2 l 0.5 ng 3}] shapes vias
    expect_equal [llength $vias] 2 "source vias"
    expect_values [lindex $vias 0] {via1 -0.44 -0.095}
    expect_values [lindex $vias 1] {via1 1.32 -0.095}
    expect_values [lindex $shapes end] {metal2 -0.54 -0.24 1.42 0.05}
    expect_values [lindex $shapes end-1] {metal1 -1.45 -0.685 0.57 -0.425}
}

# The drain bar keeps M1.b from the source pads and from a 0.30 um wire on
# the drain point, and the gate bar keeps it from the source pads.
check devices/straps-clearances {
    foreach params {{w 0.8 l 0.40 ng 2} {w 1.2 l 0.45 ng 3} {w 8.0 l 1.0 ng 4}} {
        set geometry [jeml::devices::mos_geometry $params]
        set y0 [dict get $geometry y0]
        lassign [jeml::devices::mos_straps $params] shapes
        set bar_top -1e9
        set bar_width 0
        set pad_top -1e9
        set pad_bottom 1e9
        foreach shape $shapes {
            lassign $shape layer x0 bottom x1 top
            if {$layer ne "metal1"} {
                continue
            }
            if {$top > $y0} {
                set pad_top [expr {max($pad_top, $top)}]
                set pad_bottom [expr {min($pad_bottom, $bottom)}]
            } elseif {$x1 - $x0 > $bar_width} {
                set bar_width [expr {$x1 - $x0}]
                set bar_top $top
            }
        }
        set gap [expr {min($pad_bottom, $y0 - 0.15) - $bar_top}]
        expect_true {$gap >= 0.18 - 1e-9} "$params drain bar clearance $gap"
        set gap [expr {[dict get $geometry gate_y] - 0.08 - $pad_top}]
        expect_true {$gap >= 0.18 - 1e-9} "$params gate bar clearance $gap"
    }
}

# ---- metal on the template's layers -----------------------------------------------

check devices/metal-rects {
    expect_values [lindex [jeml::devices::metal_rects sg13_hv_nmos {w 2.0 l 0.45 ng 1}] 0] \
        {metal1 -0.545 -1.025 0.545 1.205}
    expect_values [lindex [jeml::devices::metal_rects sg13_hv_pmos {w 4.0 l 0.45 ng 2}] 0] \
        {metal1 -0.96 -1.465 0.96 1.205}
    lassign [jeml::devices::metal_rects cap_cmim {w 5.0 l 5.0}] top bottom
    expect_values $top {metal3 -0.2 3.51 0.2 3.91}
    expect_values $bottom {metal3 -0.2 -3.0 0.2 -2.6}
    expect_equal [jeml::devices::metal_rects rppd {w 1.0 l 2.0}] {}
}

check devices/orient {
    expect_equal [jeml::devices::orient 0 1 2] {1 2}
    expect_equal [jeml::devices::orient 90 1 2] {2 -1}
    expect_equal [jeml::devices::orient 180 1 2] {-1 -2}
    expect_equal [jeml::devices::orient 270 1 2] {-2 1}
}

fails devices/orient-45 {
    jeml::devices::orient 45 1 2
} {orientation '45' is not one of 0 90 180 270 h v}

check devices/place-rect {
    expect_equal [jeml::devices::place_rect {-1 -2 3 4} 0 10 20] {9 18 13 24}
    expect_equal [jeml::devices::place_rect {-1 -2 3 4} 90 10 20] {8 17 14 21}
    expect_equal [jeml::devices::place_rect {-1 -2 3 4} 180 10 20] {7 16 11 22}
    expect_equal [jeml::devices::place_rect {-1 -2 3 4} 270 10 20] {6 19 12 23}
}

fails devices/place-rect-bad-orientation {
    jeml::devices::place_rect {-1 -2 3 4} 360 10 20
} {orientation '360' is not one of 0 90 180 270 h v}
