# ============================================================================
#  test_block.tcl    plan, netlist and floorplan of the block
# ============================================================================

proc real_plan {} {
    return [jeml::block::plan {ecl_bias_1 ecl_buf_1} [repo_path lef]]
}

# A work LEF folder holding copies of both committed LEFs, with each FROM TO
# pair replaced once in NAME.lef.
proc work_lef {slug name args} {
    set folder [work_path block $slug]
    foreach cell {ecl_bias_1 ecl_buf_1} {
        set text [read_text [repo_path lef $cell.lef]]
        if {$cell eq $name} {
            foreach {from to} $args {
                set at [string first $from $text]
                if {$at < 0 || [string first $from $text [expr {$at + 1}]] >= 0} {
                    error "'$from' is not in $cell.lef exactly once"
                }
                set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
            }
        }
        write_text [file join $folder $cell.lef] $text
    }
    return $folder
}

# {instance {cell {pin net ...}}} of every instance line of the Verilog text.
proc instances_of {text} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s+(ecl_\w+) (\w+) \((.*)\);$} $line -> cell instance terms]} {
            continue
        }
        set connections {}
        foreach {-> pin net} [regexp -all -inline {\.(\w+)\((\w+)\)} $terms] {
            lappend connections $pin $net
        }
        dict set found $instance [list $cell $connections]
    }
    return $found
}

proc ports_of {text direction} {
    set ports {}
    foreach {-> port} [regexp -all -inline -line "^\\s+$direction\\s+(\\w+);$" $text] {
        lappend ports $port
    }
    return $ports
}

# instance to row index
proc rows_of {plan} {
    set found {}
    set row 0
    foreach cells $plan {
        foreach cell $cells {
            dict set found [lindex $cell 0] $row
        }
        incr row
    }
    return $found
}

# instance to cell name
proc cells_of {plan} {
    set found {}
    foreach cells $plan {
        foreach cell $cells {
            dict set found {*}$cell
        }
    }
    return $found
}

# ---- plan --------------------------------------------------------------------

fails block/plan-unknown-cell {
    jeml::block::plan {ecl_bias_1 ecl_nand_9} [repo_path lef]
} {the library has no cell ecl_nand_9}

fails block/plan-lef-missing {
    set empty [work_path block empty_lef]
    file mkdir $empty
    jeml::block::plan {ecl_bias_1 ecl_buf_1} $empty
} {no LEF for ecl_bias_1 at */empty_lef/ecl_bias_1.lef}

fails block/plan-lef-without-macro {
    jeml::block::plan {ecl_bias_1 ecl_buf_1} \
        [work_lef other_macro ecl_buf_1 "MACRO ecl_buf_1\n" "MACRO ecl_buf_2\n" "END ecl_buf_1\n" "END ecl_buf_2\n"]
} {*/other_macro/ecl_buf_1.lef holds no macro ecl_buf_1}

fails block/plan-lef-without-size {
    jeml::block::plan {ecl_bias_1 ecl_buf_1} [work_lef no_size ecl_buf_1 "  SIZE 19.680 BY 25.20 ;\n" ""]
} {*/no_size/ecl_buf_1.lef: macro ecl_buf_1 has no readable SIZE}

fails block/plan-lef-size-word {
    jeml::block::plan {ecl_bias_1 ecl_buf_1} [work_lef size_word ecl_buf_1 "SIZE 19.680 BY" "SIZE 19.68O BY"]
} {*/size_word/ecl_buf_1.lef: macro ecl_buf_1 has no readable SIZE}

fails block/plan-lef-pin-without-direction {
    jeml::block::plan {ecl_bias_1 ecl_buf_1} \
        [work_lef no_direction ecl_buf_1 "  PIN A_N\n    DIRECTION INPUT ;\n" "  PIN A_N\n"]
} {*/no_direction/ecl_buf_1.lef: pin A_N of ecl_buf_1 has no DIRECTION}

fails block/plan-no-bias-cell {
    jeml::block::plan {ecl_buf_1} [repo_path lef]
} {the block needs exactly one bias cell among the cells, found 0}

# Only cells/ecl_bias_1.tcl and cells/ecl_buf_1.tcl exist, so the second bias
# cell is the buffer with a LEF whose VCS pin drives.
fails block/plan-two-bias-cells {
    jeml::block::plan {ecl_bias_1 ecl_buf_1} \
        [work_lef two_bias ecl_buf_1 "  PIN VCS\n    DIRECTION INPUT ;" "  PIN VCS\n    DIRECTION OUTPUT ;"]
} {the block needs exactly one bias cell among the cells, found 2}

