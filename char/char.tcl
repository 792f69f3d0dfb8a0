# ============================================================================
#  char.tcl    characterise cells into Liberty
# ============================================================================
#
# tclsh char/char.tcl [-config signoff/ecl.toml] [-out build/lib] [-jobs N]
#                     [-corners tt,ss] [CELL ...]

set char_home [file dirname [file normalize [info script]]]
source [file join [file dirname $char_home] tcl jeml.tcl]
foreach part {measure config arcs pool deck liberty} {
    source [file join $char_home $part.tcl]
}

namespace eval jeml::char {
    namespace export *

    # index grids: input slew (ns) and output load (pF)
    variable slews {0.010 0.020 0.040 0.080 0.160}
    variable loads {0.004 0.010 0.020 0.040 0.080}

    # thresholds as shares of a swing: delay, slew lower, slew upper
    variable thresholds {0.5 0.2 0.8}

    # time each output is given to settle after an input edge (s)
    variable settle 0.5e-9
}

# ---- the cell --------------------------------------------------------------------

# What characterisation needs of a cell: ports in netlist order, the true
# inputs and outputs, the function and the arcs.
proc jeml::char::cell_setup {root config name netlist} {
    set cell [jeml::source::read [file join $root cells $name.tcl]]
    if {![dict exists $cell function] || [dict get $cell function] eq {}} {
        error "cell $name has no function to characterise"
    }
    set function [dict get $cell function]
    set setup [jeml::config::cell $config $name]
    foreach key {levels} {
        if {![dict exists $setup $key]} {
            error "the configuration gives cell $name no $key"
        }
    }
    dict set setup name $name
    dict set setup function $function
    dict set setup arcs [jeml::arcs::list_arcs $function]
    dict set setup functions [jeml::arcs::functions $function]
    dict set setup ports [subckt_ports $netlist $name]
    dict set setup area [expr {[jeml::template::width [dict get $cell sites]] * $jeml::template::height}]
    set inputs {}
    set outputs {}
    dict for {port info} [dict get $cell ports] {
        set direction [dict get $info direction]
        if {$direction eq "input"} {
            lappend inputs $port
        } elseif {$direction eq "output"} {
            lappend outputs $port
        }
    }
    dict set setup inputs $inputs
    dict set setup outputs $outputs
    return $setup
}

# The extracted netlists a cell's decks include: its own first, then those of
# the library cells that its fixture places.
proc jeml::char::netlists {config cell folder} {
    set result [list [file normalize [file join $folder $cell.spice]]]
    set setup [jeml::config::cell $config $cell]
    if {[dict exists $setup fixture]} {
        foreach line [split [dict get $setup fixture] \n] {
            set words [regexp -all -inline {\S+} $line]
            if {![string match -nocase x* [lindex $words 0]]} {
                continue
            }
            set name [lindex [lsearch -all -inline -not -glob $words *=*] end]
            if {[dict exists $config cells $name] && $name ne $cell} {
                set path [file normalize [file join $folder $name.spice]]
                if {![file readable $path]} {
                    error "cell $cell: its fixture places $name, whose extracted netlist '$path' cannot be read"
                }
                if {$path ni $result} {
                    lappend result $path
                }
            }
        }
    }
    return $result
}

