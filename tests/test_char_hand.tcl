# ============================================================================
#  test_char_hand.tcl    characterised figures against hand calculations
# ============================================================================

# ---- hand figures at tt ----------------------------------------------------------

variable vcc       2.500
variable swing     0.400

# rppd at 27 C: 260 ohm/sq, width grown by 6 nm, 35 ohm.um at each head
variable sheet     260.0
variable head      35.0
variable rc        [expr {$sheet * 2.36 / 1.006 + 2 * $head / 1.0}]
variable rcs       [expr {$sheet * 1.34 / 1.006 + 2 * $head / 1.0}]
variable v_r       0.250

# Output node of ecl_buf_1 (fF). Wiring from the extracted netlist, the
# coupling to the complement output counted twice because the two move
# opposite. Device capacitances from the npn13G2 card at Nx = 1: the
# base-collector overlap and junction, doubled because the base swings
# opposite to the collector, and the collector-substrate junction at 2.1 V.
variable wiring     [expr {1.345 + 2 * 0.968 + 0.322 + 0.07}]
variable junction   [expr {2 * (0.59 + 0.36) + 1.02}]
variable resistor   0.25
variable node       [expr {$wiring + $junction + $resistor}]

# switching of the pair and the emitter transit, ps
variable transit    1.0

# agreement with the hand figures
variable close      0.10

proc tt_cell {name} {
    set library [jeml::libread::read [repo_path lib jeml_ecl_tt.lib]]
    if {![dict exists $library cells $name]} {
        error "lib/jeml_ecl_tt.lib has no cell $name"
    }
    return [dict get $library cells $name]
}

proc arc_table {cell output related quantity} {
    foreach arc [dict get $cell pins $output timing] {
        if {[dict get $arc related_pin] eq $related} {
            return [dict get $arc tables $quantity]
        }
    }
    error "no arc from $related to $output"
}

# ---- delay and slew ---------------------------------------------------------------

# At the largest load the output edge is the load resistor charging the
# node, so the 50 % delay is ln 2 and the 20-80 % slew ln 4 time constants.
check char-hand/rise-at-80ff {
    variable rc
    variable node
    variable transit
    variable close
    set cell [tt_cell ecl_buf_1]
    set tau [expr {$rc * (80.0 + $node) * 1e-15}]
    set delay [expr {[jeml::libread::lookup [arc_table $cell Y A cell_rise] 0.010 0.080] * 1e-9}]
    set slew  [expr {[jeml::libread::lookup [arc_table $cell Y A rise_transition] 0.010 0.080] * 1e-9}]
    set hand_delay [expr {log(2) * $tau + $transit * 1e-12}]
    set hand_slew  [expr {log(4) * $tau}]
    expect_near [expr {$delay / $hand_delay}] 1.0 $close "rise delay over hand ([format %.2f [expr {$delay * 1e12}]] against [format %.2f [expr {$hand_delay * 1e12}]] ps)"
    expect_near [expr {$slew / $hand_slew}] 1.0 $close "rise slew over hand ([format %.2f [expr {$slew * 1e12}]] against [format %.2f [expr {$hand_slew * 1e12}]] ps)"
}

# The tail holds its current while the pair switches, so the falling node
# discharges with the same time constant.
check char-hand/fall-at-80ff {
    variable rc
    variable node
    variable close
    set cell [tt_cell ecl_buf_1]
    set tau [expr {$rc * (80.0 + $node) * 1e-15}]
    set slew [expr {[jeml::libread::lookup [arc_table $cell Y A fall_transition] 0.010 0.080] * 1e-9}]
    expect_near [expr {$slew / (log(4) * $tau)}] 1.0 $close "fall slew over hand"
}

# At a light load the tail node dips while the inputs cross and recovers
# after, and the recovery current flows through the newly-on transistor, so
# the falling output is the faster edge. A swapped rise and fall shows here.
check char-hand/fall-faster-at-4ff {
    set cell [tt_cell ecl_buf_1]
    set rise [jeml::libread::lookup [arc_table $cell Y A rise_transition] 0.010 0.004]
    set fall [jeml::libread::lookup [arc_table $cell Y A fall_transition] 0.010 0.004]
    expect_true [expr {$fall < 0.7 * $rise}] "fall slew [format %.2f [expr {$fall * 1e3}]] ps well under rise slew [format %.2f [expr {$rise * 1e3}]] ps"
}

# ---- static power -----------------------------------------------------------------