fails block/plan-bias-cell-alone {
    jeml::block::plan {ecl_bias_1} [repo_path lef]
} {the block needs a row cell beside the bias cell}

check block/plan-rows {
    lassign [real_plan] macros plan
    expect_equal [llength $plan] 2 "row count"
    set row 0
    foreach cells $plan {
        expect_equal [lindex $cells 0] [list bias_$row ecl_bias_1] "first cell of row $row"
        set width 0.0
        set names {}
        foreach cell $cells {
            lassign $cell instance name
            set width [expr {$width + [dict get $macros $name width]}]
            lappend names $name
        }
        expect_true {$width >= 200.0} "row $row at $width um reaching 200 um"
        expect_equal [llength [lsearch -all -exact $names ecl_bias_1]] 1 "bias cells in row $row"
        expect_true {"ecl_buf_1" in $names} "ecl_buf_1 in row $row"
        incr row
    }
    expect_equal [llength [lsort -unique [concat {*}[lmap cells $plan {lmap cell $cells {lindex $cell 0}}]]]] 18 \
        "distinct instances"
}

# ---- netlist -----------------------------------------------------------------

check block/netlist-ports {
    lassign [real_plan] macros plan
    set text [jeml::block::netlist $macros $plan]
    expect_match "*\nmodule jeml_block (PD, A, A_N, Y, Y_N);\n*\nendmodule\n" $text
    expect_equal [ports_of $text input] {PD A A_N} "inputs"
    expect_equal [ports_of $text output] {Y Y_N} "outputs"
}

check block/netlist-bias-nets {
    lassign [real_plan] macros plan
    set instances [instances_of [jeml::block::netlist $macros $plan]]
    set rows [rows_of $plan]
    expect_equal [lsort [dict keys $instances]] [lsort [dict keys $rows]] "instances of the netlist"
    dict for {instance one} $instances {
        lassign $one cell connections
        set row [dict get $rows $instance]
        expect_equal [dict get $connections VCS] vcs_$row "VCS of $instance"
        expect_equal [dict get $connections VREF] vref_$row "VREF of $instance"
        if {$cell eq "ecl_bias_1"} {
            expect_equal [dict get $connections PD] PD "PD of $instance"
        }
    }
}

# Every signal net has one driver (an output pin or an input port) and one
# load, apart from PD, which reaches every bias cell.
check block/netlist-one-driver-one-load {
    lassign [real_plan] macros plan
    set text [jeml::block::netlist $macros $plan]
    set drivers {}
    set loads {}

    # ports
    foreach port [ports_of $text input] {
        dict lappend drivers $port "port $port"
    }
    foreach port [ports_of $text output] {
        dict lappend loads $port "port $port"
    }

    # instance pins
    dict for {instance one} [instances_of $text] {
        lassign $one cell connections
        foreach {pin net} $connections {
            if {$pin in {VCS VREF}} {
                continue
            }
            switch -- [lindex [dict get $macros $cell pins $pin] 0] {
                OUTPUT  { dict lappend drivers $net "$instance $pin" }
                INPUT   { dict lappend loads $net "$instance $pin" }
                default { error "$instance $pin is neither input nor output" }
            }
        }
    }

    # one driver and one load per net
    expect_equal [lsort [dict keys $drivers]] [lsort [dict keys $loads]] "driven and loaded nets"
    set chain_nets 0
    dict for {net from} $drivers {
        set to [dict get $loads $net]
        expect_equal [llength $from] 1 "drivers of $net ($from)"
        expect_equal [llength $to] [expr {$net eq "PD" ? 2 : 1}] "loads of $net ($to)"
        if {[regexp {^n\d+(_n)?$} $net]} {
            expect_match "* Y*" [lindex $from 0] "driver of $net"
            expect_match "* A*" [lindex $to 0] "load of $net"
            incr chain_nets
        }
    }
    expect_equal $chain_nets 30 "n nets between 16 buffers"
}

# Walking from A/A_N through each buffer reaches Y/Y_N after every buffer of
# the plan, in plan order.
check block/netlist-chain {
    lassign [real_plan] macros plan
    set instances [instances_of [jeml::block::netlist $macros $plan]]
    set by_input {}
    dict for {instance one} $instances {
        set connections [lindex $one 1]
        if {[dict exists $connections A]} {
            dict set by_input [dict get $connections A] $instance
        }
    }

    # walk from A to Y
    set true A
    set complement A_N
    set visited {}
    while {$true ne "Y" && [llength $visited] <= [dict size $instances]} {
        expect_true {[dict exists $by_input $true]} "an instance taking $true"
        set instance [dict get $by_input $true]
        set connections [lindex [dict get $instances $instance] 1]
        expect_equal [dict get $connections A_N] $complement "A_N of $instance"
        lappend visited $instance
        set true [dict get $connections Y]
        set complement [dict get $connections Y_N]
    }
    expect_equal $true Y "chain end"
    expect_equal $complement Y_N "complement chain end"
    set buffers [concat {*}[lmap cells $plan {lmap cell [lrange $cells 1 end] {lindex $cell 0}}]]
    expect_equal $visited $buffers "buffers along the chain"
}

