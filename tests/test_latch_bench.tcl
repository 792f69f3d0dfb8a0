# ============================================================================
#  test_latch_bench.tcl    latch and divider benches, second looks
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

# HBTs and read points of the Vce benches
variable latch_devices {core_qc1 core_qc2 core_qd1 core_qd2 core_qh1 core_qh2 core_qt ef_qf1 ef_qf2 ef_qs1 ef_qs2}
variable latch_reads   {sd1 0.5 sd0 2.5 sh1 8.5 sh0 18.5}
variable div2_devices  {slave_qc1 slave_qc2 slave_qd1 slave_qd2 slave_qh1 slave_qh2 slave_qt
                        master_qc1 master_qc2 master_qd1 master_qd2 master_qh1 master_qh2 master_qt
                        ef_qf1 ef_qf2 ef_qs1 ef_qs2}
variable div2_reads    {s00 2.5 s11 6.5 s01 10.5 s10 14.5}
variable and2_devices  {gate_qc1 gate_qc2 gate_qt qa1 qa2 qz ef_qf1 ef_qf2 ef_qs1 ef_qs2}
variable and2_reads    {s11 0.5 s01 2.5 s00 4.5 s10 6.5}

# clock transistors and the upper pairs on them, as the benches' -feed gives
variable latch_feeds   {core_qc1=core_qd1,core_qd2 core_qc2=core_qh1,core_qh2}
variable div2_feeds    {slave_qc1=slave_qd1,slave_qd2 slave_qc2=slave_qh1,slave_qh2
                        master_qc1=master_qd1,master_qd2 master_qc2=master_qh1,master_qh2}
variable and2_feeds    {gate_qc1=qa1,qa2 gate_qc2=qz}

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

proc bench_figures {bench name} {
    set folder [point $bench $name]
    return [dict merge [printed [file join $folder run.log]] [printed [file join $folder post.log]]]
}

proc latch_figures {name} {
    return [bench_figures vce_latch $name]
}

proc div2_figures {name} {
    return [bench_figures vce_div2 $name]
}

proc and2_figures {name} {
    return [bench_figures vce_and2 $name]
}

# ---- on state by Vbe against the current ---------------------------------------------

