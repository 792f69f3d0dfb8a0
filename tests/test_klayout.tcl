# ============================================================================
#  test_klayout.tcl    KLayout steps: EXTBlock, obstructions, npn13G2
# ============================================================================

variable writer   [repo_path tests cases gds.py]
variable fixtures {}

# All GDS inputs come from one writer run, shared by the cases.  The writer
# needs no kit, and KLayout starts faster without it.
proc fixture {name} {
    variable writer
    variable fixtures
    set folder [work_path klayout fixtures]
    if {$fixtures eq {}} {
        file mkdir $folder
        with_env KLAYOUT_PATH unset {
            jeml::tools::run [work_path klayout writer.log] klayout -zz \
                -rd shapes=[repo_path tests cases layouts.shapes] -rd out=$folder -r $writer
        }
        set fixtures $folder
    }
    set path [file join $fixtures $name.gds]
    if {![file exists $path]} {
        error "no fixture $name.gds"
    }
    return $path
}

# A private copy, for steps that write into their input.
proc fixture_copy {name slug} {
    set path [work_path klayout $slug.gds]
    file copy -force [fixture $name] $path
    return $path
}

proc shapes_of {path} {
    variable writer
    with_env KLAYOUT_PATH unset {
        set text [jeml::tools::run $path.show.log klayout -zz -rd show=$path -r $writer]
    }
    return [regexp -all -inline -line {^BOX .*$} $text]
}

proc flow_script {name} {
    return [repo_path klayout $name]
}

proc blocked_count {text} {
    if {![regexp -line {^EXTBLOCK (\d+)$} $text -> count]} {
        error "extblock.py printed no EXTBLOCK line"
    }
    return $count
}

# ---- private TMPDIR --------------------------------------------------------------

check klayout/run-has-own-tmpdir {
    set log [work_path klayout tmpdir run.log]
    with_env TMPDIR /tmp {
        set text [jeml::tools::klayout $log [repo_path tests cases tmpdir.py] fail no]
        expect_equal $::env(TMPDIR) /tmp "TMPDIR after the run"
    }
    expect_true [regexp -line {^tmpdir (.*)$} $text -> folder] "tmpdir line"
    expect_equal $folder [file normalize [work_path klayout tmpdir run.tmp]]
    expect_true {![file exists $folder]} "private folder removed"
}

check klayout/failed-run-restores-tmpdir {
    set log [work_path klayout tmpdir failed.log]
    with_env TMPDIR unset {
        expect_true [catch {jeml::tools::klayout $log [repo_path tests cases tmpdir.py] fail yes}] "run fails"
        expect_true {![info exists ::env(TMPDIR)]} "TMPDIR unset after the run"
    }
    expect_true {![file exists [work_path klayout tmpdir failed.tmp]]} "private folder removed"
}

# ---- EXTBlock --------------------------------------------------------------------

check klayout/extblock-adds-block {
    set gds [fixture_copy resistors extblock]
    set text [jeml::tools::klayout [work_path klayout extblock.log] [flow_script extblock.py] gds $gds]
    expect_equal [blocked_count $text] 2 "resistor cells blocked"
    set blocks [lsearch -all -inline -glob [shapes_of $gds] {BOX * 111 0 *}]
    expect_equal $blocks [list \
        "BOX rppd_a 111 0 -0.200 -0.500 1.200 2.900" \
        "BOX rppd_b 111 0 -0.100 -0.200 1.100 3.200" \
        "BOX rppd_c 111 0 -0.200 -0.500 1.200 2.500"] "EXTBlock shapes"
}

check klayout/extblock-second-run-adds-nothing {
    set gds [fixture_copy resistors extblock-twice]
    set log [work_path klayout extblock-twice.log]
    jeml::tools::klayout $log [flow_script extblock.py] gds $gds
    set text [jeml::tools::klayout $log [flow_script extblock.py] gds $gds]
    expect_equal [blocked_count $text] 0 "resistor cells blocked again"
}

fails klayout/extblock-missing-gds {
    jeml::tools::klayout [work_path klayout extblock-missing.log] [flow_script extblock.py] \
        gds [work_path klayout no_such.gds]
} {klayout failed*extblock.py: *no_such.gds could not be read*}

fails klayout/extblock-unreadable-gds {
    set gds [write_text [work_path klayout garbage.gds] "this is no GDS stream\n"]
    jeml::tools::klayout [work_path klayout extblock-garbage.log] [flow_script extblock.py] gds $gds
} {klayout failed*extblock.py: *garbage.gds could not be read*}