# ---- floorplan ---------------------------------------------------------------

check block/floorplan-rows-abut {
    lassign [real_plan] macros plan
    lassign [jeml::block::floorplan $macros $plan] die core placements
    set names [cells_of $plan]
    expect_equal [llength $placements] 18 "placements"
    set height [dict get $macros ecl_bias_1 height]
    set first 0
    set row 0
    foreach cells $plan {
        set row_places [lrange $placements $first [expr {$first + [llength $cells] - 1}]]
        expect_equal [lmap one $row_places {lindex $one 0}] [lmap cell $cells {lindex $cell 0}] "instances of row $row"
        foreach one $row_places next [lrange $row_places 1 end] {
            lassign $one instance x y orient
            expect_equal $orient [expr {$row % 2 ? "MX" : "R0"}] "orientation of $instance"
            expect_near $y [expr {[lindex $core 1] + $row * $height}] 1e-6 "y of $instance"
            if {$next ne {}} {
                set width [dict get $macros [dict get $names $instance] width]
                expect_near [lindex $next 1] [expr {$x + $width}] 1e-6 "x of [lindex $next 0] after $instance"
            }
        }
        incr first [llength $cells]
        incr row
    }
}

check block/floorplan-core-holds-cells {
    lassign [real_plan] macros plan
    lassign [jeml::block::floorplan $macros $plan] die core placements
    lassign $core core_x0 core_y0 core_x1 core_y1
    lassign $die die_x0 die_y0 die_x1 die_y1
    expect_true {$die_x0 <= $core_x0 && $die_y0 <= $core_y0 && $core_x1 <= $die_x1 && $core_y1 <= $die_y1} \
        "die $die around core $core"
    set names [cells_of $plan]
    foreach one $placements {
        lassign $one instance x y orient
        set macro [dict get $macros [dict get $names $instance]]
        set x1 [expr {$x + [dict get $macro width]}]
        set y1 [expr {$y + [dict get $macro height]}]
        expect_true {$x >= $core_x0 - 1e-6 && $y >= $core_y0 - 1e-6 && $x1 <= $core_x1 + 1e-6 && $y1 <= $core_y1 + 1e-6} \
            "$instance ($x $y $x1 $y1) inside core $core"
        set sites [expr {($x - $core_x0) / 0.48}]
        expect_near $sites [expr {round($sites)}] 1e-6 "sites of $instance from the core edge"
    }
}

# ---- stub Liberty ------------------------------------------------------------

check block/stub-liberty-bias-only {
    set liberty [repo_path lib jeml_ecl_tt.lib]
    set known [read_text $liberty]
    expect_match "*cell (ecl_buf_1)*" $known "characterised Liberty"
    expect_true {![string match "*cell (ecl_bias_1)*" $known]} "ecl_bias_1 absent from the characterised Liberty"

    lassign [real_plan] macros plan
    set lines [split [jeml::block::stub_liberty $macros $liberty] \n]
    expect_contains "    cell (ecl_bias_1) \{" $lines "stub Liberty"
    expect_contains "        area     : 1209.6000;" $lines "stub Liberty"
    expect_contains "        pin (PD) \{ direction : input; \}" $lines "stub Liberty"
    expect_contains "        pin (VCS) \{ direction : output; \}" $lines "stub Liberty"
    expect_contains "        pg_pin (VEE) \{ pg_type : primary_ground; voltage_name : VEE; \}" $lines "stub Liberty"
    expect_equal [lsearch -all -regexp $lines {cell\s*\(\s*ecl_buf_1\s*\)}] {} "ecl_buf_1 cells in the stub"
}

# ---- main --------------------------------------------------------------------

fails block/main-unknown-option {
    jeml::block::main [list -out [work_path block main] -bogus x ecl_bias_1 ecl_buf_1]
} {unknown option or missing value: -bogus}

fails block/main-option-without-value {
    jeml::block::main {ecl_bias_1 ecl_buf_1 -lef}
} {unknown option or missing value: -lef}
