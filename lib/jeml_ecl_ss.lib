/* ============================================================================
    jeml_ecl_ss.lib    JEML ECL/CML cells at ss
   ============================================================================
   Written by char/char.tcl from ngspice runs on the netlists of signoff
   extract. Rebuild it with make; edits are lost. */

library (jeml_ecl_ss) {
    comment                        : "JEML CML cells, ss corner";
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
    nom_temperature                : 125;
    nom_voltage                    : 2.375;
    default_operating_conditions   : jeml_ecl_ss;
    voltage_map (VCC, 2.375);
    voltage_map (VEE, 0);

    operating_conditions (jeml_ecl_ss) {
        process     : 1;
        temperature : 125;
        voltage     : 2.375;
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
        cell_leakage_power : 1.32457e+06;
        leakage_power () {
            when  : "!A";
            value : 1.32457e+06;
        }
        leakage_power () {
            when  : "A";
            value : 1.32457e+06;
        }
        pg_pin (VCC) { pg_type : primary_power;  voltage_name : VCC; }
        pg_pin (VEE) { pg_type : primary_ground; voltage_name : VEE; }
        pin (VCS) { direction : input; }
        pin (VREF) { direction : input; }
        pin (A) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.0123755;
            rise_capacitance   : 0.0123817;
            fall_capacitance   : 0.0123693;
        }
        pin (A_N) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.0130369;
            rise_capacitance   : 0.0130454;
            fall_capacitance   : 0.0130283;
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
                        "0.00629336, 0.00943979, 0.0142878, 0.0243646, 0.0448315", \
                        "0.00660891, 0.00944403, 0.0144231, 0.0243322, 0.0445224", \
                        "0.00779017, 0.0106213, 0.0152587, 0.024911, 0.044869", \
                        "0.00914312, 0.0124599, 0.0175112, 0.0270296, 0.0463238", \
                        "0.0102435, 0.0141609, 0.02016, 0.0309047, 0.0504885" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0142207, 0.0191089, 0.0286452, 0.0487001, 0.0897359", \
                        "0.0176792, 0.0214411, 0.0298968, 0.049332, 0.0899076", \
                        "0.0206599, 0.0248095, 0.0330679, 0.0508674, 0.0905212", \
                        "0.0285678, 0.0320517, 0.0389643, 0.0556634, 0.0927394", \
                        "0.0479814, 0.0504733, 0.0556388, 0.068613, 0.101355" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.0068965, 0.00899622, 0.0132153, 0.0232135, 0.0438265", \
                        "0.00782999, 0.0103479, 0.014288, 0.0225544, 0.0427502", \
                        "0.00861043, 0.011499, 0.0159468, 0.0244363, 0.0419752", \
                        "0.0091479, 0.0125551, 0.0176843, 0.0270135, 0.044955", \
                        "0.00924862, 0.0131833, 0.019235, 0.0300436, 0.0494001" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.00693301, 0.0129765, 0.0238999, 0.0461406, 0.089015", \
                        "0.00947746, 0.0126594, 0.0214338, 0.043291, 0.0869621", \
                        "0.0140488, 0.0172297, 0.0232909, 0.0404618, 0.0841349", \
                        "0.0235863, 0.0262892, 0.0317932, 0.0451555, 0.0816935", \
                        "0.0437565, 0.0458385, 0.0502785, 0.0615422, 0.090369" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_5x5) {
                    values ( \
                        "-0.000380318, -0.000377824, -0.00037516, -0.000371224, -0.00034855", \
                        "-0.000387342, -0.000381476, -0.000376358, -0.000371529, -0.000349177", \
                        "-0.00038369, -0.000376341, -0.000374731, -0.000373839, -0.00035579", \
                        "-0.000373002, -0.000370714, -0.000373979, -0.000377159, -0.000382047", \
                        "-0.000374857, -0.0003728, -0.000370464, -0.000388633, -0.000677983" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "0.000374257, 0.000377545, 0.000377588, 0.000375985, 0.000390516", \
                        "0.000368067, 0.000374374, 0.000377137, 0.000376518, 0.000387788", \
                        "0.000357759, 0.000381445, 0.000380927, 0.000376091, 0.000377379", \
                        "0.000389527, 0.00039254, 0.000387032, 0.000378099, 0.000342009", \
                        "0.000401334, 0.000404545, 0.000402452, 0.000376642, 8.20238e-06" \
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
                        "0.00645781, 0.0095691, 0.0144186, 0.024498, 0.0449685", \
                        "0.00663973, 0.00947158, 0.0144555, 0.0243717, 0.0445721", \
                        "0.00765314, 0.0104608, 0.0150969, 0.0247574, 0.0447388", \
                        "0.00869696, 0.011983, 0.0170116, 0.0265155, 0.045838", \
                        "0.00916637, 0.0130615, 0.0190348, 0.0297503, 0.0493219" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0145669, 0.0195319, 0.0291004, 0.0491669, 0.0901956", \
                        "0.0179919, 0.0217937, 0.0303216, 0.0497918, 0.0903691", \
                        "0.0209988, 0.025187, 0.0334438, 0.0513007, 0.090978", \
                        "0.0288461, 0.0323453, 0.0393101, 0.0560383, 0.0931728", \
                        "0.0482022, 0.0506955, 0.0558901, 0.0689448, 0.101736" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.00711491, 0.009198, 0.0134936, 0.0234993, 0.0441128", \
                        "0.00818029, 0.0106623, 0.0145914, 0.022918, 0.0431241", \
                        "0.00915765, 0.0120322, 0.0164571, 0.0249122, 0.0424951", \
                        "0.0100831, 0.013464, 0.01856, 0.0278604, 0.0457701", \
                        "0.0108792, 0.014797, 0.0208196, 0.0315875, 0.0509146" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.00723834, 0.0134343, 0.0243777, 0.0466226, 0.0894479", \
                        "0.00965205, 0.0128313, 0.0218796, 0.0437769, 0.0874303", \
                        "0.0142684, 0.0174215, 0.023497, 0.0409623, 0.0846189", \
                        "0.0236881, 0.0264625, 0.0320009, 0.0453872, 0.0822173", \
                        "0.0438257, 0.0459402, 0.0504486, 0.061788, 0.0906466" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_5x5) {
                    values ( \
                        "0.000374257, 0.000377545, 0.000377588, 0.000375985, 0.000390516", \
                        "0.000368067, 0.000374374, 0.000377137, 0.000376518, 0.000387788", \
                        "0.000357759, 0.000381445, 0.000380927, 0.000376091, 0.000377379", \
                        "0.000389527, 0.00039254, 0.000387032, 0.000378099, 0.000342009", \
                        "0.000401334, 0.000404545, 0.000402452, 0.000376642, 8.20238e-06" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.000380318, -0.000377824, -0.00037516, -0.000371224, -0.00034855", \
                        "-0.000387342, -0.000381476, -0.000376358, -0.000371529, -0.000349177", \
                        "-0.00038369, -0.000376341, -0.000374731, -0.000373839, -0.00035579", \
                        "-0.000373002, -0.000370714, -0.000373979, -0.000377159, -0.000382047", \
                        "-0.000374857, -0.0003728, -0.000370464, -0.000388633, -0.000677983" \
                    );
                }
            }
        }
    }

    cell (ecl_div2_1) {
        area : 1935.3600;
        cell_leakage_power : 3.97659e+06;
        leakage_power () {
            when  : "!CK&!Q";
            value : 3.97659e+06;
        }
        leakage_power () {
            when  : "CK&Q";
            value : 3.97662e+06;
        }
        leakage_power () {
            when  : "!CK&Q";
            value : 3.97662e+06;
        }
        leakage_power () {
            when  : "CK&!Q";
            value : 3.97655e+06;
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
            capacitance        : 0.0046565;
            rise_capacitance   : 0.00466389;
            fall_capacitance   : 0.0046491;
            timing () {
                related_pin  : "CK";
                timing_type  : min_pulse_width;
                rise_constraint (pulse_1) {
                    values ("0.0223864");
                }
                fall_constraint (pulse_1) {
                    values ("0.023754");
                }
            }
        }
        pin (CK_N) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.00582827;
            rise_capacitance   : 0.00583382;
            fall_capacitance   : 0.00582272;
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
                        "0.0278603, 0.0304926, 0.0351727, 0.0449468, 0.0651748", \
                        "0.0279038, 0.0302492, 0.0346154, 0.0440895, 0.0641489", \
                        "0.0280695, 0.0307736, 0.0354941, 0.0450061, 0.0645549", \
                        "0.0285538, 0.0314591, 0.0363167, 0.0461831, 0.0663232", \
                        "0.028692, 0.0322172, 0.0378128, 0.0484067, 0.0687469" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0436783, 0.0483512, 0.0569209, 0.0756931, 0.115326", \
                        "0.0440106, 0.0485705, 0.0570346, 0.0757087, 0.115182", \
                        "0.0456373, 0.049744, 0.0576892, 0.075919, 0.115332", \
                        "0.047674, 0.0524021, 0.0606306, 0.0772918, 0.115742", \
                        "0.0519628, 0.056924, 0.0653547, 0.0828655, 0.119964" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.0304017, 0.0333914, 0.0384268, 0.048852, 0.0701469", \
                        "0.0284954, 0.0314759, 0.0365902, 0.0471272, 0.0685321", \
                        "0.0298223, 0.0324143, 0.0366014, 0.0457625, 0.0671064", \
                        "0.0323419, 0.035298, 0.0400095, 0.0491599, 0.0672555", \
                        "0.033091, 0.0367499, 0.0424358, 0.052883, 0.0723162" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0293383, 0.0366077, 0.048216, 0.0704532, 0.113164", \
                        "0.0278089, 0.0352932, 0.0471846, 0.0698931, 0.113046", \
                        "0.0226903, 0.0298196, 0.042509, 0.0662492, 0.110531", \
                        "0.0283332, 0.0328194, 0.0405608, 0.0601058, 0.106167", \
                        "0.0409054, 0.0451565, 0.0525085, 0.0682832, 0.102646" \
                    );
                }
            }
            internal_power () {
                related_pin : "CK";
                rise_power (energy_5x5) {
                    values ( \
                        "0.00140547, 0.00133131, 0.0015956, 0.00229325, 0.00368675", \
                        "0.00146543, 0.00136798, 0.0016494, 0.00235636, 0.00373941", \
                        "0.00138521, 0.00123186, 0.00158574, 0.0023428, 0.00370724", \
                        "0.00085734, 0.000468374, 0.00116851, 0.00213915, 0.00345052", \
                        "-0.0214343, -0.0224006, -0.0082832, 0.000715267, 0.00240218" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "0.000670371, 0.000594242, 0.00086087, 0.00156331, 0.0029706", \
                        "0.000729081, 0.000630489, 0.000915434, 0.00162837, 0.00302701", \
                        "0.000646615, 0.000492668, 0.000850601, 0.00161441, 0.00299809", \
                        "0.000106251, -0.00027484, 0.000433835, 0.00141448, 0.00275642", \
                        "-0.0220371, -0.0228549, -0.00890524, 2.14773e-05, 0.00176583" \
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
                        "0.0277131, 0.0303628, 0.0350554, 0.0448461, 0.065102", \
                        "0.0277807, 0.0301388, 0.0345118, 0.0439932, 0.064078", \
                        "0.0279943, 0.0307137, 0.0354394, 0.0449383, 0.0644913", \
                        "0.0284718, 0.0313995, 0.0362774, 0.0461566, 0.0662966", \
                        "0.0286555, 0.032189, 0.037796, 0.0484055, 0.0687604" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0431522, 0.0477487, 0.0562395, 0.0750023, 0.11468", \
                        "0.0435289, 0.0480004, 0.0564056, 0.0750187, 0.114523", \
                        "0.0451365, 0.0491797, 0.0570964, 0.0753043, 0.114709", \
                        "0.0473173, 0.0519976, 0.0601881, 0.0768148, 0.11524", \
                        "0.0519679, 0.0568964, 0.0652797, 0.0827134, 0.119703" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.0299702, 0.0329247, 0.0379105, 0.04827, 0.0695415", \
                        "0.0280947, 0.03105, 0.0360687, 0.0465346, 0.0679157", \
                        "0.0294759, 0.0320542, 0.0362147, 0.0452524, 0.0664814", \
                        "0.0319438, 0.0348893, 0.0395979, 0.0487157, 0.0667826", \
                        "0.0326767, 0.0363397, 0.0420264, 0.0524663, 0.0718635" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0283424, 0.0357602, 0.047537, 0.069993, 0.112909", \
                        "0.0266917, 0.0343121, 0.0464314, 0.0693729, 0.112764", \
                        "0.0218795, 0.0288371, 0.0416985, 0.0657123, 0.110225", \
                        "0.0280139, 0.0324735, 0.0401952, 0.0595424, 0.105832", \
                        "0.0406632, 0.0448802, 0.0521814, 0.0679011, 0.102272" \
                    );
                }
            }
            internal_power () {
                related_pin : "CK";
                rise_power (energy_5x5) {
                    values ( \
                        "0.000670371, 0.000594242, 0.00086087, 0.00156331, 0.0029706", \
                        "0.000729081, 0.000630489, 0.000915434, 0.00162837, 0.00302701", \
                        "0.000646615, 0.000492668, 0.000850601, 0.00161441, 0.00299809", \
                        "0.000106251, -0.00027484, 0.000433835, 0.00141448, 0.00275642", \
                        "-0.0220371, -0.0228549, -0.00890524, 2.14773e-05, 0.00176583" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "0.00140547, 0.00133131, 0.0015956, 0.00229325, 0.00368675", \
                        "0.00146543, 0.00136798, 0.0016494, 0.00235636, 0.00373941", \
                        "0.00138521, 0.00123186, 0.00158574, 0.0023428, 0.00370724", \
                        "0.00085734, 0.000468374, 0.00116851, 0.00213915, 0.00345052", \
                        "-0.0214343, -0.0224006, -0.0082832, 0.000715267, 0.00240218" \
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
        cell_leakage_power : 2.65539e+06;
        leakage_power () {
            when  : "!D&CK&!Q";
            value : 2.65542e+06;
        }
        leakage_power () {
            when  : "!D&!CK&!Q";
            value : 2.65544e+06;
        }
        leakage_power () {
            when  : "!D&!CK&Q";
            value : 2.65539e+06;
        }
        leakage_power () {
            when  : "D&CK&Q";
            value : 2.65532e+06;
        }
        leakage_power () {
            when  : "D&!CK&!Q";
            value : 2.65537e+06;
        }
        leakage_power () {
            when  : "D&!CK&Q";
            value : 2.65541e+06;
        }
        pg_pin (VCC) { pg_type : primary_power;  voltage_name : VCC; }
        pg_pin (VEE) { pg_type : primary_ground; voltage_name : VEE; }
        pin (VCS) { direction : input; }
        pin (VREF) { direction : input; }
        pin (D) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.0124117;
            rise_capacitance   : 0.0124133;
            fall_capacitance   : 0.0124102;
            timing () {
                related_pin  : "CK";
                timing_type  : setup_falling;
                rise_constraint (constraint_3x3) {
                    values ( \
                        "0.00808487, 0.0100837, 0.0150231", \
                        "0.00350423, 0.00555216, 0.0114733", \
                        "0.00167623, 0.00290216, 0.0126135" \
                    );
                }
                fall_constraint (constraint_3x3) {
                    values ( \
                        "0.00728188, 0.00920781, 0.0135212", \
                        "0.00272623, 0.00465216, 0.0107635", \
                        "0.00187623, 0.00290216, 0.0117135" \
                    );
                }
            }
            timing () {
                related_pin  : "CK";
                timing_type  : hold_falling;
                rise_constraint (constraint_3x3) {
                    values ( \
                        "0.00395993, 0.00484346, 0.0154354", \
                        "0.0062347, 0.00643173, 0.0142912", \
                        "0.0114661, 0.0132078, 0.00124597" \
                    );
                }
                fall_constraint (constraint_3x3) {
                    values ( \
                        "0.00414715, 0.00568998, 0.0164002", \
                        "0.00732531, 0.00689004, 0.0150344", \
                        "0.0117138, 0.0142731, 0.00214253" \
                    );
                }
            }
        }
        pin (D_N) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.0131658;
            rise_capacitance   : 0.0131698;
            fall_capacitance   : 0.0131618;
        }
        pin (CK) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.00458541;
            rise_capacitance   : 0.00458851;
            fall_capacitance   : 0.00458232;
        }
        pin (CK_N) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.00568897;
            rise_capacitance   : 0.00569189;
            fall_capacitance   : 0.00568606;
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
                        "0.0153356, 0.017826, 0.0225645, 0.0326513, 0.0531707", \
                        "0.0167681, 0.0191532, 0.0234134, 0.0329899, 0.0532278", \
                        "0.0169818, 0.0196677, 0.0244123, 0.0343575, 0.0540483", \
                        "0.0185914, 0.0214861, 0.026228, 0.0358211, 0.0556851", \
                        "0.0206484, 0.0240481, 0.0294363, 0.0396044, 0.0591841" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0311132, 0.0364487, 0.0459217, 0.0660239, 0.107296", \
                        "0.0318707, 0.0372461, 0.0467896, 0.0667792, 0.10734", \
                        "0.035035, 0.0395792, 0.0484456, 0.0677784, 0.108077", \
                        "0.0400209, 0.0449974, 0.0537912, 0.0714933, 0.109722", \
                        "0.0560674, 0.059739, 0.0665157, 0.0819644, 0.117314" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.0103138, 0.0140103, 0.0206183, 0.0316782, 0.0529049", \
                        "0.0124662, 0.0149452, 0.019083, 0.0307148, 0.0522435", \
                        "0.0149481, 0.017653, 0.0221105, 0.0309372, 0.0516773", \
                        "0.0174301, 0.0203967, 0.0251948, 0.0345426, 0.0532764", \
                        "0.0195924, 0.0230305, 0.0284832, 0.0387227, 0.0581667" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0262431, 0.0331525, 0.044603, 0.0672026, 0.109434", \
                        "0.0233548, 0.0307776, 0.0423085, 0.0646876, 0.108304", \
                        "0.0227289, 0.0270094, 0.0396246, 0.0624131, 0.105676", \
                        "0.0323544, 0.0363057, 0.0435716, 0.0600683, 0.10366", \
                        "0.0511542, 0.0543923, 0.0604196, 0.0742937, 0.106444" \
                    );
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power (energy_5x5) {
                    values ( \
                        "-0.000287039, -0.000316767, -0.000324472, -0.000330886, -0.000493431", \
                        "-0.000291231, -0.000315301, -0.000317207, -0.00031977, -0.000513978", \
                        "-0.000242951, -0.000300525, -0.000301208, -0.000303869, -0.00057462", \
                        "-0.000259646, -0.000273817, -0.000272583, -0.000306633, -0.000744278", \
                        "-0.000235834, -0.000242224, -0.000272196, -0.000489203, -0.00146625" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "0.000182641, 0.000132302, 0.000120435, 0.00010484, -0.000144195", \
                        "0.000182818, 0.000139898, 0.000133299, 0.000120758, -0.000163991", \
                        "0.000246413, 0.000164475, 0.000158786, 0.000145258, -0.000223655", \
                        "0.000229146, 0.000205565, 0.000202391, 0.000159017, -0.000395331", \
                        "0.000261757, 0.000253155, 0.000225653, -4.68558e-06, -0.00115691" \
                    );
                }
            }
            timing () {
                related_pin  : "CK";
                timing_sense : non_unate;
                timing_type  : rising_edge;
                cell_rise (slew_load_5x5) {
                    values ( \
                        "0.0200375, 0.0224936, 0.0272217, 0.037346, 0.0580721", \
                        "0.0206808, 0.0230553, 0.0275059, 0.0372727, 0.0577943", \
                        "0.0205465, 0.02335, 0.0282267, 0.0382802, 0.0584598", \
                        "0.0206129, 0.023763, 0.0289089, 0.0391004, 0.0596102", \
                        "0.0198308, 0.0237669, 0.02985, 0.0410122, 0.0618775" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0334803, 0.0386303, 0.0478233, 0.0670655, 0.107384", \
                        "0.0352421, 0.039837, 0.0484933, 0.0674721, 0.107443", \
                        "0.0381391, 0.0418569, 0.0496699, 0.068049, 0.107776", \
                        "0.0393694, 0.04403, 0.0524463, 0.0701696, 0.108651", \
                        "0.0460027, 0.0507745, 0.059068, 0.0765001, 0.113568" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.0203848, 0.0238293, 0.0293926, 0.0402582, 0.0614074", \
                        "0.0201034, 0.0227538, 0.0279526, 0.0390979, 0.0604612", \
                        "0.0227599, 0.0254762, 0.0298559, 0.0385261, 0.0596415", \
                        "0.0248642, 0.028001, 0.0329305, 0.0422991, 0.0606474", \
                        "0.0247052, 0.0287532, 0.0348701, 0.0457687, 0.0654888" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0244201, 0.0313798, 0.0426069, 0.0643241, 0.106402", \
                        "0.0206937, 0.0281661, 0.03986, 0.0623806, 0.105706", \
                        "0.0181217, 0.022934, 0.0349923, 0.0582195, 0.102153", \
                        "0.0236355, 0.0281767, 0.035958, 0.0525258, 0.0973948", \
                        "0.0324341, 0.0372782, 0.0452665, 0.0615251, 0.0959235" \
                    );
                }
            }
            internal_power () {
                related_pin : "CK";
                rise_power (energy_5x5) {
                    values ( \
                        "-0.00472268, -0.00473265, -0.00475268, -0.0045485, -0.0037723", \
                        "-0.00469004, -0.0046867, -0.00470197, -0.00448385, -0.00373012", \
                        "-0.00512043, -0.00466179, -0.00467516, -0.00443002, -0.00373168", \
                        "-0.00464642, -0.00461723, -0.00462341, -0.00430673, -0.00378027", \
                        "-0.00460036, -0.00455249, -0.0044203, -0.00412847, -0.00438275" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.00406257, -0.00407467, -0.00409712, -0.00389773, -0.00315595", \
                        "-0.0040296, -0.00402779, -0.00404549, -0.00383206, -0.00311678", \
                        "-0.00445966, -0.00400172, -0.00401755, -0.00377688, -0.0031256", \
                        "-0.00398486, -0.00395652, -0.00396506, -0.00365375, -0.00319221", \
                        "-0.00393821, -0.00389073, -0.00376016, -0.00348231, -0.00385467" \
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
                        "0.0153254, 0.0178153, 0.022551, 0.0326319, 0.0531457", \
                        "0.0166046, 0.0190089, 0.0232791, 0.0328537, 0.0530986", \
                        "0.0166745, 0.0193451, 0.024067, 0.0340111, 0.053734", \
                        "0.0179277, 0.0208107, 0.0255562, 0.0351381, 0.0549965", \
                        "0.0193133, 0.0227086, 0.0280967, 0.038267, 0.0578387" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0312607, 0.0366135, 0.0460926, 0.0661538, 0.107326", \
                        "0.0320232, 0.0373971, 0.0469238, 0.0668827, 0.107375", \
                        "0.035158, 0.0396871, 0.0485324, 0.0678495, 0.108076", \
                        "0.0400433, 0.0450497, 0.053779, 0.0715072, 0.109677", \
                        "0.0561461, 0.0597984, 0.066531, 0.0818968, 0.117145" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.0103775, 0.0141058, 0.0206799, 0.031739, 0.0529716", \
                        "0.0126332, 0.0150916, 0.019248, 0.0308965, 0.052413", \
                        "0.0153009, 0.018017, 0.0224529, 0.0312499, 0.0520356", \
                        "0.0181643, 0.0211354, 0.0259114, 0.0352496, 0.0539352", \
                        "0.0210301, 0.0244648, 0.0299041, 0.0401259, 0.0595421" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0262682, 0.0332137, 0.0447384, 0.0674636, 0.109909", \
                        "0.0234805, 0.0308902, 0.0424837, 0.0649823, 0.108817", \
                        "0.0227357, 0.027007, 0.0398701, 0.0627453, 0.106212", \
                        "0.0323862, 0.0363714, 0.0436547, 0.0604965, 0.104265", \
                        "0.051278, 0.0545621, 0.0606324, 0.074612, 0.106935" \
                    );
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power (energy_5x5) {
                    values ( \
                        "0.000182641, 0.000132302, 0.000120435, 0.00010484, -0.000144195", \
                        "0.000182818, 0.000139898, 0.000133299, 0.000120758, -0.000163991", \
                        "0.000246413, 0.000164475, 0.000158786, 0.000145258, -0.000223655", \
                        "0.000229146, 0.000205565, 0.000202391, 0.000159017, -0.000395331", \
                        "0.000261757, 0.000253155, 0.000225653, -4.68558e-06, -0.00115691" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.000287039, -0.000316767, -0.000324472, -0.000330886, -0.000493431", \
                        "-0.000291231, -0.000315301, -0.000317207, -0.00031977, -0.000513978", \
                        "-0.000242951, -0.000300525, -0.000301208, -0.000303869, -0.00057462", \
                        "-0.000259646, -0.000273817, -0.000272583, -0.000306633, -0.000744278", \
                        "-0.000235834, -0.000242224, -0.000272196, -0.000489203, -0.00146625" \
                    );
                }
            }
            timing () {
                related_pin  : "CK";
                timing_sense : non_unate;
                timing_type  : rising_edge;
                cell_rise (slew_load_5x5) {
                    values ( \
                        "0.0204463, 0.0228851, 0.0275984, 0.0377113, 0.0584326", \
                        "0.021145, 0.0234623, 0.0278815, 0.0376376, 0.0581596", \
                        "0.0209998, 0.0237708, 0.0286295, 0.0386551, 0.0588281", \
                        "0.0209927, 0.0241332, 0.0292873, 0.0394843, 0.0599922", \
                        "0.02022, 0.0241526, 0.0302333, 0.0413955, 0.0622798" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0336791, 0.0388291, 0.0479691, 0.067184, 0.107478", \
                        "0.0353536, 0.0400016, 0.0486357, 0.0675976, 0.107536", \
                        "0.0381559, 0.0419091, 0.0497811, 0.0681771, 0.107893", \
                        "0.0395208, 0.0442139, 0.0526267, 0.0703546, 0.108846", \
                        "0.0462177, 0.0510675, 0.059409, 0.0768949, 0.113937" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.0203087, 0.0237247, 0.0292644, 0.040109, 0.0612447", \
                        "0.0200613, 0.022684, 0.0278389, 0.0389563, 0.0603017", \
                        "0.0227226, 0.0254262, 0.0297843, 0.0384227, 0.0594917", \
                        "0.0248643, 0.0279828, 0.032887, 0.0422233, 0.0605368", \
                        "0.0247215, 0.0287593, 0.0348601, 0.0457294, 0.0654053" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0244572, 0.0315099, 0.0428388, 0.0647003, 0.106943", \
                        "0.0207156, 0.0282842, 0.040078, 0.0627315, 0.106225", \
                        "0.0182123, 0.0230542, 0.0352354, 0.0585873, 0.102659", \
                        "0.0238185, 0.028376, 0.0361831, 0.0528401, 0.0978596", \
                        "0.0324913, 0.0373532, 0.0453599, 0.0616644, 0.0961583" \
                    );
                }
            }
            internal_power () {
                related_pin : "CK";
                rise_power (energy_5x5) {
                    values ( \
                        "-0.00406257, -0.00407467, -0.00409712, -0.00389773, -0.00315595", \
                        "-0.0040296, -0.00402779, -0.00404549, -0.00383206, -0.00311678", \
                        "-0.00445966, -0.00400172, -0.00401755, -0.00377688, -0.0031256", \
                        "-0.00398486, -0.00395652, -0.00396506, -0.00365375, -0.00319221", \
                        "-0.00393821, -0.00389073, -0.00376016, -0.00348231, -0.00385467" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.00472268, -0.00473265, -0.00475268, -0.0045485, -0.0037723", \
                        "-0.00469004, -0.0046867, -0.00470197, -0.00448385, -0.00373012", \
                        "-0.00512043, -0.00466179, -0.00467516, -0.00443002, -0.00373168", \
                        "-0.00464642, -0.00461723, -0.00462341, -0.00430673, -0.00378027", \
                        "-0.00460036, -0.00455249, -0.0044203, -0.00412847, -0.00438275" \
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
