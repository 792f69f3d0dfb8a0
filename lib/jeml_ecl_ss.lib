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

    cell (ecl_buf_1) {
        area : 495.9360;
        cell_leakage_power : 1.29595e+06;
        leakage_power () {
            when  : "!A";
            value : 1.29595e+06;
        }
        leakage_power () {
            when  : "A";
            value : 1.29595e+06;
        }
        pg_pin (VCC) { pg_type : primary_power;  voltage_name : VCC; }
        pg_pin (VEE) { pg_type : primary_ground; voltage_name : VEE; }
        pin (VCS) { direction : input; }
        pin (VREF) { direction : input; }
        pin (A) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.0136742;
            rise_capacitance   : 0.013671;
            fall_capacitance   : 0.0136773;
        }
        pin (A_N) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.014351;
            rise_capacitance   : 0.0143498;
            fall_capacitance   : 0.0143522;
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
                        "0.00626181, 0.00942024, 0.0142628, 0.0243323, 0.0448199", \
                        "0.00660581, 0.00941743, 0.0143983, 0.0243118, 0.0445232", \
                        "0.00786905, 0.0106756, 0.0152955, 0.0249553, 0.0449456", \
                        "0.00924539, 0.0125636, 0.0176123, 0.0271356, 0.0464827", \
                        "0.0103159, 0.0142335, 0.0202348, 0.030986, 0.0505987" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.014318, 0.0191604, 0.0286604, 0.0487003, 0.0898263", \
                        "0.0177102, 0.0213845, 0.0298171, 0.0493125, 0.0899995", \
                        "0.0202835, 0.0245319, 0.032888, 0.0507625, 0.090578", \
                        "0.0281105, 0.0316283, 0.0386119, 0.0554516, 0.0926848", \
                        "0.0475131, 0.0499764, 0.0551581, 0.0682117, 0.101119" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.00687132, 0.00893722, 0.013053, 0.0230297, 0.0437981", \
                        "0.00770732, 0.0101939, 0.0140959, 0.0222657, 0.0426632", \
                        "0.00846291, 0.0113315, 0.0157333, 0.0241699, 0.0417995", \
                        "0.00905333, 0.012447, 0.017551, 0.0268476, 0.0448288", \
                        "0.00923974, 0.0131693, 0.0192067, 0.0299926, 0.0493516" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.00671858, 0.012613, 0.0237112, 0.0462382, 0.0893066", \
                        "0.00914006, 0.0123115, 0.0210048, 0.0434797, 0.0873746", \
                        "0.0137215, 0.016862, 0.022948, 0.0406095, 0.0848151", \
                        "0.0233151, 0.0260212, 0.0315573, 0.0451318, 0.0826074", \
                        "0.0435172, 0.0456179, 0.0500847, 0.0614773, 0.0906907" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_5x5) {
                    values ( \
                        "-0.000341861, -0.000339455, -0.000338234, -0.000337768, -0.000338131", \
                        "-0.000342791, -0.000341578, -0.000340649, -0.000340109, -0.000340316", \
                        "-0.000344344, -0.000343761, -0.00034333, -0.000343121, -0.00034333", \
                        "-0.000348572, -0.000348492, -0.000348342, -0.00034812, -0.000348062", \
                        "-0.000356032, -0.000356023, -0.000356028, -0.000355914, -0.000355412" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "0.000327332, 0.00033047, 0.000332756, 0.00033541, 0.000339479", \
                        "0.000334875, 0.000336541, 0.000338461, 0.000341088, 0.000345165", \
                        "0.000328049, 0.000329182, 0.000330597, 0.000332881, 0.000336916", \
                        "0.000329422, 0.000329994, 0.000331104, 0.000333395, 0.000337656", \
                        "0.000327859, 0.000328392, 0.000329293, 0.000331425, 0.000335991" \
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
                        "0.00643208, 0.00955294, 0.0143967, 0.0244688, 0.0449576", \
                        "0.00664145, 0.00945135, 0.0144371, 0.0243559, 0.044572", \
                        "0.00774534, 0.0105333, 0.0151462, 0.0248153, 0.0448186", \
                        "0.00884222, 0.0121305, 0.0171525, 0.0266588, 0.0460093", \
                        "0.00932348, 0.0132188, 0.0191887, 0.0299016, 0.0494861" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0146596, 0.0195796, 0.0291139, 0.0491674, 0.0902904", \
                        "0.0180239, 0.0217592, 0.0302494, 0.0497737, 0.0904675", \
                        "0.0206074, 0.024898, 0.0332785, 0.0512008, 0.0910405", \
                        "0.0283888, 0.0319479, 0.0389716, 0.0558502, 0.0931279", \
                        "0.0477044, 0.0502121, 0.0554368, 0.0685451, 0.101503" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.00707896, 0.00912948, 0.0133157, 0.0232978, 0.0440668", \
                        "0.00804005, 0.0104995, 0.0143782, 0.0226041, 0.0430193", \
                        "0.00899438, 0.0118357, 0.0162105, 0.024629, 0.0423112", \
                        "0.00994476, 0.0133106, 0.018387, 0.0276607, 0.0456201", \
                        "0.0107838, 0.0146962, 0.0207094, 0.0314666, 0.0508061" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.00700207, 0.0130414, 0.0241692, 0.0466979, 0.0897302", \
                        "0.00930464, 0.0124773, 0.0214375, 0.043951, 0.0878333", \
                        "0.0138765, 0.0170481, 0.0231541, 0.0410915, 0.0852758", \
                        "0.0234431, 0.0261994, 0.0317689, 0.0453664, 0.0831034", \
                        "0.0435887, 0.0457403, 0.0502561, 0.0617117, 0.0909551" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_5x5) {
                    values ( \
                        "0.000327332, 0.00033047, 0.000332756, 0.00033541, 0.000339479", \
                        "0.000334875, 0.000336541, 0.000338461, 0.000341088, 0.000345165", \
                        "0.000328049, 0.000329182, 0.000330597, 0.000332881, 0.000336916", \
                        "0.000329422, 0.000329994, 0.000331104, 0.000333395, 0.000337656", \
                        "0.000327859, 0.000328392, 0.000329293, 0.000331425, 0.000335991" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.000341861, -0.000339455, -0.000338234, -0.000337768, -0.000338131", \
                        "-0.000342791, -0.000341578, -0.000340649, -0.000340109, -0.000340316", \
                        "-0.000344344, -0.000343761, -0.00034333, -0.000343121, -0.00034333", \
                        "-0.000348572, -0.000348492, -0.000348342, -0.00034812, -0.000348062", \
                        "-0.000356032, -0.000356023, -0.000356028, -0.000355914, -0.000355412" \
                    );
                }
            }
        }
    }
}
