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

# ---- energy ------------------------------------------------------------------------

# Second simulation with the load on Y alone. A rising Y takes C times Vs
# more charge from VCC through its load resistor, and a falling Y gives the
# same charge to the tail in place of VCC, so the edges draw +VCC C Vs and
# -VCC C Vs beyond the static power. With both outputs loaded, as in the
# Liberty tables, the two cancel.
check char-hand/energy-one-output {
    variable vcc
    variable swing
    set load 40e-15
    set config [jeml::config::read [repo_path signoff ecl.toml]]
    set netlists [jeml::char::netlists $config ecl_buf_1 [repo_path build extracted]]
    set netlist [lindex $netlists 0]
    set corner [jeml::config::corner $config tt]
    set setup [jeml::char::cell_setup [repo_path] $config ecl_buf_1 $netlist]
    set ramp [expr {0.020e-9 / 0.6}]
    set timing [jeml::char::timing $ramp]
    set deck [jeml::deck::transition $setup $corner [jeml::tools::kit] $netlists A {} $ramp $load $timing]
    set count [regsub -line {^cload_y_n y_n 0 \S+$} $deck {cload_y_n y_n 0 0} deck]
    expect_equal $count 1 "complement loads taken off"
    set folder [work_path char_hand energy]
    write_text [file join $folder deck.sp] $deck
    jeml::pool::run [list [list $folder deck.sp energy]] 1 [jeml::tools::kit]
    set run [dict create folder $folder input A timing $timing settle $jeml::char::settle \
        outputs {Y Y_N} rails [jeml::deck::rails $setup]]
    set figures [jeml::char::measure_run $run $setup $corner]
    set hand [expr {$vcc * $load * $swing}]
    expect_near [expr {[dict get $figures Y rise energy] / $hand}] 1.0 0.15 "rising Y over VCC C Vs"
    expect_near [expr {[dict get $figures Y fall energy] / -$hand}] 1.0 0.15 "falling Y over -VCC C Vs"
}
