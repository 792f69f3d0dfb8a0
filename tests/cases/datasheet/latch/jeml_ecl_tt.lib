/* jeml_ecl_tt.lib    invented latch library for the own tests
   Written by tests/cases/datasheet/latch/make_lib.tcl. Every number is
   invented, near the scale of ecl_buf_1, and no simulation made it. */

library (jeml_ecl_tt) {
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
        cell_leakage_power : 3.035e+06;
        leakage_power () {
            when  : "!D&!CK&!IQ";
            value : 3.01e+06;
        }
        leakage_power () {
            when  : "!D&!CK&IQ";
            value : 3.02e+06;
        }
        leakage_power () {
            when  : "D&!CK&!IQ";
            value : 3.05e+06;
        }
        leakage_power () {
            when  : "D&!CK&IQ";
            value : 3.03e+06;
        }
        leakage_power () {
            when  : "!D&CK&!IQ";
            value : 3.04e+06;
        }
        leakage_power () {
            when  : "D&CK&IQ";
            value : 3.06e+06;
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
            capacitance        : 0.0105;
            rise_capacitance   : 0.010521;
            fall_capacitance   : 0.010479;
            timing () {
                related_pin : "CK";
                timing_type : setup_falling;
                rise_constraint (constraint_3x3) {
                    values ( \
                        "0.0085, 0.0145, 0.0385", \
                        "0.007, 0.013, 0.037", \
                        "0.001, 0.007, 0.031" \
                    );
                }
                fall_constraint (constraint_3x3) {
                    values ( \
                        "0.0063, 0.0117, 0.0333", \
                        "0.0048, 0.0102, 0.0318", \
                        "-0.0012, 0.0042, 0.0258" \
                    );
                }
            }
            timing () {
                related_pin : "CK";
                timing_type : hold_falling;
                rise_constraint (constraint_3x3) {
                    values ( \
                        "-0.0064, -0.0094, -0.0214", \
                        "-0.0046, -0.0076, -0.0196", \
                        "0.0026, -0.0004, -0.0124" \
                    );
                }
                fall_constraint (constraint_3x3) {
                    values ( \
                        "-0.0033, -0.006, -0.0168", \
                        "-0.0015, -0.0042, -0.015", \
                        "0.0057, 0.003, -0.0078" \
                    );
                }
            }
        }
        pin (D_N) {
            direction          : input;
            capacitance        : 0.0108;
            rise_capacitance   : 0.0108216;
            fall_capacitance   : 0.0107784;
        }
        pin (CK) {
            direction          : input;
            capacitance        : 0.0121;
            rise_capacitance   : 0.0121242;
            fall_capacitance   : 0.0120758;
        }
        pin (CK_N) {
            direction          : input;
            capacitance        : 0.0119;
            rise_capacitance   : 0.0119238;
            fall_capacitance   : 0.0118762;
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
                        "0.0108, 0.0135, 0.018, 0.027, 0.045", \
                        "0.0118, 0.0145, 0.019, 0.028, 0.046", \
                        "0.0138, 0.0165, 0.021, 0.03, 0.048", \
                        "0.0178, 0.0205, 0.025, 0.034, 0.052", \
                        "0.0258, 0.0285, 0.033, 0.042, 0.06" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.01148, 0.014, 0.0182, 0.0266, 0.0434", \
                        "0.01228, 0.0148, 0.019, 0.0274, 0.0442", \
                        "0.01388, 0.0164, 0.0206, 0.029, 0.0458", \
                        "0.01708, 0.0196, 0.0238, 0.0322, 0.049", \
                        "0.02348, 0.026, 0.0302, 0.0386, 0.0554" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0141, 0.0195, 0.0285, 0.0465, 0.0825", \
                        "0.0146, 0.02, 0.029, 0.047, 0.083", \
                        "0.0156, 0.021, 0.03, 0.048, 0.084", \
                        "0.0176, 0.023, 0.032, 0.05, 0.086", \
                        "0.0216, 0.027, 0.036, 0.054, 0.09" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0118, 0.0169, 0.0254, 0.0424, 0.0764", \
                        "0.0122, 0.0173, 0.0258, 0.0428, 0.0768", \
                        "0.013, 0.0181, 0.0266, 0.0436, 0.0776", \
                        "0.0146, 0.0197, 0.0282, 0.0452, 0.0792", \
                        "0.0178, 0.0229, 0.0314, 0.0484, 0.0824" \
                    );
                }
            }
            timing () {
                related_pin  : "CK";
                timing_sense : non_unate;
                timing_type  : rising_edge;
                cell_rise (slew_load_5x5) {
                    values ( \
                        "0.015, 0.0177, 0.0222, 0.0312, 0.0492", \
                        "0.0162, 0.0189, 0.0234, 0.0324, 0.0504", \
                        "0.0186, 0.0213, 0.0258, 0.0348, 0.0528", \
                        "0.0234, 0.0261, 0.0306, 0.0396, 0.0576", \
                        "0.033, 0.0357, 0.0402, 0.0492, 0.0672" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.01678, 0.0193, 0.0235, 0.0319, 0.0487", \
                        "0.01788, 0.0204, 0.0246, 0.033, 0.0498", \
                        "0.02008, 0.0226, 0.0268, 0.0352, 0.052", \
                        "0.02448, 0.027, 0.0312, 0.0396, 0.0564", \
                        "0.03328, 0.0358, 0.04, 0.0484, 0.0652" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0141, 0.0195, 0.0285, 0.0465, 0.0825", \
                        "0.0146, 0.02, 0.029, 0.047, 0.083", \
                        "0.0156, 0.021, 0.03, 0.048, 0.084", \
                        "0.0176, 0.023, 0.032, 0.05, 0.086", \
                        "0.0216, 0.027, 0.036, 0.054, 0.09" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.0118, 0.0169, 0.0254, 0.0424, 0.0764", \
                        "0.0122, 0.0173, 0.0258, 0.0428, 0.0768", \
                        "0.013, 0.0181, 0.0266, 0.0436, 0.0776", \
                        "0.0146, 0.0197, 0.0282, 0.0452, 0.0792", \
                        "0.0178, 0.0229, 0.0314, 0.0484, 0.0824" \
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
                        "0.01104, 0.0138, 0.0184, 0.0276, 0.046", \
                        "0.01204, 0.0148, 0.0194, 0.0286, 0.047", \
                        "0.01404, 0.0168, 0.0214, 0.0306, 0.049", \
                        "0.01804, 0.0208, 0.0254, 0.0346, 0.053", \
                        "0.02604, 0.0288, 0.0334, 0.0426, 0.061" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.01182, 0.0144, 0.0187, 0.0273, 0.0445", \
                        "0.01262, 0.0152, 0.0195, 0.0281, 0.0453", \
                        "0.01422, 0.0168, 0.0211, 0.0297, 0.0469", \
                        "0.01742, 0.02, 0.0243, 0.0329, 0.0501", \
                        "0.02382, 0.0264, 0.0307, 0.0393, 0.0565" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.01434, 0.0198, 0.0289, 0.0471, 0.0835", \
                        "0.01484, 0.0203, 0.0294, 0.0476, 0.084", \
                        "0.01584, 0.0213, 0.0304, 0.0486, 0.085", \
                        "0.01784, 0.0233, 0.0324, 0.0506, 0.087", \
                        "0.02184, 0.0273, 0.0364, 0.0546, 0.091" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.01194, 0.0171, 0.0257, 0.0429, 0.0773", \
                        "0.01234, 0.0175, 0.0261, 0.0433, 0.0777", \
                        "0.01314, 0.0183, 0.0269, 0.0441, 0.0785", \
                        "0.01474, 0.0199, 0.0285, 0.0457, 0.0801", \
                        "0.01794, 0.0231, 0.0317, 0.0489, 0.0833" \
                    );
                }
            }
            timing () {
                related_pin  : "CK";
                timing_sense : non_unate;
                timing_type  : rising_edge;
                cell_rise (slew_load_5x5) {
                    values ( \
                        "0.01534, 0.0181, 0.0227, 0.0319, 0.0503", \
                        "0.01654, 0.0193, 0.0239, 0.0331, 0.0515", \
                        "0.01894, 0.0217, 0.0263, 0.0355, 0.0539", \
                        "0.02374, 0.0265, 0.0311, 0.0403, 0.0587", \
                        "0.03334, 0.0361, 0.0407, 0.0499, 0.0683" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.01562, 0.0182, 0.0225, 0.0311, 0.0483", \
                        "0.01672, 0.0193, 0.0236, 0.0322, 0.0494", \
                        "0.01892, 0.0215, 0.0258, 0.0344, 0.0516", \
                        "0.02332, 0.0259, 0.0302, 0.0388, 0.056", \
                        "0.03212, 0.0347, 0.039, 0.0476, 0.0648" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.01434, 0.0198, 0.0289, 0.0471, 0.0835", \
                        "0.01484, 0.0203, 0.0294, 0.0476, 0.084", \
                        "0.01584, 0.0213, 0.0304, 0.0486, 0.085", \
                        "0.01784, 0.0233, 0.0324, 0.0506, 0.087", \
                        "0.02184, 0.0273, 0.0364, 0.0546, 0.091" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.01194, 0.0171, 0.0257, 0.0429, 0.0773", \
                        "0.01234, 0.0175, 0.0261, 0.0433, 0.0777", \
                        "0.01314, 0.0183, 0.0269, 0.0441, 0.0785", \
                        "0.01474, 0.0199, 0.0285, 0.0457, 0.0801", \
                        "0.01794, 0.0231, 0.0317, 0.0489, 0.0833" \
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
