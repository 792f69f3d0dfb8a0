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
                        "0.00493221, 0.00778665, 0.0122415, 0.0213527, 0.0399426", \
                        "0.00548598, 0.00795393, 0.0123493, 0.0214395, 0.0397552", \
                        "0.00668126, 0.00915804, 0.013265, 0.0219438, 0.0401696", \
                        "0.00792735, 0.0108738, 0.0153391, 0.0238339, 0.0413779", \
                        "0.00901292, 0.0125161, 0.0178361, 0.027328, 0.0448396" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0131257, 0.0171729, 0.0257437, 0.0440251, 0.0812637", \
                        "0.0152858, 0.0190937, 0.0266901, 0.044463, 0.0814706", \
                        "0.0165911, 0.020728, 0.0287531, 0.0454949, 0.0818725", \
                        "0.0224065, 0.0257319, 0.0324972, 0.0484281, 0.0832251", \
                        "0.0374648, 0.0398441, 0.044791, 0.0573414, 0.0886119" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.0057005, 0.00771176, 0.0112329, 0.0202578, 0.0390697", \
                        "0.00643107, 0.00874251, 0.012407, 0.0197425, 0.0380861", \
                        "0.00703526, 0.00961517, 0.013655, 0.0215197, 0.0374191", \
                        "0.00746748, 0.0104922, 0.0150509, 0.0234736, 0.0400531", \
                        "0.00748533, 0.0110073, 0.0163786, 0.0259409, 0.0433316" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.00588196, 0.0107829, 0.020757, 0.0410748, 0.0803395", \
                        "0.00815943, 0.0112922, 0.0184776, 0.0385933, 0.0783783", \
                        "0.0117587, 0.0148477, 0.020728, 0.0358439, 0.0759522", \
                        "0.0190582, 0.0217149, 0.0271273, 0.0402054, 0.0732051", \
                        "0.0347139, 0.0367613, 0.0410885, 0.0521721, 0.0801848" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_5x5) {
                    values ( \
                        "-0.00041999, -0.000416222, -0.000413845, -0.000411535, -0.00040419", \
                        "-0.000435144, -0.000425041, -0.000418307, -0.000413236, -0.000404776", \
                        "-0.000431523, -0.000420937, -0.000419091, -0.000417871, -0.000412967", \
                        "-0.000422913, -0.000419104, -0.000422684, -0.000425331, -0.000435905", \
                        "-0.00043394, -0.000431169, -0.000427895, -0.000431298, -0.000646485" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "0.000409379, 0.000413672, 0.000413607, 0.000410836, 0.000409911", \
                        "0.000395453, 0.00040558, 0.000409923, 0.000409806, 0.000408635", \
                        "0.000386367, 0.00041235, 0.000411489, 0.000406817, 0.000398994", \
                        "0.000415149, 0.000419712, 0.000412734, 0.000403229, 0.0003711", \
                        "0.000415103, 0.000419024, 0.000415622, 0.000403692, 0.000134272" \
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
                        "0.00503733, 0.00788833, 0.0123377, 0.0214536, 0.0400451", \
                        "0.00544172, 0.00790889, 0.0123168, 0.0214183, 0.0397445", \
                        "0.00643006, 0.00888208, 0.0129903, 0.0216717, 0.0399324", \
                        "0.00726816, 0.0101804, 0.0146224, 0.0231185, 0.0406749", \
                        "0.00753583, 0.0110143, 0.0163099, 0.0257746, 0.0432749" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0133718, 0.0175375, 0.0261598, 0.04445, 0.0816857", \
                        "0.0155499, 0.0194361, 0.0270891, 0.0448796, 0.0818946", \
                        "0.0168861, 0.0210324, 0.0291001, 0.045903, 0.0822951", \
                        "0.0226362, 0.0260658, 0.0327988, 0.0487823, 0.0836437", \
                        "0.0376484, 0.0400509, 0.0450294, 0.0576483, 0.0889643" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.00594172, 0.00792781, 0.0115261, 0.020563, 0.0393766", \
                        "0.00681306, 0.00909311, 0.0127516, 0.0201263, 0.0385055", \
                        "0.0076561, 0.0102391, 0.0142615, 0.0220925, 0.0380187", \
                        "0.00857253, 0.0115729, 0.0160995, 0.0244972, 0.0410624", \
                        "0.00946845, 0.0129742, 0.0183176, 0.0278455, 0.0452165" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.00607726, 0.0112136, 0.0212261, 0.0415375, 0.0807522", \
                        "0.00838393, 0.0114351, 0.0189134, 0.0390572, 0.0788267", \
                        "0.0119202, 0.0150504, 0.0209366, 0.036339, 0.0764211", \
                        "0.0191827, 0.0219126, 0.0273606, 0.0404301, 0.07374", \
                        "0.0347901, 0.0368883, 0.0412736, 0.0524276, 0.0804755" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_5x5) {
                    values ( \
                        "0.000409379, 0.000413672, 0.000413607, 0.000410836, 0.000409911", \
                        "0.000395453, 0.00040558, 0.000409923, 0.000409806, 0.000408635", \
                        "0.000386367, 0.00041235, 0.000411489, 0.000406817, 0.000398994", \
                        "0.000415149, 0.000419712, 0.000412734, 0.000403229, 0.0003711", \
                        "0.000415103, 0.000419024, 0.000415622, 0.000403692, 0.000134272" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.00041999, -0.000416222, -0.000413845, -0.000411535, -0.00040419", \
                        "-0.000435144, -0.000425041, -0.000418307, -0.000413236, -0.000404776", \
                        "-0.000431523, -0.000420937, -0.000419091, -0.000417871, -0.000412967", \
                        "-0.000422913, -0.000419104, -0.000422684, -0.000425331, -0.000435905", \
                        "-0.00043394, -0.000431169, -0.000427895, -0.000431298, -0.000646485" \
                    );
                }
            }
        }
    }

    cell (ecl_div2_1) {
        area : 1935.3600;
        cell_leakage_power : 4.53502e+06;
        leakage_power () {
            when  : "!CK&!Q";
            value : 4.53506e+06;
        }
        leakage_power () {
            when  : "CK&Q";
            value : 4.5351e+06;
        }
        leakage_power () {
            when  : "!CK&Q";
            value : 4.53502e+06;
        }
        leakage_power () {
            when  : "CK&!Q";
            value : 4.53488e+06;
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
            capacitance        : 0.0043251;
            rise_capacitance   : 0.00432954;
            fall_capacitance   : 0.00432067;
            timing () {
                related_pin  : "CK";
                timing_type  : min_pulse_width;
                rise_constraint (pulse_1) {
                    values ("0.0182222");
                }
                fall_constraint (pulse_1) {
                    values ("0.0188707");
                }
            }
        }
        pin (CK_N) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.00550607;
            rise_capacitance   : 0.00550998;
            fall_capacitance   : 0.00550215;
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
                        "0.0220141, 0.0243215, 0.0285417, 0.0373741, 0.05579", \
                        "0.022026, 0.0241308, 0.0280316, 0.036554, 0.0547768", \
                        "0.0219764, 0.0244009, 0.0286618, 0.0375504, 0.0553381", \
                        "0.0223328, 0.0249971, 0.0294292, 0.0383658, 0.0566367", \
                        "0.0226591, 0.0258436, 0.0308704, 0.040348, 0.0586411" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0358879, 0.040347, 0.048451, 0.0658277, 0.102407", \
                        "0.036298, 0.0405311, 0.0484948, 0.0658544, 0.102289", \
                        "0.037397, 0.0411951, 0.0486954, 0.0658561, 0.102365", \
                        "0.0376194, 0.042248, 0.0503247, 0.0668582, 0.102427", \
                        "0.0410247, 0.0456911, 0.0536024, 0.0700459, 0.104812" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.0228125, 0.0255381, 0.0300932, 0.0396113, 0.0590127", \
                        "0.0211626, 0.0236058, 0.0281381, 0.0378193, 0.0573907", \
                        "0.0231052, 0.0254946, 0.0294277, 0.0372722, 0.0562651", \
                        "0.0250292, 0.0276996, 0.0320143, 0.0404897, 0.057407", \
                        "0.0258858, 0.029142, 0.0341975, 0.0435423, 0.0612624" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0245042, 0.0311962, 0.0417613, 0.0618931, 0.100731", \
                        "0.0220637, 0.029078, 0.0400861, 0.0609094, 0.100533", \
                        "0.0192547, 0.0241113, 0.035669, 0.0575887, 0.0978859", \
                        "0.02456, 0.0288548, 0.0362699, 0.052048, 0.0940107", \
                        "0.0340865, 0.0380143, 0.044886, 0.0598061, 0.0921517" \
                    );
                }
            }
            internal_power () {
                related_pin : "CK";
                rise_power (energy_5x5) {
                    values ( \
                        "0.00171734, 0.00166898, 0.00175718, 0.00205825, 0.00277692", \
                        "0.00181406, 0.00177734, 0.00188647, 0.00220087, 0.00292209", \
                        "0.0018327, 0.00174875, 0.00186317, 0.00217156, 0.00286109", \
                        "0.00174578, 0.0015086, 0.0017282, 0.00207056, 0.0026738", \
                        "-0.015349, -0.016736, -0.00380156, 0.00139351, 0.00195415" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "0.000946861, 0.000897972, 0.000987047, 0.00129094, 0.00201757", \
                        "0.00104583, 0.0010078, 0.00111781, 0.00143541, 0.00216572", \
                        "0.0010615, 0.000976122, 0.00109246, 0.00140501, 0.00210622", \
                        "0.000968892, 0.000729305, 0.000954567, 0.00130469, 0.00192836", \
                        "-0.016133, -0.0174019, -0.00453857, 0.000640097, 0.00124903" \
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
                        "0.0218199, 0.0241453, 0.0283801, 0.0372265, 0.0556711", \
                        "0.021873, 0.0239898, 0.0278934, 0.0364221, 0.0546643", \
                        "0.0218379, 0.0242845, 0.0285575, 0.0374464, 0.0552312", \
                        "0.0222091, 0.0248912, 0.0293433, 0.0382914, 0.0565602", \
                        "0.0225992, 0.0257894, 0.0308243, 0.040311, 0.0586093" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0354015, 0.0397743, 0.0478004, 0.0651643, 0.101785", \
                        "0.0358453, 0.0400066, 0.0479089, 0.0652173, 0.101644", \
                        "0.036942, 0.0406459, 0.0481276, 0.0652578, 0.101758", \
                        "0.0372562, 0.0418449, 0.0498756, 0.0663616, 0.101894", \
                        "0.0410441, 0.0456634, 0.0535097, 0.0698539, 0.104487" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.0224445, 0.0251157, 0.0296401, 0.0390923, 0.0585075", \
                        "0.0208851, 0.0232889, 0.0276848, 0.0373068, 0.0568727", \
                        "0.0227792, 0.0251654, 0.0290827, 0.0368766, 0.0557439", \
                        "0.0246582, 0.0273351, 0.0316439, 0.0400944, 0.05699", \
                        "0.0255279, 0.028789, 0.0338434, 0.0431826, 0.0608687" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0234572, 0.0303321, 0.0411105, 0.0614479, 0.100525", \
                        "0.0209082, 0.0280948, 0.0393425, 0.0603974, 0.100285", \
                        "0.0187178, 0.0233731, 0.0348488, 0.0571241, 0.0976555", \
                        "0.0243233, 0.028585, 0.0359945, 0.0517133, 0.0938139", \
                        "0.0339025, 0.0377926, 0.0446115, 0.0595048, 0.0919165" \
                    );
                }
            }
            internal_power () {
                related_pin : "CK";
                rise_power (energy_5x5) {
                    values ( \
                        "0.000946861, 0.000897972, 0.000987047, 0.00129094, 0.00201757", \
                        "0.00104583, 0.0010078, 0.00111781, 0.00143541, 0.00216572", \
                        "0.0010615, 0.000976122, 0.00109246, 0.00140501, 0.00210622", \
                        "0.000968892, 0.000729305, 0.000954567, 0.00130469, 0.00192836", \
                        "-0.016133, -0.0174019, -0.00453857, 0.000640097, 0.00124903" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "0.00171734, 0.00166898, 0.00175718, 0.00205825, 0.00277692", \
                        "0.00181406, 0.00177734, 0.00188647, 0.00220087, 0.00292209", \
                        "0.0018327, 0.00174875, 0.00186317, 0.00217156, 0.00286109", \
                        "0.00174578, 0.0015086, 0.0017282, 0.00207056, 0.0026738", \
                        "-0.015349, -0.016736, -0.00380156, 0.00139351, 0.00195415" \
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
        cell_leakage_power : 3.02889e+06;
        leakage_power () {
            when  : "!D&CK&!Q";
            value : 3.02893e+06;
        }
        leakage_power () {
            when  : "!D&!CK&!Q";
            value : 3.02894e+06;
        }
        leakage_power () {
            when  : "!D&!CK&Q";
            value : 3.02884e+06;
        }
        leakage_power () {
            when  : "D&CK&Q";
            value : 3.02878e+06;
        }
        leakage_power () {
            when  : "D&!CK&!Q";
            value : 3.02894e+06;
        }
        leakage_power () {
            when  : "D&!CK&Q";
            value : 3.0289e+06;
        }
        pg_pin (VCC) { pg_type : primary_power;  voltage_name : VCC; }
        pg_pin (VEE) { pg_type : primary_ground; voltage_name : VEE; }
        pin (VCS) { direction : input; }
        pin (VREF) { direction : input; }
        pin (D) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.0103481;
            rise_capacitance   : 0.0103609;
            fall_capacitance   : 0.0103352;
            timing () {
                related_pin  : "CK";
                timing_type  : setup_falling;
                rise_constraint (constraint_3x3) {
                    values ( \
                        "0.00739584, 0.0102253, 0.0140276", \
                        "0.00335651, 0.00614515, 0.0111136", \
                        "0.00223179, 0.00502015, 0.0126677" \
                    );
                }
                fall_constraint (constraint_3x3) {
                    values ( \
                        "0.00657505, 0.0092884, 0.0133151", \
                        "0.00253179, 0.00524515, 0.0101927", \
                        "0.00230679, 0.00502015, 0.0126677" \
                    );
                }
            }
            timing () {
                related_pin  : "CK";
                timing_type  : hold_falling;
                rise_constraint (constraint_3x3) {
                    values ( \
                        "0.00676388, 0.00727852, 0.0139964", \
                        "0.00557637, 0.004347, 0.00984548", \
                        "0.00995404, 0.00723904, -0.000945126" \
                    );
                }
                fall_constraint (constraint_3x3) {
                    values ( \
                        "0.00677637, 0.00864466, 0.0146272", \
                        "0.00565137, 0.00436633, 0.00992048", \
                        "0.0108975, 0.00745073, -0.000861148" \
                    );
                }
            }
        }
        pin (D_N) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.0110847;
            rise_capacitance   : 0.011099;
            fall_capacitance   : 0.0110704;
        }
        pin (CK) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.00430564;
            rise_capacitance   : 0.00430831;
            fall_capacitance   : 0.00430298;
        }
        pin (CK_N) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.00540861;
            rise_capacitance   : 0.00541122;
            fall_capacitance   : 0.005406;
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
                        "0.0125781, 0.0147015, 0.0189285, 0.0280348, 0.0466685", \
                        "0.013392, 0.0158181, 0.0199248, 0.0285521, 0.0469094", \
                        "0.0138471, 0.0162834, 0.0205449, 0.0295484, 0.0476698", \
                        "0.0153524, 0.0179339, 0.0221886, 0.030851, 0.0488974", \
                        "0.0173102, 0.0203368, 0.0251223, 0.0341685, 0.0517893" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0266534, 0.031351, 0.0400237, 0.0581733, 0.0957216", \
                        "0.0269127, 0.0318457, 0.0405735, 0.0587961, 0.0958681", \
                        "0.0294543, 0.0340279, 0.041902, 0.0595107, 0.0963512", \
                        "0.0323546, 0.0369803, 0.045178, 0.0623324, 0.0974099", \
                        "0.0445991, 0.0480114, 0.0544099, 0.0690423, 0.102221" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.00848746, 0.0110503, 0.0170753, 0.0271086, 0.046393", \
                        "0.0104698, 0.0127967, 0.0165587, 0.0263935, 0.0459343", \
                        "0.0123702, 0.0148618, 0.0189848, 0.0271894, 0.0453392", \
                        "0.0142493, 0.0169202, 0.021251, 0.0298131, 0.0470989", \
                        "0.0159094, 0.0189749, 0.0238244, 0.0329656, 0.0505765" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0209309, 0.0272998, 0.0377366, 0.0581803, 0.0969705", \
                        "0.0166571, 0.0249991, 0.0357255, 0.0560933, 0.0956546", \
                        "0.0196405, 0.0236427, 0.0325264, 0.0539262, 0.0934245", \
                        "0.026851, 0.0306558, 0.0375892, 0.0526, 0.0912409", \
                        "0.041196, 0.0442928, 0.0500722, 0.0634167, 0.0938704" \
                    );
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power (energy_5x5) {
                    values ( \
                        "-0.000298283, -0.000307271, -0.000306953, -0.000308411, -0.000421917", \
                        "-0.00030538, -0.000307673, -0.000301413, -0.00029838, -0.000431614", \
                        "-0.000285678, -0.000300102, -0.000295184, -0.000293492, -0.000479028", \
                        "-0.00028832, -0.000288952, -0.000285648, -0.000296915, -0.00061125", \
                        "-0.000280489, -0.000279676, -0.000283815, -0.00037832, -0.00120898" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "0.000260674, 0.00024343, 0.000241198, 0.000231778, 5.07179e-05", \
                        "0.000255585, 0.000246331, 0.000249816, 0.000244675, 4.39495e-05", \
                        "0.00027182, 0.000258482, 0.000260558, 0.000254036, 8.92611e-07", \
                        "0.000277332, 0.000274888, 0.000275666, 0.00025851, -0.000128019", \
                        "0.000286636, 0.000287919, 0.000284998, 0.000187765, -0.000749006" \
                    );
                }
            }
            timing () {
                related_pin  : "CK";
                timing_sense : non_unate;
                timing_type  : rising_edge;
                cell_rise (slew_load_5x5) {
                    values ( \
                        "0.0156347, 0.0177529, 0.0219826, 0.0311275, 0.0499196", \
                        "0.0160339, 0.0183582, 0.0225195, 0.0313119, 0.0498745", \
                        "0.0161307, 0.0186581, 0.0230388, 0.0321429, 0.0505142", \
                        "0.0161096, 0.0189947, 0.0236582, 0.032856, 0.051393", \
                        "0.0158531, 0.0193672, 0.0247678, 0.0346521, 0.0532921" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0278602, 0.0325484, 0.0409795, 0.0586766, 0.0956825", \
                        "0.0292333, 0.0333957, 0.0414213, 0.0589753, 0.0957267", \
                        "0.0307967, 0.0348409, 0.0421319, 0.0592863, 0.095905", \
                        "0.0310484, 0.0355044, 0.0435809, 0.0607416, 0.0962994", \
                        "0.0366433, 0.040975, 0.048598, 0.0647356, 0.0991584" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.0146385, 0.0178509, 0.0229722, 0.032884, 0.0521005", \
                        "0.0156238, 0.0178643, 0.0219128, 0.0319467, 0.0514077", \
                        "0.0177866, 0.0203135, 0.0243865, 0.0323599, 0.0507114", \
                        "0.0195202, 0.0223227, 0.0267757, 0.0353706, 0.05237", \
                        "0.0198775, 0.0234506, 0.0288235, 0.0384546, 0.0562378" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0199884, 0.0264426, 0.0368311, 0.0567888, 0.0950758", \
                        "0.0154961, 0.0232169, 0.0340299, 0.0545103, 0.0941725", \
                        "0.0162612, 0.0204047, 0.0293516, 0.0510272, 0.090987", \
                        "0.0201171, 0.024522, 0.0320027, 0.0473507, 0.0867766", \
                        "0.026692, 0.0311663, 0.0386074, 0.0538985, 0.0862355" \
                    );
                }
            }
            internal_power () {
                related_pin : "CK";
                rise_power (energy_5x5) {
                    values ( \
                        "-0.00332392, -0.00332536, -0.00332612, -0.00318667, -0.00269547", \
                        "-0.00332743, -0.00331538, -0.00330953, -0.00315876, -0.00268621", \
                        "-0.0034834, -0.00329348, -0.0032917, -0.00312745, -0.00270495", \
                        "-0.00330345, -0.00328684, -0.00328436, -0.00308654, -0.00279735", \
                        "-0.00330593, -0.00328244, -0.00321091, -0.00301985, -0.00334525" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.00263209, -0.00263378, -0.00263592, -0.00249987, -0.00202854", \
                        "-0.00263554, -0.00262375, -0.00261925, -0.00247177, -0.00202133", \
                        "-0.0027914, -0.0026016, -0.00260136, -0.0024403, -0.00204506", \
                        "-0.00261133, -0.00259506, -0.00259416, -0.00239976, -0.00215043", \
                        "-0.00261364, -0.00259041, -0.00251998, -0.0023356, -0.00274487" \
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
                        "0.0125316, 0.014652, 0.0188777, 0.0279807, 0.0466074", \
                        "0.013184, 0.0156051, 0.0197347, 0.0283661, 0.0467239", \
                        "0.0134442, 0.0158513, 0.0201102, 0.0291102, 0.0472484", \
                        "0.0144908, 0.017075, 0.0213305, 0.029978, 0.0480154", \
                        "0.0155991, 0.0186207, 0.0234033, 0.0324518, 0.0500695" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.026756, 0.0314827, 0.040161, 0.0582986, 0.095757", \
                        "0.0270302, 0.0319553, 0.0406843, 0.0588861, 0.0959044", \
                        "0.0294642, 0.0341664, 0.0419896, 0.0595698, 0.0963516", \
                        "0.0323831, 0.0370297, 0.0451945, 0.062344, 0.0973592", \
                        "0.0446529, 0.0480537, 0.054404, 0.0689804, 0.102041" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.00856602, 0.0111782, 0.0171936, 0.0272219, 0.0465147", \
                        "0.0106761, 0.0130032, 0.0167411, 0.0266463, 0.046184", \
                        "0.0128236, 0.0153055, 0.019414, 0.0276005, 0.045824", \
                        "0.0151805, 0.017837, 0.0221508, 0.0307036, 0.0479659", \
                        "0.0177084, 0.0207733, 0.0256122, 0.0347402, 0.0523365" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0209934, 0.0273884, 0.0378783, 0.0584274, 0.0973758", \
                        "0.0170468, 0.0251502, 0.0359053, 0.0563566, 0.0961067", \
                        "0.0196539, 0.0236395, 0.0328296, 0.0542429, 0.0939008", \
                        "0.0268921, 0.0307227, 0.0376806, 0.0527429, 0.0918229", \
                        "0.0413002, 0.0444307, 0.0502757, 0.0637343, 0.0943923" \
                    );
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power (energy_5x5) {
                    values ( \
                        "0.000260674, 0.00024343, 0.000241198, 0.000231778, 5.07179e-05", \
                        "0.000255585, 0.000246331, 0.000249816, 0.000244675, 4.39495e-05", \
                        "0.00027182, 0.000258482, 0.000260558, 0.000254036, 8.92611e-07", \
                        "0.000277332, 0.000274888, 0.000275666, 0.00025851, -0.000128019", \
                        "0.000286636, 0.000287919, 0.000284998, 0.000187765, -0.000749006" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.000298283, -0.000307271, -0.000306953, -0.000308411, -0.000421917", \
                        "-0.00030538, -0.000307673, -0.000301413, -0.00029838, -0.000431614", \
                        "-0.000285678, -0.000300102, -0.000295184, -0.000293492, -0.000479028", \
                        "-0.00028832, -0.000288952, -0.000285648, -0.000296915, -0.00061125", \
                        "-0.000280489, -0.000279676, -0.000283815, -0.00037832, -0.00120898" \
                    );
                }
            }
            timing () {
                related_pin  : "CK";
                timing_sense : non_unate;
                timing_type  : rising_edge;
                cell_rise (slew_load_5x5) {
                    values ( \
                        "0.0159393, 0.0180543, 0.0222751, 0.031411, 0.0501967", \
                        "0.0164195, 0.0186958, 0.0228136, 0.0315957, 0.0501536", \
                        "0.0164718, 0.0189766, 0.0233408, 0.0324367, 0.0507951", \
                        "0.0164049, 0.0192925, 0.0239517, 0.0331595, 0.0516901", \
                        "0.016185, 0.0196943, 0.0250862, 0.0349671, 0.0536113" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0280088, 0.0327029, 0.0410939, 0.0587711, 0.0957481", \
                        "0.0292944, 0.0335089, 0.0415249, 0.0590682, 0.0957845", \
                        "0.0308552, 0.034844, 0.0421805, 0.0593754, 0.0959647", \
                        "0.0311688, 0.0356449, 0.0437343, 0.0608548, 0.0963982", \
                        "0.0368775, 0.0412626, 0.0489134, 0.0650705, 0.099428" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.0145862, 0.0177771, 0.022875, 0.0327741, 0.0519857", \
                        "0.0155954, 0.0178217, 0.0218469, 0.0318426, 0.0512938", \
                        "0.017761, 0.0202752, 0.0243331, 0.0322919, 0.0506065", \
                        "0.0195379, 0.0223215, 0.0267507, 0.035316, 0.0522912", \
                        "0.0199077, 0.0234759, 0.0288357, 0.0384397, 0.0561805" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.019975, 0.0265179, 0.0370033, 0.0571027, 0.0955686", \
                        "0.0154679, 0.0232977, 0.0342149, 0.0548244, 0.0946517", \
                        "0.0163454, 0.0205098, 0.0295705, 0.0513905, 0.0914993", \
                        "0.0203387, 0.0247632, 0.0322804, 0.0476821, 0.0873085", \
                        "0.0267487, 0.0312425, 0.0387226, 0.0540821, 0.0865536" \
                    );
                }
            }
            internal_power () {
                related_pin : "CK";
                rise_power (energy_5x5) {
                    values ( \
                        "-0.00263209, -0.00263378, -0.00263592, -0.00249987, -0.00202854", \
                        "-0.00263554, -0.00262375, -0.00261925, -0.00247177, -0.00202133", \
                        "-0.0027914, -0.0026016, -0.00260136, -0.0024403, -0.00204506", \
                        "-0.00261133, -0.00259506, -0.00259416, -0.00239976, -0.00215043", \
                        "-0.00261364, -0.00259041, -0.00251998, -0.0023356, -0.00274487" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.00332392, -0.00332536, -0.00332612, -0.00318667, -0.00269547", \
                        "-0.00332743, -0.00331538, -0.00330953, -0.00315876, -0.00268621", \
                        "-0.0034834, -0.00329348, -0.0032917, -0.00312745, -0.00270495", \
                        "-0.00330345, -0.00328684, -0.00328436, -0.00308654, -0.00279735", \
                        "-0.00330593, -0.00328244, -0.00321091, -0.00301985, -0.00334525" \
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
