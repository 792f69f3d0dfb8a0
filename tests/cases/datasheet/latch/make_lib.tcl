# ============================================================================
#  make_lib.tcl    writer of the invented latch test libraries
# ============================================================================
#
# tclsh tests/cases/datasheet/latch/make_lib.tcl [FOLDER]

set folder [file dirname [file normalize [info script]]]
if {[llength $argv]} {
    set folder [lindex $argv 0]
}

set slews  {0.01 0.02 0.04 0.08 0.16}
set loads  {0.004 0.01 0.02 0.04 0.08}
set steps  {0.01 0.04 0.16}

# ---- invented figures ------------------------------------------------------

# Each table is a plane, base + per_slew * slew + per_load * load, in ns.
# The ss corner is the tt corner scaled by slow.
set corners {
    tt {
        slow 1.00 temperature 27
        leakage {3.01e+06 3.02e+06 3.05e+06 3.03e+06 3.04e+06 3.06e+06}
        pins {D 0.0105 D_N 0.0108 CK 0.0121 CK_N 0.0119}
    }
    ss {
        slow 1.28 temperature 27
        leakage {2.61e+06 2.62e+06 2.64e+06 2.63e+06 2.63e+06 2.65e+06}
        pins {D 0.0128 D_N 0.0131 CK 0.0142 CK_N 0.0145}
    }
}

#                         base    per_slew  per_load
set planes {
    D {
        Q   {cell_rise       {0.0080  0.10  0.45}
             cell_fall       {0.0090  0.08  0.42}
             rise_transition {0.0100  0.05  0.90}
             fall_transition {0.0080  0.04  0.85}}
        Q_N {cell_rise       {0.0082  0.10  0.46}
             cell_fall       {0.0093  0.08  0.43}
             rise_transition {0.0102  0.05  0.91}
             fall_transition {0.0081  0.04  0.86}}
    }
    CK {
        Q   {cell_rise       {0.0120  0.12  0.45}
             cell_fall       {0.0140  0.11  0.42}
             rise_transition {0.0100  0.05  0.90}
             fall_transition {0.0080  0.04  0.85}}
        Q_N {cell_rise       {0.0123  0.12  0.46}
             cell_fall       {0.0128  0.11  0.43}
             rise_transition {0.0102  0.05  0.91}
             fall_transition {0.0081  0.04  0.86}}
    }
}

# Constraints of D against the falling CK, base + per_clock * CK slew +
# per_data * D slew.  Setup rise exceeds setup fall and hold fall exceeds
# hold rise, so the worse of the two sits in a different table each time.
#                                base     per_clock  per_data
set constraints {
    setup_falling {rise_constraint {0.0070  -0.05   0.20}
                   fall_constraint {0.0050  -0.05   0.18}}
    hold_falling  {rise_constraint {-0.0060  0.06  -0.10}
                   fall_constraint {-0.0030  0.06  -0.09}}
}

# energy per output edge, in pJ
set energies {rise_power 0.00041 fall_power -0.00043}

# ---- text ------------------------------------------------------------------

proc plane {coefficients first second slow} {
    lassign $coefficients base per_first per_second
    set rows {}
    foreach x $first {
        set row {}
        foreach y $second {
            lappend row [format %.6g [expr {$slow * ($base + $per_first * $x + $per_second * $y)}]]
        }
        lappend rows "\"[join $row {, }]\""
    }
    return $rows
}

