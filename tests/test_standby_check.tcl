# ============================================================================
#  test_standby_check.tcl    standby cross-check outside signoff
# ============================================================================

proc standby_case {name} {
    return [repo_path tests cases standby $name.out]
}

# ---- reading ---------------------------------------------------------------------

check standby/read-good {
    set figures [standby::read_log [standby_case good]]
    expect_near [dict get $figures standby_bias_ua] 2.332098e-3 1e-12 "bias standby in uA"
    expect_near [dict get $figures standby_buf_na] 0.4347447 1e-9 "buffer standby in nA"
    expect_near [dict get $figures standby_latch_na] 0.637 1e-9 "latch standby in nA"
    expect_near [dict get $figures standby_div2_na] 0.9092525 1e-9 "divider standby in nA"
    expect_near [dict get $figures standby_and2_na] 0.7129954 1e-9 "AND gate standby in nA"
}

fails standby/read-no-and2 {
    standby::read_log [standby_case no_and2]
} {standby log '*no_and2.out' does not print and2_a}

fails standby/read-no-div2 {
    standby::read_log [standby_case no_div2]
} {standby log '*no_div2.out' does not print div2_a}

fails standby/read-no-latch {
    standby::read_log [standby_case no_latch]
} {standby log '*no_latch.out' does not print latch_a}

fails standby/read-missing {
    standby::read_log [standby_case no_such_run]
} {standby log '*no_such_run.out' cannot be read}

fails standby/read-lacking {
    standby::read_log [standby_case lacking]
} {standby log '*lacking.out' does not print buf_a}

fails standby/read-garbled {
    standby::read_log [standby_case garbled]
} {standby log '*garbled.out' gives bias_a as '2.3320O8e-09', no number}

check standby/signoff-line {
    set text "bias_cycle hot: standby_bias_ua=0.00233, standby_buf_na=0.435, vce_down_max=2.625\n"
    set figures [standby::signoff_figures $text bias_cycle hot]
    expect_equal [dict get $figures standby_buf_na] 0.435
}

fails standby/signoff-line-missing {
    standby::signoff_figures "bias_cycle tt: standby_bias_ua=0.1\n" bias_cycle hot
} {signoff sim printed no single 'bias_cycle hot:' line}

fails standby/signoff-item-garbled {
    standby::signoff_figures "bias_cycle hot: standby_bias_ua=zero\n" bias_cycle hot
} {signoff sim item 'standby_bias_ua=zero' does not parse}

# ---- judging ----------------------------------------------------------------------

check standby/judge-agrees {
    standby::judge standby_bias_ua 0.00233 0.00240
    standby::judge standby_bias_ua 0.00240 0.00233
}

# 10.1 % apart, in both orders
fails standby/judge-apart-own-low {
    standby::judge standby_buf_na 0.899 1.0
} {standby_buf_na: the own run gives 0.899 and signoff 1, more than 10 % apart}

fails standby/judge-apart-own-high {
    standby::judge standby_buf_na 1.0 0.899
} {standby_buf_na: the own run gives 1 and signoff 0.899, more than 10 % apart}

fails standby/judge-bias-over {
    standby::judge standby_bias_ua 1.01 1.0
} {standby_bias_ua: the own run gives 1.01, over the limit of 1}

fails standby/judge-latch-over {
    standby::judge standby_latch_na 50.2 49.9
} {standby_latch_na: the own run gives 50.2, over the limit of 50}

fails standby/judge-div2-over {
    standby::judge standby_div2_na 49.9 50.05
} {standby_div2_na: signoff gives 50.05, over the limit of 50}

check standby/judge-div2-just-under {
    standby::judge standby_div2_na 50.0 49.9
}

fails standby/judge-and2-own-over {
    standby::judge standby_and2_na 50.05 49.9
} {standby_and2_na: the own run gives 50.05, over the limit of 50}

fails standby/judge-and2-signoff-over {
    standby::judge standby_and2_na 49.9 50.05
} {standby_and2_na: signoff gives 50.05, over the limit of 50}

check standby/judge-and2-just-under {
    standby::judge standby_and2_na 49.9 50.0
    standby::judge standby_and2_na 50.0 49.9
}

# The AND gate's own and signoff figures 10.1 % apart, in both orders.
fails standby/judge-and2-apart-own-low {
    standby::judge standby_and2_na 0.6410 0.7130
} {standby_and2_na: the own run gives 0.641 and signoff 0.713, more than 10 % apart}

fails standby/judge-and2-apart-own-high {
    standby::judge standby_and2_na 0.7130 0.6410
} {standby_and2_na: the own run gives 0.713 and signoff 0.641, more than 10 % apart}

fails standby/judge-buf-over {
    standby::judge standby_buf_na 49.9 50.5
} {standby_buf_na: signoff gives 50.5, over the limit of 50}

# ---- the cross-check itself ---------------------------------------------------------

# The own deck and signoff's bench agree at tt and at the hot corner.
foreach {config corner} {ecl.toml tt ecl_corners.toml hot} {
    check standby/cross-check-$corner [list apply {{config corner} {
        set program [list tclsh [repo_path bench standby_check.tcl] -config signoff/$config -corner $corner]
        if {[catch {exec {*}$program 2>@1} text]} {
            error "standby_check at $corner failed: $text"
        }
        expect_match "*standby_bias_ua: own*" $text
        expect_match "*standby_buf_na: own*" $text
        expect_match "*standby_latch_na: own*" $text
        expect_match "*standby_div2_na: own*" $text
        expect_match "*standby_and2_na: own*" $text
    }} $config $corner]
}

# A figure printed several times shows as a range and is passed over.
check standby/signoff-line-range {
    set text "bias_cycle tt: standby_bias_ua=0.00033, vce_down=-8.3e-09..2.5, standby_buf_na=0.2\n"
    set figures [standby::signoff_figures $text bias_cycle tt]
    expect_equal [lsort [dict keys $figures]] {standby_bias_ua standby_buf_na}
}

# A long line names the figures it leaves out at its end.
check standby/signoff-line-cut {
    set text "bias_cycle tt: standby_bias_ua=0.00021, standby_div2_na=0.90925, vcs_v=1.0759 and 2 more\n"
    set figures [standby::signoff_figures $text bias_cycle tt]
    expect_equal [lsort [dict keys $figures]] {standby_bias_ua standby_div2_na vcs_v}
    expect_equal [dict get $figures vcs_v] 1.0759
}

fails standby/signoff-line-cut-garbled {
    standby::signoff_figures "bias_cycle tt: standby_bias_ua=0.00021, vcs_v=1.0759 and more\n" bias_cycle tt
} {signoff sim item 'vcs_v=1.0759 and more' does not parse}