# The cell draws its tail current from VCC, V_R over Rcs. The bias fixture's
# own replica current must stay out of the figure.
check char-hand/leakage {
    variable vcc
    variable rcs
    variable v_r
    set cell [tt_cell ecl_buf_1]
    set hand [expr {$vcc * $v_r / $rcs * 1e9}]
    set leakage [dict get $cell cell_leakage_power]
    expect_near [expr {$leakage / $hand}] 1.0 0.05 "leakage over VCC times V_R / Rcs ([format %.4g $leakage] against [format %.4g $hand] nW)"
}

# Every leakage state of CELL within 5 % of VCC times 2 V_R over Rcs: one
# tail and two followers at half the tail current each, all from VCC.
proc expect_two_level_leakage {cell count} {
    variable vcc
    variable rcs
    variable v_r
    set hand [expr {$vcc * 2 * $v_r / $rcs * 1e9}]
    set states [dict get [tt_cell $cell] leakage_power]
    expect_equal [llength $states] $count "leakage states"
    foreach state $states {
        set value [dict get $state value]
        expect_near [expr {$value / $hand}] 1.0 0.05 \
            "leakage [dict get $state when] over 2 VCC V_R / Rcs ([format %.4g $value] against [format %.4g $hand] nW)"
    }
}

# The latch draws them in every state, held or open.
check char-hand/latch-leakage {
    expect_two_level_leakage ecl_latch_1 6
}

# ecl_and2_1 draws the latch's currents, one tail and two followers, in each
# of its four states.
check char-hand/and2-leakage {
    expect_two_level_leakage ecl_and2_1 4
}

# ---- simulation ------------------------------------------------------------------

# {config corner setup netlists} of CELL at tt, on its extracted netlist.
proc tt_context {cell} {
    set config [jeml::config::read [repo_path signoff ecl.toml]]
    set netlists [jeml::char::netlists $config $cell [repo_path build extracted]]
    set corner [jeml::config::corner $config tt]
    set setup [jeml::char::cell_setup [repo_path] $config $cell [lindex $netlists 0]]
    return [list $config $corner $setup $netlists]
}

# Runs DECK in its own work folder SLUG, under the pool label LABEL, and
# returns the folder.
proc run_deck {deck slug label} {
    set folder [work_path char_hand $slug]
    write_text [file join $folder deck.sp] $deck
    jeml::pool::run [list [list $folder deck.sp $label]] 1 [jeml::tools::kit]
    return $folder
}

# Figures of a clock run of DECK, as measure_run takes them: CK rises at the
# first time of TIMING, the outputs have settled by the second, and the
# input charge is taken from each of CHARGES.
proc clock_figures {setup corner deck slug label timing settle charges} {
    set folder [run_deck $deck $slug $label]
    lassign $timing open settled
    set run [dict create folder $folder input CK timing $timing settle $settle \
        edges [list [list $open rise $settled]] charges $charges \
        outputs {Q Q_N} rails [jeml::deck::rails $setup]]
    return [jeml::char::measure_run $run $setup $corner]
}

# ---- energy ------------------------------------------------------------------------

# Edge figures of CELL with INPUT switching, the other inputs at SIDE and a
# 40 fF load on OUTPUT alone.
proc one_output_run {cell input side output} {
    set load 40e-15
    lassign [tt_context $cell] config corner setup netlists
    set ramp [expr {0.020e-9 / 0.6}]
    set timing [jeml::char::timing $ramp]
    set deck [jeml::deck::transition $setup $corner [jeml::tools::kit] $netlists $input $side $ramp $load $timing]
    set other [string tolower [expr {[string match *_N $output] ? [string range $output 0 end-2] : "${output}_N"}]]
    set count [regsub -line "^cload_$other $other 0 \\S+\$" $deck "cload_$other $other 0 0" deck]
    expect_equal $count 1 "complement loads taken off"
    set folder [run_deck $deck energy_$cell energy]
    set run [dict create folder $folder input $input timing $timing settle $jeml::char::settle \
        outputs [dict get $setup outputs] rails [jeml::deck::rails $setup]]
    return [list [jeml::char::measure_run $run $setup $corner] $load]
}

