/* jeml_ecl_ss.lib    invented latch library for the own tests
   Written by tests/cases/datasheet/latch/make_lib.tcl. Every number is
   invented, near the scale of ecl_buf_1, and no simulation made it. */

library (jeml_ecl_ss) {
    delay_model                    : table_lookup;
    time_unit                      : "1ns";
    voltage_unit                   : "1V";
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
    nom_temperature                : 27;
    nom_voltage                    : 2.5;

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
    lu_table_template (constraint_3x3) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.01, 0.04, 0.16");
        index_2 ("0.01, 0.04, 0.16");
    }

    cell (ecl_latch_1) {
        area : 749.9520;
        cell_leakage_power : 2.63e+06;
        leakage_power () {
            when  : "!D&!CK&!IQ";
            value : 2.61e+06;
        }
        leakage_power () {
            when  : "!D&!CK&IQ";
            value : 2.62e+06;
        }
        leakage_power () {
            when  : "D&!CK&!IQ";
            value : 2.64e+06;
        }
        leakage_power () {
            when  : "D&!CK&IQ";
            value : 2.63e+06;
        }
        leakage_power () {
            when  : "!D&CK&!IQ";
            value : 2.63e+06;
        }
        leakage_power () {
            when  : "D&CK&IQ";
            value : 2.65e+06;
        }
        latch (IQ, IQN) {
            enable  : "CK";
            data_in : "D";
        }
        pg_pin (VCC) { pg_type : primary_power;  voltage_name : VCC; }
        pg_pin (VEE) { pg_type : primary_ground; voltage_name : VEE; }
        pin (VCS) { direction : input; }
        pin (VREF) { direction : input; }
        pin (D) {
            direction          : input;
            capacitance        : 0.0128;
            rise_capacitance   : 0.0128256;
            fall_capacitance   : 0.0127744;
            timing () {
                related_pin : "CK";
                timing_type : setup_falling;
                rise_constraint (constraint_3x3) {
                    values ( \
                        "0.01088, 0.01856, 0.04928", \
                        "0.00896, 0.01664, 0.04736", \
                        "0.00128, 0.00896, 0.03968" \
                    );
                }
                fall_constraint (constraint_3x3) {
                    values ( \
                        "0.008064, 0.014976, 0.042624", \
                        "0.006144, 0.013056, 0.040704", \
                        "-0.001536, 0.005376, 0.033024" \
                    );
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : hold_falling;
                rise_constraint (constraint_3x3) {
                    values ( \
                        "-0.008192, -0.012032, -0.027392", \
                        "-0.005888, -0.009728, -0.025088", \
                        "0.003328, -0.000512, -0.015872" \
                    );
                }
                fall_constraint (constraint_3x3) {
                    values ( \
                        "-0.004224, -0.00768, -0.021504", \
                        "-0.00192, -0.005376, -0.0192", \
                        "0.007296, 0.00384, -0.009984" \
                    );
                }
            }
        }
        pin (D_N) {
            direction          : input;
            capacitance        : 0.0131;
            rise_capacitance   : 0.0131262;
            fall_capacitance   : 0.0130738;
        }
        pin (CK) {
            direction          : input;
            capacitance        : 0.0142;
            rise_capacitance   : 0.0142284;
            fall_capacitance   : 0.0141716;
        }
        pin (CK_N) {
            direction          : input;
            capacitance        : 0.0145;
            rise_capacitance   : 0.014529;
            fall_capacitance   : 0.014471;
        }
        pin (Q) {
            direction          : output;
            function           : "IQ";
            timing () {
                related_pin  : "D";
                timing_sense : positive_unate;
                timing_type  : combinational;
                cell_rise (slew_load_5x5) {
                    values ( \
                        "0.013824, 0.01728, 0.02304, 0.03456, 0.0576", \
                        "0.015104, 0.01856, 0.02432, 0.03584, 0.05888", \
                        "0.017664, 0.02112, 0.02688, 0.0384, 0.06144", \
                        "0.022784, 0.02624, 0.032, 0.04352, 0.06656", \
                        "0.033024, 0.03648, 0.04224, 0.05376, 0.0768" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.0146944, 0.01792, 0.023296, 0.034048, 0.055552", \
                        "0.0157184, 0.018944, 0.02432, 0.035072, 0.056576", \
                        "0.0177664, 0.020992, 0.026368, 0.03712, 0.058624", \
                        "0.0218624, 0.025088, 0.030464, 0.041216, 0.06272", \
                        "0.0300544, 0.03328, 0.038656, 0.049408, 0.070912" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.018048, 0.02496, 0.03648, 0.05952, 0.1056", \
                        "0.018688, 0.0256, 0.03712, 0.06016, 0.10624", \
                        "0.019968, 0.02688, 0.0384, 0.06144, 0.10752", \
                        "0.022528, 0.02944, 0.04096, 0.064, 0.11008", \
                        "0.027648, 0.03456, 0.04608, 0.06912, 0.1152" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.015104, 0.021632, 0.032512, 0.054272, 0.097792", \
                        "0.015616, 0.022144, 0.033024, 0.054784, 0.098304", \
                        "0.01664, 0.023168, 0.034048, 0.055808, 0.099328", \
                        "0.018688, 0.025216, 0.036096, 0.057856, 0.101376", \
                        "0.022784, 0.029312, 0.040192, 0.061952, 0.105472" \
                    );
                }
            }
            timing () {
                related_pin  : "CK";
                timing_sense : non_unate;
                timing_type  : rising_edge;
                cell_rise (slew_load_5x5) {
                    values ( \
                        "0.0192, 0.022656, 0.028416, 0.039936, 0.062976", \
                        "0.020736, 0.024192, 0.029952, 0.041472, 0.064512", \
                        "0.023808, 0.027264, 0.033024, 0.044544, 0.067584", \
                        "0.029952, 0.033408, 0.039168, 0.050688, 0.073728", \
                        "0.04224, 0.045696, 0.051456, 0.062976, 0.086016" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.0214784, 0.024704, 0.03008, 0.040832, 0.062336", \
                        "0.0228864, 0.026112, 0.031488, 0.04224, 0.063744", \
                        "0.0257024, 0.028928, 0.034304, 0.045056, 0.06656", \
                        "0.0313344, 0.03456, 0.039936, 0.050688, 0.072192", \
                        "0.0425984, 0.045824, 0.0512, 0.061952, 0.083456" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.018048, 0.02496, 0.03648, 0.05952, 0.1056", \
                        "0.018688, 0.0256, 0.03712, 0.06016, 0.10624", \
                        "0.019968, 0.02688, 0.0384, 0.06144, 0.10752", \
                        "0.022528, 0.02944, 0.04096, 0.064, 0.11008", \
                        "0.027648, 0.03456, 0.04608, 0.06912, 0.1152" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.015104, 0.021632, 0.032512, 0.054272, 0.097792", \
                        "0.015616, 0.022144, 0.033024, 0.054784, 0.098304", \
                        "0.01664, 0.023168, 0.034048, 0.055808, 0.099328", \
                        "0.018688, 0.025216, 0.036096, 0.057856, 0.101376", \
                        "0.022784, 0.029312, 0.040192, 0.061952, 0.105472" \
                    );
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power (energy_5x5) {
                    values ( \
                        "0.000423, 0.000435, 0.000455, 0.000495, 0.000575", \
                        "0.000428, 0.00044, 0.00046, 0.0005, 0.00058", \
                        "0.000438, 0.00045, 0.00047, 0.00051, 0.00059", \
                        "0.000458, 0.00047, 0.00049, 0.00053, 0.00061", \
                        "0.000498, 0.00051, 0.00053, 0.00057, 0.00065" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.000417, -0.000405, -0.000385, -0.000345, -0.000265", \
                        "-0.000412, -0.0004, -0.00038, -0.00034, -0.00026", \
                        "-0.000402, -0.00039, -0.00037, -0.00033, -0.00025", \
                        "-0.000382, -0.00037, -0.00035, -0.00031, -0.00023", \
                        "-0.000342, -0.00033, -0.00031, -0.00027, -0.00019" \
                    );
                }
            }
            internal_power () {
                related_pin : "CK";
                rise_power (energy_5x5) {
                    values ( \
                        "0.000423, 0.000435, 0.000455, 0.000495, 0.000575", \
                        "0.000428, 0.00044, 0.00046, 0.0005, 0.00058", \
                        "0.000438, 0.00045, 0.00047, 0.00051, 0.00059", \
                        "0.000458, 0.00047, 0.00049, 0.00053, 0.00061", \
                        "0.000498, 0.00051, 0.00053, 0.00057, 0.00065" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.000417, -0.000405, -0.000385, -0.000345, -0.000265", \
                        "-0.000412, -0.0004, -0.00038, -0.00034, -0.00026", \
                        "-0.000402, -0.00039, -0.00037, -0.00033, -0.00025", \
                        "-0.000382, -0.00037, -0.00035, -0.00031, -0.00023", \
                        "-0.000342, -0.00033, -0.00031, -0.00027, -0.00019" \
                    );
                }
            }
        }
        pin (Q_N) {
            direction          : output;
            function           : "IQN";
            timing () {
                related_pin  : "D";
                timing_sense : negative_unate;
                timing_type  : combinational;
                cell_rise (slew_load_5x5) {
                    values ( \
                        "0.0141312, 0.017664, 0.023552, 0.035328, 0.05888", \
                        "0.0154112, 0.018944, 0.024832, 0.036608, 0.06016", \
                        "0.0179712, 0.021504, 0.027392, 0.039168, 0.06272", \
                        "0.0230912, 0.026624, 0.032512, 0.044288, 0.06784", \
                        "0.0333312, 0.036864, 0.042752, 0.054528, 0.07808" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.0151296, 0.018432, 0.023936, 0.034944, 0.05696", \
                        "0.0161536, 0.019456, 0.02496, 0.035968, 0.057984", \
                        "0.0182016, 0.021504, 0.027008, 0.038016, 0.060032", \
                        "0.0222976, 0.0256, 0.031104, 0.042112, 0.064128", \
                        "0.0304896, 0.033792, 0.039296, 0.050304, 0.07232" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0183552, 0.025344, 0.036992, 0.060288, 0.10688", \
                        "0.0189952, 0.025984, 0.037632, 0.060928, 0.10752", \
                        "0.0202752, 0.027264, 0.038912, 0.062208, 0.1088", \
                        "0.0228352, 0.029824, 0.041472, 0.064768, 0.11136", \
                        "0.0279552, 0.034944, 0.046592, 0.069888, 0.11648" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0152832, 0.021888, 0.032896, 0.054912, 0.098944", \
                        "0.0157952, 0.0224, 0.033408, 0.055424, 0.099456", \
                        "0.0168192, 0.023424, 0.034432, 0.056448, 0.10048", \
                        "0.0188672, 0.025472, 0.03648, 0.058496, 0.102528", \
                        "0.0229632, 0.029568, 0.040576, 0.062592, 0.106624" \
                    );
                }
            }
            timing () {
                related_pin  : "CK";
                timing_sense : non_unate;
                timing_type  : rising_edge;
                cell_rise (slew_load_5x5) {
                    values ( \
                        "0.0196352, 0.023168, 0.029056, 0.040832, 0.064384", \
                        "0.0211712, 0.024704, 0.030592, 0.042368, 0.06592", \
                        "0.0242432, 0.027776, 0.033664, 0.04544, 0.068992", \
                        "0.0303872, 0.03392, 0.039808, 0.051584, 0.075136", \
                        "0.0426752, 0.046208, 0.052096, 0.063872, 0.087424" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.0199936, 0.023296, 0.0288, 0.039808, 0.061824", \
                        "0.0214016, 0.024704, 0.030208, 0.041216, 0.063232", \
                        "0.0242176, 0.02752, 0.033024, 0.044032, 0.066048", \
                        "0.0298496, 0.033152, 0.038656, 0.049664, 0.07168", \
                        "0.0411136, 0.044416, 0.04992, 0.060928, 0.082944" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0183552, 0.025344, 0.036992, 0.060288, 0.10688", \
                        "0.0189952, 0.025984, 0.037632, 0.060928, 0.10752", \
                        "0.0202752, 0.027264, 0.038912, 0.062208, 0.1088", \
                        "0.0228352, 0.029824, 0.041472, 0.064768, 0.11136", \
                        "0.0279552, 0.034944, 0.046592, 0.069888, 0.11648" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0152832, 0.021888, 0.032896, 0.054912, 0.098944", \
                        "0.0157952, 0.0224, 0.033408, 0.055424, 0.099456", \
                        "0.0168192, 0.023424, 0.034432, 0.056448, 0.10048", \
                        "0.0188672, 0.025472, 0.03648, 0.058496, 0.102528", \
                        "0.0229632, 0.029568, 0.040576, 0.062592, 0.106624" \
                    );
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power (energy_5x5) {
                    values ( \
                        "0.000423, 0.000435, 0.000455, 0.000495, 0.000575", \
                        "0.000428, 0.00044, 0.00046, 0.0005, 0.00058", \
                        "0.000438, 0.00045, 0.00047, 0.00051, 0.00059", \
                        "0.000458, 0.00047, 0.00049, 0.00053, 0.00061", \
                        "0.000498, 0.00051, 0.00053, 0.00057, 0.00065" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.000417, -0.000405, -0.000385, -0.000345, -0.000265", \
                        "-0.000412, -0.0004, -0.00038, -0.00034, -0.00026", \
                        "-0.000402, -0.00039, -0.00037, -0.00033, -0.00025", \
                        "-0.000382, -0.00037, -0.00035, -0.00031, -0.00023", \
                        "-0.000342, -0.00033, -0.00031, -0.00027, -0.00019" \
                    );
                }
            }
            internal_power () {
                related_pin : "CK";
                rise_power (energy_5x5) {
                    values ( \
                        "0.000423, 0.000435, 0.000455, 0.000495, 0.000575", \
                        "0.000428, 0.00044, 0.00046, 0.0005, 0.00058", \
                        "0.000438, 0.00045, 0.00047, 0.00051, 0.00059", \
                        "0.000458, 0.00047, 0.00049, 0.00053, 0.00061", \
                        "0.000498, 0.00051, 0.00053, 0.00057, 0.00065" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.000417, -0.000405, -0.000385, -0.000345, -0.000265", \
                        "-0.000412, -0.0004, -0.00038, -0.00034, -0.00026", \
                        "-0.000402, -0.00039, -0.00037, -0.00033, -0.00025", \
                        "-0.000382, -0.00037, -0.00035, -0.00031, -0.00023", \
                        "-0.000342, -0.00033, -0.00031, -0.00027, -0.00019" \
                    );
                }
            }
        }
    }
}
