# ============================================================================
#  test_latch_bench.tcl    latch Vce and swing_tail benches, second looks
# ============================================================================

# V_R and its tolerance, rppd corners and the drive-1 swing
variable v_r        0.250
variable v_r_spread 0.03
variable corners    {typ wcs bcs}
variable temps      {0 27 125}
variable swing      0.400

# On the latch's schematic the on state by Vbe must match the one by current.
variable on_vbe     0.6
variable on_current 30e-6

variable program    signoff
variable runs       {}
variable kit_runs   {}

# ---- running -----------------------------------------------------------------------

# Each point writes to its own folder to leave sign-off runs in build/signoff
# alone. Returns the one run folder of the bench that matches PLACE (tt, ss,
# ss_temp_0*).
proc simulate {slug bench place args} {
    variable program
    if {[auto_execok $program] eq {}} {
        error "$program is not installed"
    }
    set out [work_path sim $slug]
    if {[catch {exec $program sim signoff/ecl.toml $bench {*}$args --out $out 2>@1} text]} {
        error "$program sim $bench failed: $text"
    }
    set folders [glob -nocomplain -type d -directory [file join $out spec $bench] $place]
    if {[llength $folders] != 1} {
        error "$program sim $bench left [llength $folders] run folders at $place, not one"
    }
    return [lindex $folders 0]
}

# {NAME {VALUE ...}} of every "name = number" line of a log.
proc printed {path} {
    if {![file readable $path]} {
        error "log '$path' cannot be read"
    }
    set found {}
    foreach line [split [read_text $path] \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "figure $name is '$value', no number"
        }
        dict lappend found $name $value
    }
    return $found
}

# The one value printed under NAME.
proc one {found name} {
    if {![dict exists $found $name]} {
        error "no figure $name"
    }
    set values [dict get $found $name]
    if {[llength $values] != 1} {
        error "figure $name is printed [llength $values] times"
    }
    return [lindex $values 0]
}

proc point {bench name} {
    variable runs
    if {![dict exists $runs $bench $name]} {
        switch -- $name {
            tt   {set folder [simulate $bench-tt $bench tt --schematic --corner tt]}
            ss   {set folder [simulate $bench-ss $bench ss --schematic --corner ss]}
            cold {set folder [simulate $bench-cold $bench ss_temp_0* --schematic --corner ss --at temp=0]}
        }
        dict set runs $bench $name $folder
    }
    return [dict get $runs $bench $name]
}

proc latch_figures {name} {
    set folder [point vce_latch $name]
    return [dict merge [printed [file join $folder run.log]] [printed [file join $folder post.log]]]
}

# ---- on state by Vbe against the current ---------------------------------------------

# The bench's own deck, run again on the schematic with each HBT's collector
# current read at the four states.
proc with_currents {name} {
    set folder [point vce_latch $name]
    set again [work_path sim vce_latch-currents-$name]
    file delete -force $again
    file mkdir $again
    file copy [file join $folder cells.spice] $again

    set devices {core_qc1 core_qc2 core_qd1 core_qd2 core_qh1 core_qh2 core_qt qf1 qf2 qs1 qs2}
    set saves [list "save all"]
    set measures {}
    foreach device $devices {
        set vector "@q.xdut.x$device.qnpn13g2\[ic\]"
        lappend saves "save $vector"
        lappend measures "let ic_$device = $vector"
        foreach {state at} {sd1 0.5 sd0 2.5 sh1 8.5 sh0 18.5} {
            lappend measures "meas dc ic_${device}_$state find ic_$device at=$at"
        }
    }
    set deck {}
    set seen 0
    foreach line [split [read_text [file join $folder run.sp]] \n] {
        if {[string match "dc vwalk *" $line]} {
            lappend deck {*}$saves
            incr seen
        }
        if {$line eq ".endc"} {
            lappend deck {*}$measures
            incr seen
        }
        lappend deck $line
    }
    if {$seen != 2} {
        error "the vce_latch deck has no single dc sweep and .endc to extend"
    }
    write_text [file join $again run.sp] [join $deck \n]\n
    jeml::pool::run [list [list $again run.sp "vce_latch currents $name"]] 1 [jeml::tools::kit]
    return [vce::read_log [file join $again run.out]]
}

foreach name {tt ss cold} {
    check latch_bench/on-by-vbe-is-on-by-current-$name [list apply {{name} {
        variable on_vbe
        variable on_current
        set found [with_currents $name]
        expect_equal [dict size $found] 11 "HBTs read"
        dict for {device states} $found {
            expect_equal [lsort [dict keys $states]] {sd0 sd1 sh0 sh1} "states of $device"
            dict for {state figures} $states {
                set by_vbe [vce::is_on $figures "$device $state" $on_current $on_vbe]
                set by_current [vce::is_on $figures "$device $state" $on_current {}]
                expect_equal $by_vbe $by_current "on state of $device in $state by Vbe"
            }
        }
    } ::tests::test_latch_bench} $name]
}

