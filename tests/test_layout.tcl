# ============================================================================
#  test_layout.tcl    Magic script text of the layout builder
# ============================================================================

proc pair {} {
    return [jeml::source::read [repo_path tests cases ecl_pair_1.tcl]]
}

proc hv_case {} {
    return [jeml::source::read [repo_path tests cases mos ecl_hvcase_1.tcl]]
}

proc script_lines {cell} {
    return [split [jeml::layout::script $cell /devices /out] \n]
}

proc count {line lines} {
    return [llength [lsearch -all -exact $lines $line]]
}

# ---- device cells ----------------------------------------------------------------

check layout/device-cell-names {
    expect_equal [jeml::layout::device_cell npn13G2 {Nx 10}] npn13G2_nx10
    expect_equal [jeml::layout::device_cell rppd {w 1.0 l 2.36}] rppd_w1p0_l2p36
    expect_equal [jeml::layout::device_cell rsil {w 0.50 l 1.0}] rsil_w0p50_l1p0
}

check layout/device-cells-shared {
    expect_equal [jeml::layout::device_cells [pair]] \
        {rppd_w1p0_l2p36 {rppd {w 1.0 l 2.36}} npn13G2_nx2 {npn13G2 {Nx 2}}}
}

check layout/device-cells-made-once {
    set lines [script_lines [pair]]
    expect_equal [count "gds read /devices/npn13G2_nx2.gds" $lines] 1 "npn13G2_nx2 reads"
    expect_equal [count "cellname rename \[instance list celldef generated\] rppd_w1p0_l2p36" $lines] 1 \
        "rppd_w1p0_l2p36 renames"
    expect_contains "magic::gencell sg13g2::rppd generated w 1.0 l 2.36 guard 0 bar 0 vias 0" $lines
}

check layout/device-cells-before-cell {
    set lines [script_lines [pair]]
    set load [lsearch -exact $lines "load ecl_pair_1 -silent"]
    expect_true {$load > 0} "load of ecl_pair_1"
    foreach index [lsearch -all -regexp $lines {^(gds read|magic::gencell)}] {
        expect_true {$index < $load} "device cell at line $index made before the load"
    }
}

check layout/rsil-generator {
    set cell [pair]
    dict set cell devices rc1 kind rsil
    set lines [script_lines $cell]
    expect_contains "magic::gencell sg13g2::rsil generated w 1.0 l 2.36 guard 0 bar 0 vias 0" $lines
    expect_contains "getcell rsil_w1p0_l2p36 0 child 0 0 parent 4.525um 21.500um" $lines
}

# ---- placement -------------------------------------------------------------------

check layout/placement {
    set lines [script_lines [pair]]
    foreach {device name x y} {
        q1  npn13G2_nx2     3.600  12.600
        q2  npn13G2_nx2     12.400 12.600
        rc1 rppd_w1p0_l2p36 4.525  21.500
        rc2 rppd_w1p0_l2p36 13.325 21.500
    } {
        set index [lsearch -exact $lines "getcell $name 0 child 0 0 parent ${x}um ${y}um"]
        expect_true {$index > 0} "getcell of $device"
        expect_equal [lindex $lines $index+1] "identify $device"
    }
}

check layout/placement-rotated {
    set cell [pair]
    dict set cell devices rc2 orientation 90
    expect_contains "getcell rppd_w1p0_l2p36 90 child 0 0 parent 13.325um 21.500um" [script_lines $cell]
}

# ---- template, pins and views ----------------------------------------------------

check layout/rails-and-tracks {
    set lines [script_lines [pair]]
    foreach {box layer} {
        {box 0.000um -1.000um 19.200um 1.000um}   metal1
        {box 0.000um 24.200um 19.200um 26.200um}  metal1
        {box 0.000um 3.060um 19.200um 3.660um}    metal3
        {box 0.000um 3.900um 19.200um 4.500um}    metal3
    } {
        set index [lsearch -exact $lines $box]
        expect_true {$index > 0} "'$box'"
        expect_equal [lindex $lines $index+1] "paint $layer"
    }
}

check layout/ports-in-order {
    set lines [script_lines [pair]]
    set order 0
    foreach port {Y Y_N A A_N VCC VEE VCS VREF} {
        set index [lsearch -glob $lines "label $port FreeSans *"]
        expect_true {$index > 0} "label of $port"
        expect_equal [lindex $lines $index+1] "port make [incr order]"
    }
}

