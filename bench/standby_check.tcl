# ============================================================================
#  standby_check.tcl    standby current outside signoff, cross-checked
# ============================================================================
#
# tclsh bench/standby_check.tcl -config signoff/ecl.toml -corner tt
#
# Simulates the extracted ecl_bias_1, ecl_buf_1, ecl_latch_1, ecl_div2_1 and
# ecl_and2_1 with PD asserted in a deck of its own, with only the kit's model
# files, and compares the standby currents with those that signoff sim prints
# for the bias_cycle bench.

set standby_home [file dirname [file normalize [info script]]]
source [file join [file dirname $standby_home] tcl jeml.tcl]
foreach part {config pool} {
    source [file join [file dirname $standby_home] char $part.tcl]
}

namespace eval standby {
    # agreement with signoff's figure, and the specification's limits
    variable tolerance 0.10
    variable limits    {standby_bias_ua 1.0 standby_buf_na 50.0 standby_latch_na 50.0 standby_div2_na 50.0
                        standby_and2_na 50.0}

    # PD held asserted while the supply ramps over 1 us; read at 2.9 us
    variable read_at   2.9e-6
}

proc standby::deck {kit corner netlists} {
    variable read_at
    set vdd [dict get $corner vdd]
    set lines [list "* standby of ecl_bias_1, ecl_buf_1, ecl_latch_1, ecl_div2_1 and ecl_and2_1, PD asserted, [dict get $corner name]"]
    lappend lines [jeml::config::model_lines $kit $corner]
    lappend lines ".temp [dict get $corner temp]"
    foreach netlist $netlists {
        lappend lines ".include \"$netlist\""
    }
    lappend lines \
        ".option method=gear reltol=1e-4" \
        "vsupply supply 0 pwl(0 0 1u $vdd)" \
        "vmeter_bias supply vcc_bias 0" \
        "vmeter_buf supply vcc_buf 0" \
        "xbias supply vcc_bias 0 vcs vref ecl_bias_1" \
        "vin in 0 pwl(0 0 1u $vdd)" \
        "vin_n in_n 0 pwl(0 0 1u [expr {$vdd - 0.4}])" \
        "xbuf in in_n out out_n vcc_buf 0 vcs vref ecl_buf_1" \
        "vmeter_latch supply vcc_latch 0" \
        "xlatch in in_n in in_n q q_n vcc_latch 0 vcs vref ecl_latch_1" \
        "vmeter_div2 supply vcc_div2 0" \
        "xdiv2 in in_n q2 q2_n vcc_div2 0 vcs vref ecl_div2_1" \
        "vmeter_and2 supply vcc_and2 0" \
        "xand2 in in_n in in_n y3 y3_n vcc_and2 0 vcs vref ecl_and2_1" \
        ".control" \
        "tran 1n [expr {$read_at + 0.1e-6}] 0 0.5n uic" \
        "meas tran bias_a find i(vmeter_bias) at=$read_at" \
        "meas tran buf_a find i(vmeter_buf) at=$read_at" \
        "meas tran latch_a find i(vmeter_latch) at=$read_at" \
        "meas tran div2_a find i(vmeter_div2) at=$read_at" \
        "meas tran and2_a find i(vmeter_and2) at=$read_at" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

# {standby_bias_ua X standby_buf_na Y standby_latch_na Z standby_div2_na W
# standby_and2_na V} from the log of the deck above.
proc standby::read_log {path} {
    if {![file readable $path]} {
        error "standby log '$path' cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result {}
    foreach {name figure scale} {bias_a standby_bias_ua 1e6 buf_a standby_buf_na 1e9 latch_a standby_latch_na 1e9
                                 div2_a standby_div2_na 1e9 and2_a standby_and2_na 1e9} {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
            error "standby log '$path' does not print $name"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "standby log '$path' gives $name as '$value', no number"
        }
        lappend result $figure [expr {$value * $scale}]
    }
    return $result
}

# {name value ...} of the bias_cycle line that signoff sim prints.
proc standby::signoff_figures {text bench corner} {
    set lines [regexp -all -inline -line "^$bench $corner: (.*)\$" $text]
    if {[llength $lines] != 2} {
        error "signoff sim printed no single '$bench $corner:' line"
    }
    set figures {}
    # a long line ends in "and N more" after its last figure
    set line [lindex $lines 1]
    regexp {^(.*\S)\s+and \d+ more\s*$} $line -> line
    foreach item [split $line ,] {
        set item [string trim $item]
        # a figure printed more than once is shown as its range, low..high
        if {[regexp {^\w+=\S+\.\.\S+$} $item]} {
            continue
        }
        if {![regexp {^(\w+)=(\S+)$} $item -> name value] || ![string is double -strict $value]} {
            error "signoff sim item '$item' does not parse"
        }
        dict set figures $name $value
    }
    return $figures
}

# Fails unless OWN and SIGNOFF agree within the tolerance and both are under
# the limit.
proc standby::judge {name own signoff} {
    variable tolerance
    variable limits
    if {![dict exists $limits $name]} {
        error "no limit for $name"
    }
    set limit [dict get $limits $name]
    foreach {who value} [list "the own run" $own signoff $signoff] {
        if {$value > $limit} {
            error [format "%s: %s gives %.4g, over the limit of %g" $name $who $value $limit]
        }
    }
    set scale [expr {max(abs($own), abs($signoff))}]
    if {$scale > 0 && abs($own - $signoff) > $tolerance * $scale} {
        error [format "%s: the own run gives %.4g and signoff %.4g, more than %g %% apart" \
            $name $own $signoff [expr {$tolerance * 100}]]
    }
    return [format "%s: own %.4g, signoff %.4g, limit %g" $name $own $signoff $limit]
}

proc standby::main {argv} {
    set config_path signoff/ecl.toml
    set corner_name tt
    for {set index 0} {$index < [llength $argv]} {incr index} {
        switch -- [lindex $argv $index] {
            -config {set config_path [lindex $argv [incr index]]}
            -corner {set corner_name [lindex $argv [incr index]]}
            default {error "unknown argument [lindex $argv $index]"}
        }
    }
    set config [jeml::config::read $config_path]
    set corner [jeml::config::corner $config $corner_name]
    set kit [jeml::tools::kit]

    set netlists {}
    foreach cell {ecl_bias_1 ecl_buf_1 ecl_latch_1 ecl_div2_1 ecl_and2_1} {
        set path [file normalize [file join build extracted $cell.spice]]
        if {![file readable $path]} {
            error "extracted netlist '$path' cannot be read; run signoff extract first"
        }
        lappend netlists $path
    }
    set folder [file normalize [file join build standby $corner_name]]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle [deck $kit $corner $netlists]
    close $handle
    jeml::pool::run [list [list $folder deck.sp "standby $corner_name"]] 1 $kit
    set own [read_log [file join $folder run.out]]

    set out [file normalize [file join build standby signoff_$corner_name]]
    if {[catch {exec signoff sim $config_path bias_cycle --corner $corner_name --out $out 2>@1} text]} {
        error "signoff sim bias_cycle failed: $text"
    }
    set theirs [signoff_figures $text bias_cycle $corner_name]
    foreach name {standby_bias_ua standby_buf_na standby_latch_na standby_div2_na standby_and2_na} {
        if {![dict exists $theirs $name]} {
            error "signoff sim printed no $name"
        }
        puts [judge $name [dict get $own $name] [dict get $theirs $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {standby::main $argv} message]} {
        puts stderr "standby_check: $message"
        exit 1
    }
}