# The bench's own deck, run again on the schematic with each HBT's collector
# current read at the four states.
proc with_currents {bench name devices reads} {
    set folder [point $bench $name]
    set again [work_path sim $bench-currents-$name]
    file delete -force $again
    file mkdir $again
    file copy [file join $folder cells.spice] $again

    set saves [list "save all"]
    set measures {}
    foreach device $devices {
        set vector "@q.xdut.x$device.qnpn13g2\[ic\]"
        lappend saves "save $vector"
        lappend measures "let ic_$device = $vector"
        foreach {state at} $reads {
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
        error "the $bench deck has no single dc sweep and .endc to extend"
    }
    write_text [file join $again run.sp] [join $deck \n]\n
    jeml::pool::run [list [list $again run.sp "$bench currents $name"]] 1 [jeml::tools::kit]
    return [vce::read_log [file join $again run.out]]
}

# Fails unless every HBT of DEVICES is read in each state of READS and is on
# by its Vbe and FEEDS exactly where it is on by its current.
proc on_states_agree {bench name devices reads feeds} {
    variable on_vbe
    variable on_current
    set found [with_currents $bench $name $devices $reads]
    expect_equal [lsort [dict keys $found]] [lsort $devices] "HBTs read"
    set by_vbe [vce::classify $found $on_current $on_vbe [vce::feeds $feeds $found]]
    set by_current [vce::classify $found $on_current {}]
    dict for {device states} $found {
        expect_equal [lsort [dict keys $states]] [lsort [dict keys $reads]] "states of $device"
        dict for {state figures} $states {
            expect_equal [dict get $by_vbe $device $state] [dict get $by_current $device $state] \
                "on state of $device in $state by Vbe"
        }
    }
}

foreach name {tt ss cold} {
    check latch_bench/on-by-vbe-is-on-by-current-$name [list apply {{name} {
        variable latch_devices
        variable latch_reads
        variable latch_feeds
        on_states_agree vce_latch $name $latch_devices $latch_reads $latch_feeds
    } ::tests::test_latch_bench} $name]
    check div2_bench/on-by-vbe-is-on-by-current-$name [list apply {{name} {
        variable div2_devices
        variable div2_reads
        variable div2_feeds
        on_states_agree vce_div2 $name $div2_devices $div2_reads $div2_feeds
    } ::tests::test_latch_bench} $name]
    check and2_bench/on-by-vbe-is-on-by-current-$name [list apply {{name} {
        variable and2_devices
        variable and2_reads
        variable and2_feeds
        on_states_agree vce_and2 $name $and2_devices $and2_reads $and2_feeds
    } ::tests::test_latch_bench} $name]
}

# ---- Vce figures by hand -----------------------------------------------------------------

# vce_max against the follower's VBE figure plus the swing
proc expect_vce_max_by_hand {figures vbe} {
    variable swing
    expect_near [one $figures vce_max] [expr {[one $figures $vbe] + $swing}] 0.001 vce_max
}

# vce_upper_on_min against the VBE figure less the OUT swing
proc expect_upper_on_by_hand {figures vbe out} {
    expect_near [one $figures vce_upper_on_min] [expr {[one $figures $vbe] - [one $figures $out]}] 0.002 vce_upper_on_min
}

# A tail's Vce at cold: VCC less the clock FOLLOWER, the on CLOCK
# transistor and the VR figure.
proc tail_by_hand {figures follower clock vr} {
    return [expr {2.375 - [one $figures $follower] - [one $figures $clock] - [one $figures $vr]}]
}

proc expect_states_reached {bench names} {
    foreach name $names {
        expect_equal [one [bench_figures $bench $name] states_reached] 1.0000000000e+00 "states reached at $name"
    }
}

# The follower on the low clock input: its Vce is its Vbe plus the swing.
check latch_bench/tt-vce-max-by-hand {
    expect_vce_max_by_hand [latch_figures tt] vbe_ef_qf1_sh1
}

# The on data transistor of sd1 has its Vbe less the output swing across it.
check latch_bench/tt-upper-on-by-hand {
    expect_upper_on_by_hand [latch_figures tt] vbe_core_qd1_sd1 out_sd1
}

# VCC less the clock follower, the clock pair and V_R, read on other nodes than
# the tail's own.
check latch_bench/cold-tail-by-hand {
    set figures [latch_figures cold]
    set hand [tail_by_hand $figures vbe_ef_qf2_sh1 vbe_core_qc2_sh1 vr_core_sh1]
    expect_near [one $figures vce_tail_min] $hand 0.001 vce_tail_min
}

# Holding Q high with D low, the bleed I_B lands on the high output and
# leaves the low one, so the swing is 2 I_B Rc under the open latch's.
check latch_bench/tt-bleed-swing-by-hand {
    set rc [dict get [kit_figures typ 27] rc_ohm]
    set figures [latch_figures tt]
    set bleed [expr {[one $figures bleed_ua_sh1] * 1e-6}]
    set loss [expr {[one $figures out_sd1] - [one $figures out_sh1]}]
    expect_true {$bleed > 3e-6 && $bleed < 15e-6} "bleed current [format %.2f [expr {$bleed * 1e6}]] uA"
    expect_near $loss [expr {2.0 * $bleed * $rc}] [expr {0.1 * 2.0 * $bleed * $rc}] "holding swing loss"
}

check latch_bench/states-reached {
    expect_states_reached vce_latch {tt cold}
}

# ---- divider Vce figures by hand --------------------------------------------------------

# The follower on the low clock input of s00 (CK = 0): its Vbe plus the swing.
check div2_bench/tt-vce-max-by-hand {
    expect_vce_max_by_hand [div2_figures tt] vbe_ef_qf1_s00
}

# The slave's on data transistor of s11 has its Vbe less m over Q_N across
# it. m stands high, but the master holds it against its data there, so it
# sits the bleed's drop through Rc under Q, and the levels are read directly.
check div2_bench/tt-upper-on-by-hand {
    set figures [div2_figures tt]
    set hand [expr {[one $figures vbe_slave_qd1_s11] - ([one $figures level_m_s11] - [one $figures level_q_n_s11])}]
    expect_near [one $figures vce_upper_on_min] $hand 0.002 vce_upper_on_min
}

# In s00 both tails hang under the CK_N follower: VCC less that follower,
# the on clock transistor and V_R, read on other nodes than the tails' own.
check div2_bench/cold-tails-by-hand {
    set figures [div2_figures cold]
    set slave [tail_by_hand $figures vbe_ef_qf2_s00 vbe_slave_qc2_s00 vr_slave_s00]
    set master [tail_by_hand $figures vbe_ef_qf2_s00 vbe_master_qc1_s00 vr_master_s00]
    expect_near [one $figures vce_slave_qt_s00] $slave 0.001 vce_slave_qt_s00
    expect_near [one $figures vce_master_qt_s00] $master 0.001 vce_master_qt_s00
    expect_near [one $figures vce_tail_min] [expr {min($slave, $master)}] 0.001 vce_tail_min
}

check div2_bench/states-reached {
    expect_states_reached vce_div2 {tt ss cold}
}

# Q and m of every read, with CK = X and Q = Y in sXY and m = Q_N after the
# master last followed it.
check div2_bench/tt-outputs-each-state {
    set figures [div2_figures tt]
    foreach {state q m} {s00 -1 1 s11 1 1 s01 1 -1 s10 -1 -1} {
        expect_true [expr {$q * [one $figures out_$state] > 0.38}] "Q of $state"
        expect_true [expr {$m * [one $figures master_$state] > 0.38}] "m of $state"
    }
}

# The master is steered to m = 1 through the release, and the open slave
# follows it. Once the row has settled, the off side of each pair (the
# master's hold pair, the slave's data pair) stands a swing above the on
# side in Vce, where a latch left at its balance point would show both alike.
check div2_bench/bias-cycle-settled-state {
    set folder [point bias_cycle tt]
    set hbts [dict get [bias::read_log [file join $folder run.log]] hbts]
    foreach {off on} {d_master_qh2 d_master_qh1 d_slave_qd2 d_slave_qd1} {
        set apart [expr {[dict get $hbts $off vce_on] - [dict get $hbts $on vce_on]}]
        expect_true [expr {$apart > 0.38}] "settled Vce of $off less $on ($apart V) above 0.38 V"
    }
}

# ---- AND gate Vce figures by hand ----------------------------------------------------------

# The B follower on the low input of s00: its Vbe plus the swing.
check and2_bench/tt-vce-max-by-hand {
    expect_vce_max_by_hand [and2_figures tt] vbe_ef_qf1_s00
}

# The on dummy of s00 has its Vbe less the output swing across it. A swapped
# sense would give its Vbe itself.
check and2_bench/tt-dummy-by-hand {
    set figures [and2_figures tt]
    set hand [expr {[one $figures vbe_qz_s00] + [one $figures out_s00]}]
    expect_near [one $figures vce_dummy_on_min] $hand 0.002 vce_dummy_on_min
}

# The least falls on qa2 in s01, where Y is low with the full swing.
check and2_bench/tt-upper-on-by-hand {
    set figures [and2_figures tt]
    set hand [expr {[one $figures vbe_qa2_s01] + [one $figures out_s01]}]
    expect_near [one $figures vce_upper_on_min] $hand 0.002 vce_upper_on_min
}

# In s00 the tail hangs under the B_N follower: VCC less that follower,
# gate_qc2 and V_R, read on other nodes than the tail's own.
check and2_bench/cold-tail-by-hand {
    set figures [and2_figures cold]
    set hand [tail_by_hand $figures vbe_ef_qf2_s00 vbe_gate_qc2_s00 vr_gate_s00]
    expect_near [one $figures vce_gate_qt_s00] $hand 0.001 vce_gate_qt_s00
    expect_near [one $figures vce_tail_min] $hand 0.001 vce_tail_min
}

# With A high the bleed I_B lands on the high output and leaves the low one,
# so the swing of s10 is 2 I_B Rc under that of s00.
check and2_bench/tt-bleed-swing-by-hand {
    set rc [dict get [kit_figures typ 27] rc_ohm]
    set figures [and2_figures tt]
    set bleed [expr {abs([one $figures bleed_ua_s10]) * 1e-6}]
    set loss [expr {[one $figures out_s10] - [one $figures out_s00]}]
    expect_true {$bleed > 3e-6 && $bleed < 15e-6} "bleed current [format %.2f [expr {$bleed * 1e6}]] uA"
    expect_near $loss [expr {2.0 * $bleed * $rc}] [expr {0.1 * 2.0 * $bleed * $rc}] "swing loss with A high"
}

check and2_bench/states-reached {
    expect_states_reached vce_and2 {tt ss cold}
}

# ---- divider decks against the netlist ---------------------------------------------------

# {device {c NET b NET e NET}} of the npn13G2 of a committed netlist.
proc hbt_nodes {cell} {
    set found {}
    foreach line [split [read_text [repo_path netlist $cell.spice]] \n] {
        if {[regexp -nocase {^x(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+npn13G2\s} $line -> device c b e]} {
            dict set found [string tolower $device] [dict create c $c b $b e $e]
        }
    }
    if {![dict size $found]} {
        error "no npn13G2 in netlist/$cell.spice"
    }
    return $found
}

# The deck's name of a cell net: a pin by the map, an inner net under the
# instance.
proc deck_net {net pins instance} {
    if {[dict exists $pins $net]} {
        return [dict get $pins $net]
    }
    return $instance.$net
}

# {name expression} of each "let NAME = EXPRESSION" of a deck, spaces taken out.
proc deck_lets {path} {
    set found {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^let\s+(\w+)\s*=\s*(.*\S)\s*$} $line -> name expression]} {
            dict set found $name [string map {{ } {}} $expression]
        }
    }
    return $found
}

