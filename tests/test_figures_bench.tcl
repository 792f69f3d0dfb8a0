# ============================================================================
#  test_figures_bench.tcl    bench figures for the datasheets
# ============================================================================

uplevel #0 [list source [repo_path bench figures.tcl]]

proc values_case {name} {
    return [repo_path tests cases figures $name.csv]
}

# The good values file with one line replaced by its edit, as a new case.
proc edited {name pattern replacement} {
    set text [read_text [values_case good]]
    set changed [regsub -line $pattern $text $replacement]
    if {$changed eq $text} {
        error "the edit '$pattern' changes nothing"
    }
    return [write_text [work_path figures $name.csv] $changed]
}

proc figures_of {path} {
    return [figures::pick [figures::read_values $path]]
}

# ---- picking ---------------------------------------------------------------------

check figures/pick-good {
    set picked [figures_of [values_case good]]
    expect_equal [llength $picked] 36
    expect_equal [lindex $picked 0] {ecl_buf_1 tail_current tt 0.60517794272 mA schematic}
    expect_equal [lindex $picked 3] {ecl_buf_1 standby_current ss 0.49335 nA schematic}
    expect_equal [lindex $picked 5] {ecl_latch_1 tail_current ss 0.55756048214 mA schematic}
    expect_equal [lindex $picked 11] {ecl_latch_1 standby_current ss 1.43527 nA schematic}
    expect_equal [lindex $picked 12] {ecl_div2_1 tail_current_min tt 0.60289591297 mA schematic}
    expect_equal [lindex $picked 13] {ecl_div2_1 tail_current_max tt 0.60289591297 mA schematic}
    expect_equal [lindex $picked 21] {ecl_div2_1 standby_current ss 2.23857 nA schematic}
}

# The latch gives its greatest follower current first, the divider its least.
check figures/pick-followers {
    set picked [figures_of [values_case good]]
    expect_equal [lindex $picked 6] {ecl_latch_1 follower_current_min tt 0.30375540038 mA schematic}
    expect_equal [lindex $picked 7] {ecl_latch_1 follower_current_max tt 0.30508266785 mA schematic}
    expect_equal [lindex $picked 8] {ecl_latch_1 follower_current_min ss 0.27993497861 mA schematic}
    expect_equal [lindex $picked 9] {ecl_latch_1 follower_current_max ss 0.28106005276 mA schematic}
    expect_equal [lindex $picked 16] {ecl_div2_1 follower_current_min tt 0.30375540039 mA schematic}
    expect_equal [lindex $picked 17] {ecl_div2_1 follower_current_max tt 0.30508233727 mA schematic}
    expect_equal [lindex $picked 18] {ecl_div2_1 follower_current_min ss 0.27993497866 mA schematic}
    expect_equal [lindex $picked 19] {ecl_div2_1 follower_current_max ss 0.28105896722 mA schematic}
}

# ---- least and greatest of a row with several values ------------------------------

# A second tail value at tt, put after the first and before it.
foreach {order replacement} {after "&\ndiv2_tail,tt,0.6031,mA,schematic" before "div2_tail,tt,0.6031,mA,schematic\n&"} {
    check figures/div2-tail-second-value-$order [list apply {{order replacement} {
        set picked [figures_of [edited second_$order {^div2_tail,tt,.*$} $replacement]]
        expect_equal [lindex $picked 12] {ecl_div2_1 tail_current_min tt 0.60289591297 mA schematic}
        expect_equal [lindex $picked 13] {ecl_div2_1 tail_current_max tt 0.6031 mA schematic}
    } ::tests::test_figures_bench} $order $replacement]
}

# A lower second value at ss, put after the first and before it.
foreach {order replacement} {after "&\ndiv2_tail,ss,0.5570,mA,schematic" before "div2_tail,ss,0.5570,mA,schematic\n&"} {
    check figures/div2-tail-lower-value-$order [list apply {{order replacement} {
        set picked [figures_of [edited lower_$order {^div2_tail,ss,.*$} $replacement]]
        expect_equal [lindex $picked 14] {ecl_div2_1 tail_current_min ss 0.5570 mA schematic}
        expect_equal [lindex $picked 15] {ecl_div2_1 tail_current_max ss 0.55753401313 mA schematic}
    } ::tests::test_figures_bench} $order $replacement]
}

