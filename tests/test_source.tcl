# ============================================================================
#  test_source.tcl    cell source reader and its checks
# ============================================================================

variable pair [repo_path tests cases ecl_pair_1.tcl]

# ---- source variants -------------------------------------------------------------

# Each FROM must occur exactly once in the pair source.  A variant whose edit
# missed would otherwise pass unnoticed.
proc variant {slug args} {
    variable pair
    set text [read_text $pair]
    foreach {from to} $args {
        set count [regexp -all -- "***=$from" $text]
        if {$count != 1} {
            error "variant $slug: '$from' occurs $count times in the pair source"
        }
        set text [string map [list $from $to] $text]
    }
    return [write_text [work_path source $slug.tcl] $text]
}

proc read_variant {slug args} {
    return [jeml::source::read [variant $slug {*}$args]]
}

# Adds one line at the end of the cell body.
proc read_with {slug line} {
    set last {via  via1 A 0.960 11.460}
    return [read_variant $slug $last "$last\n    $line"]
}

proc read_source_text {slug text} {
    return [jeml::source::read [write_text [work_path source $slug.tcl] $text]]
}

# The same for the thick-oxide case.
proc hv_variant {slug args} {
    set text [read_text [repo_path tests cases mos ecl_hvcase_1.tcl]]
    foreach {from to} $args {
        set count [regexp -all -- "***=$from" $text]
        if {$count != 1} {
            error "variant $slug: '$from' occurs $count times in the thick-oxide case"
        }
        set text [string map [list $from $to] $text]
    }
    return [jeml::source::read [write_text [work_path source $slug.tcl] $text]]
}

# ---- good sources ----------------------------------------------------------------

check source/pair-reads {
    variable pair
    set cell [jeml::source::read $pair]
    expect_equal [dict get $cell name] ecl_pair_1
    expect_equal [dict get $cell sites] 40
    expect_equal [dict keys [dict get $cell ports]] {Y Y_N A A_N}
    expect_equal [dict get $cell ports Y_N] {direction output track 39}
    expect_equal [lsort [dict keys [dict get $cell devices]]] {q1 q2 rc1 rc2}
    expect_equal [dict get $cell devices q1 params] {Nx 2}
    expect_equal [llength [dict get $cell wires]] 3
    expect_equal [llength [dict get $cell vias]] 1
}

check source/pair-terminal-points {
    variable pair
    set cell [jeml::source::read $pair]
    lassign [dict get $cell wires] collector - emitter
    expect_equal [dict get $collector points] {{4.525 13.840} {4.525 20.040}}
    expect_equal [dict get $emitter points] {{4.525 12.595} {13.325 12.595}}
}

check source/buf-reads {
    set cell [jeml::source::read [repo_path cells ecl_buf_1.tcl]]
    expect_equal [dict get $cell name] ecl_buf_1
    expect_equal [dict get $cell sites] 41
    expect_equal [dict keys [dict get $cell ports]] {A A_N Y Y_N}
    expect_equal [lsort [dict keys [dict get $cell devices]]] {q1 q2 q3 rc1 rc2 rcs rser}
}

# A failed read must leave nothing behind for the next one.
check source/read-after-failure {
    variable pair
    set clean [jeml::source::read $pair]
    catch {read_with after-failure {port B input 5}}
    expect_equal [jeml::source::read $pair] $clean "pair read after a failure"
}

check source/rppd-w-0.50 {
    read_variant rppd-w-0.50 "\{w 1.0 l 2.36\} \{4.525" "\{w 0.50 l 2.36\} \{4.525"
}

check source/nx-1 {
    read_variant nx-1 "\{Nx 2\} \{3.600" "\{Nx 1\} \{3.600" {{4.525 21.500}} {{3.600 21.500}}
}

check source/wire-on-template-net {
    read_with wire-on-vcs {wire metal1 0.30 VCS {1.0 3.36} {2.0 3.36}}
}