# ---- Vce figures by hand -----------------------------------------------------------------

# The follower on the low clock input: its Vce is its Vbe plus the swing.
check latch_bench/tt-vce-max-by-hand {
    variable swing
    set figures [latch_figures tt]
    expect_near [one $figures vce_max] [expr {[one $figures vbe_qf1_sh1] + $swing}] 0.001 vce_max
}

# The on data transistor of sd1 has its Vbe less the output swing across it.
check latch_bench/tt-upper-on-by-hand {
    set figures [latch_figures tt]
    expect_near [one $figures vce_upper_on_min] \
        [expr {[one $figures vbe_core_qd1_sd1] - [one $figures out_sd1]}] 0.002 vce_upper_on_min
}

# VCC less the clock follower, the clock pair and V_R, read on other nodes than
# the tail's own.
check latch_bench/cold-tail-by-hand {
    set figures [latch_figures cold]
    set hand [expr {2.375 - [one $figures vbe_qf2_sh1] - [one $figures vbe_core_qc2_sh1] \
        - [one $figures vr_core_sh1]}]
    expect_near [one $figures vce_tail_min] $hand 0.001 vce_tail_min
}

check latch_bench/states-reached {
    foreach name {tt cold} {
        expect_equal [one [latch_figures $name] states_reached] 1.0000000000e+00 "states reached at $name"
    }
}

# ---- bands from the kit -------------------------------------------------------------------

proc kit_figures {corner temp} {
    variable kit_runs
    if {[dict exists $kit_runs $corner $temp]} {
        return [dict get $kit_runs $corner $temp]
    }
    set kit [jeml::tools::kit]
    set models [file join $kit libs.tech ngspice models]
    set lines [list ".lib [file join $models cornerRES.lib] res_$corner" \
        ".lib [file join $models cornerHBT.lib] hbt_$corner"]
    set deck [string map [list @MODELS@ [join $lines \n] @TEMP@ $temp] \
        [read_text [repo_path tests cases swing_tail kit.sp]]]
    set folder [work_path kit $corner-$temp]
    file delete -force $folder
    write_text [file join $folder kit.sp] $deck
    jeml::pool::run [list [list $folder kit.sp "kit $corner $temp"]] 1 $kit
    set found [printed [file join $folder run.out]]
    set result {}
    foreach name {rcs_ohm rc_ohm beta} {
        dict set result $name [one $found $name]
    }
    dict set kit_runs $corner $temp $result
    return $result
}

# {tail_min tail_max swing_min swing_max} in mA and mV, before rounding.
proc bands {} {
    variable v_r
    variable v_r_spread
    variable corners
    variable temps
    set rcs {}
    set ratio {}
    set beta {}
    foreach corner $corners {
        foreach temp $temps {
            set figures [kit_figures $corner $temp]
            lappend rcs [dict get $figures rcs_ohm]
            lappend ratio [expr {[dict get $figures rc_ohm] / [dict get $figures rcs_ohm]}]
            lappend beta [dict get $figures beta]
        }
    }
    set low [expr {(1 - $v_r_spread) * $v_r}]
    set high [expr {(1 + $v_r_spread) * $v_r}]
    set beta_least [tcl::mathfunc::min {*}$beta]
    return [dict create \
        tail_min  [expr {1e3 * $low / [tcl::mathfunc::max {*}$rcs]}] \
        tail_max  [expr {1e3 * $high / [tcl::mathfunc::min {*}$rcs]}] \
        swing_min [expr {1e3 * $low * [tcl::mathfunc::min {*}$ratio] * (1 - 4 / $beta_least)}] \
        swing_max [expr {1e3 * $high * [tcl::mathfunc::max {*}$ratio]}]]
}

# {min max} of a spec row of signoff/ecl.toml.
proc row_bounds {row} {
    set script {
import sys, tomllib
with open(sys.argv[1], "rb") as handle:
    data = tomllib.load(handle)
for spec in data.get("spec", []):
    if spec["name"] == sys.argv[2]:
        print(spec["min"], spec["max"])
        break
else:
    sys.exit("no row " + sys.argv[2])
}
    return [exec python3 -c $script [repo_path signoff ecl.toml] $row]
}

# The rows hold the bands rounded outward, to whole mV and to 1 uA.
check swing_tail/rows-are-kit-bands {
    set bands [bands]
    set tail [list [expr {floor([dict get $bands tail_min] * 1e3) / 1e3}] \
        [expr {ceil([dict get $bands tail_max] * 1e3) / 1e3}]]
    set swing [list [expr {floor([dict get $bands swing_min])}] [expr {ceil([dict get $bands swing_max])}]]
    foreach row {buf_tail buf_tail_cold latch_tail latch_tail_cold} {
        expect_values [row_bounds $row] $tail "bounds of $row"
    }
    foreach row {buf_swing buf_swing_cold latch_swing latch_swing_cold} {
        expect_values [row_bounds $row] $swing "bounds of $row"
    }
}

