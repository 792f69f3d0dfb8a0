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
        cell_leakage_power : 1.48131e+06;
        leakage_power () {
            when  : "!A";
            value : 1.48131e+06;
        }
        leakage_power () {
            when  : "A";
            value : 1.48131e+06;
        }
        pg_pin (VCC) { pg_type : primary_power;  voltage_name : VCC; }
        pg_pin (VEE) { pg_type : primary_ground; voltage_name : VEE; }
        pin (VCS) { direction : input; }
        pin (VREF) { direction : input; }
        pin (A) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.01071;
            rise_capacitance   : 0.0107134;
            fall_capacitance   : 0.0107066;
        }
        pin (A_N) {
            direction          : input;
            related_power_pin  : VCC;
            related_ground_pin : VEE;
            capacitance        : 0.0113646;
            rise_capacitance   : 0.011369;
            fall_capacitance   : 0.0113603;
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
                        "0.00491049, 0.00777194, 0.0122245, 0.0213282, 0.0399245", \
                        "0.00550568, 0.00792768, 0.0123408, 0.0214325, 0.0397639", \
                        "0.00672811, 0.00918504, 0.0132822, 0.0219907, 0.0402485", \
                        "0.00797241, 0.0109168, 0.0153825, 0.0238921, 0.0414873", \
                        "0.00903805, 0.0125389, 0.0178585, 0.0273543, 0.0448926" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.0132262, 0.0172207, 0.0257537, 0.0440264, 0.0812977", \
                        "0.0151083, 0.0189273, 0.0265979, 0.0444349, 0.0815135", \
                        "0.0160656, 0.0203636, 0.0285227, 0.045388, 0.0818911", \
                        "0.0220332, 0.0254131, 0.0322005, 0.0482456, 0.0831845", \
                        "0.0371258, 0.0394863, 0.0444526, 0.0570666, 0.0884543" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.00566741, 0.00765023, 0.0110943, 0.0201076, 0.0390562", \
                        "0.00631048, 0.00859439, 0.0122384, 0.019501, 0.0380569", \
                        "0.00692133, 0.00948774, 0.0134952, 0.0213388, 0.0373285", \
                        "0.0074294, 0.0104424, 0.0149751, 0.0233779, 0.040013", \
                        "0.00754058, 0.0110571, 0.0164121, 0.0259509, 0.0433437" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.00575263, 0.0104856, 0.0206576, 0.0412134, 0.0805641", \
                        "0.00788741, 0.0109796, 0.0181904, 0.0388512, 0.0787185", \
                        "0.0114351, 0.0145308, 0.0204883, 0.0360437, 0.0765138", \
                        "0.0188266, 0.0215, 0.0269547, 0.0402267, 0.0739331", \
                        "0.0345119, 0.0365697, 0.0409329, 0.0521118, 0.0804423" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_5x5) {
                    values ( \
                        "-0.000389565, -0.000385828, -0.000383848, -0.00038301, -0.000383273", \
                        "-0.000391324, -0.000389132, -0.000387632, -0.000386824, -0.000386949", \
                        "-0.000394098, -0.000393284, -0.000392833, -0.000392656, -0.00039293", \
                        "-0.000403656, -0.00040321, -0.000402974, -0.00040287, -0.000402912", \
                        "-0.00042116, -0.00042082, -0.000420505, -0.000420064, -0.000419325" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "0.00036356, 0.000367791, 0.000370459, 0.000372539, 0.000374519", \
                        "0.00037027, 0.000372385, 0.000374368, 0.000376347, 0.000378481", \
                        "0.000361088, 0.000362198, 0.000363229, 0.000364587, 0.000366575", \
                        "0.000355624, 0.000356329, 0.000357093, 0.000358417, 0.000360643", \
                        "0.000340811, 0.000341485, 0.00034236, 0.00034392, 0.000346949" \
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
                        "0.00502119, 0.00787894, 0.0123243, 0.0214323, 0.0400289", \
                        "0.00546958, 0.00789387, 0.0123174, 0.0214187, 0.0397567", \
                        "0.00649389, 0.00893476, 0.0130273, 0.0217472, 0.0400195", \
                        "0.0073709, 0.0102857, 0.0147227, 0.0232226, 0.0408205", \
                        "0.00767447, 0.0111516, 0.0164387, 0.0258956, 0.0434074" \
                    );
                }
                rise_transition (slew_load_5x5) {
                    values ( \
                        "0.013469, 0.0175826, 0.0261699, 0.0444506, 0.0817219", \
                        "0.0153892, 0.0192676, 0.0270001, 0.0448572, 0.0819417", \
                        "0.0164003, 0.020724, 0.0288938, 0.045797, 0.082314", \
                        "0.0222883, 0.0257017, 0.0325329, 0.0486153, 0.083591", \
                        "0.0372976, 0.0396939, 0.0447033, 0.0573692, 0.0888072" \
                    );
                }
                cell_fall (slew_load_5x5) {
                    values ( \
                        "0.00589821, 0.00785527, 0.0113563, 0.0203907, 0.0393431", \
                        "0.00667125, 0.00893558, 0.0125599, 0.0198635, 0.038458", \
                        "0.00752582, 0.0100646, 0.0140545, 0.0218818, 0.0379128", \
                        "0.00847449, 0.0114623, 0.0159729, 0.0243605, 0.0409785", \
                        "0.00940771, 0.0129078, 0.0182412, 0.0277602, 0.0451438" \
                    );
                }
                fall_transition (slew_load_5x5) {
                    values ( \
                        "0.00593298, 0.0109054, 0.0211095, 0.041655, 0.0809656", \
                        "0.00807152, 0.0111652, 0.0186124, 0.0393109, 0.079155", \
                        "0.0116103, 0.0147318, 0.0206978, 0.0365255, 0.0769586", \
                        "0.0189659, 0.02168, 0.0271814, 0.0404688, 0.0744371", \
                        "0.0345919, 0.0366999, 0.0411197, 0.0523616, 0.0807161" \
                    );
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power (energy_5x5) {
                    values ( \
                        "0.00036356, 0.000367791, 0.000370459, 0.000372539, 0.000374519", \
                        "0.00037027, 0.000372385, 0.000374368, 0.000376347, 0.000378481", \
                        "0.000361088, 0.000362198, 0.000363229, 0.000364587, 0.000366575", \
                        "0.000355624, 0.000356329, 0.000357093, 0.000358417, 0.000360643", \
                        "0.000340811, 0.000341485, 0.00034236, 0.00034392, 0.000346949" \
                    );
                }
                fall_power (energy_5x5) {
                    values ( \
                        "-0.000389565, -0.000385828, -0.000383848, -0.00038301, -0.000383273", \
                        "-0.000391324, -0.000389132, -0.000387632, -0.000386824, -0.000386949", \
                        "-0.000394098, -0.000393284, -0.000392833, -0.000392656, -0.00039293", \
                        "-0.000403656, -0.00040321, -0.000402974, -0.00040287, -0.000402912", \
                        "-0.00042116, -0.00042082, -0.000420505, -0.000420064, -0.000419325" \
                    );
                }
            }
        }
    }
}
