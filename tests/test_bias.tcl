# ============================================================================
#  test_bias.tcl    figures of the bias_cycle bench
# ============================================================================

proc bias_case {name} {
    return [repo_path tests cases bias $name.out]
}

proc bias_figures {name} {
    return [bias::reduce [bias::read_log [bias_case $name]]]
}

proc figure_value {figures name} {
    return [lindex [dict get $figures $name] 0]
}

# The good log with PATTERN replaced by REPLACEMENT, as regsub -line takes
# them, written to the work folder as SLUG.out.
proc edited_log {slug pattern replacement} {
    set text [regsub -line $pattern [read_text [bias_case good]] $replacement]
    return [write_text [work_path bias $slug.out] $text]
}

# {min max} of a spec row of a configuration, {} where a side is open.
proc row_bounds {config row} {
    set script {
import sys, tomllib
with open(sys.argv[1], "rb") as handle:
    data = tomllib.load(handle)
for spec in data.get("spec", []):
    if spec["name"] == sys.argv[2]:
        print(spec.get("min", ""), "|", spec.get("max", ""))
        break
else:
    sys.exit("no row " + sys.argv[2])
}
    set text [exec python3 -c $script [repo_path signoff $config] $row]
    lassign [split $text |] low high
    return [list [string trim $low] [string trim $high]]
}

proc within {value bounds} {
    lassign $bounds low high
    if {$low ne {} && $value < $low} {
        return 0
    }
    if {$high ne {} && $value > $high} {
        return 0
    }
    return 1
}

# ---- reading ---------------------------------------------------------------------

check bias/read-good {
    set found [bias::read_log [bias_case good]]
    set devices [list b_q1 b_q2 b_q3 b_qf b_qr b_qv u_q1 u_q2 u_q3 \
        l_qc1 l_qc2 l_qd1 l_qd2 l_qh1 l_qh2 l_qt l_qf1 l_qf2 l_qs1 l_qs2 \
        d_slave_qc1 d_slave_qc2 d_slave_qd1 d_slave_qd2 d_slave_qh1 d_slave_qh2 d_slave_qt \
        d_master_qc1 d_master_qc2 d_master_qd1 d_master_qd2 d_master_qh1 d_master_qh2 d_master_qt \
        d_ef_qf1 d_ef_qf2 d_ef_qs1 d_ef_qs2 \
        a_gate_qc1 a_gate_qc2 a_gate_qt a_qa1 a_qa2 a_qz a_ef_qf1 a_ef_qf2 a_ef_qs1 a_ef_qs2]
    expect_equal [dict keys [dict get $found hbts]] $devices
    expect_equal [dict get $found hbts l_qt] {vce_down 1.65434 vce_on 0.571463}
    expect_equal [dict get $found hbts d_master_qt] {vce_down 1.62484 vce_on 0.571359}
    expect_equal [dict get $found hbts b_q3 vce_on] 1.20572
    expect_equal [dict get $found scalars vr_v] 2.507128e-01
    expect_equal [dict get $found hbts a_gate_qt] {vce_down 1.62901 vce_on 0.571467}
    expect_equal [dict get $found standby] {b 1.863913e-10 u 1.606449e-10 l 4.306772e-10 d 9.092525e-10 a 7.129954e-10}
}

fails bias/read-missing-file {
    bias::read_log [bias_case no_such_run]
} {run log '*no_such_run.out' cannot be read}

fails bias/read-garbled-hbt {
    bias::read_log [bias_case garbled]
} {vce_on of b_q3 is '1.20572x', no number}

fails bias/read-short-hbt {
    bias::read_log [bias_case short_hbt]
} {garbled HBT line 'hbt b_q3 vce_down 2.5 over_s 4.35707E-08'}

fails bias/read-lacking-scalar {
    bias::read_log [bias_case lacking]
} {run log '*lacking.out' does not print vref_v}

fails bias/read-nan {
    bias::read_log [bias_case nan]
} {vr_v is 'nan', no number}

fails bias/read-twice {
    bias::read_log [bias_case twice]
} {HBT b_q1 is printed twice}

fails bias/read-no-hbt {
    bias::read_log [bias_case no_hbt]
} {run log '*no_hbt.out' holds no HBT line}

fails bias/settled-before-release {
    bias_figures early
} {Vcs settles at 2.5 us, before PD is released}

# ---- reduction -----------------------------------------------------------------------