proc jeml::char::subckt_ports {netlist name} {
    if {![file readable $netlist]} {
        error "extracted netlist '$netlist' cannot be read; run signoff extract first"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set text [string map [list "\n+" " "] $text]
    if {![regexp -line -nocase "^\\.subckt\\s+$name\\s+(.*)$" $text -> ports]} {
        error "extracted netlist '$netlist' has no subcircuit $name"
    }
    return [regexp -all -inline {\S+} $ports]
}

# ---- one run's figures -------------------------------------------------------------

# Delays, slews and energies of both edges of a transition run, for every
# output, and the charge of every switched input.
proc jeml::char::measure_run {run setup corner} {
    variable thresholds
    set table [jeml::measure::read_table [file join [dict get $run folder] wave.txt]]
    set times [jeml::measure::column $table time]
    set vdd [dict get $corner vdd]
    set input [string tolower [dict get $run input]]
    set timing [dict get $run timing]
    lassign $timing rise_start rise_end fall_start fall_end stop
    if {[lindex $times end] < $stop * (1.0 - 1e-6)} {
        error [format "the run ends at %.4g ns, short of its stop at %.4g ns" [expr {[lindex $times end] * 1e9}] [expr {$stop * 1e9}]]
    }

    lassign [dict get $setup levels [dict get $run input]] in_low in_high
    set in_low [jeml::config::volts $in_low $vdd]
    set in_high [jeml::config::volts $in_high $vdd]
    set in_mid [expr {0.5 * ($in_low + $in_high)}]
    set in_wave [jeml::measure::column $table v($input)]

    set power [supply_power $table $run]
    set result [dict create]
    foreach output [dict get $run outputs] {
        set wave [jeml::measure::column $table v([string tolower $output])]
        set before [jeml::measure::at $times $wave $rise_start]
        set middle [jeml::measure::at $times $wave $fall_start]
        set after  [lindex $wave end]
        lassign [dict get $setup levels $output] highest_low lowest_high
        set highest_low [jeml::config::volts $highest_low $vdd]
        set lowest_high [jeml::config::volts $lowest_high $vdd]
        foreach {edge in_direction start end from to} [list \
                first rise $rise_start $fall_start $before $middle \
                second fall $fall_start $stop $middle $after] {
            set low  [expr {min($from, $to)}]
            set high [expr {max($from, $to)}]
            if {$low > $highest_low || $high < $lowest_high} {
                error [format "%s does not switch between its levels after the %s input edge (%.4f to %.4f V)" $output $edge $from $to]
            }
            set direction [expr {$to > $from ? "rise" : "fall"}]
            set figures [jeml::measure::edge $times $in_wave $wave $in_mid $in_direction $low $high $direction $start $thresholds]
            set window_end [expr {$start + [dict get $run settle]}]
            dict set figures energy [edge_energy $times $power $start $window_end]
            dict set figures input_direction $in_direction
            dict set result $output $direction $figures
        }
    }

    foreach pin [list [dict get $run input] [dict get $run input]_N] {
        set name i(v[string tolower $pin])
        if {![dict exists $table $name]} {
            continue
        }
        set current [jeml::measure::column $table $name]
        set charges {}
        foreach {start end} [list $rise_start $fall_start $fall_start $stop] {
            set window_end [expr {$start + [dict get $run settle]}]
            lappend charges [expr {abs([edge_energy $times $current $start $window_end])}]
        }
        dict set result charge $pin $charges
        dict set result swing $pin [expr {$in_high - $in_low}]
    }
    return $result
}

# Power drawn by the cell through its rail and bias ports, per sample.
proc jeml::char::supply_power {table run} {
    set total {}
    foreach port [dict get $run rails] {
        set node [string tolower $port]
        set volts [jeml::measure::column $table v($node)]
        set current [jeml::measure::column $table i(vmeter_$node)]
        if {![llength $total]} {
            foreach v $volts i $current {
                lappend total [expr {$v * $i}]
            }
        } else {
            set next {}
            foreach sum $total v $volts i $current {
                lappend next [expr {$sum + $v * $i}]
            }
            set total $next
        }
    }
    if {![llength $total]} {
        error "the cell has no rail port to draw power through"
    }
    return $total
}

# Integral over the window of VALUES less the straight line between the
# window's end values, so the static part drops out.
proc jeml::char::edge_energy {times values start stop} {
    set first [jeml::measure::at $times $values $start]
    set last  [jeml::measure::at $times $values $stop]
    set whole [jeml::measure::integral $times $values $start $stop]
    return [expr {$whole - 0.5 * ($first + $last) * ($stop - $start)}]
}

# ---- planning ------------------------------------------------------------------------

proc jeml::char::timing {ramp} {
    variable settle
    set rise_start 0.1e-9
    set rise_end   [expr {$rise_start + $ramp}]
    set fall_start [expr {$rise_end + $settle}]
    set fall_end   [expr {$fall_start + $ramp}]
    set stop       [expr {$fall_end + $settle}]
    return [list $rise_start $rise_end $fall_start $fall_end $stop]
}

# Every legal state of the true inputs, as dicts of 0 and 1.
proc jeml::char::states {pairs} {
    return [jeml::arcs::assignments $pairs]
}

# Transition runs of a cell at a corner, one per switched input, side state,
# slew and load, and one run of static power.
proc jeml::char::plan {setup corner kit netlist work} {
    variable slews
    variable loads
    variable thresholds
    variable settle
    set runs {}
    set cell [dict get $setup name]
    set corner_name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set ramp_share [expr {[lindex $thresholds 2] - [lindex $thresholds 1]}]

    set done {}
    foreach arc [dict get $setup arcs] {
        lassign $arc output input sense sides
        set side_index 0
        foreach side $sides {
            set key "$input/$side_index"
            incr side_index
            if {$key in $done} {
                continue
            }
            lappend done $key
            foreach slew $slews slew_index {0 1 2 3 4} {
                foreach load $loads load_index {0 1 2 3 4} {
                    set ramp [expr {$slew * 1e-9 / $ramp_share}]
                    set timing [timing $ramp]
                    set folder [file join $work $corner_name $cell [string map {/ _} $key]_s${slew_index}_l${load_index}]
                    set deck [jeml::deck::transition $setup $corner $kit $netlist $input $side $ramp [expr {$load * 1e-12}] $timing]
                    jeml::tools::write_file [file join $folder deck.sp] $deck
                    lappend runs [dict create kind transition cell $cell corner $corner_name \
                        input $input side $side key $key slew_index $slew_index load_index $load_index \
                        folder $folder timing $timing settle $settle \
                        outputs [dict get $setup outputs] rails [jeml::deck::rails $setup]]
                }
            }
        }
    }

    set states [states [jeml::deck::input_pairs $setup]]
    set folder [file join $work $corner_name $cell leakage]
    jeml::tools::write_file [file join $folder deck.sp] [jeml::deck::leakage $setup $corner $kit $netlist $states]
    lappend runs [dict create kind leakage cell $cell corner $corner_name folder $folder states $states]
    return $runs
}

# ---- static power ---------------------------------------------------------------------

proc jeml::char::read_log {path} {
    if {![file readable $path]} {
        error "static-power log '$path' cannot be read"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# One "name = value" figure of a static-power log, which must be a number.
proc jeml::char::log_figure {text path name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
        error "static-power log '$path' does not print $name"
    }
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "static-power log '$path' gives $name as '$value', no number"
    }
    return $value
}

# {state power ...} from the log of a static-power run; every state must print.
proc jeml::char::read_leakage {path states} {
    set text [read_log $path]
    set result {}
    foreach state $states {
        set name power_[jeml::deck::state_name $state]
        set value [log_figure $text $path $name]
        if {$value <= 0} {
            error "static-power log '$path' gives $name as $value W, not drawn from the supplies"
        }
        lappend result $state $value
    }
    return $result
}

# {state {current AMPERES levels {OUTPUT VOLTS ...}} ...}: the VCC current and
# the output levels of each state, from the same static-power log.
proc jeml::char::read_static {path states outputs} {
    set text [read_log $path]
    set result {}
    foreach state $states {
        set state_name [jeml::deck::state_name $state]
        set levels [dict create]
        foreach output $outputs {
            dict set levels $output [log_figure $text $path level_[string tolower $output]_$state_name]
        }
        set current [log_figure $text $path current_$state_name]
        lappend result $state [dict create current $current levels $levels]
    }
    return $result
}

# Swing of every output (least over the outputs) and the largest VCC current
# over the states, for the datasheet.
proc jeml::char::dc_figures {static outputs} {
    set swings {}
    set currents {}
    foreach output $outputs {
        set values {}
        foreach {state figures} $static {
            lappend values [dict get $figures levels $output]
        }
        lappend swings [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    }
    foreach {state figures} $static {
        lappend currents [dict get $figures current]
    }
    return [dict create swing [tcl::mathfunc::min {*}$swings] current [jeml::measure::worst $currents]]
}

# Datasheet figures beside the Liberty file: cell, figure, value, unit.
proc jeml::char::write_figures {path library} {
    set lines [list "# [file tail $path]    written by char/char.tcl with the Liberty file beside it" "cell,figure,value,unit"]
    foreach cell [lsort [dict keys $library]] {
        set dc [dict get $library $cell dc]
        lappend lines [format "%s,swing,%.4f,V" $cell [dict get $dc swing]]
        lappend lines [format "%s,vcc_current,%.4f,mA" $cell [expr {[dict get $dc current] * 1e3}]]
    }
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# ---- tables ------------------------------------------------------------------------------

# Liberty groups of one cell at one corner from its measured runs.
proc jeml::char::cell_tables {setup measured leakage} {
    variable thresholds
    set cell [dict get $setup name]
    set result [dict create area [dict get $setup area] functions [dict get $setup functions] \
        inputs [dict get $setup inputs] outputs [dict get $setup outputs] leakage $leakage arcs {}]

    foreach arc [dict get $setup arcs] {
        lassign $arc output input sense sides
        set tables [dict create]
        foreach quantity {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            dict set tables $quantity {}
        }
        for {set slew_index 0} {$slew_index < 5} {incr slew_index} {
            set rows [dict create]
            for {set load_index 0} {$load_index < 5} {incr load_index} {
                set values [dict create]
                for {set side_index 0} {$side_index < [llength $sides]} {incr side_index} {
                    set key "$input/$side_index/$slew_index/$load_index"
                    if {![dict exists $measured $key]} {
                        error "$cell: no run for $input side $side_index at slew $slew_index, load $load_index"
                    }
                    set run [dict get $measured $key]
                    if {![dict exists $run $output]} {
                        error "$cell: run $key measured no $output"
                    }
                    foreach direction {rise fall} {
                        set figures [dict get $run $output $direction]
                        set expected [expect_input $sense $direction]
                        if {$expected ne {} && [dict get $figures input_direction] ne $expected} {
                            error "$cell: $output ${direction}s on the input's [dict get $figures input_direction], against the $sense arc from $input"
                        }
                        dict lappend values cell_$direction [dict get $figures delay]
                        dict lappend values ${direction}_transition [dict get $figures slew]
                        dict lappend values ${direction}_power [dict get $figures energy]
                    }
                }
                dict for {quantity list} $values {
                    dict lappend rows $quantity [jeml::measure::worst $list]
                }
            }
            dict for {quantity row} $rows {
                dict lappend tables $quantity $row
            }
        }
        dict lappend result arcs [dict create output $output input $input sense $sense tables $tables]
    }

    set capacitance [dict create]
    foreach pair [jeml::deck::input_pairs $setup] {
        set key "$pair/0/2/0"
        if {![dict exists $measured $key charge $pair]} {
            error "$cell: no charge measured for input $pair"
        }
        set run [dict get $measured $key]
        foreach pin [list $pair ${pair}_N] {
            lassign [dict get $run charge $pin] first second
            set swing [dict get $run swing $pair]
            # the complement rises on the second edge
            if {$pin eq $pair} {
                set rise $first
                set fall $second
            } else {
                set rise $second
                set fall $first
            }
            dict set capacitance $pin [list [expr {$rise / $swing * 1e12}] [expr {$fall / $swing * 1e12}]]
        }
    }
    dict set result capacitance $capacitance
    return $result
}

proc jeml::char::expect_input {sense output_direction} {
    switch -- $sense {
        positive_unate { return $output_direction }
        negative_unate { return [expr {$output_direction eq "rise" ? "fall" : "rise"}] }
        default        { return {} }
    }
}

# ---- main -----------------------------------------------------------------------------------

proc jeml::char::main {argv} {
    variable slews
    variable loads
    variable thresholds
    set root [file dirname [file dirname [file normalize [info script]]]]
    set config_path signoff/ecl.toml
    set out build/lib
    set jobs [jeml::pool::cores]
    set corner_names {tt ss}
    set cells {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        switch -- $word {
            -config  { set config_path [lindex $argv [incr index]] }
            -out     { set out [lindex $argv [incr index]] }
            -jobs    { set jobs [lindex $argv [incr index]] }
            -corners { set corner_names [split [lindex $argv [incr index]] ,] }
            default  {
                if {[string match -* $word]} {
                    error "unknown option $word"
                }
                lappend cells $word
            }
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs must be a whole number of at least 1, got '$jobs'"
    }
    set config [jeml::config::read $config_path]
    if {![llength $cells]} {
        set cells [dict keys [dict get $config cells]]
    }
    set kit [jeml::tools::kit]
    set work [file normalize [file join build char]]
    file delete -force $work

    set runs {}
    set setups [dict create]
    foreach corner_name $corner_names {
        set corner [jeml::config::corner $config $corner_name]
        foreach cell $cells {
            set netlists [netlists $config $cell build/extracted]
            set setup [cell_setup $root $config $cell [lindex $netlists 0]]
            dict set setups $cell $setup
            lappend runs {*}[plan $setup $corner $kit $netlists $work]
        }
    }

    set started [clock milliseconds]
    set pool {}
    foreach run $runs {
        lappend pool [list [dict get $run folder] deck.sp "[dict get $run cell] [dict get $run corner] [file tail [dict get $run folder]]"]
    }
    set core_seconds [jeml::pool::run $pool $jobs $kit]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    foreach corner_name $corner_names {
        set corner [jeml::config::corner $config $corner_name]
        set library [dict create]
        foreach cell $cells {
            set setup [dict get $setups $cell]
            set measured [dict create]
            set leakage {}
            set static {}
            foreach run $runs {
                if {[dict get $run cell] ne $cell || [dict get $run corner] ne $corner_name} {
                    continue
                }
                if {[dict get $run kind] eq "leakage"} {
                    set log [file join [dict get $run folder] run.out]
                    set leakage [read_leakage $log [dict get $run states]]
                    set static [read_static $log [dict get $run states] [dict get $setup outputs]]
                    continue
                }
                if {[catch {measure_run $run $setup $corner} figures]} {
                    error "$cell $corner_name [file tail [dict get $run folder]]: $figures"
                }
                dict set measured "[dict get $run key]/[dict get $run slew_index]/[dict get $run load_index]" $figures
            }
            set tables [cell_tables $setup $measured $leakage]
            foreach arc [dict get $tables arcs] {
                set delays [concat {*}[dict get $arc tables cell_rise] {*}[dict get $arc tables cell_fall]]
                puts [format "char  %-12s %-3s %s->%-4s %s  delay %.1f to %.1f ps" $cell $corner_name \
                    [dict get $arc input] [dict get $arc output] [dict get $arc sense] \
                    [expr {[tcl::mathfunc::min {*}$delays] * 1e12}] [expr {[tcl::mathfunc::max {*}$delays] * 1e12}]]
            }
            dict set tables dc [dc_figures $static [dict get $setup outputs]]
            dict set library $cell $tables
        }
        set path [file join $out jeml_ecl_$corner_name.lib]
        jeml::liberty::write $path jeml_ecl_$corner_name $corner $library $slews $loads $thresholds
        puts "char  wrote $path"
        write_figures [file rootname $path].csv $library
    }
    puts [format "char  %d ngspice runs, %.1f core-s, %.1f s on %d jobs" [llength $runs] $core_seconds $seconds $jobs]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {jeml::char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