# A third follower current of the latch at tt, below both and above both, put
# after the others and before them.
foreach {order value index} {after 0.2990 6 before 0.2990 6 after 0.3101 7 before 0.3101 7} {
    set replacement [expr {$order eq "after" ? "&\nlatch_follower,tt,$value,mA,schematic" : "latch_follower,tt,$value,mA,schematic\n&"}]
    check figures/latch-follower-third-$value-$order [list apply {{order value index replacement} {
        set picked [figures_of [edited follower_${value}_$order {^latch_follower,tt,0.30375540038,.*$} $replacement]]
        set wanted [expr {$index == 6 ? "follower_current_min" : "follower_current_max"}]
        expect_equal [lindex $picked $index] [list ecl_latch_1 $wanted tt $value mA schematic]
        set other [expr {$index == 6 ? 7 : 6}]
        set kept [expr {$index == 6 ? 0.30508266785 : 0.30375540038}]
        expect_equal [lindex $picked $other 3] $kept "the other end of the latch's follower currents"
    } ::tests::test_figures_bench} $order $value $index $replacement]
}

# ---- the AND gate ---------------------------------------------------------------------

check figures/pick-and2 {
    set picked [figures_of [values_case good]]
    expect_equal [lrange $picked 28 end] [list \
        {ecl_and2_1 tail_current tt 0.60289590335 mA schematic} \
        {ecl_and2_1 tail_current ss 0.55752036266 mA schematic} \
        {ecl_and2_1 follower_current_min tt 0.30375501451 mA schematic} \
        {ecl_and2_1 follower_current_max tt 0.3050822804 mA schematic} \
        {ecl_and2_1 follower_current_min ss 0.27992692317 mA schematic} \
        {ecl_and2_1 follower_current_max ss 0.28105196645 mA schematic} \
        {ecl_and2_1 standby_current tt 0.481131 nA schematic} \
        {ecl_and2_1 standby_current ss 1.4031 nA schematic}]
}

# A third follower current of the AND gate at ss, below both and above both,
# put after the others and before them.
foreach {order value index} {after 0.2790 32 before 0.2790 32 after 0.2820 33 before 0.2820 33} {
    set replacement [expr {$order eq "after" ? "&\nand2_follower,ss,$value,mA,schematic" : "and2_follower,ss,$value,mA,schematic\n&"}]
    check figures/and2-follower-third-$value-$order [list apply {{order value index replacement} {
        set picked [figures_of [edited and2_follower_${value}_$order {^and2_follower,ss,0.27992692317,.*$} $replacement]]
        set wanted [expr {$index == 32 ? "follower_current_min" : "follower_current_max"}]
        expect_equal [lindex $picked $index] [list ecl_and2_1 $wanted ss $value mA schematic]
    } ::tests::test_figures_bench} $order $value $index $replacement]
}

fails figures/and2-tail-missing {
    figures_of [edited and2_tail_missing {^and2_tail,ss,.*\n} {}]
} {no row and2_tail at ss in the values file}

fails figures/and2-standby-two-values {
    figures_of [edited and2_standby_two {^and2_standby,tt,.*$} "&\nand2_standby,tt,0.5,nA,schematic"]
} {row and2_standby at tt has 2 values, not one}

fails figures/and2-follower-garbled {
    figures_of [edited and2_follower_garbled {^and2_follower,tt,0.3050822804,} {and2_follower,tt,0.3O5,}]
} {row and2_follower at tt is '0.3O5', no number}

# A figures file written before the AND gate's rows lacks them.
fails figures/compare-and2-missing {
    figures::compare [committed and2_missing ecl_and2_1,tail_current,tt ecl_and2_1,tail_current,hot] [values_case good]
} {bench figures file '*committed_and2_missing.csv' has no tail_current of ecl_and2_1 at tt}