# The devices of the deck's first foreach over PREFIX names.
proc deck_loop {path {prefix {}}} {
    foreach line [split [read_text $path] \n] {
        if {[regexp {^foreach device (.*)$} $line -> devices] && [string match $prefix* [lindex $devices 0]]} {
            return $devices
        }
    }
    error "no foreach over the devices in '$path'"
}

# Every HBT of CELL has its vce_ and vbe_ lets in the Vce DECK, between the
# deck nets that PINS give its ports, and the deck's state loop runs over
# every one of them.
proc expect_vce_deck_covers {deck cell pins} {
    set lets [deck_lets [repo_path bench $deck]]
    set hbts [hbt_nodes $cell]
    dict for {device nodes} $hbts {
        foreach {quantity from} {vce c vbe b} {
            set want "v([deck_net [dict get $nodes $from] $pins xdut])-v([deck_net [dict get $nodes e] $pins xdut])"
            if {![dict exists $lets ${quantity}_$device]} {
                error "the deck has no ${quantity}_$device"
            }
            expect_equal [dict get $lets ${quantity}_$device] $want "${quantity}_$device"
        }
    }
    expect_equal [lsort [deck_loop [repo_path bench $deck]]] [lsort [dict keys $hbts]] "devices of the state loop"
}

# The same for the instance INSTANCE of CELL in bias_cycle.sp, whose lets and
# loop names carry PREFIX.
proc expect_bias_cycle_covers {cell pins instance prefix} {
    set lets [deck_lets [repo_path bench bias_cycle.sp]]
    set hbts [hbt_nodes $cell]
    dict for {device nodes} $hbts {
        set want "v([deck_net [dict get $nodes c] $pins $instance])-v([deck_net [dict get $nodes e] $pins $instance])"
        if {![dict exists $lets vce_$prefix$device]} {
            error "the deck has no vce_$prefix$device"
        }
        expect_equal [dict get $lets vce_$prefix$device] $want "vce_$prefix$device"
    }
    set want [lsort [lmap device [dict keys $hbts] {string cat $prefix $device}]]
    expect_equal [lsort [deck_loop [repo_path bench bias_cycle.sp] $prefix]] $want "devices of the loop of $instance"
}

