# ============================================================================
#  test_layout.tcl    Magic script text of the layout builder
# ============================================================================

proc pair {} {
    return [jeml::source::read [repo_path tests cases ecl_pair_1.tcl]]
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
    expect_equal [jeml::layout::tap_lines {0.48 -0.30 19.20 0.30}] [list \
        "box 0.480um -0.300um 19.200um 0.300um" "paint psd" \
        "box 0.550um -0.230um 19.130um 0.230um" "paint psc"]
}
