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
}