check div2_bench/vce-deck-covers-netlist {
    expect_vce_deck_covers vce_div2.sp ecl_div2_1 {CK ck CK_N ck_n Q q Q_N q_n VCC vcc VEE vee VCS vcs VREF vref}
}

check div2_bench/bias-cycle-deck-covers-netlist {
    expect_bias_cycle_covers ecl_div2_1 {CK a CK_N a_n Q q2 Q_N q2_n VCC vcc_d VEE vee VCS vcs VREF vref} xdiv d_
}

check and2_bench/vce-deck-covers-netlist {
    expect_vce_deck_covers vce_and2.sp ecl_and2_1 {A a A_N a_n B b B_N b_n Y y Y_N y_n VCC vcc VEE vee VCS vcs VREF vref}
}

check and2_bench/bias-cycle-deck-covers-netlist {
    expect_bias_cycle_covers ecl_and2_1 {A a A_N a_n B a B_N a_n Y y3 Y_N y3_n VCC vcc_a VEE vee VCS vcs VREF vref} xand a_
}

# ---- divider walk ----------------------------------------------------------------

# The value of "pwl(v(WALK), x0,y0, x1,y1, ...)" in a deck line at AT.
proc walk_value {line at} {
    if {![regexp {pwl\(v\(\w+\),([^)]*)\)} [string map {{ } {}} $line] -> points]} {
        error "no pwl of a walk in '$line'"
    }
    set points [split $points ,]
    set previous {}
    foreach {x y} $points {
        if {$at <= $x} {
            if {$previous eq {}} {
                return $y
            }
            lassign $previous x0 y0
            return [expr {$y0 + ($y - $y0) * ($at - $x0) / double($x - $x0)}]
        }
        set previous [list $x $y]
    }
    return [lindex $points end]
}

