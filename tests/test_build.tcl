# ============================================================================
#  test_build.tcl    build steps, kit lookup and tool runner
# ============================================================================

# PIN lines as npn13g2.py prints them for Nx = 1.
variable nx1_pins {PIN metal1 -0.975 -1.260 0.975 -1.020
PIN metal1 -0.925 1.010 0.925 1.250
PIN metal2 -0.745 -0.785 0.745 0.770}

# ---- PCell pin check -------------------------------------------------------------

check build/check-pins-nx-1 {
    variable nx1_pins
    jeml::build::check_pins npn13G2_nx1 1 $nx1_pins
}

check build/check-pins-extra-lines {
    variable nx1_pins
    jeml::build::check_pins npn13G2_nx1 1 "klayout says hello\n$nx1_pins\nPIN metal1 5 5 6 6\n"
}

fails build/check-pins-missing-emitter {
    variable nx1_pins
    jeml::build::check_pins npn13G2_nx1 1 [join [lrange [split $nx1_pins \n] 0 1] \n]
} {npn13G2_nx1: the PCell has no pin 'PIN metal2 -0.745 -0.785 0.745 0.770'*}

fails build/check-pins-moved-collector {
    variable nx1_pins
    jeml::build::check_pins npn13G2_nx1 1 [string map {1.250 1.255} $nx1_pins]
} {npn13G2_nx1: the PCell has no pin 'PIN metal1 -0.925 1.010 0.925 1.250'*}

fails build/check-pins-wrong-nx {
    variable nx1_pins
    jeml::build::check_pins npn13G2_nx2 2 $nx1_pins
} {npn13G2_nx2: the PCell has no pin*}

fails build/check-pins-nothing-drawn {
    jeml::build::check_pins npn13G2_nx1 1 {}
} {npn13G2_nx1: the PCell has no pin*}

# ---- kit -------------------------------------------------------------------------

check build/kit {
    global env
    expect_equal [jeml::tools::kit] [file join $env(PDK_ROOT) ihp-sg13g2]
    expect_equal [jeml::tools::kit ihp-sg13g2] [file join $env(PDK_ROOT) ihp-sg13g2]
}

fails build/kit-wrong-name {
    jeml::tools::kit nokit
} {the library is drawn for ihp-sg13g2, not for 'nokit'}

fails build/kit-root-unset {
    with_env PDK_ROOT unset {jeml::tools::kit}
} {PDK_ROOT is not set}

fails build/kit-root-empty {
    with_env PDK_ROOT {} {jeml::tools::kit}
} {PDK_ROOT is not set}

fails build/kit-missing-under-root {
    set root [work_path empty_pdk]
    file mkdir $root
    with_env PDK_ROOT $root {jeml::tools::kit}
} {the kit ihp-sg13g2 is not under PDK_ROOT (*empty_pdk)}

check build/kit-root-restored {
    global env
    set before [array get env PDK_ROOT]
    catch {with_env PDK_ROOT unset {error stop}}
    expect_equal [array get env PDK_ROOT] $before "PDK_ROOT after a failed body"
}

# ---- tool runner -----------------------------------------------------------------

check build/run-keeps-log {
    set log [work_path run ok.log]
    expect_equal [jeml::tools::run $log sh -c {echo one; echo two >&2}] "one\ntwo\n"
    expect_equal [read_text $log] "one\ntwo\n"
}

fails build/run-failure-carries-tail {
    jeml::tools::run [work_path run failed.log] sh -c {echo broken part; exit 3}
} "sh failed (*failed.log):\nbroken part"

fails build/run-missing-program {
    jeml::tools::run [work_path run missing.log] no_such_program_here
} {no_such_program_here is not installed}

# ---- cell step -------------------------------------------------------------------

# This case needs no kit, because the name check comes before any tool runs.
fails build/cell-name-differs-from-file {
    set path [work_path build ecl_other_1.tcl]
    file mkdir [file dirname $path]
    file copy -force [repo_path tests cases ecl_pair_1.tcl] $path
    jeml::build::cell $path [work_path build out]
} {*ecl_other_1.tcl defines ecl_pair_1, not ecl_other_1}

fails build/cell-bad-source {
    jeml::build::cell [work_path build no_such_cell.tcl] [work_path build out]
} {cell source '*no_such_cell.tcl' cannot be read}