# Runs CELL with INPUT switching, the other inputs at SIDE and the load on
# OUTPUT alone, and holds the rising and falling edge energies of OUTPUT to
# +VCC C Vs and -VCC C Vs.
proc expect_one_output_energy {cell input side output} {
    variable vcc
    variable swing
    lassign [one_output_run $cell $input $side $output] figures load
    set hand [expr {$vcc * $load * $swing}]
    expect_near [expr {[dict get $figures $output rise energy] / $hand}] 1.0 0.15 "rising $output over VCC C Vs"
    expect_near [expr {[dict get $figures $output fall energy] / -$hand}] 1.0 0.15 "falling $output over -VCC C Vs"
}

# Second simulation with the load on Y alone. A rising Y takes C times Vs
# more charge from VCC through its load resistor, and a falling Y gives the
# same charge to the tail in place of VCC, so the edges draw +VCC C Vs and
# -VCC C Vs beyond the static power. With both outputs loaded, as in the
# Liberty tables, the two cancel.
check char-hand/energy-one-output {
    expect_one_output_energy ecl_buf_1 A {} Y
}

# The same for ecl_latch_1 open (CK high), D switching and the load on Q
# alone: the latch's data edges are a CML pair's edges.
check char-hand/latch-energy-one-output {
    expect_one_output_energy ecl_latch_1 D {CK 1} Q
}

# The same for ecl_and2_1 with A high and B switching, the load on Y alone:
# the lower-level edges are a CML pair's edges too.
check char-hand/and2-energy-one-output {
    expect_one_output_energy ecl_and2_1 B {A 1} Y
}

# ecl_div2_1 with its clock rising and a 40 fF load on Q alone, from the
# settled state with VALUE's complement stored, as the tables take it. The
# slave passes the master's level to Q, so the edge is a CML pair's edge.
proc div2_one_output {value} {
    set load 40e-15
    lassign [tt_context ecl_div2_1] config corner setup netlists
    set ramp [expr {0.020e-9 / 0.6}]
    set settle 0.5e-9
    set open 0.1e-9
    set stop [expr {$open + $ramp + $settle}]
    set deck [jeml::deck::toggle_clock $setup $corner [jeml::tools::kit] $netlists $value $ramp \
        [list $open $stop [expr {$stop + $ramp}]] [list [list $load $stop wave.txt]]]
    set count [regsub -line {^alter cload_q_n \S+$} $deck {alter cload_q_n 0} deck]
    expect_equal $count 1 "Q_N load taken off"
    set figures [clock_figures $setup $corner $deck div2_energy_$value div2_energy [list $open $stop] $settle [list $open]]
    set direction [expr {$value ? "rise" : "fall"}]
    return [list [dict get $figures Q $direction energy] $load]
}

# Stands in for signoff's energy items of ecl_div2_1: a rising Q takes VCC C
# Vs more from VCC and a falling one gives it to the tail, as for the buffer.
check char-hand/div2-energy-one-output {
    variable vcc
    variable swing
    foreach value {1 0} sign {1 -1} label {rising falling} {
        lassign [div2_one_output $value] energy load
        set hand [expr {$sign * $vcc * $load * $swing}]
        expect_near [expr {$energy / $hand}] 1.0 0.15 \
            "$label Q over [expr {$sign > 0 ? {} : {-}}]VCC C Vs ([format %.2f [expr {$energy * 1e15}]] against [format %.2f [expr {$hand * 1e15}]] fJ)"
    }
}

# ---- latch: opening edge ----------------------------------------------------------

# Output node Q of ecl_latch_1 while CK opens with D steady (fF). Device
# capacitances from the same npn13G2 card: the collector of qd2, whose base
# is steady; the collector of qh2 and the base of qh1, each across to Q_N
# and so doubled; the collector-substrate junctions of qd2 and qh2; the
# base-emitter junction of qh1 at half its zero-bias 2.16 fF; and rc2. The
# wiring comes from the extracted netlist.
variable latch_devices [expr {(0.59 + 0.36) + 2 * (0.59 + 0.36) + 2 * (0.59 + 0.36) + 2 * 1.02 + 1.08 + 0.25}]

# follower, lower pair and upper pair, 1 ps each
variable latch_switching 3.0