# Hand figures from the good log: V_R 0.2507128 V, VREF against the middle
# of 2.5 V and 2.091789 V, Vcs settled 86.123 ns after the release at 3 us.
check bias/reduce-good {
    set figures [bias_figures good]
    expect_near [figure_value $figures vr_error_pct] 0.28512 1e-9 "V_R error"
    expect_near [figure_value $figures vref_error_mv] [expr {(2.294860 - 2.2958945) * 1000}] 1e-6 "VREF error"
    expect_near [figure_value $figures start_ns] 86.123 1e-6 "start-up"
    expect_near [figure_value $figures standby_bias_ua] 1.863913e-4 1e-12 "bias standby"
    expect_near [figure_value $figures standby_buf_na] 0.1606449 1e-9 "buffer standby"
    expect_near [figure_value $figures standby_latch_na] 0.4306772 1e-9 "latch standby"
    expect_near [figure_value $figures standby_div2_na] 0.9092525 1e-9 "divider standby"
    expect_near [figure_value $figures standby_and2_na] 0.7129954 1e-9 "AND gate standby"
    expect_equal [dict get $figures vce_powered_max] {1.22733 b_qv}
    expect_equal [dict get $figures vce_down_max] {2.5 b_q2}
    expect_equal [dict get $figures release_over_ns] [list [expr {4.35707E-08 * 1e9}] b_q3]
    expect_near [figure_value $figures supply_bias_ma] 0.8203711 1e-9 "bias supply current"
    expect_near [figure_value $figures clamp_kohm] 1.790474 1e-9 "clamp resistance, 17.9 mV over 10 uA"
}

# Two HBTs with unequal figures, in both orders.
check bias/largest-both-orders {
    set first [dict create qa {vce_on 1.30 vce_down 2.0 over_s 0} qb {vce_on 1.20 vce_down 2.5 over_s 1e-9}]
    set second [dict create qb {vce_on 1.20 vce_down 2.5 over_s 1e-9} qa {vce_on 1.30 vce_down 2.0 over_s 0}]
    foreach hbts [list $first $second] {
        expect_equal [bias::largest $hbts vce_on] {1.30 qa}
        expect_equal [bias::largest $hbts vce_down] {2.5 qb}
        expect_equal [bias::largest $hbts over_s] {1e-9 qb}
    }
}

# ---- rows against figures just past their bounds ------------------------------------

check bias/rows-hold-good {
    set figures [bias_figures good]
    foreach {row figure} {bias_vr_error vr_error_pct bias_vref_error vref_error_mv
                          bias_standby standby_bias_ua buf_standby standby_buf_na
                          latch_standby standby_latch_na div2_standby standby_div2_na
                          and2_standby standby_and2_na bias_clamp clamp_kohm} {
        expect_true [within [figure_value $figures $figure] [row_bounds ecl.toml $row]] "$row holds on the good log"
    }
}

check bias/rows-refuse-past {
    source [repo_path tests cases bias past_limits.tcl]
    set rows {vr_error_pct bias_vr_error vref_error_mv bias_vref_error
              standby_bias_ua bias_standby standby_buf_na buf_standby
              standby_latch_na latch_standby standby_div2_na div2_standby standby_and2_na and2_standby
              clamp_kohm bias_clamp}
    set text [read_text [bias_case good]]
    set index 0
    foreach {figure line value} $edits {
        if {[llength $line] > 1} {
            set edited [regsub -line "^$line .*$" $text "$line $value"]
        } else {
            set edited [regsub -line "^$line\\s*=.*$" $text "$line = $value"]
        }
        if {$edited eq $text} {
            error "the edit of '$line' changes nothing"
        }
        set path [write_text [work_path bias past_[incr index].out] $edited]
        set got [figure_value [bias::reduce [bias::read_log $path]] $figure]
        set bounds [row_bounds ecl.toml [dict get $rows $figure]]
        expect_true [expr {![within $got $bounds]}] "$figure [format %.4g $got] refused by $bounds"
    }
}

# ---- HBTs without a current ----------------------------------------------------------

fails bias/read-garbled-hbt-vce {
    bias::read_log [edited_log hbt_vce_garbled {^hbt_vce l_qt .*$} {hbt_vce l_qt vce_down 1.65434 over_s 0}]
} {garbled HBT line 'hbt_vce l_qt vce_down 1.65434 over_s 0'}

fails bias/read-hbt-vce-not-number {
    bias::read_log [edited_log hbt_vce_number {^hbt_vce l_qt vce_down 1.65434} {hbt_vce l_qt vce_down 1.6543x}]
} {vce_down of l_qt is '1.6543x', no number}

fails bias/read-hbt-vce-twice {
    bias::read_log [edited_log hbt_vce_twice {^hbt_vce l_qt .*$} "&\n&"]
} {HBT l_qt is printed twice}

# A latch HBT clashing with a buffer's name is a second print as well.
fails bias/read-hbt-vce-clash {
    bias::read_log [edited_log hbt_vce_clash {^hbt_vce l_qt } {hbt_vce u_q3 }]
} {HBT u_q3 is printed twice}

fails bias/read-lacking-latch-standby {
    bias::read_log [edited_log lacking_latch {^standby l .*\n} {}]
} {run log '*lacking_latch.out' does not print the standby of ecl_latch_1 (meter l)}

# HBTs without over_s count for Vce, in both orders, and never for the release.
check bias/largest-with-vce-only-hbts {
    set first [dict create qa {vce_on 1.30 vce_down 2.0} qb {vce_on 1.20 vce_down 2.5 over_s 1e-9}]
    set second [dict create qb {vce_on 1.20 vce_down 2.5 over_s 1e-9} qa {vce_on 1.30 vce_down 2.0}]
    foreach hbts [list $first $second] {
        expect_equal [bias::largest $hbts vce_on] {1.30 qa}
        expect_equal [bias::largest $hbts vce_down] {2.5 qb}
        expect_equal [bias::largest $hbts over_s] {1e-9 qb}
    }
}

