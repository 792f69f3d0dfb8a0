/* ============================================================================
    toggle.lib    invented toggle stage for the own tests
   ============================================================================
   Every number is invented, near the scale of ecl_div2_1, and no
   simulation made it. */

library (specify_toggle) {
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

    lu_table_template (slew_load_3x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.04, 0.16");
        index_2 ("0.004, 0.02, 0.08");
    }
    power_lut_template (energy_3x3) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.04, 0.16");
        index_2 ("0.004, 0.02, 0.08");
    }
    lu_table_template (pulse_1) {
        variable_1 : related_pin_transition;
        index_1 ("0.01");
    }

    cell (ecl_div2_1) {
        area : 1935.36;
        cell_leakage_power : 4.535e+06;
        leakage_power () {
            when  : "!CK&!Q";
            value : 4.53e+06;
        }
        leakage_power () {
            when  : "CK&Q";
            value : 4.54e+06;
        }
        pg_pin (VCC) { pg_type : primary_power;  voltage_name : VCC; }
        pg_pin (VEE) { pg_type : primary_ground; voltage_name : VEE; }
        pin (VCS) { direction : input; }
        pin (VREF) { direction : input; }
        pin (CK) {
            direction          : input;
            clock              : true;
            capacitance        : 0.0043;
            rise_capacitance   : 0.0044;
            fall_capacitance   : 0.0042;
            timing () {
                related_pin  : "CK";
                timing_type  : min_pulse_width;
                rise_constraint (pulse_1) {
                    values ("0.0205");
                }
                fall_constraint (pulse_1) {
                    values ("0.0221");
                }
            }
        }
        pin (CK_N) {
            direction          : input;
            capacitance        : 0.0055;
            rise_capacitance   : 0.0055;
            fall_capacitance   : 0.0055;
        }
        pin (Q) {
            direction          : output;
            function           : "IQ";
            timing () {
                related_pin  : "CK";
                timing_sense : non_unate;
                timing_type  : rising_edge;
                cell_rise (slew_load_3x3) {
                    values ( \
                        "0.021, 0.026, 0.045", \
                        "0.024, 0.029, 0.048", \
                        "0.031, 0.036, 0.055" \
                    );
                }
                rise_transition (slew_load_3x3) {
                    values ( \
                        "0.022, 0.041, 0.102", \
                        "0.022, 0.041, 0.102", \
                        "0.023, 0.042, 0.103" \
                    );
                }
                cell_fall (slew_load_3x3) {
                    values ( \
                        "0.025, 0.030, 0.051", \
                        "0.028, 0.033, 0.054", \
                        "0.035, 0.040, 0.061" \
                    );
                }
                fall_transition (slew_load_3x3) {
                    values ( \
                        "0.021, 0.030, 0.100", \
                        "0.021, 0.030, 0.100", \
                        "0.022, 0.031, 0.101" \
                    );
                }
            }
            internal_power () {
                related_pin : "CK";
                rise_power (energy_3x3) {
                    values ( \
                        "-0.001, -0.001, -0.001", \
                        "-0.001, -0.001, -0.001", \
                        "-0.001, -0.001, -0.001" \
                    );
                }
                fall_power (energy_3x3) {
                    values ( \
                        "-0.002, -0.002, -0.002", \
                        "-0.002, -0.002, -0.002", \
                        "-0.002, -0.002, -0.002" \
                    );
                }
            }
        }
        pin (Q_N) {
            direction          : output;
            function           : "IQN";
            timing () {
                related_pin  : "CK";
                timing_sense : non_unate;
                timing_type  : rising_edge;
                cell_rise (slew_load_3x3) {
                    values ( \
                        "0.022, 0.027, 0.046", \
                        "0.025, 0.031, 0.049", \
                        "0.032, 0.037, 0.056" \
                    );
                }
                rise_transition (slew_load_3x3) {
                    values ( \
                        "0.037, 0.052, 0.104", \
                        "0.037, 0.052, 0.104", \
                        "0.038, 0.053, 0.105" \
                    );
                }
                cell_fall (slew_load_3x3) {
                    values ( \
                        "0.022, 0.028, 0.050", \
                        "0.025, 0.032, 0.053", \
                        "0.032, 0.039, 0.060" \
                    );
                }
                fall_transition (slew_load_3x3) {
                    values ( \
                        "0.021, 0.030, 0.100", \
                        "0.021, 0.030, 0.100", \
                        "0.022, 0.031, 0.101" \
                    );
                }
            }
        }
        ff (IQ, IQN) {
            next_state : "IQN";
            clocked_on : "CK";
        }
    }
}
