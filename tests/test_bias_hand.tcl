# ============================================================================
#  test_bias_hand.tcl    bias_cycle figures against hand calculations
# ============================================================================

# rppd at 27 C: 260 ohm/sq, width grown by 6 nm, 35 ohm.um at each head
proc rppd {width length} {
    return [expr {260.0 * $length / ($width + 0.006) + 2 * 35.0 / $width}]
}

variable vcc   2.5
variable v_t   [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]

proc bias_tt {} {
    variable figures
    if {![info exists figures]} {
        set out [work_path bias_hand sim]
        if {[catch {exec signoff sim signoff/ecl.toml bias_cycle --corner tt --out $out 2>@1} text]} {
            error "signoff sim bias_cycle failed: $text"
        }
        set figures [standby::signoff_figures $text bias_cycle tt]
    }
    return $figures
}

proc figure {name} {
    set figures [bias_tt]
    if {![dict exists $figures $name]} {
        error "bias_cycle printed no $name"
    }
    return [dict get $figures $name]
}

# V_R follows the bandgap through the r4 and r5 divider; the replica and the
# tail of ecl_buf_1 run at one current density, so their Vbe cancel.
check bias-hand/vr-from-bandgap {
    set divider [expr {[rppd 0.5 10.94] / (3 * [rppd 0.5 11.56] + [rppd 0.5 10.94])}]
    set hand [expr {[figure bandgap_v] * $divider}]
    set v_r [expr {0.25 * (1 + [figure vr_error_pct] / 100)}]
    expect_near [expr {$v_r / $hand}] 1.0 0.01 "V_R over the divided bandgap ([format %.4f $v_r] against [format %.4f $hand] V)"
}

# Core pair at Vt ln 8 / R1 each, the divider, the amplifier's tail and
# second stage at the core current, and the replica and VREF branches
# at V_R over their 2 Rcs.
check bias-hand/supply-current {
    variable v_t
    set v_r [expr {0.25 * (1 + [figure vr_error_pct] / 100)}]
    set core [expr {$v_t * log(8) / [rppd 0.5 2.33]}]
    set divider [expr {[figure bandgap_v] / (3 * [rppd 0.5 11.56] + [rppd 0.5 10.94])}]
    set branch [expr {$v_r / [rppd 1.0 2.95]}]
    set hand [expr {(2 * $core + $divider + 2 * $core + 2 * $branch) * 1e3}]
    expect_near [expr {[figure supply_bias_ma] / $hand}] 1.0 0.05 "supply current over hand ([format %.4f [figure supply_bias_ma]] against [format %.4f $hand] mA)"
}

# The largest settled Vce at tt is qv's: VREF less the drop of rd and V_R.
check bias-hand/vce-of-qv {
    variable vcc
    set v_r [expr {0.25 * (1 + [figure vr_error_pct] / 100)}]
    set current [expr {$v_r / [rppd 1.0 2.95]}]
    set hand [expr {$vcc - $current * [rppd 1.0 2.36] - $current * [rppd 1.0 10.2] - $v_r}]
    expect_near [expr {[figure vce_powered_max] / $hand}] 1.0 0.01 "largest Vce over qv's hand figure ([format %.4f [figure vce_powered_max]] against [format %.4f $hand] V)"
}

# Second simulation of the clamp: mc alone (sg13_hv_nmos, w 1 l 0.45) with
# its gate at VCC and the same 10 uA pushed into its drain.
check bias-hand/clamp-alone {
    variable vcc
    set config [jeml::config::read [repo_path signoff ecl.toml]]
    set corner [jeml::config::corner $config tt]
    set kit [jeml::tools::kit]
    set folder [work_path bias_hand clamp]
    write_text [file join $folder deck.sp] [join [list \
        "* mc alone, gate at VCC, 10 uA into the drain" \
        [jeml::config::model_lines $kit $corner] \
        ".temp [dict get $corner temp]" \
        "vgate gate 0 $vcc" \
        "iprobe 0 drain 10u" \
        "xmc drain gate 0 0 sg13_hv_nmos w=1u l=0.45u ng=1" \
        ".control" "op" "print v(drain)" ".endc" ".end"] \n]\n
    jeml::pool::run [list [list $folder deck.sp clamp]] 1 $kit
    if {![regexp -line {^v\(drain\)\s*=\s*(\S+)} [read_text [file join $folder run.out]] -> volts]} {
        error "the clamp deck printed no v(drain)"
    }
    set alone [expr {$volts / 10e-6 / 1e3}]
    expect_near [expr {[figure clamp_kohm] / $alone}] 1.0 0.05 "clamp in the cell over mc alone ([format %.3f [figure clamp_kohm]] against [format %.3f $alone] kohm)"
}