fails figures/latch-follower-missing {
    figures_of [edited follower_missing {^latch_follower,ss,.*\nlatch_follower,ss,.*\n} {}]
} {no row latch_follower at ss in the values file}

# The cold row alone does not stand in for ss.
fails figures/div2-follower-cold-only {
    figures_of [edited follower_cold_only {^div2_follower,ss,.*\ndiv2_follower,ss,.*\n} {}]
} {no row div2_follower at ss in the values file}

fails figures/div2-follower-garbled {
    figures_of [edited follower_garbled {^div2_follower,tt,0.30508233727,} {div2_follower,tt,0.3O508,}]
} {row div2_follower at tt is '0.3O508', no number}

fails figures/div2-follower-unit {
    figures_of [edited follower_unit {^div2_follower,ss,0.27993497866,mA,} {div2_follower,ss,279.93497866,uA,}]
} {row div2_follower at ss is in 'uA', not mA}

fails figures/div2-tail-second-value-garbled {
    figures_of [edited second_garbled {^div2_tail,tt,.*$} "&\ndiv2_tail,tt,0.6O31,mA,schematic"]
} {row div2_tail at tt is '0.6O31', no number}

fails figures/div2-tail-second-value-unit {
    figures_of [edited second_unit {^div2_tail,tt,.*$} "&\ndiv2_tail,tt,603.1,uA,schematic"]
} {row div2_tail at tt is in 'uA', not mA}

fails figures/div2-standby-two-values {
    figures_of [edited standby_two {^div2_standby,tt,.*$} "&\ndiv2_standby,tt,0.6,nA,schematic"]
} {row div2_standby at tt has 2 values, not one}

fails figures/div2-tail-missing {
    figures_of [edited tail_missing {^div2_tail,ss,.*\n} {}]
} {no row div2_tail at ss in the values file}

fails figures/unknown-take {
    figures::pick [figures::read_values [values_case good]] {ecl_div2_1 tail_current tt div2_tail mA middle}
} {row div2_tail is taken as 'middle', not one, least or greatest}

# The cold row's place, "ss temp=0", is not the ss corner.
check figures/cold-is-not-ss {
    set path [edited no_ss_tail {^buf_tail,ss,.*\n} {}]
    if {![catch {figures_of $path} message]} {
        error "a values file without buf_tail at ss was taken"
    }
    expect_equal $message "no row buf_tail at ss in the values file"
}

check figures/write-good {
    set out [figures::write [values_case good] [work_path figures out.csv] "signoff sim of the test"]
    set lines [split [string trimright [read_text $out] \n] \n]
    expect_equal [lindex $lines 0] "# out.csv    written by bench/figures.tcl from [values_case good]"
    expect_equal [lindex $lines 1] cell,figure,corner,value,unit,run
    expect_equal [lindex $lines 2] "ecl_buf_1,tail_current,tt,0.60517794272,mA,signoff sim of the test"
    expect_equal [lindex $lines 8] "ecl_latch_1,follower_current_min,tt,0.30375540038,mA,signoff sim of the test"
    expect_equal [lindex $lines 13] "ecl_latch_1,standby_current,ss,1.43527,nA,signoff sim of the test"
    expect_equal [lindex $lines 21] "ecl_div2_1,follower_current_max,ss,0.28105896722,mA,signoff sim of the test"
    expect_equal [lindex $lines 23] "ecl_div2_1,standby_current,ss,2.23857,nA,signoff sim of the test"
    expect_equal [lindex $lines 37] "ecl_and2_1,standby_current,ss,1.4031,nA,signoff sim of the test"
    expect_equal [llength $lines] 38
}

check figures/run-from-file {
    set out [figures::write [values_case good] [work_path figures named.csv]]
    set line [lindex [split [read_text $out] \n] 2]
    set date [clock format [file mtime [values_case good]] -format %Y-%m-%d]
    set name [file tail [file dirname [file dirname [values_case good]]]]
    expect_equal [lindex [split $line ,] 5] "signoff run signoff/$name.toml of $date (schematic netlist)"
}