proc table {indent name template rows} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{" "$pad    values ( \\"]
    foreach row [lrange $rows 0 end-1] {
        lappend lines "$pad        $row, \\"
    }
    lappend lines "$pad        [lindex $rows end] \\"
    lappend lines "$pad    );" "$pad\}"
    return $lines
}

proc library {corner info} {
    global slews loads steps planes constraints energies
    set slow [dict get $info slow]
    set lines {}
    lappend lines "/* jeml_ecl_$corner.lib    invented latch library for the own tests"
    lappend lines "   Written by tests/cases/datasheet/latch/make_lib.tcl. Every number is"
    lappend lines "   invented, near the scale of ecl_buf_1, and no simulation made it. */"
    lappend lines ""
    lappend lines "library (jeml_ecl_$corner) \{"
    lappend lines "    delay_model                    : table_lookup;"
    lappend lines "    time_unit                      : \"1ns\";"
    lappend lines "    voltage_unit                   : \"1V\";"
    lappend lines "    leakage_power_unit             : \"1nW\";"
    lappend lines "    capacitive_load_unit (1, pf);"
    foreach {key value} {
        input_threshold_pct_rise 50 output_threshold_pct_rise 50
        slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
        input_threshold_pct_fall 50 output_threshold_pct_fall 50
        slew_lower_threshold_pct_fall 20 slew_upper_threshold_pct_fall 80
    } {
        lappend lines [format "    %-30s : %s;" $key $value]
    }
    lappend lines "    nom_temperature                : [dict get $info temperature];"
    lappend lines "    nom_voltage                    : 2.5;"
    lappend lines ""
    foreach {kind name first second one two} [list \
        lu_table_template slew_load_5x5 input_net_transition total_output_net_capacitance $slews $loads \
        power_lut_template energy_5x5 input_transition_time total_output_net_capacitance $slews $loads \
        lu_table_template constraint_3x3 related_pin_transition constrained_pin_transition $steps $steps] {
        lappend lines "    $kind ($name) \{"
        lappend lines "        variable_1 : $first;"
        lappend lines "        variable_2 : $second;"
        lappend lines "        index_1 (\"[join $one {, }]\");"
        lappend lines "        index_2 (\"[join $two {, }]\");"
        lappend lines "    \}"
    }
    lappend lines ""

    lappend lines "    cell (ecl_latch_1) \{"
    lappend lines "        area : 749.9520;"
    set leakage [dict get $info leakage]
    set total 0.0
    foreach value $leakage {
        set total [expr {$total + $value}]
    }
    lappend lines "        cell_leakage_power : [format %g [expr {$total / [llength $leakage]}]];"
    foreach state {!D&!CK&!IQ !D&!CK&IQ D&!CK&!IQ D&!CK&IQ !D&CK&!IQ D&CK&IQ} value $leakage {
        lappend lines "        leakage_power () \{"
        lappend lines "            when  : \"$state\";"
        lappend lines "            value : $value;"
        lappend lines "        \}"
    }
    lappend lines "        latch (IQ, IQN) \{"
    lappend lines "            enable  : \"CK\";"
    lappend lines "            data_in : \"D\";"
    lappend lines "        \}"
    lappend lines "        pg_pin (VCC) \{ pg_type : primary_power;  voltage_name : VCC; \}"
    lappend lines "        pg_pin (VEE) \{ pg_type : primary_ground; voltage_name : VEE; \}"
    lappend lines "        pin (VCS) \{ direction : input; \}"
    lappend lines "        pin (VREF) \{ direction : input; \}"
    dict for {pin capacitance} [dict get $info pins] {
        lappend lines "        pin ($pin) \{"
        lappend lines "            direction          : input;"
        lappend lines "            capacitance        : $capacitance;"
        lappend lines "            rise_capacitance   : [format %.6g [expr {$capacitance * 1.002}]];"
        lappend lines "            fall_capacitance   : [format %.6g [expr {$capacitance * 0.998}]];"
        if {$pin eq "D"} {
            dict for {type tables} $constraints {
                lappend lines "            timing () \{"
                lappend lines "                related_pin : \"CK\";"
                lappend lines "                timing_type : $type;"
                dict for {name coefficients} $tables {
                    lappend lines {*}[table 16 $name constraint_3x3 [plane $coefficients $steps $steps $slow]]
                }
                lappend lines "            \}"
            }
        }
        lappend lines "        \}"
    }
    foreach output {Q Q_N} function {IQ IQN} sense {positive_unate negative_unate} {
        lappend lines "        pin ($output) \{"
        lappend lines "            direction          : output;"
        lappend lines "            function           : \"$function\";"
        foreach related {D CK} {
            lappend lines "            timing () \{"
            lappend lines "                related_pin  : \"$related\";"
            if {$related eq "D"} {
                lappend lines "                timing_sense : $sense;"
                lappend lines "                timing_type  : combinational;"
            } else {
                lappend lines "                timing_sense : non_unate;"
                lappend lines "                timing_type  : rising_edge;"
            }
            dict for {name coefficients} [dict get $planes $related $output] {
                lappend lines {*}[table 16 $name slew_load_5x5 [plane $coefficients $slews $loads $slow]]
            }
            lappend lines "            \}"
        }
        foreach related {D CK} {
            lappend lines "            internal_power () \{"
            lappend lines "                related_pin : \"$related\";"
            dict for {name energy} $energies {
                lappend lines {*}[table 16 $name energy_5x5 [plane [list $energy 0.0005 0.002] $slews $loads 1.0]]
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    lappend lines "\}"
    return "[join $lines \n]\n"
}

# ---- files -----------------------------------------------------------------

dict for {corner info} $corners {
    set handle [open [file join $folder jeml_ecl_$corner.lib] w]
    puts -nonewline $handle [library $corner $info]
    close $handle
}
