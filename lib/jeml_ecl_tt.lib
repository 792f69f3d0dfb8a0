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
    lu_table_template (pulse_1) {
        variable_1 : related_pin_transition;
        index_1 ("0.01");
    }
    lu_table_template (constraint_3x3) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.01, 0.04, 0.16");
        index_2 ("0.01, 0.04, 0.16");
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

    cell (ecl_div2_1) {
        area : 1935.3600;
        cell_leakage_power : 4.53565e+06;
        leakage_power () {
            when  : "!CK&!Q";
            value : 4.53506e+06;
        }
        leakage_power () {
            when  : "CK&Q";
            value : 4.53592e+06;
        }
        leakage_power () {
            when  : "!CK&Q";
            value : 4.53589e+06;
        }
        leakage_power () {
            when  : "CK&!Q";
            value : 4.53572e+06;
        }
        pg_pin (VCC) { pg_type : primary_power;  voltage_name : VCC; }
        pg_pin (VEE) { pg_type : primary_ground; voltage_name : VEE; }
        pin (VCS) { direction : input; }
        pin (VREF) { direction : input; }
        pin (CK) {
            direction          : input;
            clock              : true;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.00432781;
            rise_capacitance   : 0.0043333;
            fall_capacitance   : 0.00432231;
            timing () {
                related_pin  : "CK";
                timing_type  : min_pulse_width;
                rise_constraint (pulse_1) {
                    values ("0.0204791");
                }
                fall_constraint (pulse_1) {
                    values ("0.0220469");
                }
            }
        }
        pin (CK_N) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.00550727;
            rise_capacitance   : 0.00551096;
            fall_capacitance   : 0.00550357;
        }
        pin (Q) {
            direction          : output;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            function           : "IQ";
            timing () {
                related_pin  : "CK";
                timing_sense : non_unate;
                timing_type  : rising_edge;
                cell_rise (slew_load_5x5) {
                    values ( \
                        "0.0209649, 0.0238255, 0.0282587, 0.0371013, 0.0554611", \
                        "0.0216785, 0.0239052, 0.0278538, 0.0363444, 0.054507", \
                        "0.0223812, 0.0248744, 0.0290596, 0.0377833, 0.0554337", \
                        "0.0245647, 0.026854, 0.030915, 0.0394961, 0.057513", \
                        "0.0257302, 0.028412, 0.0329416, 0.0419695, 0.0599934" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0372842, 0.0413677, 0.0492122, 0.0664886, 0.102463", \
                        "0.0376727, 0.0415551, 0.0492474, 0.0664124, 0.102307", \
                        "0.0390413, 0.0426537, 0.049901, 0.0666519, 0.102501", \
                        "0.0411983, 0.0452629, 0.0526214, 0.0679915, 0.102774", \
                        "0.0435316, 0.0475847, 0.0546312, 0.0701814, 0.104791" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.0263857, 0.0291652, 0.0339449, 0.0436644, 0.0629087", \
                        "0.0246214, 0.0274109, 0.032273, 0.0420928, 0.061461", \
                        "0.0264171, 0.0288537, 0.032828, 0.0411534, 0.0607527", \
                        "0.0287538, 0.0314691, 0.0358451, 0.0444357, 0.0615184", \
                        "0.0290098, 0.0323038, 0.0374308, 0.0469832, 0.0651369" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0232531, 0.0300577, 0.0407264, 0.0610819, 0.100121", \
                        "0.0222086, 0.0292045, 0.0401092, 0.0608038, 0.100095", \
                        "0.0175027, 0.0239553, 0.0362215, 0.0579775, 0.0981856", \
                        "0.0216983, 0.0264709, 0.0345187, 0.0522091, 0.0946911", \
                        "0.0285461, 0.0331467, 0.0410484, 0.0574757, 0.0912685" \
                    );
                }
            }
            internal_power () {
                related_pin : "CK";
                rise_power (energy_5x5) {
                    values ( \
                        "-0.00100732, -0.00104214, -0.00093357, -0.000598347, 0.000205378", \
                        "-0.00086044, -0.000903889, -0.000802714, -0.000479897, 0.000316323", \
                        "-0.000905935, -0.000960576, -0.000842965, -0.000515707, 0.000279891", \
                        "-0.001055, -0.00116777, -0.000967458, -0.000632746, 0.000121348", \
                        "-0.0160502, -0.0167802, -0.00526042, -0.00113809, -0.000369405" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.00205079, -0.00208531, -0.00197524, -0.00163738, -0.000809939", \
                        "-0.00190236, -0.00194457, -0.00184077, -0.00151418, -0.000691651", \
                        "-0.00195011, -0.00200305, -0.00188234, -0.00155123, -0.000725335", \
                        "-0.00210481, -0.00221132, -0.00200252, -0.00166176, -0.000865786", \
                        "-0.0170349, -0.0176237, -0.00624379, -0.00213177, -0.00128932" \
                    );
                }
            }
        }
        pin (Q_N) {
            direction          : output;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            function           : "IQN";
            timing () {
                related_pin  : "CK";
                timing_sense : non_unate;
                timing_type  : rising_edge;
                cell_rise (slew_load_5x5) {
                    values ( \
                        "0.0210377, 0.0238291, 0.0282315, 0.0370571, 0.0554142", \
                        "0.0217199, 0.0239124, 0.0278328, 0.0363035, 0.0544642", \
                        "0.0224304, 0.0248971, 0.02906, 0.0377589, 0.0553917", \
                        "0.0245288, 0.0268281, 0.0308913, 0.0394677, 0.0574805", \
                        "0.0256275, 0.0283199, 0.0328603, 0.0418975, 0.0599313" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0370985, 0.0411272, 0.0489043, 0.0660976, 0.102111", \
                        "0.0374867, 0.0413029, 0.048945, 0.0660447, 0.101938", \
                        "0.0387872, 0.0423513, 0.0495583, 0.0662848, 0.102151", \
                        "0.0409434, 0.0449679, 0.0522787, 0.0676137, 0.102459", \
                        "0.0432909, 0.0472711, 0.0542582, 0.0698238, 0.104499" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.0260133, 0.0287757, 0.0334804, 0.0431742, 0.0624496", \
                        "0.0242619, 0.0270194, 0.0317917, 0.0415926, 0.0609911", \
                        "0.0260744, 0.0285058, 0.0324674, 0.0406981, 0.0602569", \
                        "0.028346, 0.0310739, 0.0354501, 0.0440332, 0.0611085", \
                        "0.0285694, 0.0318759, 0.0370315, 0.0465951, 0.0647489" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0223411, 0.0291992, 0.0399436, 0.0603692, 0.099479", \
                        "0.0211805, 0.0282623, 0.0392709, 0.0600613, 0.0994421", \
                        "0.0168972, 0.0229909, 0.0353228, 0.057214, 0.0975006", \
                        "0.0211985, 0.0259654, 0.0339898, 0.0514035, 0.093995", \
                        "0.0281722, 0.0327555, 0.0406193, 0.0569815, 0.0907393" \
                    );
                }
            }
            internal_power () {
                related_pin : "CK";
                rise_power (energy_5x5) {
                    values ( \
                        "-0.00205079, -0.00208531, -0.00197524, -0.00163738, -0.000809939", \
                        "-0.00190236, -0.00194457, -0.00184077, -0.00151418, -0.000691651", \
                        "-0.00195011, -0.00200305, -0.00188234, -0.00155123, -0.000725335", \
                        "-0.00210481, -0.00221132, -0.00200252, -0.00166176, -0.000865786", \
                        "-0.0170349, -0.0176237, -0.00624379, -0.00213177, -0.00128932" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.00100732, -0.00104214, -0.00093357, -0.000598347, 0.000205378", \
                        "-0.00086044, -0.000903889, -0.000802714, -0.000479897, 0.000316323", \
                        "-0.000905935, -0.000960576, -0.000842965, -0.000515707, 0.000279891", \
                        "-0.001055, -0.00116777, -0.000967458, -0.000632746, 0.000121348", \
                        "-0.0160502, -0.0167802, -0.00526042, -0.00113809, -0.000369405" \
                    );
                }
            }
        }
        ff (IQ, IQN) {
            next_state : "IQN";
            clocked_on : "CK";
        }
    }

    cell (ecl_latch_1) {
        area : 1209.6000;
        cell_leakage_power : 3.02911e+06;
        leakage_power () {
            when  : "!D&CK&!Q";
            value : 3.02893e+06;
        }
        leakage_power () {
            when  : "!D&!CK&!Q";
            value : 3.02923e+06;
        }
        leakage_power () {
            when  : "!D&!CK&Q";
            value : 3.02913e+06;
        }
        leakage_power () {
            when  : "D&CK&Q";
            value : 3.02894e+06;
        }
        leakage_power () {
            when  : "D&!CK&!Q";
            value : 3.02923e+06;
        }
        leakage_power () {
            when  : "D&!CK&Q";
            value : 3.02918e+06;
        }
        pg_pin (VCC) { pg_type : primary_power;  voltage_name : VCC; }
        pg_pin (VEE) { pg_type : primary_ground; voltage_name : VEE; }
        pin (VCS) { direction : input; }
        pin (VREF) { direction : input; }
        pin (D) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.0103577;
            rise_capacitance   : 0.0103729;
            fall_capacitance   : 0.0103425;
            timing () {
                related_pin  : "CK";
                timing_type  : setup_falling;
                rise_constraint (constraint_3x3) {
                    values ( \
                        "0.00736604, 0.00875758, 0.0123968", \
                        "0.00249621, 0.00507378, 0.00834968", \
                        "-0.000277778, 0.00258681, 0.00659722" \
                    );
                }
                fall_constraint (constraint_3x3) {
                    values ( \
                        "0.00739046, 0.00878378, 0.0124252", \
                        "0.00254154, 0.0042211, 0.00841292", \
                        "-0.000277778, 0.00258681, 0.00659722" \
                    );
                }
            }
            timing () {
                related_pin  : "CK";
                timing_type  : hold_falling;
                rise_constraint (constraint_3x3) {
                    values ( \
                        "0.00793705, 0.00885468, 0.0174615", \
                        "0.0126508, 0.0145312, 0.0216606", \
                        "0.0122822, 0.00831002, 0.00953704" \
                    );
                }
                fall_constraint (constraint_3x3) {
                    values ( \
                        "0.00837571, 0.00845783, 0.0169124", \
                        "0.0119252, 0.0142399, 0.0209213", \
                        "0.0122958, 0.00817256, 0.0092164" \
                    );
                }
            }
        }
        pin (D_N) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.0110934;
            rise_capacitance   : 0.0111099;
            fall_capacitance   : 0.011077;
        }
        pin (CK) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.00430679;
            rise_capacitance   : 0.00430999;
            fall_capacitance   : 0.0043036;
        }
        pin (CK_N) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.00540927;
            rise_capacitance   : 0.0054117;
            fall_capacitance   : 0.00540684;
        }
        pin (Q) {
            direction          : output;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            function           : "IQ";
            timing () {
                related_pin  : "D";
                timing_sense : positive_unate;
                timing_type  : combinational;
                cell_rise (slew_load_5x5) {
                    values ( \
                        "0.0125661, 0.014744, 0.0189953, 0.0280783, 0.0466211", \
                        "0.0134625, 0.0159264, 0.0200349, 0.0286753, 0.0469732", \
                        "0.0139068, 0.0163824, 0.0206726, 0.0296763, 0.0477527", \
                        "0.0153693, 0.0179771, 0.0222582, 0.0309378, 0.0489382", \
                        "0.0173563, 0.0203917, 0.0251808, 0.0342148, 0.0517625" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0252699, 0.0301957, 0.0389972, 0.0571882, 0.0945682", \
                        "0.0253082, 0.0305718, 0.0394873, 0.0577573, 0.0946788", \
                        "0.0278439, 0.0326624, 0.0406236, 0.0583897, 0.0951746", \
                        "0.0309323, 0.0355449, 0.0437255, 0.0609825, 0.0961751", \
                        "0.043289, 0.0466887, 0.0530155, 0.0675773, 0.100793" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.00843884, 0.0111651, 0.0171512, 0.0270355, 0.0460451", \
                        "0.0103153, 0.0126859, 0.0165756, 0.0265002, 0.0457612", \
                        "0.0120678, 0.0145703, 0.0187109, 0.0270195, 0.0452632", \
                        "0.0138412, 0.0164834, 0.0207813, 0.0292929, 0.0465561", \
                        "0.0153218, 0.0183708, 0.0231826, 0.0322261, 0.0496257" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0209677, 0.0270658, 0.0371807, 0.0571227, 0.0951034", \
                        "0.0179508, 0.0253579, 0.0356333, 0.0554614, 0.094232", \
                        "0.0197272, 0.0238903, 0.0330813, 0.0537948, 0.0925422", \
                        "0.0264902, 0.0303031, 0.0372926, 0.0526315, 0.0910278", \
                        "0.0407139, 0.0437187, 0.0494301, 0.0627456, 0.0937051" \
                    );
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power (energy_5x5) {
                    values ( \
                        "-0.000138945, -0.000135589, -0.000133344, -0.000131974, -0.00012324", \
                        "-0.000145059, -0.000137182, -0.00013064, -0.000125492, -0.000114373", \
                        "-0.000141602, -0.00013653, -0.00013247, -0.000129057, -0.000120034", \
                        "-0.000139351, -0.000136811, -0.000134988, -0.00013356, -0.000135427", \
                        "-0.000138919, -0.000137726, -0.000136974, -0.00014244, -0.0002765" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "0.000133359, 0.000137097, 0.000139987, 0.000142601, 0.000149464", \
                        "0.000127997, 0.000136184, 0.00014336, 0.000149699, 0.000157196", \
                        "0.000133052, 0.000138464, 0.000143141, 0.000147645, 0.000149587", \
                        "0.00013799, 0.000140926, 0.000143392, 0.000145648, 0.000129025", \
                        "0.000144003, 0.00014558, 0.000146986, 0.000140927, -3.11524e-05" \
                    );
                }
            }
            timing () {
                related_pin  : "CK";
                timing_sense : non_unate;
                timing_type  : rising_edge;
                cell_rise (slew_load_5x5) {
                    values ( \
                        "0.0144611, 0.017126, 0.0216018, 0.030885, 0.0496905", \
                        "0.0145809, 0.0179952, 0.0223632, 0.0312165, 0.0497662", \
                        "0.0162451, 0.0190537, 0.0234304, 0.0324479, 0.0507197", \
                        "0.0180982, 0.0205885, 0.0248858, 0.0337552, 0.052069", \
                        "0.0181152, 0.0212214, 0.0262575, 0.0358183, 0.0542621" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0293639, 0.0335709, 0.0417125, 0.0593824, 0.095703", \
                        "0.0308717, 0.0345895, 0.0422913, 0.0595975, 0.0957995", \
                        "0.0330723, 0.0365163, 0.0434107, 0.0600584, 0.0960448", \
                        "0.0341815, 0.0380449, 0.0453915, 0.0615754, 0.096472", \
                        "0.0381945, 0.0421654, 0.0492359, 0.0648826, 0.0991841" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.0188718, 0.022145, 0.0272467, 0.0369838, 0.0559966", \
                        "0.0185545, 0.0211614, 0.0262043, 0.0362555, 0.055467", \
                        "0.0209704, 0.023574, 0.0277744, 0.0358737, 0.0550365", \
                        "0.0227871, 0.0256995, 0.0302401, 0.0390016, 0.0561981", \
                        "0.0225667, 0.0262093, 0.0316964, 0.0415333, 0.0597306" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0201143, 0.0264434, 0.0366656, 0.0563199, 0.0945321", \
                        "0.0171869, 0.023977, 0.0347091, 0.0552041, 0.094321", \
                        "0.0147675, 0.0192752, 0.0304725, 0.0518757, 0.0917464", \
                        "0.0181981, 0.0229057, 0.0308671, 0.046854, 0.0878453", \
                        "0.0224528, 0.0274413, 0.0356439, 0.0521149, 0.0857051" \
                    );
                }
            }
            internal_power () {
                related_pin : "CK";
                rise_power (energy_5x5) {
                    values ( \
                        "-0.00853535, -0.00854442, -0.00853384, -0.00835289, -0.00785085", \
                        "-0.00850424, -0.00849605, -0.00847558, -0.00829061, -0.00779506", \
                        "-0.00848943, -0.00849563, -0.00848328, -0.00830622, -0.00783632", \
                        "-0.00845414, -0.00846377, -0.00845835, -0.00829733, -0.00789956", \
                        "-0.00839168, -0.00840102, -0.00840039, -0.00829121, -0.00825975" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.00808515, -0.00809357, -0.00808122, -0.00789795, -0.00740486", \
                        "-0.00805454, -0.0080455, -0.00802313, -0.00783578, -0.00735019", \
                        "-0.00803954, -0.00804512, -0.00803097, -0.0078516, -0.00739419", \
                        "-0.00800422, -0.00801324, -0.00800602, -0.00784289, -0.0074646", \
                        "-0.0079415, -0.00795025, -0.00794779, -0.00783729, -0.00785118" \
                    );
                }
            }
        }
        pin (Q_N) {
            direction          : output;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            function           : "IQN";
            timing () {
                related_pin  : "D";
                timing_sense : negative_unate;
                timing_type  : combinational;
                cell_rise (slew_load_5x5) {
                    values ( \
                        "0.0126031, 0.014789, 0.0190453, 0.0281311, 0.0466782", \
                        "0.0133782, 0.0158263, 0.0199479, 0.0285976, 0.046909", \
                        "0.0136095, 0.0160767, 0.0203604, 0.0293554, 0.0474562", \
                        "0.0146394, 0.0172467, 0.0215236, 0.0301801, 0.0481852", \
                        "0.0157968, 0.0188228, 0.0235961, 0.0326162, 0.0501611" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.025573, 0.0305417, 0.0393749, 0.057593, 0.094964", \
                        "0.0255905, 0.0309052, 0.0398396, 0.058133, 0.0950785", \
                        "0.028073, 0.0329163, 0.0409341, 0.0587324, 0.0955393", \
                        "0.031142, 0.0357537, 0.0439555, 0.0612526, 0.0965042", \
                        "0.0434688, 0.0468733, 0.0532317, 0.0678234, 0.101036" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.00856304, 0.0113805, 0.0173069, 0.0271635, 0.0461529", \
                        "0.0105735, 0.0129405, 0.0167951, 0.0267675, 0.0459943", \
                        "0.0125888, 0.0150608, 0.0191779, 0.0274563, 0.0457341", \
                        "0.0148078, 0.0174415, 0.0217163, 0.0301941, 0.0474287", \
                        "0.017142, 0.0201813, 0.0249819, 0.0340078, 0.0513862" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0210495, 0.0271511, 0.0372631, 0.0572036, 0.0951573", \
                        "0.0183639, 0.0255072, 0.0357539, 0.0555549, 0.0943204", \
                        "0.0197968, 0.0239119, 0.0333437, 0.053921, 0.0926411", \
                        "0.0265469, 0.0303357, 0.0373312, 0.0526745, 0.0911732", \
                        "0.0407158, 0.0437513, 0.0494803, 0.0628096, 0.0937582" \
                    );
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power (energy_5x5) {
                    values ( \
                        "0.000133359, 0.000137097, 0.000139987, 0.000142601, 0.000149464", \
                        "0.000127997, 0.000136184, 0.00014336, 0.000149699, 0.000157196", \
                        "0.000133052, 0.000138464, 0.000143141, 0.000147645, 0.000149587", \
                        "0.00013799, 0.000140926, 0.000143392, 0.000145648, 0.000129025", \
                        "0.000144003, 0.00014558, 0.000146986, 0.000140927, -3.11524e-05" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.000138945, -0.000135589, -0.000133344, -0.000131974, -0.00012324", \
                        "-0.000145059, -0.000137182, -0.00013064, -0.000125492, -0.000114373", \
                        "-0.000141602, -0.00013653, -0.00013247, -0.000129057, -0.000120034", \
                        "-0.000139351, -0.000136811, -0.000134988, -0.00013356, -0.000135427", \
                        "-0.000138919, -0.000137726, -0.000136974, -0.00014244, -0.0002765" \
                    );
                }
            }
            timing () {
                related_pin  : "CK";
                timing_sense : non_unate;
                timing_type  : rising_edge;
                cell_rise (slew_load_5x5) {
                    values ( \
                        "0.015123, 0.017576, 0.0219898, 0.0312396, 0.0500266", \
                        "0.0156311, 0.0185024, 0.0227456, 0.0315678, 0.0500994", \
                        "0.0168754, 0.0195077, 0.0238142, 0.0328023, 0.0510486", \
                        "0.0185102, 0.0209589, 0.0252285, 0.0340778, 0.0523872", \
                        "0.018426, 0.0215278, 0.0265577, 0.0361114, 0.054555" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0297696, 0.0340206, 0.0421524, 0.0597594, 0.0960892", \
                        "0.0311356, 0.0349803, 0.0426969, 0.0599761, 0.0961764", \
                        "0.033307, 0.0367806, 0.0437541, 0.0604138, 0.0964156", \
                        "0.0344269, 0.0383343, 0.0456873, 0.0618577, 0.0968352", \
                        "0.0382242, 0.0422215, 0.0493309, 0.065104, 0.099502" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.0188594, 0.0221149, 0.0272, 0.0369235, 0.0559267", \
                        "0.0185551, 0.0211463, 0.0261636, 0.0361971, 0.0553986", \
                        "0.0209722, 0.0235635, 0.027748, 0.0358338, 0.0549716", \
                        "0.0227912, 0.0256904, 0.0302182, 0.0389641, 0.0561483", \
                        "0.0225589, 0.0261931, 0.0316728, 0.0415021, 0.0596877" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0201141, 0.0264559, 0.0366913, 0.0563652, 0.094586", \
                        "0.0172005, 0.0239853, 0.0347169, 0.0552247, 0.0943643", \
                        "0.0148446, 0.0193485, 0.030504, 0.0518958, 0.091773", \
                        "0.0182135, 0.0229303, 0.0309009, 0.0468937, 0.0878654", \
                        "0.0224803, 0.0274799, 0.0356952, 0.0521731, 0.0857588" \
                    );
                }
            }
            internal_power () {
                related_pin : "CK";
                rise_power (energy_5x5) {
                    values ( \
                        "-0.00808515, -0.00809357, -0.00808122, -0.00789795, -0.00740486", \
                        "-0.00805454, -0.0080455, -0.00802313, -0.00783578, -0.00735019", \
                        "-0.00803954, -0.00804512, -0.00803097, -0.0078516, -0.00739419", \
                        "-0.00800422, -0.00801324, -0.00800602, -0.00784289, -0.0074646", \
                        "-0.0079415, -0.00795025, -0.00794779, -0.00783729, -0.00785118" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.00853535, -0.00854442, -0.00853384, -0.00835289, -0.00785085", \
                        "-0.00850424, -0.00849605, -0.00847558, -0.00829061, -0.00779506", \
                        "-0.00848943, -0.00849563, -0.00848328, -0.00830622, -0.00783632", \
                        "-0.00845414, -0.00846377, -0.00845835, -0.00829733, -0.00789956", \
                        "-0.00839168, -0.00840102, -0.00840039, -0.00829121, -0.00825975" \
                    );
                }
            }
        }
        latch (IQ, IQN) {
            enable  : "CK";
            data_in : "D";
        }
    }
}