fails bias/largest-no-hbt-with-figure {
    bias::largest [dict create qa {vce_on 1.30 vce_down 2.0}] over_s
} {no HBT has a over_s figure}

# The good log with the hbt_vce line of DEVICE raised from its FROM figures
# to vce_down 3.81 and vce_on 1.41. DEVICE then sets both largest figures,
# and both rows refuse them.
proc expect_sets_vce_max {slug device from whose} {
    set path [edited_log $slug "^hbt_vce $device $from" "hbt_vce $device vce_down 3.81 vce_on 1.41"]
    set figures [bias::reduce [bias::read_log $path]]
    expect_equal [dict get $figures vce_powered_max] [list 1.41 $device]
    expect_equal [dict get $figures vce_down_max] [list 3.81 $device]
    foreach {row figure} {row_vce_max vce_powered_max row_vce_powered_down vce_down_max} {
        expect_true [expr {![within [figure_value $figures $figure] [row_bounds ecl.toml $row]]}] "$row refuses $whose figure"
    }
}

# The latch's Vce alone sets the largest settled Vce once it is the largest.
check bias/latch-sets-vce-max {
    expect_sets_vce_max latch_high l_qf2 {vce_down 0.802514 vce_on 1.22446} "the latch's"
}

# ---- the divider -------------------------------------------------------------------------

fails bias/read-lacking-div2-standby {
    bias::read_log [edited_log lacking_div2 {^standby d .*\n} {}]
} {run log '*lacking_div2.out' does not print the standby of ecl_div2_1 (meter d)}

fails bias/read-div2-standby-not-number {
    bias::read_log [edited_log div2_number {^standby d .*$} {standby d 9.09e-1O}]
} {standby of meter d is '9.09e-1O', no number}

fails bias/read-standby-twice {
    bias::read_log [edited_log standby_twice {^standby u .*$} "&\n&"]
} {standby of meter u is printed twice}

fails bias/read-standby-garbled {
    bias::read_log [edited_log standby_garbled {^standby b .*$} {standby b}]
} {garbled standby line 'standby b'}

fails bias/read-standby-unknown-meter {
    bias::read_log [edited_log standby_unknown {^standby d .*$} "&\nstandby x 1e-10"]
} {run log '*standby_unknown.out' prints the standby of an unknown meter x}

# The meas lines that the deck prints under one name pass unread.
check bias/standby-meas-lines-unread {
    set text [read_text [bias_case good]]
    expect_equal [llength [regexp -all -inline -line {^standby_a\s*=} $text]] 5 "standby_a lines of the good log"
    set figures [bias_figures good]
    expect_near [figure_value $figures standby_bias_ua] 1.863913e-4 1e-12 "bias standby"
}

# The divider's Vce alone sets both largest figures once it is the largest.
check bias/div2-sets-vce-max {
    expect_sets_vce_max div2_high d_ef_qs1 {vce_down 2.07683 vce_on 1.03973} "the divider's"
}

# Each standby row of the divider holds the good figure and refuses one just
# past its limit, in both configurations.
check bias/div2-standby-rows {
    foreach {config row} {ecl.toml div2_standby ecl.toml div2_standby_ss ecl_corners.toml div2_standby_hot} {
        set bounds [row_bounds $config $row]
        expect_equal $bounds {{} 50} "bounds of $row"
        expect_true [within 0.9092525 $bounds] "$row holds the good figure"
        expect_true [expr {![within 50.01 $bounds]}] "$row refuses 50.01 nA"
    }
}

# ---- the AND gate ------------------------------------------------------------------------

fails bias/read-lacking-and2-standby {
    bias::read_log [edited_log lacking_and2 {^standby a .*\n} {}]
} {run log '*lacking_and2.out' does not print the standby of ecl_and2_1 (meter a)}

fails bias/read-and2-standby-not-number {
    bias::read_log [edited_log and2_number {^standby a .*$} {standby a 7.13e-1O}]
} {standby of meter a is '7.13e-1O', no number}

# The AND gate's Vce alone sets both largest figures once it is the largest.
check bias/and2-sets-vce-max {
    expect_sets_vce_max and2_high a_ef_qs1 {vce_down 2.08035 vce_on 1.03983} "the AND gate's"
}

# Each standby row of the AND gate holds the good figure and refuses one just
# past its limit, in both configurations.
check bias/and2-standby-rows {
    foreach {config row} {ecl.toml and2_standby ecl.toml and2_standby_ss ecl_corners.toml and2_standby_hot} {
        set bounds [row_bounds $config $row]
        expect_equal $bounds {{} 50} "bounds of $row"
        expect_true [within 0.7129954 $bounds] "$row holds the good figure"
        expect_true [expr {![within 50.01 $bounds]}] "$row refuses 50.01 nA"
    }
}