check figures/run-with-comma-quoted {
    set out [figures::write [values_case good] [work_path figures quoted.csv] {run "A", tt}]
    set line [lindex [split [read_text $out] \n] 2]
    expect_equal $line {ecl_buf_1,tail_current,tt,0.60517794272,mA,"run ""A"", tt"}
}

check figures/extracted-netlist {
    set text [string map {,schematic ,layout} [read_text [values_case good]]]
    set path [write_text [work_path figures layout.csv] $text]
    expect_match "signoff run signoff/*.toml of * (extracted netlist)" [figures::run_name $path [figures_of $path]]
}

# ---- refused inputs -----------------------------------------------------------------

fails figures/missing-file {
    figures::read_values [values_case no_such]
} {values file '*no_such.csv' cannot be read}

fails figures/no-header {
    figures::read_values [edited no_header {^row,where,value,unit,netlist$} {row,where,value}]
} {values file '*no_header.csv' does not start with the header row,where,value,unit,netlist}

fails figures/garbled-line {
    figures::read_values [edited garbled {^latch_tail,tt,.*$} {latch_tail,tt,0.6029}]
} {values file '*garbled.csv' has a garbled line 'latch_tail,tt,0.6029'}

fails figures/missing-row {
    figures_of [edited missing {^latch_standby,tt,.*\n} {}]
} {no row latch_standby at tt in the values file}

fails figures/not-numeric {
    figures_of [edited text {^latch_standby_ss,ss,1.43527,} {latch_standby_ss,ss,1.4352?,}]
} {row latch_standby_ss at ss is '1.4352?', no number}

fails figures/nan {
    figures_of [edited nan {^buf_tail,tt,0.60517794272,} {buf_tail,tt,nan,}]
} {row buf_tail at tt is 'nan', no number}

fails figures/empty-value {
    figures_of [edited empty {^buf_tail,tt,0.60517794272,} {buf_tail,tt,,}]
} {row buf_tail at tt is '', no number}

fails figures/wrong-unit {
    figures_of [edited unit {^buf_standby,tt,0.160647,nA,} {buf_standby,tt,0.160647,uA,}]
} {row buf_standby at tt is in 'uA', not nA}

fails figures/two-values {
    figures_of [edited two {^latch_tail,tt,.*$} "&\nlatch_tail,tt,0.61,mA,schematic"]
} {row latch_tail at tt has 2 values, not one}

fails figures/mixed-netlists {
    set path [edited mixed {^latch_tail,ss,(.*),schematic$} {latch_tail,ss,\1,layout}]
    figures::run_name $path [figures_of $path]
} {the figures come from more than one netlist (layout, schematic)}

fails figures/unknown-netlist {
    set path [write_text [work_path figures unknown.csv] [string map {,schematic ,spice} [read_text [values_case good]]]]
    figures::run_name $path [figures_of $path]
} {netlist 'spice' is neither layout nor schematic}

# ---- command line ----------------------------------------------------------------------

check figures/command-line {
    set out [work_path figures command.csv]
    set text [exec [info nameofexecutable] [repo_path bench figures.tcl] -values [values_case good] -out $out]
    expect_equal $text $out
    expect_equal [llength [split [string trimright [read_text $out] \n] \n]] 38
}

fails figures/command-line-missing-row {
    exec [info nameofexecutable] [repo_path bench figures.tcl] -values [edited cli_missing {^buf_tail,ss,.*\n} {}] \
        -out [work_path figures cli.csv]
} {figures.tcl: no row buf_tail at ss in the values file*}

fails figures/command-line-lone-option {
    exec [info nameofexecutable] [repo_path bench figures.tcl] -values
} {figures.tcl: usage: *}

fails figures/command-line-unknown-option {
    exec [info nameofexecutable] [repo_path bench figures.tcl] -value [values_case good]
} {figures.tcl: unknown argument '-value'*}

# ---- committed figures against a new run -------------------------------------------