# The deck line that starts with NAME.
proc deck_line {path name} {
    set lines [lsearch -all -inline -regexp [split [read_text $path] \n] "^$name\\s"]
    if {[llength $lines] != 1} {
        error "'$path' has [llength $lines] lines of $name, not one"
    }
    return [lindex $lines 0]
}

# Over the whole unit of every read the steering is off and CK stands at the
# state's level, and the swing_tail deck walks the divider as the Vce deck
# does.
check div2_bench/walk-reads {
    variable div2_reads
    set vce [repo_path bench vce_div2.sp]
    set swing [repo_path bench swing_tail.sp]
    foreach {state at} $div2_reads {
        set level [string index $state 1]
        foreach {path clock steer_q steer_m} [list $vce bck bsq bsm $swing bck2 bsq bsm] {
            foreach near {-0.5 0 0.5} {
                set where "$state[format %+.1f $near] in [file tail $path]"
                expect_near [walk_value [deck_line $path $clock] [expr {$at + $near}]] $level 1e-12 "CK level of $where"
                foreach steer [list $steer_q $steer_m] {
                    expect_near [walk_value [deck_line $path $steer] [expr {$at + $near}]] 0 1e-12 "$steer at $where"
                }
            }
        }
    }
    foreach {one other} {bck bck2 bckn bck2n bsq bsq bsm bsm} {
        foreach at {0 0.5 1.5 3.5 4.5 7.5 8.5 11.5 12.5 13.5 15} {
            expect_near [walk_value [deck_line $vce $one] $at] [walk_value [deck_line $swing $other] $at] 1e-12 \
                "$one against $other at $at"
        }
    }
}

check div2_bench/walk-value-by-hand {
    set line {bsm   xdut.m xdut.m_n i = isteer * pwl(v(walk), 0,0, 3,0, 4,-1, 5,-1, 6,0, 15,0)}
    expect_near [walk_value $line 3.5] -0.5 1e-12
    expect_near [walk_value $line 0] 0 1e-12
    expect_near [walk_value $line 5.75] -0.25 1e-12
    expect_near [walk_value $line 20] 0 1e-12
}

fails div2_bench/walk-value-no-pwl {
    walk_value {bsq q q_n i = 100u} 1
} {no pwl of a walk in 'bsq q q_n i = 100u'}

