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
                        "0.00629336, 0.00943979, 0.0142879, 0.0243649, 0.0448315", \
                        "0.00660891, 0.00944403, 0.0144231, 0.0243324, 0.0445224", \
                        "0.00779018, 0.0106213, 0.0152587, 0.0249111, 0.044869", \
                        "0.00914313, 0.0124599, 0.0175112, 0.0270297, 0.0463238", \
                        "0.0102435, 0.0141609, 0.0201601, 0.0309047, 0.0504885" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0142207, 0.0191089, 0.0286453, 0.0487012, 0.0897359", \
                        "0.0176792, 0.0214411, 0.0298969, 0.0493329, 0.0899076", \
                        "0.0206599, 0.0248095, 0.033068, 0.0508679, 0.0905212", \
                        "0.0285678, 0.0320517, 0.0389642, 0.0556636, 0.0927394", \
                        "0.0479815, 0.0504734, 0.0556389, 0.0686131, 0.101355" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.00689837, 0.00899816, 0.0132179, 0.0232152, 0.0438265", \
                        "0.00783386, 0.0103516, 0.0142912, 0.0225566, 0.0427502", \
                        "0.00861041, 0.0115064, 0.0159529, 0.0244394, 0.0419752", \
                        "0.00916275, 0.0125702, 0.0176963, 0.0270195, 0.044955", \
                        "0.00927811, 0.013213, 0.0192585, 0.0300551, 0.0494" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.00693384, 0.0129789, 0.0239022, 0.0461429, 0.0890151", \
                        "0.00947757, 0.0126594, 0.0214359, 0.0432929, 0.086962", \
                        "0.0140487, 0.0172289, 0.0232908, 0.0404634, 0.0841349", \
                        "0.0235869, 0.0262889, 0.0317941, 0.0451556, 0.0816935", \
                        "0.0437558, 0.0458397, 0.0502783, 0.0615415, 0.0903686" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_5x5) {
                    values ( \
                        "-0.000374306, -0.000371846, -0.000370494, -0.000369585, -0.00034855", \
                        "-0.000384723, -0.000378959, -0.000374338, -0.000370817, -0.000349177", \
                        "-0.00038369, -0.000379918, -0.000377002, -0.000374172, -0.00035579", \
                        "-0.000383217, -0.000381321, -0.000379504, -0.000377159, -0.000382047", \
                        "-0.000374857, -0.000372799, -0.000370464, -0.000388633, -0.000677984" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "0.000361944, 0.000365205, 0.000367757, 0.000370953, 0.000390516", \
                        "0.000353681, 0.000359924, 0.000365701, 0.000371542, 0.000387934", \
                        "0.000357759, 0.000362019, 0.000365991, 0.000371055, 0.000377379", \
                        "0.000363226, 0.000365832, 0.000368844, 0.000373441, 0.000342036", \
                        "0.000380293, 0.000383091, 0.000386769, 0.000370406, 8.2211e-06" \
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
                        "0.00645952, 0.00957044, 0.0144196, 0.0244988, 0.0449685", \
                        "0.00664346, 0.00947536, 0.0144584, 0.0243731, 0.044572", \
                        "0.00765311, 0.0104683, 0.0151027, 0.0247603, 0.0447388", \
                        "0.00871158, 0.0119976, 0.0170233, 0.0265213, 0.045838", \
                        "0.00919346, 0.0130884, 0.0190564, 0.0297611, 0.0493218" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0145669, 0.0195319, 0.0291004, 0.049168, 0.0901956", \
                        "0.017993, 0.0217934, 0.0303218, 0.0497927, 0.0903691", \
                        "0.0209988, 0.0251875, 0.0334441, 0.0513013, 0.0909779", \
                        "0.0288472, 0.0323466, 0.0393118, 0.0560395, 0.0931729", \
                        "0.0482058, 0.0506991, 0.0558919, 0.0689458, 0.101735" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.007115, 0.00919811, 0.0134938, 0.0234997, 0.0441128", \
                        "0.00818043, 0.0106625, 0.0145916, 0.0229184, 0.0431241", \
                        "0.00915765, 0.0120328, 0.0164576, 0.0249127, 0.0424951", \
                        "0.0100843, 0.0134653, 0.0185612, 0.027861, 0.0457701", \
                        "0.0108821, 0.0148001, 0.0208218, 0.0315884, 0.0509146" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.00723851, 0.0134346, 0.0243782, 0.0466243, 0.0894478", \
                        "0.00965231, 0.0128318, 0.0218806, 0.0437788, 0.0874304", \
                        "0.0142685, 0.0174226, 0.0234984, 0.0409642, 0.0846189", \
                        "0.0236899, 0.026465, 0.0320033, 0.0453889, 0.0822173", \
                        "0.0438302, 0.0459455, 0.0504527, 0.0617899, 0.0906466" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_5x5) {
                    values ( \
                        "0.000361944, 0.000365205, 0.000367757, 0.000370953, 0.000390516", \
                        "0.000353681, 0.000359924, 0.000365701, 0.000371542, 0.000387934", \
                        "0.000357759, 0.000362019, 0.000365991, 0.000371055, 0.000377379", \
                        "0.000363226, 0.000365832, 0.000368844, 0.000373441, 0.000342036", \
                        "0.000380293, 0.000383091, 0.000386769, 0.000370406, 8.2211e-06" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.000374306, -0.000371846, -0.000370494, -0.000369585, -0.00034855", \
                        "-0.000384723, -0.000378959, -0.000374338, -0.000370817, -0.000349177", \
                        "-0.00038369, -0.000379918, -0.000377002, -0.000374172, -0.00035579", \
                        "-0.000383217, -0.000381321, -0.000379504, -0.000377159, -0.000382047", \
                        "-0.000374857, -0.000372799, -0.000370464, -0.000388633, -0.000677984" \
                    );
                }
            }
        }
    }

    cell (ecl_div2_1) {
        area : 1935.3600;
        cell_leakage_power : 3.97745e+06;
        leakage_power () {
            when  : "!CK&!Q";
            value : 3.97659e+06;
        }
        leakage_power () {
            when  : "CK&Q";
            value : 3.97773e+06;
        }
        leakage_power () {
            when  : "!CK&Q";
            value : 3.97779e+06;
        }
        leakage_power () {
            when  : "CK&!Q";
            value : 3.97768e+06;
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
            capacitance        : 0.00466229;
            rise_capacitance   : 0.00467297;
            fall_capacitance   : 0.0046516;
            timing () {
                related_pin  : "CK";
                timing_type  : min_pulse_width;
                rise_constraint (pulse_1) {
                    values ("0.024918");
                }
                fall_constraint (pulse_1) {
                    values ("0.0264642");
                }
            }
        }
        pin (CK_N) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.00583207;
            rise_capacitance   : 0.0058381;
            fall_capacitance   : 0.00582604;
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
                        "0.027008, 0.030059, 0.0349037, 0.0446317, 0.0647209", \
                        "0.0275299, 0.0299919, 0.034399, 0.0437942, 0.0637272", \
                        "0.0285587, 0.0312359, 0.0358328, 0.0451255, 0.064497", \
                        "0.0307278, 0.033246, 0.037719, 0.0471861, 0.0670412", \
                        "0.0316745, 0.0347302, 0.0398292, 0.0499471, 0.0699951" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0450793, 0.049437, 0.0577397, 0.0763445, 0.115359", \
                        "0.0453947, 0.0495975, 0.0577559, 0.0762595, 0.115191", \
                        "0.0471793, 0.0510983, 0.0587847, 0.0767126, 0.115452", \
                        "0.05084, 0.0551536, 0.0626884, 0.0784459, 0.116031", \
                        "0.0544419, 0.0588308, 0.0663874, 0.0829566, 0.119753" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.0335445, 0.0366776, 0.0419324, 0.0526434, 0.073887", \
                        "0.0318005, 0.0349864, 0.0403005, 0.0510949, 0.0724296", \
                        "0.032691, 0.0353174, 0.0397377, 0.0497418, 0.0714005", \
                        "0.0355531, 0.0385203, 0.0433239, 0.0526479, 0.0710599", \
                        "0.035656, 0.0393814, 0.0451758, 0.0558559, 0.0757659" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0281055, 0.0356121, 0.0474137, 0.069892, 0.112616", \
                        "0.0274553, 0.0350776, 0.0470183, 0.069705, 0.112623", \
                        "0.0220884, 0.0302416, 0.043251, 0.0669197, 0.111051", \
                        "0.0255182, 0.0304588, 0.0388216, 0.0609831, 0.106987", \
                        "0.0357508, 0.0405623, 0.0487706, 0.0659063, 0.101751" \
                    );
                }
            }
            internal_power () {
                related_pin : "CK";
                rise_power (energy_5x5) {
                    values ( \
                        "-0.000581407, -0.000605856, -0.00036848, 0.000320801, 0.00186985", \
                        "-0.00055178, -0.000599, -0.000363599, 0.000317355, 0.00185705", \
                        "-0.000599555, -0.00065039, -0.000352043, 0.000367167, 0.00191391", \
                        "-0.00102976, -0.00117251, -0.000647393, 0.000193158, 0.00172011", \
                        "-0.0195132, -0.0200519, -0.00787496, -0.00079859, 0.0010333" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.00157914, -0.00159999, -0.00135884, -0.000663789, 0.000923873", \
                        "-0.00155121, -0.00159345, -0.00135355, -0.000666364, 0.000914347", \
                        "-0.00159796, -0.00164103, -0.001337, -0.000611063, 0.000982284", \
                        "-0.0020349, -0.0021563, -0.00161989, -0.000772125, 0.000814554", \
                        "-0.0202896, -0.02065, -0.00870758, -0.00170083, 0.000216918" \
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
                        "0.0270534, 0.0300527, 0.0348686, 0.0445778, 0.0646657", \
                        "0.0275531, 0.0299858, 0.0343679, 0.0437413, 0.0636732", \
                        "0.0286058, 0.0312586, 0.0358306, 0.0450869, 0.0644448", \
                        "0.0306811, 0.0332106, 0.0376872, 0.0471488, 0.0669986", \
                        "0.03156, 0.0346261, 0.0397353, 0.0498646, 0.0699222" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0448558, 0.0491443, 0.0573875, 0.0759221, 0.11497", \
                        "0.045191, 0.0493291, 0.0574309, 0.0758523, 0.114791", \
                        "0.0469173, 0.0507866, 0.058433, 0.0763146, 0.115066", \
                        "0.0505811, 0.0548512, 0.0623261, 0.078025, 0.11568", \
                        "0.0541603, 0.0584925, 0.0659955, 0.0825796, 0.119431" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.03311, 0.0362363, 0.0414292, 0.0521198, 0.0733768", \
                        "0.0314041, 0.0345357, 0.0397829, 0.0505589, 0.0719094", \
                        "0.0323497, 0.034952, 0.0393378, 0.0492224, 0.0708617", \
                        "0.0351361, 0.0381039, 0.0429008, 0.052217, 0.0706191", \
                        "0.0351801, 0.0389233, 0.044738, 0.0554369, 0.0753538" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0271007, 0.0346563, 0.0465623, 0.0690984, 0.111918", \
                        "0.0263968, 0.0340764, 0.0461281, 0.068885, 0.111916", \
                        "0.0210413, 0.029142, 0.0422634, 0.0660651, 0.110297", \
                        "0.0249801, 0.0299126, 0.0382616, 0.0600739, 0.106237", \
                        "0.0353567, 0.0401624, 0.0483481, 0.0654192, 0.101155" \
                    );
                }
            }
            internal_power () {
                related_pin : "CK";
                rise_power (energy_5x5) {
                    values ( \
                        "-0.00157914, -0.00159999, -0.00135884, -0.000663789, 0.000923873", \
                        "-0.00155121, -0.00159345, -0.00135355, -0.000666364, 0.000914347", \
                        "-0.00159796, -0.00164103, -0.001337, -0.000611063, 0.000982284", \
                        "-0.0020349, -0.0021563, -0.00161989, -0.000772125, 0.000814554", \
                        "-0.0202896, -0.02065, -0.00870758, -0.00170083, 0.000216918" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.000581407, -0.000605856, -0.00036848, 0.000320801, 0.00186985", \
                        "-0.00055178, -0.000599, -0.000363599, 0.000317355, 0.00185705", \
                        "-0.000599555, -0.00065039, -0.000352043, 0.000367167, 0.00191391", \
                        "-0.00102976, -0.00117251, -0.000647393, 0.000193158, 0.00172011", \
                        "-0.0195132, -0.0200519, -0.00787496, -0.00079859, 0.0010333" \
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
        cell_leakage_power : 2.65569e+06;
        leakage_power () {
            when  : "!D&CK&!Q";
            value : 2.65542e+06;
        }
        leakage_power () {
            when  : "!D&!CK&!Q";
            value : 2.65582e+06;
        }
        leakage_power () {
            when  : "!D&!CK&Q";
            value : 2.6558e+06;
        }
        leakage_power () {
            when  : "D&CK&Q";
            value : 2.65554e+06;
        }
        leakage_power () {
            when  : "D&!CK&!Q";
            value : 2.65578e+06;
        }
        leakage_power () {
            when  : "D&!CK&Q";
            value : 2.65579e+06;
        }
        pg_pin (VCC) { pg_type : primary_power;  voltage_name : VCC; }
        pg_pin (VEE) { pg_type : primary_ground; voltage_name : VEE; }
        pin (VCS) { direction : input; }
        pin (VREF) { direction : input; }
        pin (D) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.0124372;
            rise_capacitance   : 0.0124416;
            fall_capacitance   : 0.0124328;
            timing () {
                related_pin  : "CK";
                timing_type  : setup_falling;
                rise_constraint (constraint_3x3) {
                    values ( \
                        "0.00715098, 0.00873395, 0.0134245", \
                        "0.00293107, 0.00396365, 0.00898283", \
                        "0.000358796, 0.00258681, 0.00787037" \
                    );
                }
                fall_constraint (constraint_3x3) {
                    values ( \
                        "0.00717771, 0.00876446, 0.0134583", \
                        "0.00298579, 0.00401045, 0.00900418", \
                        "0.000358796, 0.00163194, 0.00787037" \
                    );
                }
            }
            timing () {
                related_pin  : "CK";
                timing_type  : hold_falling;
                rise_constraint (constraint_3x3) {
                    values ( \
                        "0.00442415, 0.00503222, 0.0165719", \
                        "0.0107407, 0.0119393, 0.0232082", \
                        "0.0129276, 0.0125758, 0.00718971" \
                    );
                }
                fall_constraint (constraint_3x3) {
                    values ( \
                        "0.00410663, 0.00493648, 0.0164288", \
                        "0.0107407, 0.0119423, 0.0225147", \
                        "0.012929, 0.0126785, 0.00716782" \
                    );
                }
            }
        }
        pin (D_N) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.0131901;
            rise_capacitance   : 0.0131964;
            fall_capacitance   : 0.0131838;
        }
        pin (CK) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.00458894;
            rise_capacitance   : 0.00459375;
            fall_capacitance   : 0.00458414;
        }
        pin (CK_N) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.00569081;
            rise_capacitance   : 0.00569408;
            fall_capacitance   : 0.00568753;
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
                        "0.0152189, 0.0177336, 0.0224725, 0.0325139, 0.05288", \
                        "0.0167445, 0.0191588, 0.0234371, 0.0330036, 0.0531151", \
                        "0.0170252, 0.0197337, 0.0244836, 0.0343944, 0.0539831", \
                        "0.0186251, 0.021536, 0.0262868, 0.0358581, 0.0555999", \
                        "0.0207372, 0.024138, 0.0295176, 0.0396459, 0.0590842" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0298293, 0.0351972, 0.0447493, 0.0648858, 0.105851", \
                        "0.0300945, 0.0357957, 0.0455302, 0.0655406, 0.105881", \
                        "0.0332772, 0.0379826, 0.0470036, 0.0664513, 0.106612", \
                        "0.0382575, 0.043231, 0.0520306, 0.0699029, 0.108206", \
                        "0.054441, 0.0580919, 0.0648252, 0.0802155, 0.115632" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.0101559, 0.0139079, 0.0204454, 0.0313212, 0.0521628", \
                        "0.0122539, 0.0147788, 0.0190471, 0.0306249, 0.0517511", \
                        "0.0145909, 0.0172983, 0.0217558, 0.0307075, 0.0513291", \
                        "0.0169232, 0.0198683, 0.0246166, 0.0339068, 0.0525873", \
                        "0.0188593, 0.0222724, 0.0276749, 0.0378048, 0.0570095" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.025843, 0.0324557, 0.0435567, 0.0656065, 0.106894", \
                        "0.0238219, 0.0307185, 0.041806, 0.0635713, 0.106166", \
                        "0.0229486, 0.0273489, 0.0397867, 0.0618379, 0.10415", \
                        "0.0320057, 0.0359533, 0.0433026, 0.0600989, 0.102897", \
                        "0.050692, 0.0538628, 0.0597925, 0.0736578, 0.106298" \
                    );
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power (energy_5x5) {
                    values ( \
                        "-0.000111521, -0.000109155, -0.000107563, -0.000105635, -7.21854e-05", \
                        "-0.000116069, -0.000110835, -0.000106341, -0.000101797, -6.58496e-05", \
                        "-0.000109237, -0.000106566, -0.000104302, -0.00010084, -6.46384e-05", \
                        "-0.000104327, -0.000102975, -0.000101985, -9.88239e-05, -7.11775e-05", \
                        "-9.66177e-05, -9.60762e-05, -9.55824e-05, -0.000100409, -0.000227203" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "0.000112197, 0.000115228, 0.000117937, 0.000122291, 0.000159719", \
                        "0.000109036, 0.000114835, 0.000120377, 0.000127068, 0.000163487", \
                        "0.000118245, 0.000121518, 0.000124769, 0.000130026, 0.000160325", \
                        "0.000127367, 0.000129359, 0.000131336, 0.000135537, 0.00014457", \
                        "0.000143612, 0.000144779, 0.000146124, 0.000138705, -3.84333e-05" \
                    );
                }
            }
            timing () {
                related_pin  : "CK";
                timing_sense : non_unate;
                timing_type  : rising_edge;
                cell_rise (slew_load_5x5) {
                    values ( \
                        "0.0186429, 0.0217612, 0.0267769, 0.0370295, 0.0577405", \
                        "0.0195546, 0.0226142, 0.027267, 0.0371033, 0.057591", \
                        "0.0206667, 0.0237037, 0.0285764, 0.0385249, 0.0585939", \
                        "0.0226481, 0.0253747, 0.0301195, 0.0399633, 0.060246", \
                        "0.0222191, 0.0257475, 0.0314271, 0.0422185, 0.0628637" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0350061, 0.0397041, 0.0485921, 0.0678677, 0.107434", \
                        "0.0369779, 0.041105, 0.049395, 0.0681793, 0.107559", \
                        "0.0400898, 0.0435201, 0.0510363, 0.0689404, 0.107972", \
                        "0.0425069, 0.0466704, 0.0544232, 0.0711304, 0.10884", \
                        "0.0478811, 0.0522789, 0.0599632, 0.0767154, 0.113531" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.0241795, 0.0277433, 0.033396, 0.0441906, 0.0651406", \
                        "0.0231413, 0.0264203, 0.0322373, 0.0432499, 0.0643766", \
                        "0.0256245, 0.0284792, 0.0329851, 0.0422936, 0.0638368", \
                        "0.0278669, 0.0310865, 0.0361076, 0.0456705, 0.0642615", \
                        "0.0271857, 0.0312843, 0.0374976, 0.0486036, 0.0687497" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0238705, 0.0307796, 0.0420296, 0.0638329, 0.105896", \
                        "0.0215587, 0.0288181, 0.0404991, 0.0629765, 0.105639", \
                        "0.0166468, 0.0228963, 0.0359187, 0.0591836, 0.103106", \
                        "0.0214029, 0.026274, 0.0345747, 0.0529357, 0.098561", \
                        "0.0283511, 0.033609, 0.0422493, 0.0596041, 0.0952674" \
                    );
                }
            }
            internal_power () {
                related_pin : "CK";
                rise_power (energy_5x5) {
                    values ( \
                        "-0.00983821, -0.00983219, -0.00975851, -0.00934344, -0.00840925", \
                        "-0.00975283, -0.00974952, -0.00968123, -0.00927472, -0.00835643", \
                        "-0.00971962, -0.00971409, -0.00964289, -0.0092393, -0.00834817", \
                        "-0.00956982, -0.00956953, -0.00950766, -0.00912923, -0.00833254", \
                        "-0.00929322, -0.00929578, -0.00924913, -0.00897331, -0.00864412" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.00940506, -0.00939767, -0.00932129, -0.00890404, -0.00798684", \
                        "-0.00932003, -0.00931531, -0.00924426, -0.00883558, -0.00793576", \
                        "-0.00928685, -0.00927993, -0.00920594, -0.00880034, -0.00793149", \
                        "-0.00913701, -0.00913534, -0.00907071, -0.00869079, -0.00792646", \
                        "-0.00886007, -0.00886123, -0.00881159, -0.00853669, -0.00827399" \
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
                        "0.0152997, 0.0178216, 0.0225661, 0.0326082, 0.0529801", \
                        "0.016706, 0.0191248, 0.0234105, 0.0329844, 0.0531167", \
                        "0.0168384, 0.0195363, 0.0242692, 0.0341704, 0.0538055", \
                        "0.0180959, 0.0209982, 0.025746, 0.0353034, 0.0550594", \
                        "0.0195559, 0.0229497, 0.028319, 0.0384333, 0.0578722" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0301757, 0.0355915, 0.0451799, 0.065335, 0.106283", \
                        "0.0304214, 0.0361521, 0.0459185, 0.0659622, 0.106316", \
                        "0.0335415, 0.0382872, 0.04735, 0.0668321, 0.107012", \
                        "0.0384999, 0.0434675, 0.0522966, 0.0702252, 0.108563", \
                        "0.0546184, 0.0582836, 0.0650583, 0.0804809, 0.115883" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.0102791, 0.0140908, 0.0205566, 0.0314063, 0.0522251", \
                        "0.0124623, 0.0149775, 0.0192615, 0.0308281, 0.0519141", \
                        "0.0150096, 0.017689, 0.0221418, 0.0310509, 0.0516786", \
                        "0.0177075, 0.0206356, 0.025369, 0.0346256, 0.0532504", \
                        "0.0203203, 0.0237216, 0.0291121, 0.0392202, 0.0583792" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0258781, 0.0325051, 0.0436117, 0.0656664, 0.106942", \
                        "0.0239637, 0.0308217, 0.0418909, 0.0636497, 0.106242", \
                        "0.022974, 0.0273955, 0.0399589, 0.0619398, 0.104232", \
                        "0.032058, 0.036018, 0.0433556, 0.0603247, 0.103025", \
                        "0.0506662, 0.0538618, 0.0598173, 0.0737041, 0.10634" \
                    );
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power (energy_5x5) {
                    values ( \
                        "0.000112197, 0.000115228, 0.000117937, 0.000122291, 0.000159719", \
                        "0.000109036, 0.000114835, 0.000120377, 0.000127068, 0.000163487", \
                        "0.000118245, 0.000121518, 0.000124769, 0.000130026, 0.000160325", \
                        "0.000127367, 0.000129359, 0.000131336, 0.000135537, 0.00014457", \
                        "0.000143612, 0.000144779, 0.000146124, 0.000138705, -3.84333e-05" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.000111521, -0.000109155, -0.000107563, -0.000105635, -7.21854e-05", \
                        "-0.000116069, -0.000110835, -0.000106341, -0.000101797, -6.58496e-05", \
                        "-0.000109237, -0.000106566, -0.000104302, -0.00010084, -6.46384e-05", \
                        "-0.000104327, -0.000102975, -0.000101985, -9.88239e-05, -7.11775e-05", \
                        "-9.66177e-05, -9.60762e-05, -9.55824e-05, -0.000100409, -0.000227203" \
                    );
                }
            }
            timing () {
                related_pin  : "CK";
                timing_sense : non_unate;
                timing_type  : rising_edge;
                cell_rise (slew_load_5x5) {
                    values ( \
                        "0.0194094, 0.022278, 0.0272072, 0.0374216, 0.0581058", \
                        "0.0204986, 0.0231339, 0.0276832, 0.0374832, 0.0579569", \
                        "0.0213783, 0.0242232, 0.029009, 0.0389101, 0.0589528", \
                        "0.0230865, 0.0257743, 0.0304935, 0.0403172, 0.0605982", \
                        "0.0225598, 0.0260866, 0.0317586, 0.0425411, 0.0631819" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0354456, 0.0401801, 0.0490665, 0.0682774, 0.107846", \
                        "0.0373104, 0.0415043, 0.0498372, 0.0685938, 0.107959", \
                        "0.0402816, 0.0438092, 0.0513895, 0.0693149, 0.108369", \
                        "0.0427399, 0.0469328, 0.0546908, 0.0714161, 0.109216", \
                        "0.0478803, 0.0522937, 0.0600423, 0.0769218, 0.113855" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.0241754, 0.0277208, 0.033354, 0.0441309, 0.0650697", \
                        "0.0231478, 0.0264074, 0.0322002, 0.0431922, 0.0643057", \
                        "0.0256313, 0.0284728, 0.0329641, 0.042252, 0.0637715", \
                        "0.0278734, 0.0310799, 0.0360879, 0.0456355, 0.0642128", \
                        "0.0271784, 0.0312682, 0.0374731, 0.0485704, 0.0687068" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0238592, 0.0307821, 0.0420484, 0.0638668, 0.105948", \
                        "0.0215459, 0.0288055, 0.0404978, 0.0629968, 0.105683", \
                        "0.0167252, 0.0229582, 0.0359316, 0.0591937, 0.103131", \
                        "0.0214287, 0.0263098, 0.0346198, 0.0529723, 0.0985869", \
                        "0.0283729, 0.0336425, 0.0422982, 0.0596693, 0.0953352" \
                    );
                }
            }
            internal_power () {
                related_pin : "CK";
                rise_power (energy_5x5) {
                    values ( \
                        "-0.00940506, -0.00939767, -0.00932129, -0.00890404, -0.00798684", \
                        "-0.00932003, -0.00931531, -0.00924426, -0.00883558, -0.00793576", \
                        "-0.00928685, -0.00927993, -0.00920594, -0.00880034, -0.00793149", \
                        "-0.00913701, -0.00913534, -0.00907071, -0.00869079, -0.00792646", \
                        "-0.00886007, -0.00886123, -0.00881159, -0.00853669, -0.00827399" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.00983821, -0.00983219, -0.00975851, -0.00934344, -0.00840925", \
                        "-0.00975283, -0.00974952, -0.00968123, -0.00927472, -0.00835643", \
                        "-0.00971962, -0.00971409, -0.00964289, -0.0092393, -0.00834817", \
                        "-0.00956982, -0.00956953, -0.00950766, -0.00912923, -0.00833254", \
                        "-0.00929322, -0.00929578, -0.00924913, -0.00897331, -0.00864412" \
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