check layout/signal-pin {
    set lines [script_lines [pair]]
    set index [lsearch -exact $lines "label A FreeSans 0.2um 0 0 0 c metal2"]
    expect_equal [lrange $lines $index-2 $index+3] [list \
        "box 0.860um 10.080um 1.060um 15.120um" \
        "paint metal2" \
        "label A FreeSans 0.2um 0 0 0 c metal2" \
        "port make 3" \
        "port A class input" \
        "port A use signal"]
}

# Rail labels are clipped to the cell to keep them out of the next row.
check layout/rail-labels-inside-cell {
    set lines [script_lines [pair]]
    set index [lsearch -exact $lines "label VEE FreeSans 0.2um 0 0 0 c metal1"]
    expect_equal [lindex $lines $index-1] "box 0.000um 0.000um 19.200um 1.000um"
    set index [lsearch -exact $lines "label VCC FreeSans 0.2um 0 0 0 c metal1"]
    expect_equal [lindex $lines $index-1] "box 0.000um 24.200um 19.200um 25.200um"
}

check layout/script-ends-with-views {
    set lines [script_lines [pair]]
    expect_equal [lindex $lines 0] "drc off"
    expect_equal [lrange $lines end-6 end] [list \
        "box 0.000um 0.000um 19.200um 25.200um" \
        "property FIXED_BBOX \[box values\]" \
        "select top cell" \
        "cd /out" \
        "writeall force" \
        "gds write ecl_pair_1.gds" \
        "quit -noprompt"]
}

# ---- wires, vias and taps --------------------------------------------------------

check layout/wire-lines {
    set wire {layer metal1 width 0.30 net Y points {{0 0} {1 0} {1 2}}}
    expect_equal [jeml::layout::wire_lines $wire] [list \
        "box -0.150um -0.150um 1.150um 0.150um" "paint metal1" \
        "box 0.850um -0.150um 1.150um 2.150um" "paint metal1"]
}

check layout/via-lines {
    set via {kind via2 net VCS x 1.0 y 1.0 columns 2 rows 1}
    expect_equal [jeml::layout::via_lines $via] [list \
        "box 0.900um 0.855um 1.100um 1.145um" "paint metal2" \
        "box 0.855um 0.855um 1.145um 1.145um" "paint metal3" \
        "box 0.900um 0.900um 1.100um 1.100um" "paint via2" \
        "box 1.320um 0.855um 1.520um 1.145um" "paint metal2" \
        "box 1.275um 0.855um 1.565um 1.145um" "paint metal3" \
        "box 1.320um 0.900um 1.520um 1.100um" "paint via2"]
}

check layout/tap-lines {
    set lines [jeml::layout::tap_lines {0.48 -0.30 19.20 0.30}]
    expect_equal [lrange $lines 0 5] [list \
        "box 0.480um -0.300um 19.200um 0.300um" "paint psd" \
        "box 0.550um -0.230um 19.130um 0.230um" "paint metal1" \
        "box 0.640um -0.080um 0.800um 0.080um" "paint psc"]
    expect_equal [lrange $lines end-1 end] [list "box 18.880um -0.080um 19.040um 0.080um" "paint psc"]
    expect_equal [llength [lsearch -all -exact $lines "paint psc"]] 39 "cuts"
}

check layout/ntap-lines {
    expect_equal [jeml::layout::ntap_lines {4.80 17.00 5.40 19.00}] [list \
        "box 4.560um 16.760um 5.640um 19.240um" "paint nwell" \
        "box 4.800um 17.000um 5.400um 19.000um" "paint nsd" \
        "box 4.870um 17.070um 5.330um 18.930um" "paint metal1" \
        "box 4.960um 17.140um 5.120um 17.300um" "paint nsc" \
        "box 4.960um 17.560um 5.120um 17.720um" "paint nsc" \
        "box 4.960um 17.980um 5.120um 18.140um" "paint nsc" \
        "box 4.960um 18.400um 5.120um 18.560um" "paint nsc"]
}

