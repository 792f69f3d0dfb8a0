# ============================================================================
#  liberty.tcl    Liberty writer of the characteriser
# ============================================================================

namespace eval jeml::liberty {
    namespace export *
}

proc jeml::liberty::numbers {values scale} {
    set words {}
    foreach value $values {
        lappend words [format %.6g [expr {$value * $scale}]]
    }
    return [join $words {, }]
}

proc jeml::liberty::table {indent name template rows scale} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{"]
    set quoted {}
    foreach row $rows {
        lappend quoted "\"[numbers $row $scale]\""
    }
    lappend lines "$pad    values ( \\"
    set count [llength $quoted]
    set index 0
    foreach row $quoted {
        incr index
        lappend lines "$pad        $row[expr {$index < $count ? ", \\" : " \\"}]"
    }
    lappend lines "$pad    );"
    lappend lines "$pad\}"
    return [join $lines \n]
}

proc jeml::liberty::when {state} {
    set terms {}
    dict for {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# LIBRARY is a dict of cell to the tables of jeml::char::cell_tables.
# CONSTRAINT_SLEWS index the setup and hold tables of latches, and PULSE_SLEW
# the pulse widths of a flip-flop's clock, high as rise_constraint and low
# as fall_constraint.
proc jeml::liberty::write {path name corner library slews loads thresholds {constraint_slews {}} {pulse_slew {}}} {
    lassign $thresholds delay_share lower_share upper_share
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set lines {}
    lappend lines "/* ============================================================================"
    lappend lines "    [file tail $path]    JEML ECL/CML cells at [dict get $corner name]"
    lappend lines "   ============================================================================"
    lappend lines "   Written by char/char.tcl from ngspice runs on the netlists of signoff"
    lappend lines "   extract. Rebuild it with make; edits are lost. */"
    lappend lines ""
    lappend lines "library ($name) \{"
    lappend lines "    comment                        : \"JEML CML cells, [dict get $corner name] corner\";"
    lappend lines "    delay_model                    : table_lookup;"
    lappend lines "    technology (cmos);"
    lappend lines "    time_unit                      : \"1ns\";"
    lappend lines "    voltage_unit                   : \"1V\";"
    lappend lines "    current_unit                   : \"1uA\";"
    lappend lines "    pulling_resistance_unit        : \"1kohm\";"
    lappend lines "    leakage_power_unit             : \"1nW\";"
    lappend lines "    capacitive_load_unit (1, pf);"
    foreach edge {rise fall} {
        lappend lines [format "    %-30s : %g;" input_threshold_pct_$edge [expr {$delay_share * 100}]]
        lappend lines [format "    %-30s : %g;" output_threshold_pct_$edge [expr {$delay_share * 100}]]
        lappend lines [format "    %-30s : %g;" slew_lower_threshold_pct_$edge [expr {$lower_share * 100}]]
        lappend lines [format "    %-30s : %g;" slew_upper_threshold_pct_$edge [expr {$upper_share * 100}]]
    }
    lappend lines "    slew_derate_from_library       : 1;"
    lappend lines "    nom_process                    : 1;"
    lappend lines "    nom_temperature                : $temp;"
    lappend lines "    nom_voltage                    : $vdd;"
    lappend lines "    default_operating_conditions   : $name;"
    lappend lines "    voltage_map (VCC, $vdd);"
    lappend lines "    voltage_map (VEE, 0);"
    lappend lines ""
    lappend lines "    operating_conditions ($name) \{"
    lappend lines "        process     : 1;"
    lappend lines "        temperature : $temp;"
    lappend lines "        voltage     : $vdd;"
    lappend lines "    \}"
    lappend lines ""
    lappend lines "    lu_table_template (slew_load_5x5) \{"
    lappend lines "        variable_1 : input_net_transition;"
    lappend lines "        variable_2 : total_output_net_capacitance;"
    lappend lines "        index_1 (\"[numbers $slews 1]\");"
    lappend lines "        index_2 (\"[numbers $loads 1]\");"
    lappend lines "    \}"
    lappend lines "    power_lut_template (energy_5x5) \{"
    lappend lines "        variable_1 : input_transition_time;"
    lappend lines "        variable_2 : total_output_net_capacitance;"
    lappend lines "        index_1 (\"[numbers $slews 1]\");"
    lappend lines "        index_2 (\"[numbers $loads 1]\");"
    lappend lines "    \}"
    set constrained 0
    set pulsed 0
    dict for {cell data} $library {
        if {[dict exists $data constraints] && [llength [dict get $data constraints]]} {
            set constrained 1
        }
        if {[dict exists $data pulse] && [dict size [dict get $data pulse]]} {
            set pulsed 1
        }
    }
    if {$pulsed} {
        if {![string is double -strict $pulse_slew]} {
            error "the pulse-width tables need one slew, got '$pulse_slew'"
        }
        lappend lines "    lu_table_template (pulse_1) \{"
        lappend lines "        variable_1 : related_pin_transition;"
        lappend lines "        index_1 (\"[numbers [list $pulse_slew] 1]\");"
        lappend lines "    \}"
    }
    if {$constrained} {
        if {[llength $constraint_slews] != 3} {
            error "the setup and hold tables need three slews, got '$constraint_slews'"
        }
        lappend lines "    lu_table_template (constraint_3x3) \{"
        lappend lines "        variable_1 : related_pin_transition;"
        lappend lines "        variable_2 : constrained_pin_transition;"
        lappend lines "        index_1 (\"[numbers $constraint_slews 1]\");"
        lappend lines "        index_2 (\"[numbers $constraint_slews 1]\");"
        lappend lines "    \}"
    }

    foreach cell [lsort [dict keys $library]] {
        lappend lines ""
        lappend lines {*}[cell_lines $cell [dict get $library $cell]]
    }
    lappend lines "\}"

    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc jeml::liberty::cell_lines {cell data} {
    set lines [list "    cell ($cell) \{"]
    lappend lines "        area : [format %.4f [dict get $data area]];"

    # static power, per legal input state
    set leakage [dict get $data leakage]
    set total 0.0
    foreach {state watts} $leakage {
        set total [expr {$total + $watts}]
    }
    lappend lines "        cell_leakage_power : [format %.6g [expr {$total / ([llength $leakage] / 2) * 1e9}]];"
    foreach {state watts} $leakage {
        lappend lines "        leakage_power () \{"
        lappend lines "            when  : \"[when $state]\";"
        lappend lines "            value : [format %.6g [expr {$watts * 1e9}]];"
        lappend lines "        \}"
    }

    lappend lines "        pg_pin (VCC) \{ pg_type : primary_power;  voltage_name : VCC; \}"
    lappend lines "        pg_pin (VEE) \{ pg_type : primary_ground; voltage_name : VEE; \}"
    foreach pin {VCS VREF} {
        lappend lines "        pin ($pin) \{ direction : input; \}"
    }

    foreach pin [dict get $data inputs] {
        lassign [dict get $data capacitance $pin] rise fall
        lappend lines "        pin ($pin) \{"
        lappend lines "            direction          : input;"
        if {[dict exists $data flop] && [dict get $data flop clocked_on] eq $pin} {
            lappend lines "            clock              : true;"
        }
        lappend lines "            related_power_pin  : VCC;"
        lappend lines "            related_ground_pin : VEE;"
        lappend lines "            capacitance        : [format %.6g [expr {0.5 * ($rise + $fall)}]];"
        lappend lines "            rise_capacitance   : [format %.6g $rise];"
        lappend lines "            fall_capacitance   : [format %.6g $fall];"
        if {[dict exists $data pulse $pin]} {
            lappend lines "            timing () \{"
            lappend lines "                related_pin  : \"$pin\";"
            lappend lines "                timing_type  : min_pulse_width;"
            foreach {quantity edge} {rise_constraint high fall_constraint low} {
                lappend lines "                $quantity (pulse_1) \{"
                lappend lines "                    values (\"[numbers [list [dict get $data pulse $pin $edge]] 1e9]\");"
                lappend lines "                \}"
            }
            lappend lines "            \}"
        }
        if {[dict exists $data constraints]} {
            foreach group [dict get $data constraints] {
                if {[dict get $group pin] ne $pin} {
                    continue
                }
                lappend lines "            timing () \{"
                lappend lines "                related_pin  : \"[dict get $group related]\";"
                lappend lines "                timing_type  : [dict get $group type];"
                foreach quantity {rise_constraint fall_constraint} {
                    lappend lines [table 16 $quantity constraint_3x3 [dict get $group tables $quantity] 1e9]
                }
                lappend lines "            \}"
            }
        }
        lappend lines "        \}"
    }

    set functions [dict get $data functions]
    foreach pin [dict get $data outputs] {
        if {![dict exists $functions $pin]} {
            error "$cell: output $pin has no function"
        }
        lappend lines "        pin ($pin) \{"
        lappend lines "            direction          : output;"
        lappend lines "            related_power_pin  : VCC;"
        lappend lines "            related_ground_pin : VEE;"
        lappend lines "            function           : \"[dict get $functions $pin]\";"
        foreach arc [dict get $data arcs] {
            if {[dict get $arc output] ne $pin} {
                continue
            }
            set tables [dict get $arc tables]
            lappend lines "            timing () \{"
            lappend lines "                related_pin  : \"[dict get $arc input]\";"
            lappend lines "                timing_sense : [dict get $arc sense];"
            set type combinational
            if {[dict exists $arc type]} {
                set type [dict get $arc type]
            }
            lappend lines "                timing_type  : $type;"
            foreach quantity {cell_rise rise_transition cell_fall fall_transition} {
                lappend lines [table 16 $quantity slew_load_5x5 [dict get $tables $quantity] 1e9]
            }
            lappend lines "            \}"
            lappend lines "            internal_power () \{"
            lappend lines "                related_pin : \"[dict get $arc input]\";"
            foreach quantity {rise_power fall_power} {
                lappend lines [table 16 $quantity energy_5x5 [dict get $tables $quantity] 1e12]
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    if {[dict exists $data latch]} {
        set latch [dict get $data latch]
        lappend lines "        latch ([join [dict get $latch state] {, }]) \{"
        lappend lines "            enable  : \"[dict get $latch enable]\";"
        lappend lines "            data_in : \"[dict get $latch data_in]\";"
        lappend lines "        \}"
    }
    if {[dict exists $data flop]} {
        set flop [dict get $data flop]
        lappend lines "        ff ([join [dict get $flop state] {, }]) \{"
        lappend lines "            next_state : \"[dict get $flop next_state]\";"
        lappend lines "            clocked_on : \"[dict get $flop clocked_on]\";"
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return $lines
}
