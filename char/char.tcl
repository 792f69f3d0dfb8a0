# ============================================================================
#  char.tcl    characterise cells into Liberty
# ============================================================================
#
# tclsh char/char.tcl [-config signoff/ecl.toml] [-out build/lib] [-jobs N]
#                     [-corners tt,ss] [-extracted build/extracted]
#                     [-work build/char] [CELL ...]

set char_home [file dirname [file normalize [info script]]]
source [file join [file dirname $char_home] tcl jeml.tcl]
foreach part {measure config arcs pool oppoint deck liberty search} {
    source [file join $char_home $part.tcl]
}

namespace eval jeml::char {
    namespace export *

    # index grids: input slew (ns) and output load (pF)
    variable slews {0.010 0.020 0.040 0.080 0.160}
    variable loads {0.004 0.010 0.020 0.040 0.080}

    # thresholds as shares of a swing: delay, slew lower, slew upper
    variable thresholds {0.5 0.2 0.8}

    # Settling time that serves every load (s): how long the enable of a
    # latch stays open, the window of edge energies and input charges, and
    # the settling of the runs that give the input charges.
    variable settle 0.5e-9

    # Time each output is given to settle after an input or clock edge, at
    # each load of the grid: six time constants or more of the load resistor
    # and the loaded output node at ss. Every measured edge must have come
    # to rest by the end of its window (settle_check).
    variable load_settle {0.25e-9 0.25e-9 0.3e-9 0.4e-9 0.5e-9}

    # An output has come to rest when it moves by less than this share of
    # its swing over the last fifth of its window.
    variable settle_check 0.01

    # constraint grid: enable and data slews (ns)
    variable constraint_slews {0.010 0.040 0.160}

    # A setup entry passes when every output is within capture_band of the
    # swing of its captured level from capture_window after the closing ramp
    # ends to the end of the run. A hold entry passes when no output crosses
    # its configured level (the highest low or lowest high) by more than
    # hold_disturbance of the gap between the two levels, beyond what the
    # closing edge alone does where the data move long after. Both leave the
    # cell storing its value at the entry, while a data edge 30 % nearer the
    # closing edge loses the value (setup) or pushes the held output further
    # past its level (hold).
    variable capture_band     0.1
    variable capture_window   0.1e-9
    variable hold_disturbance 0.1

    # Search ends, as the gap between 50 % points (s). Both edges lie in the
    # middle half of the enable's ramp, so the ends are a quarter ramp and
    # a margin out, and a search moves an end that misses. The passing end
    # of a hold search is its reference, so the data ramp starts well after
    # the closing ramp ends.
    variable end_margins {pass 40e-12 fail 10e-12 reference 100e-12}

    # Time before the first ramp of a constraint run (s). The run starts at
    # its operating point, given on every node, so nothing settles ahead of
    # the ramps.
    variable constraint_lead 20e-12

    # bracket width at which a search stops (s), and its run limit
    variable search_tolerance 1e-12
    variable search_limit     20

    # Half widths of a seeded bracket about its estimated edge (s), by kind
    # and seed. The other direction at the same entry lies within about
    # 0.5 ps. A setup entry lies within about 1 ps of the one across the
    # square of the grid, a hold entry up to 17 ps, and an entry after one
    # neighbour misses by a few ps. A seeded end on the wrong side is moved
    # out up to seed_widenings times.
    variable seed_spreads {
        setup {direction 0.45e-12 square 0.45e-12 line 1.5e-12}
        hold  {direction 0.45e-12 square 1.5e-12  line 1.5e-12}
    }
    variable seed_widenings 6
    variable seeded         1

    # Pulse-width searches of a toggle stage run at the sharpest slew of the
    # grid and the lightest load. The passing end is more than twice the
    # half period of a 30 GHz clock, and the failing end a pulse that ends
    # short of the middle of the swing.
    variable pulse_slew 0.010
    variable pulse_ends {pass 40e-12 fail 8e-12}

    # what the searches of a run share: setups, kit, jobs, runs and core-seconds
    variable searching {}