# Two cells that share the VEE rail, at any whole number of sites apart,
# put their tie cuts on the same places where the ties overlap.
check layout/tie-cuts-shared {
    set one [jeml::layout::tie_cuts {0.55 -0.23 19.13 0.23}]
    foreach {offset right} {0.0 13.85 4.8 18.65 7.2 12.0} {
        set other {}
        foreach cut [jeml::layout::tie_cuts [list 0.55 -0.23 $right 0.23]] {
            lassign $cut x y
            set x [expr {$x + $offset}]
            if {$x < 19.13} {
                lappend other [list [format %.3f $x] $y]
            }
        }
        foreach cut $other {
            expect_true {$cut in $one} "cut $cut of the cell $offset um along"
        }
    }
}

check layout/tie-cuts-on-rail-lattice {
    expect_equal [jeml::layout::tie_cuts {0.55 24.97 2.0 25.43}] {{0.720 25.200} {1.200 25.200} {1.680 25.200}}
}

fails layout/tie-without-cut {
    jeml::layout::tap_lines {0.80 -0.30 1.20 0.30}
} {tie '0.80 -0.30 1.20 0.30' holds no contact on the tie lattice}

# ---- thick-oxide devices --------------------------------------------------------

check layout/hv-device-cell-names {
    expect_equal [jeml::layout::device_cell sg13_hv_nmos {w 2.0 l 0.45 ng 1}] sg13_hv_nmos_w2p0_l0p45_ng1
    expect_equal [jeml::layout::device_cell sg13_hv_pmos {w 4.0 l 0.45 ng 2}] sg13_hv_pmos_w4p0_l0p45_ng2
    expect_equal [jeml::layout::device_cell cap_cmim {w 5.0 l 5.0}] cap_cmim_w5p0_l5p0
}

# The generator takes the width of one finger; one finger keeps its own pad.
check layout/hv-generator-lines {
    set lines [script_lines [hv_case]]
    expect_contains "magic::gencell sg13g2::sg13_hv_pmos generated w 2.000 l 0.45 nf 2 m 1 guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0" $lines
    expect_contains "magic::gencell sg13g2::sg13_hv_nmos generated w 2.000 l 0.45 nf 1 m 1 guard 0 topc 1 botc 0 conn_gates 0 viasrc 0 viadrn 0 viagate 0" $lines
    expect_contains "magic::gencell sg13g2::cap_cmim generated w 5.0 l 5.0" $lines
    expect_contains "cellname rename \[instance list celldef generated\] sg13_hv_pmos_w4p0_l0p45_ng2" $lines
}

check layout/hv-straps-in-device-cell {
    set lines [script_lines [hv_case]]
    set load [lsearch -exact $lines "load sg13_hv_pmos_w4p0_l0p45_ng2 -silent"]
    set next [lsearch -start $load -glob $lines "load *_scratch -silent"]
    expect_true {$load > 0 && $next > $load} "load of the PMOS cell"
    set body [lrange $lines $load $next]
    expect_contains "box -0.960um -1.465um 0.960um -1.205um" $body "PMOS cell"
    expect_contains "paint via1" $body "PMOS cell"
    expect_contains "box -0.180um -0.240um 0.180um 0.050um" $body "PMOS cell"
}

check layout/hv-terminal-checks {
    set lines [script_lines [hv_case]]
    foreach {name terminal layer} {
        sg13_hv_nmos_w2p0_l0p45_ng1 d metal1
        sg13_hv_nmos_w2p0_l0p45_ng1 g metal1
        sg13_hv_pmos_w4p0_l0p45_ng2 s metal2
        cap_cmim_w5p0_l5p0          1 metal3
        cap_cmim_w5p0_l5p0          2 metal3
    } {
        set index [lsearch -glob $lines "*error \{$name has no $layer at terminal $terminal *"]
        expect_true {$index > 0} "check of $name $terminal"
        expect_equal [lindex $lines $index-1] "select area [string map {metal allm} $layer]"
    }
}

