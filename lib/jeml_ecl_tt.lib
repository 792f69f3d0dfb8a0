/* ============================================================================
    jeml_ecl_tt.lib    JEML ECL/CML cells at tt
   ============================================================================
   Written by char/char.tcl from ngspice runs on the netlists of signoff
   extract. Rebuild it with make; edits are lost. */

library (jeml_ecl_tt) {
    comment                        : "JEML CML cells, tt corner";
    delay_model                    : table_lookup;
    technology (cmos);
    time_unit                      : "1ns";
    voltage_unit                   : "1V";
    current_unit                   : "1uA";
    pulling_resistance_unit        : "1kohm";
    leakage_power_unit             : "1nW";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise       : 50;
    output_threshold_pct_rise      : 50;
    slew_lower_threshold_pct_rise  : 20;
    slew_upper_threshold_pct_rise  : 80;
    input_threshold_pct_fall       : 50;
    output_threshold_pct_fall      : 50;
    slew_lower_threshold_pct_fall  : 20;
    slew_upper_threshold_pct_fall  : 80;
    slew_derate_from_library       : 1;
    nom_process                    : 1;
    nom_temperature                : 27;
    nom_voltage                    : 2.5;
    default_operating_conditions   : jeml_ecl_tt;
    voltage_map (VCC, 2.5);
    voltage_map (VEE, 0);

    operating_conditions (jeml_ecl_tt) {
        process     : 1;
        temperature : 27;
        voltage     : 2.5;
    }

    lu_table_template (slew_load_5x5) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
        index_2 ("0.004, 0.01, 0.02, 0.04, 0.08");
    }
    power_lut_template (energy_5x5) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
        index_2 ("0.004, 0.01, 0.02, 0.04, 0.08");
    }

    cell (ecl_buf_1) {
        area : 495.9360;
        cell_leakage_power : 1.51183e+06;
        leakage_power () {
            when  : "!A";
            value : 1.51183e+06;
        }
        leakage_power () {
            when  : "A";
            value : 1.51183e+06;
        }
        pg_pin (VCC) { pg_type : primary_power;  voltage_name : VCC; }
        pg_pin (VEE) { pg_type : primary_ground; voltage_name : VEE; }
        pin (VCS) { direction : input; }
        pin (VREF) { direction : input; }
        pin (A) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.0102729;
            rise_capacitance   : 0.0102876;
            fall_capacitance   : 0.0102582;
        }
        pin (A_N) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.0109161;
            rise_capacitance   : 0.010932;
            fall_capacitance   : 0.0109002;
        }
        pin (Y) {
            direction          : output;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            function           : "A";
            timing () {
                related_pin  : "A";
                timing_sense : positive_unate;
                timing_type  : combinational;
                cell_rise (slew_load_5x5) {
                    values ( \
                        "0.00493222, 0.00778663, 0.0122415, 0.0213528, 0.0399426", \
                        "0.00548598, 0.00795392, 0.0123493, 0.0214396, 0.0397552", \
                        "0.00668126, 0.00915805, 0.013265, 0.0219439, 0.0401696", \
                        "0.00792736, 0.0108738, 0.0153391, 0.0238339, 0.0413778", \
                        "0.00901294, 0.0125161, 0.0178362, 0.027328, 0.0448396" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0131257, 0.0171729, 0.0257437, 0.0440254, 0.0812637", \
                        "0.0152858, 0.0190937, 0.0266901, 0.0444632, 0.0814707", \
                        "0.0165911, 0.020728, 0.0287531, 0.0454951, 0.0818725", \
                        "0.0224065, 0.0257319, 0.0324972, 0.0484282, 0.0832251", \
                        "0.0374648, 0.0398442, 0.0447911, 0.0573414, 0.0886119" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.00570294, 0.00771417, 0.0112356, 0.0202595, 0.0390698", \
                        "0.0064359, 0.00874721, 0.0124107, 0.0197448, 0.0380861", \
                        "0.00703525, 0.00962449, 0.0136624, 0.0215233, 0.0374191", \
                        "0.00748624, 0.0105113, 0.015066, 0.023481, 0.0400532", \
                        "0.00752207, 0.0110441, 0.0164078, 0.0259552, 0.0433316" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.00588225, 0.0107858, 0.0207593, 0.0410759, 0.0803396", \
                        "0.00816019, 0.0112919, 0.0184793, 0.0385942, 0.0783782", \
                        "0.0117587, 0.014848, 0.0207279, 0.0358447, 0.0759522", \
                        "0.0190575, 0.0217133, 0.0271267, 0.0402047, 0.0732051", \
                        "0.0347128, 0.0367586, 0.0410858, 0.05217, 0.0801845" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_5x5) {
                    values ( \
                        "-0.000416173, -0.000412532, -0.000410644, -0.000409896, -0.000404191", \
                        "-0.000434228, -0.000424387, -0.000417159, -0.000412326, -0.000404776", \
                        "-0.000431523, -0.000425632, -0.000421358, -0.000417909, -0.000412967", \
                        "-0.000432765, -0.000429643, -0.000427448, -0.000425331, -0.000435904", \
                        "-0.00043394, -0.000431169, -0.000427895, -0.000431298, -0.000646486" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "0.000398224, 0.000402363, 0.000405019, 0.000407114, 0.000409911", \
                        "0.00038172, 0.000391507, 0.000399467, 0.000405779, 0.000408761", \
                        "0.000386367, 0.000392475, 0.000397282, 0.000402176, 0.000398994", \
                        "0.000388045, 0.000391643, 0.000394617, 0.000398277, 0.00037112", \
                        "0.00039203, 0.000395285, 0.000399406, 0.000397606, 0.000134286" \
                    );
                }
            }
        }
        pin (Y_N) {
            direction          : output;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            function           : "!(A)";
            timing () {
                related_pin  : "A";
                timing_sense : negative_unate;
                timing_type  : combinational;
                cell_rise (slew_load_5x5) {
                    values ( \
                        "0.00503938, 0.00789024, 0.012339, 0.0214543, 0.0400451", \
                        "0.00544642, 0.00791369, 0.0123202, 0.02142, 0.0397445", \
                        "0.00643005, 0.00889168, 0.0129978, 0.0216755, 0.0399324", \
                        "0.007287, 0.0101992, 0.0146376, 0.0231261, 0.0406749", \
                        "0.00757201, 0.0110502, 0.0163388, 0.0257892, 0.0432748" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0133724, 0.0175376, 0.0261598, 0.0444503, 0.0816857", \
                        "0.0155514, 0.0194363, 0.0270889, 0.0448797, 0.0818946", \
                        "0.0168861, 0.0210328, 0.029101, 0.0459029, 0.0822951", \
                        "0.0226377, 0.026066, 0.032799, 0.048783, 0.0836437", \
                        "0.037652, 0.0400527, 0.0450305, 0.0576493, 0.0889641" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.00594179, 0.00792791, 0.0115262, 0.0205632, 0.0393766", \
                        "0.00681317, 0.00909327, 0.0127518, 0.0201264, 0.0385055", \
                        "0.0076561, 0.0102395, 0.0142618, 0.0220927, 0.0380187", \
                        "0.00857326, 0.0115737, 0.0161001, 0.0244974, 0.0410624", \
                        "0.00946966, 0.0129756, 0.0183184, 0.0278456, 0.0452165" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.00607739, 0.0112138, 0.0212264, 0.041538, 0.0807522", \
                        "0.00838414, 0.0114354, 0.0189141, 0.0390579, 0.0788268", \
                        "0.0119202, 0.0150513, 0.0209374, 0.0363397, 0.0764211", \
                        "0.0191838, 0.0219143, 0.0273621, 0.0404308, 0.07374", \
                        "0.034792, 0.0368905, 0.041275, 0.0524278, 0.0804755" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_5x5) {
                    values ( \
                        "0.000398224, 0.000402363, 0.000405019, 0.000407114, 0.000409911", \
                        "0.00038172, 0.000391507, 0.000399467, 0.000405779, 0.000408761", \
                        "0.000386367, 0.000392475, 0.000397282, 0.000402176, 0.000398994", \
                        "0.000388045, 0.000391643, 0.000394617, 0.000398277, 0.00037112", \
                        "0.00039203, 0.000395285, 0.000399406, 0.000397606, 0.000134286" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.000416173, -0.000412532, -0.000410644, -0.000409896, -0.000404191", \
                        "-0.000434228, -0.000424387, -0.000417159, -0.000412326, -0.000404776", \
                        "-0.000431523, -0.000425632, -0.000421358, -0.000417909, -0.000412967", \
                        "-0.000432765, -0.000429643, -0.000427448, -0.000425331, -0.000435904", \
                        "-0.00043394, -0.000431169, -0.000427895, -0.000431298, -0.000646486" \
                    );
                }
            }
        }
    }
}