    # ngspice CPU time a cell may take over tt and ss (core-s), by whether
    # it has an enable or clock
    variable budgets {sequential 240 combinational 90}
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
    set enable {}
    if {[dict exists $cell enable]} {
        set enable [dict get $cell enable]
    }
    set clock {}
    if {[dict exists $cell clock]} {
        set clock [dict get $cell clock]
    }
    set setup [jeml::config::cell $config $name]
    foreach key {levels} {
        if {![dict exists $setup $key]} {
            error "the configuration gives cell $name no $key"
        }
    }
    dict set setup name $name
    dict set setup function $function
    dict set setup enable $enable
    dict set setup clock $clock
    if {$clock ne {}} {
        dict set setup arcs [jeml::arcs::toggle_arcs $function $clock]
        dict set setup functions [jeml::arcs::latch_functions $function]
        dict set setup flop [jeml::arcs::flop_group $function $clock]
    } elseif {$enable eq {}} {
        dict set setup arcs [jeml::arcs::list_arcs $function]
        dict set setup functions [jeml::arcs::functions $function]
    } else {
        dict set setup arcs [jeml::arcs::latch_arcs $function $enable]
        dict set setup functions [jeml::arcs::latch_functions $function]
        dict set setup latch [jeml::arcs::latch_group $function $enable]
    }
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

# Delays, slews and energies of the measured edges of a transition or clock
# run, for every output, and the charge of every switched input. Energies
# and charges are integrated over the run's window (its settle where it
# names none) from the start of an edge, an energy no further than the end
# of its edge.
proc jeml::char::measure_run {run setup corner} {
    variable thresholds
    variable settle_check
    set window [dict get $run settle]
    if {[dict exists $run window]} {
        set window [dict get $run window]
    }
    lassign [read_wave $run [lindex [dict get $run timing] end]] table times
    set vdd [dict get $corner vdd]
    set input [string tolower [dict get $run input]]

    lassign [dict get $setup levels [dict get $run input]] in_low in_high
    set in_low [jeml::config::volts $in_low $vdd]
    set in_high [jeml::config::volts $in_high $vdd]
    set in_mid [expr {0.5 * ($in_low + $in_high)}]
    set in_wave [jeml::measure::column $table v($input)]

    set power [supply_power $table $run]
    set result [dict create]
    foreach output [dict get $run outputs] {
        set wave [jeml::measure::column $table v([string tolower $output])]
        lassign [dict get $setup levels $output] highest_low lowest_high
        set highest_low [jeml::config::volts $highest_low $vdd]
        set lowest_high [jeml::config::volts $lowest_high $vdd]
        set edges [run_edges $run]
        foreach edge $edges ordinal [lrange {first second} 0 [llength $edges]-1] {
            lassign $edge start in_direction end
            set from [level_at $times $wave $start]
            set to   [level_at $times $wave $end]
            set low  [expr {min($from, $to)}]
            set high [expr {max($from, $to)}]
            if {$low > $highest_low || $high < $lowest_high} {
                error [format "%s does not switch between its levels after the %s input edge (%.4f to %.4f V)" $output $ordinal $from $to]
            }
            set movement [tail_movement $times $wave $start $end]
            if {$movement > $settle_check * ($high - $low)} {
                error [format "%s has not come to rest by the end of its window after the %s input edge: it moves %.2f mV over the last fifth, more than %.3g of its swing" \
                    $output $ordinal [expr {$movement * 1e3}] $settle_check]
            }
            set direction [expr {$to > $from ? "rise" : "fall"}]
            set figures [jeml::measure::edge $times $in_wave $wave $in_mid $in_direction $low $high $direction $start $thresholds]
            set window_end [expr {min($start + $window, $end, [lindex $times end])}]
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
        foreach start [run_charges $run] {
            set window_end [expr {$start + $window}]
            lappend charges [expr {abs([edge_energy $times $current $start $window_end])}]
        }
        dict set result charge $pin $charges
        dict set result swing $pin [expr {$in_high - $in_low}]
    }
    return $result
}

# Greatest less least of WAVE over the last fifth of the window from START
# to END.
proc jeml::char::tail_movement {times wave start end} {
    set from [expr {$end - 0.2 * ($end - $start)}]
    set end [expr {min($end, [lindex $times end])}]
    set high [jeml::measure::at $times $wave $from]
    set low $high
    foreach t $times v $wave {
        if {$t > $from && $t < $end} {
            set high [expr {max($high, $v)}]
            set low [expr {min($low, $v)}]
        }
    }
    set last [jeml::measure::at $times $wave $end]
    return [expr {max($high, $last) - min($low, $last)}]
}

# {table times} of the waveform table that a run wrote, wave.txt unless the
# run names another. The table must reach STOP.
proc jeml::char::read_wave {run stop} {
    set wave wave.txt
    if {[dict exists $run wave]} {
        set wave [dict get $run wave]
    }
    set table [jeml::measure::read_table [file join [dict get $run folder] $wave]]
    set times [jeml::measure::column $table time]
    if {[lindex $times end] < $stop * (1.0 - 1e-6)} {
        error [format "the run ends at %.4g ns, short of its stop at %.4g ns" [expr {[lindex $times end] * 1e9}] [expr {$stop * 1e9}]]
    }
    return [list $table $times]
}

# The figures of two runs that measure one point, each giving one direction
# of every output; the input charge is taken from the first.
proc jeml::char::merge_parts {old new key} {
    set result $old
    dict for {name value} $new {
        if {$name in {charge swing}} {
            continue
        }
        dict for {direction figures} $value {
            if {[dict exists $old $name $direction]} {
                error "$key: $name ${direction}s in two runs"
            }
            dict set result $name $direction $figures
        }
    }
    return $result
}

# The measured edges of a run, {start input_direction end} each, the output
# having settled by the end. A transition run measures its rise and fall.
proc jeml::char::run_edges {run} {
    if {[dict exists $run edges]} {
        return [dict get $run edges]
    }
    lassign [dict get $run timing] rise_start rise_end fall_start fall_end stop
    return [list [list $rise_start rise $fall_start] [list $fall_start fall $stop]]
}

# Starts of the windows in which the input's charge is taken: its rise, then
# its fall.
proc jeml::char::run_charges {run} {
    if {[dict exists $run charges]} {
        return [dict get $run charges]
    }
    lassign [dict get $run timing] rise_start rise_end fall_start
    return [list $rise_start $fall_start]
}

# The run's last sample stands for its stop, which it may miss by rounding.
proc jeml::char::level_at {times wave time} {
    if {$time >= [lindex $times end]} {
        return [lindex $wave end]
    }
    return [jeml::measure::at $times $wave $time]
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

proc jeml::char::timing {ramp {settle {}}} {
    if {$settle eq {}} {
        set settle $jeml::char::settle
    }
    set rise_start 0.1e-9
    set rise_end   [expr {$rise_start + $ramp}]
    set fall_start [expr {$rise_end + $settle}]
    set fall_end   [expr {$fall_start + $ramp}]
    set stop       [expr {$fall_end + $settle}]
    return [list $rise_start $rise_end $fall_start $fall_end $stop]
}

# The whole ramp (s) of an edge whose slew between the slew thresholds is
# SLEW (ns).
proc jeml::char::slew_ramp {slew} {
    variable thresholds
    return [expr {$slew * 1e-9 / ([lindex $thresholds 2] - [lindex $thresholds 1])}]
}

# Every legal state of the true inputs, as dicts of 0 and 1.
proc jeml::char::states {pairs} {
    return [jeml::arcs::assignments $pairs]
}

# Times of a clock run: the opening ramp, the closing ramp and the stop.
proc jeml::char::clock_timing {ramp} {
    variable settle
    set open  0.1e-9
    set close [expr {$open + $ramp + $settle}]
    set stop  [expr {$close + $ramp + $settle}]
    return [list $open $close $stop]
}

# Transition runs of a cell at a corner, one per switched input, side state,
# slew and load, a clock run per slew and load for a latch, and one run of
# static power.
proc jeml::char::plan {setup corner kit netlist work} {
    variable slews
    variable loads
    variable load_settle
    set window $jeml::char::settle
    set runs {}
    set cell [dict get $setup name]
    set corner_name [dict get $corner name]
    set vdd [dict get $corner vdd]

    set done {}
    foreach arc [dict get $setup arcs] {
        lassign $arc output input sense sides type
        if {[dict get $setup clock] ne {}} {
            if {"$input/0" ni $done} {
                lappend done "$input/0"
                lappend runs {*}[toggle_runs $setup $corner $kit $netlist $work]
            }
            continue
        }
        set side_index 0
        foreach side $sides {
            set key "$input/$side_index"
            incr side_index
            if {$key in $done} {
                continue
            }
            lappend done $key
            foreach slew $slews slew_index {0 1 2 3 4} {
                set ramp [slew_ramp $slew]
                set folder [file join $work $corner_name $cell [string map {/ _} $key]_s$slew_index]
                if {$type eq "rising_edge"} {
                    lappend runs {*}[clock_runs $setup $corner $kit $netlist $input $key $slew_index $ramp $folder]
                    continue
                }
                set analyses {}
                foreach load $loads load_index {0 1 2 3 4} settle $load_settle {
                    set run [dict create kind transition cell $cell corner $corner_name \
                        input $input side $side key $key slew_index $slew_index load_index $load_index \
                        folder $folder wave wave_l$load_index.txt window $window \
                        outputs [dict get $setup outputs] rails [jeml::deck::rails $setup]]
                    # the input's charge comes from slew 2 and load 0 alone
                    if {$slew_index == 2 && $load_index == 0} {
                        set settle $window
                    } else {
                        dict set run charges {}
                    }
                    set timing [timing $ramp $settle]
                    lappend analyses [list [expr {$load * 1e-12}] $timing [dict get $run wave]]
                    lappend runs [dict merge $run [dict create settle $settle timing $timing]]
                }
                set deck [jeml::deck::transition_loads $setup $corner $kit $netlist $input $side $ramp $analyses]
                jeml::tools::write_file [file join $folder deck.sp] $deck
            }
        }
    }

    set folder [file join $work $corner_name $cell leakage]
    if {[dict get $setup clock] ne {}} {
        set states [jeml::arcs::toggle_states [dict get $setup function] [dict get $setup clock]]
        set deck [jeml::deck::toggle_static $setup $corner $kit $netlist $states 20e-12 0.5e-9]
    } elseif {[dict get $setup enable] eq {}} {
        set states [states [jeml::deck::input_pairs $setup]]
        set deck [jeml::deck::leakage $setup $corner $kit $netlist $states]
    } else {
        set states [jeml::arcs::latch_states [dict get $setup function] [dict get $setup enable]]
        set deck [jeml::deck::latch_static $setup $corner $kit $netlist $states 20e-12 1e-9]
    }
    jeml::tools::write_file [file join $folder deck.sp] $deck
    lappend runs [dict create kind leakage cell $cell corner $corner_name folder $folder states $states]
    return $runs
}

# Clock runs of a latch at one slew, each starting from the operating point
# of the hold with the new data already there, the settled case that the
# tables give. Each stored value gets one ngspice run whose five loads are
# transients of their own, and only the transient that gives the pin
# capacitance (slew 2, load 0) goes on through the closing edge.
proc jeml::char::clock_runs {setup corner kit netlist input key slew_index ramp folder} {
    variable loads
    variable load_settle
    set window $jeml::char::settle
    set cell [dict get $setup name]
    lassign [clock_timing $ramp] open close whole
    set runs {}
    foreach data [jeml::arcs::both_values [dict get $setup function]] part {to0 to1} {
        set part_folder ${folder}_$part
        set analyses {}
        foreach load $loads load_index {0 1 2 3 4} settle $load_settle {
            set wave wave_l$load_index.txt
            if {$slew_index == 2 && $load_index == 0} {
                set settle $window
                set timing [list $open $close $whole]
                set charges [list $open $close]
            } else {
                set timing [list $open [expr {$open + $ramp + $settle}]]
                set charges {}
            }
            set settled [expr {$open + $ramp + $settle}]
            lappend analyses [list [expr {$load * 1e-12}] [lindex $timing end] $wave]
            lappend runs [dict create kind transition cell $cell corner [dict get $corner name] \
                input $input side {} key $key slew_index $slew_index load_index $load_index \
                folder $part_folder wave $wave settle $settle window $window timing $timing charges $charges \
                edges [list [list $open rise $settled]] \
                outputs [dict get $setup outputs] rails [jeml::deck::rails $setup]]
        }
        set deck [jeml::deck::clock $setup $corner $kit $netlist $data $ramp [lindex $analyses 0 0] \
            [list $open $close $whole] $analyses]
        jeml::tools::write_file [file join $part_folder deck.sp] $deck
    }
    return $runs
}

# Clock runs of a toggle stage, one for each slew, load and value that the
# rising edge stores, each from the settled state before the edge. The five
# loads of a slew and value are separate transients of one ngspice run,
# which saves reading the kit's models four times. Only the transient that
# gives the pin capacitance (slew 2, load 0) goes on through the falling
# edge, so the others stop once the outputs have settled.
proc jeml::char::toggle_runs {setup corner kit netlist work} {
    variable slews
    variable loads
    variable load_settle
    set cell [dict get $setup name]
    set corner_name [dict get $corner name]
    set clock [dict get $setup clock]
    set runs {}
    foreach slew $slews slew_index {0 1 2 3 4} {
        set ramp [slew_ramp $slew]
        lassign [clock_timing $ramp] open close whole
        foreach value {0 1} part {to0 to1} {
            set folder [file join $work $corner_name $cell ${clock}_0_s${slew_index}_$part]
            set analyses {}
            foreach load $loads load_index {0 1 2 3 4} settle $load_settle {
                set settled [expr {$open + $ramp + $settle}]
                set wave wave_l$load_index.txt
                if {$slew_index == 2 && $load_index == 0} {
                    set timing [list $open $close $whole]
                    set charges [list $open $close]
                } else {
                    set timing [list $open $settled]
                    set charges [list $open]
                }
                lappend analyses [list [expr {$load * 1e-12}] [lindex $timing end] $wave]
                lappend runs [dict create kind transition cell $cell corner $corner_name \
                    input $clock side {} key $clock/0 slew_index $slew_index load_index $load_index \
                    folder $folder wave $wave settle $settle timing $timing charges $charges \
                    edges [list [list $open rise $settled]] \
                    outputs [dict get $setup outputs] rails [jeml::deck::rails $setup]]
            }
            set deck [jeml::deck::toggle_clock $setup $corner $kit $netlist $value $ramp [list $open $close $whole] $analyses]
            jeml::tools::write_file [file join $folder deck.sp] $deck
        }
    }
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

# ---- constraints -----------------------------------------------------------------------

# Start times of the enable's closing ramp and the data ramp, and the stop, of
# a constraint run with its 50 % points GAP apart: the data first for setup,
# the enable first for hold.
proc jeml::char::constraint_timing {kind gap close_ramp move_ramp} {
    variable capture_window
    variable constraint_lead
    set offset [expr {$kind eq "setup" ? -$gap : $gap}]
    set close [expr {-0.5 * $close_ramp}]
    set move  [expr {$offset - 0.5 * $move_ramp}]
    set shift [expr {$constraint_lead - min($close, $move)}]
    set close [expr {$close + $shift}]
    set move  [expr {$move + $shift}]
    set stop  [expr {max($close + $close_ramp, $move + $move_ramp) + 2.0 * $capture_window}]
    return [list $close $move $stop]
}

# The figure of a constraint run that its search holds to a limit. Setup: the
# time from the end of the closing ramp at which the last output comes within
# capture_band of the swing of its captured level, the stop where it never
# does; the levels are those the outputs start at. Hold: how far any output
# goes past its configured level from the start of the closing ramp, as a
# share of the gap between the levels, and 0 where none does.
proc jeml::char::measure_constraint {run setup corner} {
    lassign [read_wave $run [dict get $run stop]] table times
    set close [dict get $run close]
    lassign [start_levels $table $run $setup $corner [expr {0.5 * min($close, [dict get $run move])}]] \
        waves low high levels
    set swing [expr {$high - $low}]

    # the stored value: the data after their move for setup, before for hold
    lassign [jeml::arcs::parse [dict get $setup function]] stored expression
    set data [dict merge [dict get $run side] [dict create [dict get $run pin] [dict get $run value]]]
    if {[dict get $run kind] eq "setup"} {
        dict set data [dict get $run pin] [expr {![dict get $run value]}]
    }
    set value [jeml::arcs::evaluate $expression $data]

    set worst {}
    foreach output [dict get $run outputs] {
        set expected [expr {$output eq $stored ? $value : !$value}]
        set wave [dict get $waves $output]
        if {[dict get $run kind] eq "setup"} {
            lappend worst [capture_time $times $wave [expr {$expected ? $high : $low}] $swing \
                [expr {$close + [dict get $run close_ramp]}]]
        } else {
            lassign [dict get $levels $output] highest_low lowest_high
            set gap [expr {$lowest_high - $highest_low}]
            if {$expected} {
                set inverted [lmap v $wave {expr {-$v}}]
                set past [expr {($lowest_high + [jeml::measure::highest $times $inverted $close]) / $gap}]
            } else {
                set past [expr {([jeml::measure::highest $times $wave $close] - $highest_low) / $gap}]
            }
            lappend worst [expr {max(0.0, $past)}]
        }
    }
    return [jeml::measure::worst $worst]
}

# Time from RAMP_END at which WAVE comes within capture_band of SWING of
# LEVEL for good, the stop where it never does.
proc jeml::char::capture_time {times wave level swing ramp_end} {
    variable capture_band
    set settled [jeml::measure::settled $times $wave $level [expr {$capture_band * $swing}] $ramp_end]
    return [expr {$settled - $ramp_end}]
}

# {waves low high levels}: every output's wave, the least and greatest of
# their values at QUIET, before any ramp, and each output's configured
# levels. No output may start between its levels.
proc jeml::char::start_levels {table run setup corner quiet} {
    set times [jeml::measure::column $table time]
    set vdd [dict get $corner vdd]
    set waves [dict create]
    set starts {}
    foreach output [dict get $run outputs] {
        dict set waves $output [jeml::measure::column $table v([string tolower $output])]
        lappend starts [jeml::measure::at $times [dict get $waves $output] $quiet]
    }
    set levels [dict create]
    foreach output [dict get $run outputs] value $starts {
        lassign [dict get $setup levels $output] highest_low lowest_high
        set highest_low [jeml::config::volts $highest_low $vdd]
        set lowest_high [jeml::config::volts $lowest_high $vdd]
        if {$value > $highest_low && $value < $lowest_high} {
            error [format "%s starts at %.4f V, between its levels" $output $value]
        }
        dict set levels $output [list $highest_low $lowest_high]
    }
    return [list $waves [tcl::mathfunc::min {*}$starts] [tcl::mathfunc::max {*}$starts] $levels]
}

# {pin sides ...}: each data input of a latch, the inputs with a
# combinational arc, and the side states that let it through.
proc jeml::char::data_inputs {setup} {
    set result {}
    foreach arc [dict get $setup arcs] {
        lassign $arc output pin sense sides type
        if {$type eq "combinational" && ![dict exists $result $pin]} {
            dict set result $pin $sides
        }
    }
    return $result
}

# A search of KEY between the ENDS {pass fail} that holds its measure to the
# LIMIT {allowance relative} as jeml::search::create takes them, and the run
# whose gap it moves: RUN with the cell, corner, key, netlists and outputs,
# the folder LEAF under the work folder, and the lightest load of the delay
# grid on every output. With SEEDS, the keys of other searches of the cell
# and corner, the search waits for them and start_search sets its ends, and
# RUN gives its reference and spread. Returns {name search}.
proc jeml::char::add_search {setup corner netlist work leaf key ends limit run {seeds {}}} {
    variable search_tolerance
    variable search_limit
    variable loads
    variable searching
    set cell [dict get $setup name]
    set corner_name [dict get $corner name]
    set name "$cell $corner_name $key"
    lassign $ends pass fail
    lassign $limit allowance relative
    dict set searching runs $name [dict merge $run [dict create cell $cell corner $corner_name key $key \
        load [expr {[lindex $loads 0] * 1e-12}] outputs [dict get $setup outputs] netlist $netlist \
        folder [file join $work $corner_name $cell $leaf] allowance $allowance relative $relative]]
    if {[llength $seeds]} {
        set names [lmap seed $seeds {string cat "$cell $corner_name " $seed}]
        return [list $name [jeml::search::waiting $name $names]]
    }
    return [list $name [jeml::search::create $name $pass $fail $allowance $search_tolerance $search_limit $relative]]
}

# Sets the ends of a waiting search once its seeds have finished: about the
# edge of one seed, or with three the edge of the first two less that of the
# third, as the entry across the corner of a square of the grid. Hold
# searches measure their reference of their own.
proc jeml::char::start_search {name search searches} {
    variable search_tolerance
    variable search_limit
    variable seed_spreads
    variable seed_widenings
    variable searching
    set run [dict get $searching runs $name]
    set estimates [lmap seed [dict get $search seeds] {jeml::search::estimate [dict get $searches $seed]}]
    switch -- [llength $estimates] {
        1       { set edge [lindex $estimates 0] }
        3       { set edge [expr {[lindex $estimates 0] + [lindex $estimates 1] - [lindex $estimates 2]}] }
        default { error "search $name: [llength $estimates] seeds, where one or three are taken" }
    }
    set spread [dict get $seed_spreads [dict get $run kind] [dict get $run spread]]
    set pass [expr {$edge + $spread}]
    set fail [expr {$edge - $spread}]
    set options [list -widenings $seed_widenings]
    if {[dict exists $run reference]} {
        set reference [dict get $run reference]
        if {$pass >= $reference} {
            error [format "search %s: seeded end at %.4g ps lies past its reference at %.4g ps" \
                $name [expr {$pass * 1e12}] [expr {$reference * 1e12}]]
        }
        lappend options -reference $reference
    }
    return [jeml::search::create $name $pass $fail [dict get $run allowance] $search_tolerance $search_limit \
        [dict get $run relative] {*}$options]
}

# The searches whose edges seed the entry of DIRECTION at CLOSE and MOVE, and
# the spread: the rising entry for a falling one, else the entries before it
# in the grid. The rising entry at the sharpest slews has none, and none has
# any where seeded is cleared.
proc jeml::char::entry_seeds {prefix direction close move} {
    variable seeded
    if {!$seeded} {
        return {}
    }
    if {$direction eq "fall"} {
        return [list [list $prefix/rise/$close/$move] direction]
    }
    if {$close == 0 && $move == 0} {
        return {}
    }
    if {$close == 0} {
        return [list [list $prefix/rise/0/[expr {$move - 1}]] line]
    }
    if {$move == 0} {
        return [list [list $prefix/rise/[expr {$close - 1}]/0] line]
    }
    set before_close [expr {$close - 1}]
    set before_move [expr {$move - 1}]
    return [list [list $prefix/rise/$before_close/$move $prefix/rise/$close/$before_move \
        $prefix/rise/$before_close/$before_move] square]
}

# Searches of every setup and hold entry of a latch at a corner: for each data
# input, side state, direction and pair of enable and data slews.
proc jeml::char::constraint_searches {setup corner kit netlist work} {
    variable constraint_slews
    variable end_margins
    variable capture_window
    variable hold_disturbance
    set enable [dict get $setup enable]
    set searches [dict create]

    foreach {pin sides} [data_inputs $setup] {
        set side_index 0
        foreach side $sides {
            set side [dict remove $side $enable]
            foreach kind {setup hold} {
                foreach direction {rise fall} {
                    foreach close_slew $constraint_slews close_index {0 1 2} {
                        foreach move_slew $constraint_slews move_index {0 1 2} {
                            set close_ramp [slew_ramp $close_slew]
                            set move_ramp [slew_ramp $move_slew]
                            set fail [expr {-0.25 * $close_ramp - [dict get $end_margins fail]}]
                            if {$kind eq "setup"} {
                                set pass [expr {0.25 * $close_ramp + [dict get $end_margins pass]}]
                                set limit [list $capture_window 0]
                            } else {
                                set pass [expr {0.5 * ($close_ramp + $move_ramp) + [dict get $end_margins reference]}]
                                set limit [list $hold_disturbance 1]
                            }
                            set key "$pin/$side_index/$kind/$direction/$close_index/$move_index"
                            set run [dict create kind $kind pin $pin side $side \
                                value [expr {$direction eq "rise" ? 0 : 1}] close_ramp $close_ramp move_ramp $move_ramp]
                            lassign [entry_seeds $pin/$side_index/$kind $direction $close_index $move_index] seeds spread
                            if {[llength $seeds]} {
                                dict set run spread $spread
                                if {$kind eq "hold"} {
                                    dict set run reference $pass
                                }
                            }
                            dict set searches {*}[add_search $setup $corner $netlist $work [string map {/ _} $key] $key \
                                [list $pass $fail] $limit $run $seeds]
                        }
                    }
                }
            }
            incr side_index
        }
    }
    return $searches
}

# ---- pulse width ------------------------------------------------------------------------

# First ramp start and stop of a pulse run WIDTH wide between 50 % points.
proc jeml::char::pulse_timing {width ramp} {
    variable capture_window
    set start 0.1e-9
    set stop [expr {$start + max($width, 0.0) + $ramp + 2.0 * $capture_window}]
    return [list $start $stop]
}

# The figure of a pulse run that its search holds to capture_window: the
# time from the end of the pulse's last ramp at which the last output comes
# within capture_band of the swing of its toggled level, the stop where it
# never does. A high pulse starts with 0 stored and a low pulse with 1, and
# either must leave the other value.
proc jeml::char::measure_pulse {run setup corner} {
    lassign [read_wave $run [dict get $run stop]] table times
    set start [dict get $run start]
    lassign [start_levels $table $run $setup $corner [expr {0.5 * $start}]] waves low high
    set swing [expr {$high - $low}]
    lassign [jeml::arcs::parse [dict get $setup function]] stored expression
    set value [expr {[dict get $run edge] eq "high" ? 1 : 0}]
    set ramp_end [expr {$start + [dict get $run gap] + [dict get $run ramp]}]
    set worst {}
    foreach output [dict get $run outputs] {
        set expected [expr {$output eq $stored ? $value : !$value}]
        lappend worst [capture_time $times [dict get $waves $output] [expr {$expected ? $high : $low}] $swing $ramp_end]
    }
    return [jeml::measure::worst $worst]
}

# Searches of the shortest high and low pulse of the clock of a toggle stage
# after which it still holds the toggled value.
proc jeml::char::pulse_searches {setup corner kit netlist work} {
    variable pulse_slew
    variable pulse_ends
    variable capture_window
    set clock [dict get $setup clock]
    set ramp [slew_ramp $pulse_slew]
    set searches [dict create]
    foreach edge {high low} {
        dict set searches {*}[add_search $setup $corner $netlist $work pulse_$edge $clock/$edge \
            [list [dict get $pulse_ends pass] [dict get $pulse_ends fail]] [list $capture_window 0] \
            [dict create kind pulse edge $edge ramp $ramp]]
    }
    return $searches
}

# One round of the searches: the wanted points, all run through the pool,
# and the measure of each. A pulse point is an ngspice run of its own. The
# constraint points of one cell, corner, pin, value and side state share
# one ngspice run, a transient each, which saves reading the kit's models
# for every point.
proc jeml::char::evaluate_constraints {round wanted} {
    variable searching
    set kit [dict get $searching kit]
    set runs {}
    set groups [dict create]
    set labels [dict create]
    set count [dict create]
    foreach item $wanted {
        lassign $item name gap
        set run [dict get $searching runs $name]
        dict incr count $name
        set tag r${round}_[dict get $count $name]
        dict set run gap $gap
        if {[dict get $run kind] eq "pulse"} {
            set folder [file join [dict get $run folder] $tag]
            dict set labels $folder "[dict get $run cell] [dict get $run corner] [file tail [dict get $run folder]] $tag"
            dict set run folder $folder
            lassign [pulse_timing $gap [dict get $run ramp]] start stop
            dict set run start $start
            dict set run stop $stop
            dict set groups $folder [list $run]
        } else {
            lassign [constraint_timing [dict get $run kind] $gap [dict get $run close_ramp] [dict get $run move_ramp]] close move stop
            dict set run close $close
            dict set run move $move
            dict set run stop $stop
            lassign [split [dict get $run key] /] pin side_index
            set folder [file join [file dirname [dict get $run folder]] r${round}_${pin}_${side_index}_[dict get $run value]]
            dict set run wave [file tail [dict get $run folder]]_$tag.txt
            dict set labels $folder "[dict get $run cell] [dict get $run corner] [file tail $folder]"
            dict set run folder $folder
            dict lappend groups $folder $run
        }
        lappend runs $name $run
    }

    set pool {}
    dict for {folder group} $groups {
        set run [lindex $group 0]
        set setup [dict get $searching setups [dict get $run cell]]
        set corner [dict get $searching corners [dict get $run corner]]
        if {[dict get $run kind] eq "pulse"} {
            set deck [jeml::deck::toggle_pulse $setup $corner $kit [dict get $run netlist] [dict get $run edge] \
                [dict get $run gap] [dict get $run ramp] [dict get $run load] [dict get $run start] [dict get $run stop]]
        } else {
            set points [lmap item $group {list [dict get $item close] [dict get $item close_ramp] [dict get $item move] \
                [dict get $item move_ramp] [dict get $item stop] [dict get $item wave]}]
            set deck [jeml::deck::constraints $setup $corner $kit [dict get $run netlist] [dict get $run pin] \
                [dict get $run value] [dict get $run side] [dict get $run load] $points]
        }
        jeml::tools::write_file [file join $folder deck.sp] $deck
        lappend pool [list $folder deck.sp [dict get $labels $folder]]
    }
    tally [jeml::oppoint::prepare $pool [dict get $searching jobs] $kit]
    jeml::pool::run $pool [dict get $searching jobs] $kit
    tally $pool

    set measured [dict create]
    foreach {name run} $runs {
        set setup [dict get $searching setups [dict get $run cell]]
        set corner [dict get $searching corners [dict get $run corner]]
        set measure [expr {[dict get $run kind] eq "pulse" ? "measure_pulse" : "measure_constraint"}]
        if {[catch {$measure $run $setup $corner} value]} {
            error "$name at [format %.4g [expr {[dict get $run gap] * 1e12}]] ps: $value"
        }
        dict lappend measured $name $value
    }
    return $measured
}

# Runs and core-seconds of each cell, from the pool's times of RUNS.
proc jeml::char::tally {runs} {
    variable searching
    foreach run $runs {
        set label [lindex $run 2]
        set cell [lindex $label 0]
        if {![dict exists $jeml::pool::times $label]} {
            error "the pool kept no time for run '$label'"
        }
        foreach {key amount} [list count 1 ms [dict get $jeml::pool::times $label]] {
            set sum 0
            if {[dict exists $searching $key $cell]} {
                set sum [dict get $searching $key $cell]
            }
            dict set searching $key $cell [expr {$sum + $amount}]
        }
    }
}

# Every search's points and measures, in the order they were run.
proc jeml::char::write_searches {path searches} {
    set lines [list "# [file tail $path]    written by char/char.tcl: search, runs, then gap (ps) and measure of each run"]
    dict for {name search} $searches {
        set points {}
        foreach item [dict get $search history] {
            lassign $item gap value
            lappend points [format "%.4f %.6g" [expr {$gap * 1e12}] $value]
        }
        lappend lines "$name  [dict get $search runs]  [join $points {  }]"
    }
    jeml::tools::write_file $path [join $lines \n]\n
}

# The line that gives a cell's ngspice runs and CPU time against its budget.
proc jeml::char::cost_line {cell setup count ms} {
    variable budgets
    set kind combinational
    if {[dict get $setup enable] ne {} || [dict get $setup clock] ne {}} {
        set kind sequential
    }
    set budget [dict get $budgets $kind]
    set seconds [expr {$ms / 1000.0}]
    set verdict [expr {$seconds <= $budget ? "within" : "over"}]
    return [format "char  %-12s %d ngspice runs, %.1f core-s, %s budget %d core-s, %s" \
        $cell $count $seconds $kind $budget $verdict]
}

# ---- tables ------------------------------------------------------------------------------

# Liberty groups of one cell at one corner from its measured runs and, for a
# latch, its constraint searches.
proc jeml::char::cell_tables {setup measured leakage {constraints {}}} {
    variable thresholds
    set cell [dict get $setup name]
    set result [dict create area [dict get $setup area] functions [dict get $setup functions] \
        inputs [dict get $setup inputs] outputs [dict get $setup outputs] leakage $leakage arcs {}]
    if {[dict exists $setup latch]} {
        dict set result latch [dict get $setup latch]
        dict set result constraints [constraint_tables $setup $constraints]
    }
    if {[dict exists $setup flop]} {
        set clock [dict get $setup clock]
        dict set result flop [dict get $setup flop]
        foreach edge {high low} {
            if {![dict exists $constraints $clock/$edge]} {
                error "$cell: no $edge pulse-width search for $clock"
            }
            dict set result pulse $clock $edge [dict get $constraints $clock/$edge]
        }
    }

    foreach arc [dict get $setup arcs] {
        lassign $arc output input sense sides type
        if {$type eq {}} {
            set type combinational
        }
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
                        set expected [expect_input $sense $direction $type]
                        if {$expected ne {} && [dict get $figures input_direction] ne $expected} {
                            error "$cell: $output ${direction}s on the input's [dict get $figures input_direction], against the [expr {$type eq "combinational" ? $sense : $type}] arc from $input"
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
        dict lappend result arcs [dict create output $output input $input sense $sense type $type tables $tables]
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

proc jeml::char::expect_input {sense output_direction {type combinational}} {
    if {$type eq "rising_edge"} {
        return rise
    }
    switch -- $sense {
        positive_unate { return $output_direction }
        negative_unate { return [expr {$output_direction eq "rise" ? "fall" : "rise"}] }
        default        { return {} }
    }
}

# Setup and hold tables of every data input of a latch from CONSTRAINTS,
# keyed pin/side/kind/direction/close/move. Rows go by the enable's slew and
# columns by the data slew; an entry takes the greatest over the side states.
proc jeml::char::constraint_tables {setup constraints} {
    variable constraint_slews
    set cell [dict get $setup name]
    set enable [dict get $setup enable]
    set result {}
    foreach {pin sides} [data_inputs $setup] {
        foreach kind {setup hold} {
            set tables [dict create]
            foreach direction {rise fall} {
                set rows {}
                for {set close_index 0} {$close_index < [llength $constraint_slews]} {incr close_index} {
                    set row {}
                    for {set move_index 0} {$move_index < [llength $constraint_slews]} {incr move_index} {
                        set values {}
                        for {set side_index 0} {$side_index < [llength $sides]} {incr side_index} {
                            set key "$pin/$side_index/$kind/$direction/$close_index/$move_index"
                            if {![dict exists $constraints $key]} {
                                error "$cell: no $kind search for $pin [expr {$direction eq "rise" ? "rising" : "falling"}] at side $side_index, $enable slew $close_index, $pin slew $move_index"
                            }
                            lappend values [dict get $constraints $key]
                        }
                        lappend row [jeml::measure::worst $values]
                    }
                    lappend rows $row
                }
                dict set tables ${direction}_constraint $rows
            }
            lappend result [dict create pin $pin related $enable type ${kind}_falling tables $tables]
        }
    }
    return $result
}

# ---- main -----------------------------------------------------------------------------------

proc jeml::char::main {argv} {
    variable slews
    variable loads
    variable thresholds
    variable constraint_slews
    variable pulse_slew
    variable searching
    set root [file dirname [file dirname [file normalize [info script]]]]
    set config_path signoff/ecl.toml
    set out build/lib
    set jobs [jeml::pool::cores]
    set corner_names {tt ss}
    set extracted build/extracted
    set work build/char
    set cells {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        switch -- $word {
            -config    { set config_path [lindex $argv [incr index]] }
            -out       { set out [lindex $argv [incr index]] }
            -jobs      { set jobs [lindex $argv [incr index]] }
            -corners   { set corner_names [split [lindex $argv [incr index]] ,] }
            -extracted { set extracted [lindex $argv [incr index]] }
            -work      { set work [lindex $argv [incr index]] }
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
    set work [file normalize $work]
    file delete -force $work

    set runs {}
    set setups [dict create]
    set searches [dict create]
    set searching [dict create kit $kit jobs $jobs setups {} corners {} runs {} count {} ms {}]
    foreach corner_name $corner_names {
        set corner [jeml::config::corner $config $corner_name]
        dict set searching corners $corner_name $corner
        foreach cell $cells {
            set netlists [netlists $config $cell $extracted]
            set setup [cell_setup $root $config $cell [lindex $netlists 0]]
            dict set setups $cell $setup
            dict set searching setups $cell $setup
            lappend runs {*}[plan $setup $corner $kit $netlists $work]
            if {[dict get $setup enable] ne {}} {
                set searches [dict merge $searches [constraint_searches $setup $corner $kit $netlists $work]]
            }
            if {[dict get $setup clock] ne {}} {
                set searches [dict merge $searches [pulse_searches $setup $corner $kit $netlists $work]]
            }
        }
    }

    set started [clock milliseconds]
    set pool {}
    set folders {}
    foreach run $runs {
        if {[dict exists $folders [dict get $run folder]]} {
            continue
        }
        dict set folders [dict get $run folder] 1
        lappend pool [list [dict get $run folder] deck.sp "[dict get $run cell] [dict get $run corner] [file tail [dict get $run folder]]"]
    }
    jeml::oppoint::reset
    tally [jeml::oppoint::prepare $pool $jobs $kit]
    jeml::pool::run $pool $jobs $kit
    tally $pool
    set searches [jeml::search::rounds $searches jeml::char::evaluate_constraints jeml::char::start_search]
    write_searches [file join $work searches.txt] $searches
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
                set key "[dict get $run key]/[dict get $run slew_index]/[dict get $run load_index]"
                if {[dict exists $measured $key]} {
                    set figures [merge_parts [dict get $measured $key] $figures $key]
                }
                dict set measured $key $figures
            }
            set own [dict create]
            dict for {name search} $searches {
                set run [dict get $searching runs $name]
                if {[dict get $run cell] eq $cell && [dict get $run corner] eq $corner_name} {
                    dict set own [dict get $run key] [jeml::search::result $search]
                }
            }
            set tables [cell_tables $setup $measured $leakage $own]
            foreach arc [dict get $tables arcs] {
                set delays [concat {*}[dict get $arc tables cell_rise] {*}[dict get $arc tables cell_fall]]
                puts [format "char  %-12s %-3s %s->%-4s %s  delay %.1f to %.1f ps" $cell $corner_name \
                    [dict get $arc input] [dict get $arc output] [dict get $arc sense] \
                    [expr {[tcl::mathfunc::min {*}$delays] * 1e12}] [expr {[tcl::mathfunc::max {*}$delays] * 1e12}]]
            }
            if {[dict exists $tables pulse]} {
                dict for {pin widths} [dict get $tables pulse] {
                    puts [format "char  %-12s %-3s %s min_pulse_width high %.1f ps, low %.1f ps" $cell $corner_name \
                        $pin [expr {[dict get $widths high] * 1e12}] [expr {[dict get $widths low] * 1e12}]]
                }
            }
            if {[dict exists $tables constraints]} {
                foreach group [dict get $tables constraints] {
                    set values [concat {*}[dict values [dict get $group tables]]]
                    set values [concat {*}$values]
                    puts [format "char  %-12s %-3s %s %-12s %.1f to %.1f ps" $cell $corner_name \
                        [dict get $group pin] [dict get $group type] \
                        [expr {[tcl::mathfunc::min {*}$values] * 1e12}] [expr {[tcl::mathfunc::max {*}$values] * 1e12}]]
                }
            }
            dict set tables dc [dc_figures $static [dict get $setup outputs]]
            dict set library $cell $tables
        }
        set path [file join $out jeml_ecl_$corner_name.lib]
        jeml::liberty::write $path jeml_ecl_$corner_name $corner $library $slews $loads $thresholds $constraint_slews $pulse_slew
        puts "char  wrote $path"
        write_figures [file rootname $path].csv $library
    }

    set total_runs 0
    set total_ms 0
    foreach cell $cells {
        if {![dict exists $searching count $cell]} {
            error "$cell: the pool counted no ngspice run"
        }
        set count [dict get $searching count $cell]
        set ms [dict get $searching ms $cell]
        incr total_runs $count
        set total_ms [expr {$total_ms + $ms}]
        puts [cost_line $cell [dict get $setups $cell] $count $ms]
    }
    puts [format "char  %d ngspice runs, %.1f core-s, %.1f s on %d jobs" $total_runs [expr {$total_ms / 1000.0}] $seconds $jobs]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {jeml::char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