# The figures file written from the good values, with one value changed.
proc committed {name {from {}} {to {}}} {
    set out [figures::write [values_case good] [work_path figures committed_$name.csv] "signoff run of the test"]
    if {$from eq {}} {
        return $out
    }
    set text [read_text $out]
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "the edit '$from' changes nothing"
    }
    return [write_text $out $changed]
}

check figures/compare-same {
    set report [figures::compare [committed same] [values_case good]]
    expect_equal [llength $report] 36
}

fails figures/compare-div2-missing {
    figures::compare [committed div2_missing ecl_div2_1,tail_current_max,ss ecl_div2_1,tail_current_max,hot] [values_case good]
} {bench figures file '*committed_div2_missing.csv' has no tail_current_max of ecl_div2_1 at ss}

# 0.60517794272 mA against 0.611 and 0.599: 0.96 % and 1.02 % apart
check figures/compare-just-inside {
    figures::compare [committed inside ,tt,0.60517794272, ,tt,0.611,] [values_case good]
}

fails figures/compare-run-lower {
    figures::compare [committed lower ,tt,0.60517794272, ,tt,0.6115,] [values_case good]
} {tail_current of ecl_buf_1 at tt is 0.6115 mA in '*committed_lower.csv' and 0.605178 mA in the run, more than 1 % apart}

fails figures/compare-run-higher {
    figures::compare [committed higher ,tt,0.60517794272, ,tt,0.599,] [values_case good]
} {tail_current of ecl_buf_1 at tt is 0.599 mA in '*committed_higher.csv' and 0.605178 mA in the run, more than 1 % apart}

# 0.28105896722 mA against 0.28389 and 0.27826: 0.997 % and 0.996 % apart, and
# against 0.28392 and 0.27823 just past 1 %
check figures/compare-follower-just-inside {
    figures::compare [committed follower_inside ,follower_current_max,ss,0.28105896722, ,follower_current_max,ss,0.28389,] [values_case good]
    figures::compare [committed follower_inside_low ,follower_current_max,ss,0.28105896722, ,follower_current_max,ss,0.27826,] [values_case good]
}

fails figures/compare-follower-run-lower {
    figures::compare [committed follower_lower ,follower_current_max,ss,0.28105896722, ,follower_current_max,ss,0.28392,] [values_case good]
} {follower_current_max of ecl_div2_1 at ss is 0.28392 mA in '*committed_follower_lower.csv' and 0.281059 mA in the run, more than 1 % apart}

fails figures/compare-follower-run-higher {
    figures::compare [committed follower_higher ,follower_current_max,ss,0.28105896722, ,follower_current_max,ss,0.27823,] [values_case good]
} {follower_current_max of ecl_div2_1 at ss is 0.27823 mA in '*committed_follower_higher.csv' and 0.281059 mA in the run, more than 1 % apart}

# A figures file written before the follower rows lacks them.
fails figures/compare-follower-missing {
    figures::compare [committed follower_missing ecl_latch_1,follower_current_min,tt ecl_latch_1,follower_current_min,hot] [values_case good]
} {bench figures file '*committed_follower_missing.csv' has no follower_current_min of ecl_latch_1 at tt}

fails figures/compare-missing-row {
    figures::compare [committed missing ecl_latch_1,standby_current,ss ecl_latch_1,standby_current,hot] [values_case good]
} {bench figures file '*committed_missing.csv' has no standby_current of ecl_latch_1 at ss}

fails figures/compare-garbled {
    figures::compare [committed garbled ,tt,0.60517794272, ,tt,0.6O5,] [values_case good]
} {bench figures file '*committed_garbled.csv' has a garbled line 'ecl_buf_1,tail_current,tt,0.6O5,mA,signoff run of the test'}

fails figures/compare-unit {
    figures::compare [committed unit ,0.60517794272,mA, ,0.60517794272,uA,] [values_case good]
} {tail_current of ecl_buf_1 at tt is in uA in '*committed_unit.csv' and in mA in the run}

fails figures/compare-no-file {
    figures::compare [work_path figures no_such.csv] [values_case good]
} {bench figures file '*no_such.csv' cannot be read}