fails klayout/extblock-bare-body {
    set gds [fixture_copy bare_body bare-body]
    jeml::tools::klayout [work_path klayout extblock-bare.log] [flow_script extblock.py] gds $gds
} {klayout failed*the rppd body in rppd_bare has no pSD or SalBlock around it*}

# ---- obstructions ----------------------------------------------------------------

variable pins {Metal1 0 0 1 1
Metal2 2 2 3 3
Metal3 0 3.06 4 3.66
}

proc obstructions {slug cell pin_text} {
    set gds [fixture metals]
    set pin_file [write_text [work_path klayout $slug.pins] $pin_text]
    set text [jeml::tools::klayout [work_path klayout $slug.log] [flow_script obstruction.py] \
        gds $gds cell $cell pins $pin_file]
    return [regexp -all -inline -line {^OBS .*$} $text]
}

check klayout/obstruction-outside-pins {
    variable pins
    expect_equal [obstructions obstruction ecl_obs_1 $pins] [list \
        "OBS Metal1 1.000 0.000 4.000 1.000" \
        "OBS Metal2 2.000 3.000 3.000 5.000"]
}

fails klayout/obstruction-missing-cell {
    variable pins
    obstructions obstruction-cell ecl_none_1 $pins
} {klayout failed*has no cell ecl_none_1*}

fails klayout/obstruction-missing-pins-file {
    set gds [fixture metals]
    jeml::tools::klayout [work_path klayout obstruction-nopins.log] [flow_script obstruction.py] \
        gds $gds cell ecl_obs_1 pins [work_path klayout no_such.pins]
} {klayout failed*no_such.pins could not be read*}

fails klayout/obstruction-pins-line-short {
    obstructions obstruction-short ecl_obs_1 "Metal1 0 0 1\n"
} {klayout failed*bad line 'Metal1 0 0 1'*}

fails klayout/obstruction-pins-line-layer {
    obstructions obstruction-layer ecl_obs_1 "Metal7 0 0 1 1\n"
} {klayout failed*bad line 'Metal7 0 0 1 1'*}

fails klayout/obstruction-pins-line-word {
    obstructions obstruction-word ecl_obs_1 "Metal1 0 0 one 1\n"
} {klayout failed*bad line 'Metal1 0 0 one 1'*}

# The built cell's LEF, from its GDS, must equal the committed view.
check klayout/lef-from-built-gds {
    set cell [jeml::source::read [repo_path cells ecl_buf_1.tcl]]
    set path [work_path klayout lef ecl_buf_1.lef]
    file mkdir [file dirname $path]
    jeml::lef::write $cell [repo_path build gds ecl_buf_1.gds] [file dirname $path] $path
    expect_equal [read_text $path] [read_text [repo_path lef ecl_buf_1.lef]] "ecl_buf_1 LEF"
}

# ---- npn13G2 PCell ---------------------------------------------------------------

proc npn_cell {nx} {
    set gds [work_path klayout npn13G2_nx$nx.gds]
    set text [jeml::tools::klayout [work_path klayout npn13G2_nx$nx.log] [flow_script npn13g2.py] \
        nx $nx out $gds]
    jeml::build::check_pins npn13G2_nx$nx $nx $text
    expect_true {[file size $gds] > 0} "size of npn13G2_nx$nx.gds"
}

check klayout/npn-nx-1-matches-table {
    npn_cell 1
}

check klayout/npn-nx-10-matches-table {
    npn_cell 10
}

fails klayout/npn-missing-nx {
    jeml::tools::klayout [work_path klayout npn-missing.log] [flow_script npn13g2.py] \
        out [work_path klayout npn-missing.gds]
} {klayout failed*npn13g2.py: nx is missing or no whole number*}

fails klayout/npn-fraction-nx {
    jeml::tools::klayout [work_path klayout npn-fraction.log] [flow_script npn13g2.py] \
        nx 1.5 out [work_path klayout npn-fraction.gds]
} {klayout failed*npn13g2.py: nx is missing or no whole number*}

fails klayout/run-without-kit {
    with_env PDK_ROOT unset {
        jeml::tools::klayout [work_path klayout nokit.log] [flow_script npn13g2.py] \
            nx 1 out [work_path klayout nokit.gds]
    }
} {PDK_ROOT is not set}