# Capacitance on NODE of an extracted netlist (fF), a coupling to PARTNER
# counted twice because the two move opposite.
proc node_wiring {path node partner} {
    if {![file readable $path]} {
        error "extracted netlist '$path' cannot be read"
    }
    set total 0.0
    set found 0
    foreach line [split [read_text $path] \n] {
        if {![string match -nocase c* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
            error "extracted netlist '$path' has a capacitor line that does not read: '$line'"
        }
        lassign $words name first second farads
        if {$node ni [list $first $second]} {
            continue
        }
        set other [expr {$first eq $node ? $second : $first}]
        set total [expr {$total + $farads * ($other eq $partner ? 2.0 : 1.0) * 1e15}]
        incr found
    }
    if {!$found} {
        error "extracted netlist '$path' has no capacitor on $node"
    }
    return $total
}

# The output that the data pair pulls down waits while the tail current
# brings that pair's emitters (core_ed) down from where the bleed holds them
# while the latch holds, one bleed chain's drop above their on level: about
# 7.4 uA through 19 kOhm at tt (doc/spec.rst, section 10.1). Devices on
# core_ed: the base-emitter junctions of qd1 and qd2 at half their
# zero-bias 2.16 fF, and the collector of qc1; wiring from the extracted
# netlist.
variable emitter_devices [expr {2 * 1.08 + (0.59 + 0.36) + 1.02}]
variable emitter_lift    0.14

# Holds the RELATED to OUTPUT delay of CELL at 80 fF and the sharpest slew to
# the hand figures: NODE_DEVICES plus the extracted wiring of OUTPUT (across
# to PARTNER) charged through Rc for the released edge, and the pulled edge
# later by EMITTER_DEVICES plus the wiring of EMITTERS brought down by
# emitter_lift at the tail current.
proc expect_two_level_edge {cell output partner related node_devices emitters emitter_devices} {
    variable rc
    variable rcs
    variable v_r
    variable latch_switching
    variable emitter_lift
    variable close
    set extracted [repo_path build extracted $cell.spice]
    set node [expr {$node_devices + [node_wiring $extracted $output $partner]}]
    set emitter_node [expr {$emitter_devices + [node_wiring $extracted $emitters {}]}]
    set tau [expr {$rc * (80.0 + $node) * 1e-15}]
    set released [expr {log(2) * $tau + $latch_switching * 1e-12}]
    set pulled [expr {$released + $emitter_node * 1e-15 * $emitter_lift / ($v_r / $rcs)}]
    set table_cell [tt_cell $cell]
    foreach {quantity hand} [list cell_rise $released cell_fall $pulled] {
        set delay [expr {[jeml::libread::lookup [arc_table $table_cell $output $related $quantity] 0.010 0.080] * 1e-9}]
        expect_near [expr {$delay / $hand}] 1.0 $close "$related to $output $quantity over hand ([format %.2f [expr {$delay * 1e12}]] against [format %.2f [expr {$hand * 1e12}]] ps)"
    }
}

# At the largest load the opening edge is the load resistor charging (Q
# released) or the tail discharging (Q pulled) the node, ln 2 time
# constants either way, after the follower and both pairs have switched.
check char-hand/latch-ck-to-q-at-80ff {
    variable latch_devices
    variable emitter_devices
    expect_two_level_edge ecl_latch_1 Q Q_N CK $latch_devices core_ed $emitter_devices
}

# ---- and2: lower-level edge --------------------------------------------------------

# Output node Y of ecl_and2_1 while B switches with A held at 1 (fF). Device
# capacitances from the same npn13G2 card: the collectors of qa2 and of the
# dummy qz, whose bases are steady; their collector-substrate junctions; and
# rc2. The wiring comes from the extracted netlist.
variable and2_devices [expr {2 * (0.59 + 0.36) + 2 * 1.02 + 0.25}]

# The dummy's emitter (ez) while B is 1: the base-emitter junction of qz at
# half its zero-bias 2.16 fF, and the collector of gate_qc2 with its
# collector-substrate junction, as for core_ed of the latch.
variable dummy_devices [expr {1.08 + (0.59 + 0.36) + 1.02}]

# A rising B lets Y go: the followers, the lower pair and the upper pair
# switch, and the load resistor charges the node, ln 2 time constants. A
# falling B pulls Y through the dummy, whose emitter first comes down from
# where the bleed holds it, as the latch's data emitters do.
check char-hand/and2-b-to-y-at-80ff {
    variable and2_devices
    variable dummy_devices
    expect_two_level_edge ecl_and2_1 Y Y_N B $and2_devices ez $dummy_devices
}

# At a light load the pulled edge of Y is the faster, as in ecl_buf_1, so
# swapped rise and fall tables of the B arc show here.
check char-hand/and2-b-fall-faster-at-4ff {
    set cell [tt_cell ecl_and2_1]
    set rise [jeml::libread::lookup [arc_table $cell Y B rise_transition] 0.010 0.004]
    set fall [jeml::libread::lookup [arc_table $cell Y B fall_transition] 0.010 0.004]
    expect_true [expr {$fall < 0.8 * $rise}] "B to Y fall slew [format %.2f [expr {$fall * 1e3}]] ps well under rise slew [format %.2f [expr {$rise * 1e3}]] ps"
}

# At a light load the pulled edge is the faster, as in ecl_buf_1, though by
# less, so the bar is 0.8 of the rise; swapped rise and fall tables show here.
check char-hand/latch-ck-fall-faster-at-4ff {
    set cell [tt_cell ecl_latch_1]
    set rise [jeml::libread::lookup [arc_table $cell Q CK rise_transition] 0.010 0.004]
    set fall [jeml::libread::lookup [arc_table $cell Q CK fall_transition] 0.010 0.004]
    expect_true [expr {$fall < 0.8 * $rise}] "CK to Q fall slew [format %.2f [expr {$fall * 1e3}]] ps well under rise slew [format %.2f [expr {$rise * 1e3}]] ps"
}

fails char-hand/node-wiring-garbled {
    node_wiring [repo_path tests cases char extracted_garbled.spice] Q Q_N
} {extracted netlist '*extracted_garbled.spice' has a capacitor line that does not read: 'Cw3 Q VEE 2.4O7e-16'}

fails char-hand/node-wiring-missing {
    node_wiring [repo_path tests cases char no_such.spice] Q Q_N
} {extracted netlist '*no_such.spice' cannot be read}

# Cw1 couples Q to Q_N and counts twice: 2 x 1 fF + 0.5 fF.
check char-hand/node-wiring {
    expect_near [node_wiring [repo_path tests cases char extracted_good.spice] Q Q_N] 2.5 1e-9 wiring
}

# ---- latch: the hold's history -----------------------------------------------------

# CK to Q falling at 80 ps and 10 fF, from the settled hold as the table
# takes it and with D changed 2 ns before the opening edge. The bleed between
# the emitter buses settles the idle data pair within a few hundred ps, so
# the table must hold the settled run within 1 %, and the run after 2 ns
# must match the settled one within 0.5 ps, a quarter of signoff's bound.
proc latch_fall_delay {config corner setup netlists lead} {
    set ramp [expr {0.080e-9 / 0.6}]
    set open [expr {0.1e-9 + $lead}]
    set timing [list $open [expr {$open + $ramp + 0.5e-9}] [expr {$open + 2 * $ramp + 1e-9}]]
    set deck [jeml::deck::clock $setup $corner [jeml::tools::kit] $netlists {D 0} $ramp 10e-15 $timing]
    if {$lead > 0} {
        lassign [jeml::deck::levels $setup D [dict get $corner vdd]] low high
        set stop [lindex $timing end]
        set count 0
        incr count [regsub -line {^vd d 0 .*$} $deck [jeml::deck::pwl d [list 0 $high 0.1e-9 $high [expr {0.1e-9 + $ramp}] $low $stop $low]] deck]
        incr count [regsub -line {^vd_n d_n 0 .*$} $deck [jeml::deck::pwl d_n [list 0 $low 0.1e-9 $low [expr {0.1e-9 + $ramp}] $high $stop $high]] deck]
        expect_equal $count 2 "D sources changed"
    }
    set figures [clock_figures $setup $corner $deck history_[format %.0f [expr {$lead * 1e12}]] history \
        $timing $jeml::char::settle [list $open [lindex $timing 1]]]
    return [dict get $figures Q fall delay]
}

# The TABLE delay must hold the SETTLED run within 1 %, and the run with a
# history, LATER, must match it within 0.5 ps.
proc expect_history {table settled later what} {
    expect_near [expr {$table / $settled}] 1.0 0.01 \
        "table over the settled run ([format %.2f [expr {$table * 1e12}]] against [format %.2f [expr {$settled * 1e12}]] ps)"
    expect_near $later $settled 0.5e-12 \
        "$what ([format %.2f [expr {$later * 1e12}]] ps) against the settled run ([format %.2f [expr {$settled * 1e12}]] ps)"
}

check char-hand/latch-hold-history {
    lassign [tt_context ecl_latch_1] config corner setup netlists
    set settled [latch_fall_delay $config $corner $setup $netlists 0]
    set early [latch_fall_delay $config $corner $setup $netlists 2e-9]
    set table [expr {[jeml::libread::lookup [arc_table [tt_cell ecl_latch_1] Q CK cell_fall] 0.080 0.010] * 1e-9}]
    expect_history $table $settled $early "run after 2 ns"
}

# ---- divider: the clock's history --------------------------------------------------

# CK to Q falling at 40 ps and 4 fF, from the settled state with 1 stored as
# the table takes it, and with Q toggled 4 ns and CK fallen 2 ns before the
# measured edge. The slave's idle data pair is held by its bleed while CK is
# low, so the table must hold the settled run within 1 %, and the toggled
# run must match it within 0.5 ps.
proc div2_fall_delay {config corner setup netlists history} {
    set ramp [expr {0.040e-9 / 0.6}]
    set settle [lindex $jeml::char::load_settle 0]
    set open [expr {0.1e-9 + ($history ? 4e-9 : 0.0)}]
    set stop [expr {$open + $ramp + $settle}]
    set value [expr {$history ? 1 : 0}]
    set deck [jeml::deck::toggle_clock $setup $corner [jeml::tools::kit] $netlists $value $ramp \
        [list $open $stop [expr {$stop + $ramp}]] [list [list 4e-15 $stop wave.txt]]]
    if {$history} {
        set changes [list {0.1e-9 1} {2.1e-9 0} [list $open 1]]
        set count 0
        foreach line [jeml::deck::steps $setup CK [dict get $corner vdd] 0 $changes $ramp $stop] {
            regexp {^(\S+ \S+ \S+) } $line -> head
            incr count [regsub -line "^$head .*\$" $deck $line deck]
        }
        expect_equal $count 2 "CK sources changed"
    }
    set figures [clock_figures $setup $corner $deck div2_history_$history div2_history \
        [list $open $stop] $settle [list $open]]
    return [dict get $figures Q fall delay]
}

check char-hand/div2-toggle-history {
    lassign [tt_context ecl_div2_1] config corner setup netlists
    set settled [div2_fall_delay $config $corner $setup $netlists 0]
    set toggled [div2_fall_delay $config $corner $setup $netlists 1]
    set table [expr {[jeml::libread::lookup [arc_table [tt_cell ecl_div2_1] Q CK cell_fall] 0.040 0.004] * 1e-9}]
    expect_history $table $settled $toggled "run 2 ns after CK fell"
}

# ---- divider: pulse widths ---------------------------------------------------------

# The measure of a pulse WIDTH wide at the table's slew and the lightest
# load, as the characteriser's search takes it.
proc div2_pulse {config corner setup netlists edge width} {
    set ramp [expr {$jeml::char::pulse_slew * 1e-9 / 0.6}]
    lassign [jeml::char::pulse_timing $width $ramp] start stop
    set deck [jeml::deck::toggle_pulse $setup $corner [jeml::tools::kit] $netlists $edge $width $ramp 4e-15 $start $stop]
    set folder [run_deck $deck div2_pulse_${edge}_[format %.0f [expr {$width * 1e15}]] div2_pulse]
    set run [dict create kind pulse edge $edge start $start gap $width ramp $ramp stop $stop \
        outputs {Q Q_N} folder $folder]
    return [jeml::char::measure_pulse $run $setup $corner]
}

# Each pulse width of the tt table, 1 ps longer, toggles the divider within
# the capture window, and 30 % shorter it does not.
check char-hand/div2-pulse-widths {
    lassign [tt_context ecl_div2_1] config corner setup netlists
    set arc [lindex [dict get [tt_cell ecl_div2_1] pins CK timing] 0]
    expect_equal [dict get $arc timing_type] min_pulse_width "timing type under CK"
    foreach {edge quantity} {high rise_constraint low fall_constraint} {
        set width [expr {[lindex [dict get $arc tables $quantity values] 0] * 1e-9}]
        set longer [div2_pulse $config $corner $setup $netlists $edge [expr {$width + 1e-12}]]
        set shorter [div2_pulse $config $corner $setup $netlists $edge [expr {0.7 * $width}]]
        expect_true {$longer <= $jeml::char::capture_window} \
            "$edge pulse of [format %.2f [expr {$width * 1e12 + 1}]] ps settling [format %.1f [expr {$longer * 1e12}]] ps after it"
        expect_true {$shorter > $jeml::char::capture_window} \
            "$edge pulse of [format %.2f [expr {0.7 * $width * 1e12}]] ps settling [format %.1f [expr {$shorter * 1e12}]] ps after it"
    }
}