fails div2_bench/deck-line-missing {
    deck_line [repo_path bench vce_div2.sp] bnone
} {'*vce_div2.sp' has 0 lines of bnone, not one}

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
    foreach name {rcs_ohm rc_ohm follower_rcs_ohm beta} {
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
    foreach row {buf_tail buf_tail_cold latch_tail latch_tail_cold div2_tail div2_tail_cold
                 and2_tail and2_tail_cold} {
        expect_values [row_bounds $row] $tail "bounds of $row"
    }
    foreach row {buf_swing buf_swing_cold latch_swing latch_swing_cold div2_swing div2_swing_cold
                 and2_swing and2_swing_cold} {
        expect_values [row_bounds $row] $swing "bounds of $row"
    }
}

# Just inside each bound holds and just past it is refused.
check swing_tail/rows-refuse-past {
    foreach {row step} {buf_swing 0.01 latch_swing_cold 0.01 buf_tail 0.0001 latch_tail_cold 0.0001
                        div2_swing 0.01 div2_tail_cold 0.0001 and2_swing 0.01 and2_tail_cold 0.0001
                        and2_follower 0.0001 and2_follower_cold 0.0001} {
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
    foreach cell {buf latch div2_slave div2_master and2} {
        set hand [expr {[one $figures ${cell}_vr_mv] / $rcs}]
        expect_near [one $figures ${cell}_tail_ma] $hand [expr {0.002 * $hand}] "${cell}_tail_ma"
    }
}

# VCS less the source's Vbe at 0.3 mA (section 5 of the specification) over
# the follower's Rcs from the kit, against the replica of Rser.
check swing_tail/tt-follower-by-hand {
    set rcs [dict get [kit_figures typ 27] follower_rcs_ohm]
    set figures [swing_tail_figures]
    set hand [expr {([one $figures vcs_mv] - 825.0) / $rcs}]
    foreach name {latch_follower1_ma div2_follower1_ma and2_follower1_ma} {
        expect_near [one $figures $name] $hand [expr {0.02 * $hand}] $name
    }
}

# The row's figure holds the slave's tail and then the master's.
check swing_tail/tt-div2-tails-printed {
    set figures [swing_tail_figures]
    expect_values [dict get $figures div2_tail_ma] \
        [list [one $figures div2_slave_tail_ma] [one $figures div2_master_tail_ma]] div2_tail_ma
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
    expect_equal [llength [dict get $figures div2_swing_mv]] 4 "divider swings"
    expect_equal [llength [dict get $figures div2_tail_ma]] 2 "divider tails"
    expect_equal [llength [dict get $figures latch_follower_ma]] 4 "latch followers"
    expect_equal [llength [dict get $figures div2_follower_ma]] 4 "divider followers"
    expect_equal [llength [dict get $figures and2_swing_mv]] 4 "AND gate swings"
    expect_equal [llength [dict get $figures and2_follower_ma]] 4 "AND gate followers"
    expect_equal [one $figures walk_s00] 2.5000000000e+00 "sweep point of s00"
    expect_equal [one $figures walk_s10] 1.4500000000e+01 "sweep point of s10"
}

# Each replica must keep the width and length of the Rcs it stands for.
check swing_tail/replicas-match-netlists {
    set deck [read_text [repo_path bench swing_tail.sp]]
    foreach {replica cell device} {xrepb ecl_buf_1 XRCS xrepl ecl_latch_1 XCORE_RCS
                                   xreps ecl_div2_1 XSLAVE_RCS xrepm ecl_div2_1 XMASTER_RCS
                                   xrfl1 ecl_latch_1 XEF_RSER1 xrfl2 ecl_latch_1 XEF_RSER2
                                   xrfd1 ecl_div2_1 XEF_RSER1 xrfd2 ecl_div2_1 XEF_RSER2
                                   xrepa ecl_and2_1 XGATE_RCS
                                   xrfa1 ecl_and2_1 XEF_RSER1 xrfa2 ecl_and2_1 XEF_RSER2} {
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