# Just inside each bound holds and just past it is refused.
check swing_tail/rows-refuse-past {
    foreach {row step} {buf_swing 0.01 latch_swing_cold 0.01 buf_tail 0.0001 latch_tail_cold 0.0001} {
        lassign [row_bounds $row] low high
        foreach {value inside} [list $low 1 $high 1 [expr {$low - $step}] 0 [expr {$high + $step}] 0] {
            set holds [expr {$value >= $low && $value <= $high}]
            expect_equal $holds $inside "$row at $value"
        }
    }
}

# ---- tail current and swing by hand, tt ---------------------------------------------------

proc swing_tail_figures {} {
    return [printed [file join [point swing_tail tt] run.log]]
}

# V_R over Rcs from the kit's own resistor, with the replica left out.
check swing_tail/tt-tail-by-hand {
    set rcs [dict get [kit_figures typ 27] rcs_ohm]
    set figures [swing_tail_figures]
    foreach cell {buf latch} {
        set hand [expr {[one $figures ${cell}_vr_mv] / $rcs}]
        expect_near [one $figures ${cell}_tail_ma] $hand [expr {0.002 * $hand}] "${cell}_tail_ma"
    }
}

# The buffer's supply current is its tail current less two base currents.
check swing_tail/tt-buf-supply-against-tail {
    set figures [swing_tail_figures]
    set ratio [expr {[one $figures buf_supply_ma] / [one $figures buf_tail_ma]}]
    expect_true {$ratio < 1.0 && $ratio > 0.99} "buffer supply over tail current ($ratio) within 1 % below 1"
}

# All of the buffer's supply current flows in the low side's Rc.
check swing_tail/tt-buf-swing-by-hand {
    set rc [dict get [kit_figures typ 27] rc_ohm]
    set figures [swing_tail_figures]
    set hand [expr {[one $figures buf_supply_ma] * $rc}]
    foreach value [dict get $figures buf_swing_mv] {
        expect_near $value $hand [expr {0.003 * $hand}] buf_swing_mv
    }
}

check swing_tail/tt-every-state-printed {
    set figures [swing_tail_figures]
    expect_equal [llength [dict get $figures buf_swing_mv]] 2 "buffer swings"
    expect_equal [llength [dict get $figures latch_swing_mv]] 4 "latch swings"
    expect_equal [one $figures walk_sd1] 5.0000000000e-01 "sweep point of sd1"
    expect_equal [one $figures walk_sh0] 1.8500000000e+01 "sweep point of sh0"
}

# Each replica must keep the width and length of the Rcs it stands for.
check swing_tail/replicas-match-netlists {
    set deck [read_text [repo_path bench swing_tail.sp]]
    foreach {replica cell device} {xrepb ecl_buf_1 XRCS xrepl ecl_latch_1 XCORE_RCS} {
        if {![regexp -line "^$replica\\s.*rppd (w=\\S+ l=\\S+)\\s*\$" $deck -> drawn]} {
            error "no replica $replica in the deck"
        }
        set netlist [read_text [repo_path netlist $cell.spice]]
        if {![regexp -line "^$device\\s.*rppd (w=\\S+ l=\\S+)\\s*\$" $netlist -> wanted]} {
            error "no $device in $cell"
        }
        expect_equal $drawn $wanted "size of $replica"
    }
}

# ---- failures of the helpers themselves ----------------------------------------------------

fails latch_bench/missing-program {
    variable program
    set saved $program
    set program no_such_signoff
    try {
        simulate missing vce_latch tt --schematic --corner tt
    } finally {
        set program $saved
    }
} {no_such_signoff is not installed}

fails latch_bench/failed-run {
    simulate failed no_such_bench tt --corner tt
} {signoff sim no_such_bench failed: *}

fails latch_bench/run-folder-missing {
    simulate folder vce_latch hot --schematic --corner tt
} {signoff sim vce_latch left 0 run folders at hot, not one}

fails latch_bench/log-missing {
    printed [work_path sim no_such.log]
} {log '*no_such.log' cannot be read}

fails latch_bench/log-not-numeric {
    printed [write_text [work_path sim garbled.log] "buf_tail_ma = 0.6x\n"]
} {figure buf_tail_ma is '0.6x', no number}

fails latch_bench/figure-missing {
    one [dict create buf_tail_ma 0.6] latch_tail_ma
} {no figure latch_tail_ma}

fails latch_bench/figure-twice {
    one [dict create buf_tail_ma {0.6 0.61}] buf_tail_ma
} {figure buf_tail_ma is printed 2 times}