check layout/cmim-stacks {
    set lines [script_lines [hv_case]]
    foreach {box layer} {
        {box -0.820um 0.000um 0.820um 4.340um}   metal6
        {box -0.310um 3.400um 0.310um 4.020um}   via5
        {box -0.100um 3.610um 0.100um 3.810um}   via3
        {box -0.100um -2.900um 0.100um -2.700um} via3
    } {
        set index [lsearch -exact $lines $box]
        expect_true {$index > 0} "'$box'"
        expect_equal [lindex $lines $index+1] "paint $layer"
    }

    # Via4 is stacked on via3 under each pad.
    set index [lsearch -exact $lines {box -0.100um -2.900um 0.100um -2.700um}]
    expect_equal [lrange $lines $index+2 $index+3] {{box -0.100um -2.900um 0.100um -2.700um} {paint via4}}
}

check layout/hv-placement-and-ntap {
    set lines [script_lines [hv_case]]
    expect_contains "getcell sg13_hv_pmos_w4p0_l0p45_ng2 180 child 0 0 parent 3.230um 18.000um" $lines
    expect_contains "box 4.560um 16.760um 5.640um 19.240um" $lines
    expect_contains "paint nwell" $lines
}

# Magic draws every device of the case and finds metal at each terminal
# point, and its cells stay inside the outlines.
check layout/hv-generator-agrees {
    set lines {"drc off" "locking disable" "snap internal" "units microns"}
    set outlines {}
    foreach {kind params} {
        sg13_hv_nmos {w 0.15 l 0.45 ng 1}
        sg13_hv_nmos {w 2.0 l 0.45 ng 1}
        sg13_hv_nmos {w 1.2 l 0.5 ng 3}
        sg13_hv_pmos {w 4.0 l 0.45 ng 2}
        sg13_hv_pmos {w 8.0 l 1.0 ng 4}
        cap_cmim     {w 2.0 l 2.0}
        cap_cmim     {w 12.0 l 5.0}
    } {
        set name [jeml::layout::device_cell $kind $params]
        if {$kind eq "cap_cmim"} {
            lappend lines {*}[jeml::layout::make_cmim $name $params]
        } else {
            lappend lines {*}[jeml::layout::make_mos $name $kind $params]
        }
        lappend lines "select top cell" "puts \"BBOX $name \[box values\]\""
        dict set outlines $name [jeml::devices::outline $kind $params]
    }
    lappend lines "quit -noprompt"
    file mkdir [work_path layout]
    set text [jeml::tools::magic [work_path layout generator.log] [join $lines \n]]
    dict for {name outline} $outlines {
        expect_true {[regexp -line "^BBOX $name (\\S+) (\\S+) (\\S+) (\\S+)\$" $text -> x0 y0 x1 y1]} "box of $name"
        lassign $outline ox0 oy0 ox1 oy1
        expect_true {$x0 >= $ox0 - 1e-6 && $y0 >= $oy0 - 1e-6 && $x1 <= $ox1 + 1e-6 && $y1 <= $oy1 + 1e-6} \
            "$name box $x0 $y0 $x1 $y1 inside $outline"
    }
}

# A table that put the drain of a longer gate on this cell would miss it.
fails layout/hv-generator-check-misses {
    set name [jeml::layout::device_cell sg13_hv_nmos {w 2.0 l 0.45 ng 1}]
    set lines [list "drc off" "locking disable" "snap internal" \
        {*}[jeml::layout::make_mos $name sg13_hv_nmos {w 2.0 l 0.45 ng 1}] \
        {*}[jeml::layout::terminal_check $name sg13_hv_nmos {w 2.0 l 1.0 ng 1} d] \
        "quit -noprompt"]
    file mkdir [work_path layout]
    jeml::tools::magic [work_path layout misses.log] [join $lines \n]
} {Magic stopped on 'sg13_hv_nmos_w2p0_l0p45_ng1 has no metal1 at terminal d (-0.690 -0.095)'*}

# A tie whose edge is off the lattice: every cut keeps 0.05 um of Metal1
# around it (M1.c1), as in the n-well tie that first showed the fault.
check layout/tie-cuts-keep-enclosure {
    set inner {14.07 20.07 14.93 20.93}
    foreach cut [jeml::layout::tie_cuts $inner] {
        lassign $cut x y
        foreach {low high value} [list 14.07 14.93 $x 20.07 20.93 $y] {
            expect_true {$value - 0.08 - $low >= 0.05 - 1e-9 && $high - $value - 0.08 >= 0.05 - 1e-9} "cut $cut inside $inner"
        }
    }
}