check source/rotated-device {
    set cell [read_variant rotated {{13.325 21.500}} {{13.325 21.500 180}}]
    expect_equal [dict get $cell devices rc2 orientation] 180
}

# ---- file and syntax -------------------------------------------------------------

fails source/missing-file {
    jeml::source::read [work_path source no_such_cell.tcl]
} {cell source '*no_such_cell.tcl' cannot be read}

fails source/syntax-error {
    read_variant syntax-error {function {Y = A}} {function "Y = A}
} {*syntax-error.tcl: missing "}

fails source/unknown-command {
    read_with unknown-command {pads 4}
} {*unknown-command.tcl: invalid command name "pads"}

# Sources are read in a safe interpreter and cannot run programs.
check source/no-exec {
    set marker [work_path source exec-marker]
    set status [catch {read_with no-exec "exec touch $marker"} message]
    expect_equal $status 1 "status of the read"
    expect_match {*invalid command name "exec"*} $message
    expect_true {![file exists $marker]} "no marker file"
}

fails source/no-cell {
    read_source_text no-cell "# no cell here\n"
} {*no-cell.tcl: no cell is defined}

fails source/body-outside-cell {
    read_source_text outside "sites 40\n"
} {*outside.tcl: a cell body command is used outside 'cell'}

fails source/two-cells {
    variable pair
    read_source_text two-cells "[read_text $pair]\ncell ecl_pair_2 \{\n    sites 4\n\}\n"
} {*two-cells.tcl: a source holds one cell, and 'ecl_pair_1' came first}

fails source/no-devices {
    read_source_text no-devices "cell ecl_empty_1 \{\n    sites 4\n\}\n"
} {ecl_empty_1: no devices}

# ---- cell name and width ---------------------------------------------------------

fails source/cell-name-upper-case {
    read_variant name-upper {cell ecl_pair_1 } {cell ecl_Pair_1 }
} {*cell name 'ecl_Pair_1' is not of the form ecl_<function>_<drive>}

fails source/cell-name-without-drive {
    read_variant name-drive {cell ecl_pair_1 } {cell ecl_pair }
} {*cell name 'ecl_pair' is not of the form ecl_<function>_<drive>}

fails source/missing-sites {
    read_variant missing-sites "    sites    40\n" {}
} {ecl_pair_1: 'sites' is missing}

fails source/sites-0 {
    read_variant sites-0 {sites    40} {sites    0}
} {*sites-0.tcl: cell width must be a whole number of sites, got '0'}

# ---- ports -----------------------------------------------------------------------

fails source/duplicate-port {
    read_with duplicate-port {port A input 5}
} {*duplicate-port.tcl: port A is declared twice}

foreach net {VCC VEE VCS VREF} {
    fails source/port-on-$net [list read_with port-on-$net "port $net input 5"] \
        "*port $net belongs to the template and is not declared"
}

fails source/bad-direction {
    read_variant bad-direction {port A    input   2} {port A    inout   2}
} {*port A: direction 'inout' is not input or output}

fails source/complement-left-of-true {
    read_variant complement-left {port A_N  input   3} {port A_N  input   1}
} {ecl_pair_1: A_N must sit on the track right of A}

fails source/complement-two-right {
    read_variant complement-gap {port A_N  input   3} {port A_N  input   4}
} {ecl_pair_1: A_N must sit on the track right of A}

fails source/complement-without-true {
    read_variant complement-alone {port A    input   2} {port B    input   2}
} {ecl_pair_1: A_N has no true pin A}

# ---- enable and clock ------------------------------------------------------------

check source/clock-reads {
    set cell [read_variant clock-reads {function {Y = A}} "function {Y = !Y}\n    clock A"]
    expect_equal [dict get $cell clock] A
    expect_equal [dict get $cell enable] {}
}

check source/div2-reads {
    set cell [jeml::source::read [repo_path cells ecl_div2_1.tcl]]
    expect_equal [dict get $cell clock] CK
    expect_equal [dict get $cell function] {Q = !Q}
    set tails [lsearch -all -inline [dict keys [dict get $cell devices]] *_qt]
    expect_equal [lsort $tails] {master_qt slave_qt}
}

fails source/clock-twice {
    read_variant clock-twice {function {Y = A}} "function {Y = !Y}\n    clock A\n    clock A"
} {*: clock is given twice}

fails source/clock-and-enable {
    read_variant clock-enable {function {Y = A}} "function {Y = !Y}\n    clock A\n    enable A"
} {ecl_pair_1: a cell has an enable or a clock, not both}

fails source/clock-on-output {
    read_variant clock-output {function {Y = A}} "function {Y = !Y}\n    clock Y"
} {ecl_pair_1: clock Y needs input ports Y and Y_N}

fails source/clock-without-complement {
    read_variant clock-alone {function {Y = A}} "function {Y = !Y}\n    clock B"
} {ecl_pair_1: clock B needs input ports B and B_N}

fails source/clock-without-function {
    read_variant clock-no-function {function {Y = A}} "clock A"
} {ecl_pair_1: clock A is given to a cell with no function}

fails source/enable-without-function {
    read_variant enable-no-function {function {Y = A}} "enable A"
} {ecl_pair_1: enable A is given to a cell with no function}

fails source/shared-track {
    read_variant shared-track {port Y_N  output  39} {port Y_N  output  38}
} {ecl_pair_1: ports Y and Y_N share track 38}

fails source/track-0 {
    read_variant track-0 {port A    input   2} {port A    input   0} \
        {port A_N  input   3} {port A_N  input   1}
} {*track '0' is outside the cell (1 to 39)}

fails source/track-sites {
    read_variant track-sites {port Y_N  output  39} {port Y_N  output  40}
} {*track '40' is outside the cell (1 to 39)}

# The message must name the cell and the port, or a cell of many pins leaves
# the designer searching.
fails source/track-error-names-port {
    read_variant track-named {port Y_N  output  39} {port Y_N  output  40}
} {*ecl_pair_1*Y_N*track '40' is outside the cell*}

fails source/port-reaches-no-device {
    read_with port-unused {port B input 5}
} {ecl_pair_1: port B reaches no device}

# ---- devices ---------------------------------------------------------------------

fails source/terminal-missing {
    read_variant terminal-missing {c Y_N b A   e tail bn VEE} {c Y_N b A   e tail}
} {*q1: terminal 'bn' is not connected}

fails source/terminal-unknown {
    read_variant terminal-unknown {c Y_N b A   e tail bn VEE} {c Y_N b A   e tail bn VEE s VEE}
} {*q1: npn13G2 has no terminal 's'}

fails source/nets-not-pairs {
    read_variant nets-odd {c Y_N b A   e tail bn VEE} {c Y_N b A   e tail bn}
} {*q1: nets 'c Y_N b A   e tail bn' are not terminal and net pairs}

fails source/unknown-kind {
    read_variant unknown-kind {device rc1  rppd} {device rc1  rpoly}
} {*unknown-kind.tcl: unknown device kind 'rpoly'*}

fails source/duplicate-device {
    read_with duplicate-device {device q1 npn13G2 {c Y_N b A e tail bn VEE} {Nx 1} {3.600 12.600}}
} {*duplicate-device.tcl: device q1 is declared twice}

fails source/net-one-terminal {
    read_variant net-one-terminal {c Y   b A_N e tail bn VEE} {c Y   b A_N e tial bn VEE}
} {ecl_pair_1: net tial reaches only one terminal}

fails source/rppd-w-0.495 {
    read_variant rppd-w-0.495 "\{w 1.0 l 2.36\} \{4.525" "\{w 0.495 l 2.36\} \{4.525"
} {*rc1: rppd w 0.495 um is below Rppd.a (0.50 um)}

fails source/nx-0 {
    read_variant nx-0 "\{Nx 2\} \{3.600" "\{Nx 0\} \{3.600"
} {*q1: Nx '0' is outside 1 to 10}

fails source/nx-11 {
    read_variant nx-11 "\{Nx 2\} \{3.600" "\{Nx 11\} \{3.600"
} {*q1: Nx '11' is outside 1 to 10}

# ---- placement -------------------------------------------------------------------

check source/device-touching-top {
    read_variant touching-top {{13.325 21.500}} {{13.325 23.410}}
}

fails source/device-past-top {
    read_variant past-top {{13.325 21.500}} {{13.325 23.415}}
} {ecl_pair_1: device rc2 reaches outside the cell (*)}

check source/device-touching-left {
    read_variant touching-left {{3.600 12.600}} {{3.350 12.600}} {{4.525 21.500}} {{4.275 21.500}}
}

fails source/device-past-left {
    read_variant past-left {{3.600 12.600}} {{3.345 12.600}} {{4.525 21.500}} {{4.270 21.500}}
} {ecl_pair_1: device q1 reaches outside the cell (*)}

# A device flush with the edge is inside the cell, even where its outline
# sums to a hair past the edge in floating point (l = 1.34 um at the top).
check source/device-touching-top-l-1.34 {
    read_variant touching-top-rcs {{w 1.0 l 2.36} {13.325 21.500}} {{w 1.0 l 1.34} {13.325 23.920}}
}

check source/device-touching-right-nx-2 {
    read_variant touching-right {{12.400 12.600}} {{14.000 12.600}} {{13.325 21.500}} {{14.925 21.500}}
}

fails source/place-off-grid {
    read_variant off-grid {{13.325 21.500}} {{13.325 21.503}}
} {*rc2: place '13.325 21.503' is not on the 5 nm grid}

fails source/place-missing-y {
    read_variant missing-y {{13.325 21.500}} {{13.325}}
} {*rc2: place '13.325' is not on the 5 nm grid}

fails source/bad-orientation {
    read_variant orientation-45 {{13.325 21.500}} {{13.325 21.500 45}}
} {*orientation-45.tcl: orientation '45' is not one of 0 90 180 270 h v}

# ---- wires, vias and taps --------------------------------------------------------

fails source/wire-unknown-net {
    read_with wire-unknown-net {wire metal1 0.30 Y_X {1.0 1.0} {1.0 2.0}}
} {ecl_pair_1: a wire names net Y_X, which no device or port has}

fails source/via-unknown-net {
    read_with via-unknown-net {via via1 Y_X 1.0 1.0}
} {ecl_pair_1: a via names net Y_X, which no device or port has}

fails source/wire-diagonal {
    read_with wire-diagonal {wire metal1 0.30 Y {1.0 1.0} {2.0 2.0}}
} {*wire of Y: segment 1.0,1.0 to 2.0,2.0 is not horizontal or vertical}

fails source/wire-bad-layer {
    read_with wire-layer {wire metal4 0.30 Y {1.0 1.0} {1.0 2.0}}
} {*wire on 'metal4': layer is not one of metal1 metal2 metal3}

fails source/wire-one-point {
    read_with wire-one-point {wire metal1 0.30 Y {1.0 1.0}}
} {*wire of Y needs two points or more}

fails source/wire-zero-width {
    read_with wire-zero-width {wire metal1 0 Y {1.0 1.0} {1.0 2.0}}
} {*wire of Y: width '0' is no positive number}

fails source/term-unknown-device {
    read_variant term-device {[term q2 e]} {[term q9 e]}
} {*term: no device 'q9' is declared yet}

fails source/term-unknown-terminal {
    read_variant term-terminal {[term q2 e]} {[term q2 x]}
} {*npn13G2 has no drawn terminal 'x'}

fails source/bad-via-kind {
    read_variant via3 {via  via1 A} {via  via3 A}
} {*via3.tcl: via 'via3' is not one of via1 via2}

fails source/via-array-zero {
    read_variant via-array {via  via1 A 0.960 11.460} {via  via1 A 0.960 11.460 0 1}
} {*via of A: array '0 1' is not two counts}

fails source/tap-empty {
    read_with tap-empty {tap 1.0 1.0 1.0 2.0}
} {*tap '1.0 1.0 1.0 2.0' is empty}

fails source/ntap-empty {
    read_with ntap-empty {ntap 2.0 17.0 2.0 18.0}
} {*ntap '2.0 17.0 2.0 18.0' is empty}

fails source/ntap-not-numeric {
    read_with ntap-word {ntap 2.0 17.0 wide 18.0}
} {*ntap '2.0 17.0 wide 18.0' is not numeric}

# ---- thick-oxide devices ---------------------------------------------------------

check source/hv-case-reads {
    set cell [jeml::source::read [repo_path tests cases mos ecl_hvcase_1.tcl]]
    expect_equal [lsort [dict keys [dict get $cell devices]]] {cl mn mp}
    expect_equal [dict get $cell devices mp orientation] 180
    expect_equal [dict get $cell ntaps] {{4.80 17.00 5.40 19.00}}
    expect_equal [dict get $cell taps] {{0.48 -0.30 13.92 0.30}}
}

# Terminal points turn with the device: the PMOS is turned over.
check source/hv-case-terminal-points {
    set cell [jeml::source::read [repo_path tests cases mos ecl_hvcase_1.tcl]]
    lassign [dict get $cell wires] source_n source_p
    expect_equal [lindex [dict get $source_n points] 0] {3.230 6.905}
    expect_equal [lindex [dict get $source_p points] 0] {3.230 18.095}
    expect_equal [lrange [lindex [dict get $cell vias] 0] 4 7] {x 10.000 y 15.710}
}

fails source/hv-term-b {
    hv_variant term-b {[term mn s]} {[term mn b]}
} {*sg13_hv_nmos has no drawn terminal 'b'}

fails source/hv-l-below-least {
    hv_variant hv-l {{w 2.0 l 0.45 ng 1}} {{w 2.0 l 0.44 ng 1}}
} {*mn: sg13_hv_nmos l 0.44 um is below Gat.a3 (0.45 um)}

fails source/hv-cmim-below-least {
    hv_variant cmim-w {{w 5.0 l 5.0}} {{w 1.99 l 5.0}}
} {*cl: cap_cmim w 1.99 um is below 2.00 um, *}

# The NMOS's Metal1 ends 1.025 um under its origin, so at y = 2.025 it meets
# the VEE rail's edge; 5 nm higher it is clear.
fails source/hv-nmos-on-vee {
    hv_variant nmos-on-vee {{2.815 7.000}} {{2.815 2.025}}
} {ecl_hvcase_1: device mn draws metal1 onto VEE (2.270 1.000 3.360 3.230)}

check source/hv-nmos-clear-of-vee {
    hv_variant nmos-clear-of-vee {{2.815 7.000}} {{2.815 2.030}}
}

fails source/hv-pmos-on-vcc {
    hv_variant pmos-on-vcc {{3.230 18.000 180}} {{3.230 22.800 180}}
} {ecl_hvcase_1: device mp draws metal1 onto VCC *}

fails source/hv-cmim-pad-on-vcs {
    hv_variant cmim-on-vcs {{10.000 12.000}} {{10.000 6.160}}
} {ecl_hvcase_1: device cl draws metal3 onto VCS (9.800 3.160 10.200 3.560)}

fails source/hv-pmos-past-top {
    hv_variant pmos-past-top {{3.230 18.000 180}} {{3.230 23.500 180}}
} {ecl_hvcase_1: device mp reaches outside the cell (*)}

# ---- bias nets driven by a cell ----------------------------------------------

check source/drives-bias {
    expect_equal [dict get [read_with drives-bias {drives VCS VREF}] drives] {VCS VREF}
}

fails source/drives-rail {
    read_with drives-rail {drives VCC}
} {*only the bias nets VCS and VREF can be driven, not 'VCC'}

fails source/drives-twice {
    read_with drives-twice {drives VCS VCS}
} {*bias net VCS is driven twice}
