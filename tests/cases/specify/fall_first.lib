/* Test input of tests/test_specify.tcl: one inverter whose delays differ
   at the grid centre, cell_rise 0.133 ns and cell_fall 0.033 ns. */

library (specify_case) {
    delay_model                    : table_lookup;
    time_unit                      : "1ns";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise       : 50;
    output_threshold_pct_rise      : 50;
    slew_lower_threshold_pct_rise  : 20;
    slew_upper_threshold_pct_rise  : 80;
    input_threshold_pct_fall       : 50;
    output_threshold_pct_fall      : 50;
    slew_lower_threshold_pct_fall  : 20;
    slew_upper_threshold_pct_fall  : 80;

    lu_table_template (grid_5x5) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.02, 0.04, 0.08, 0.16");
        index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
    }

    cell (ecl_inv_1) {
        area : 12.5;
        pin (VCS) { direction : input; }
        pin (A) {
            direction   : input;
            capacitance : 0.01;
        }
        pin (Y) {
            direction : output;
            function  : "!A";
            timing () {
                related_pin  : "A";
                timing_sense : negative_unate;
                cell_rise (grid_5x5) {
                    values ( \
                        "0.111, 0.112, 0.113, 0.114, 0.115", \
                        "0.121, 0.122, 0.123, 0.124, 0.125", \
                        "0.131, 0.132, 0.133, 0.134, 0.135", \
                        "0.141, 0.142, 0.143, 0.144, 0.145", \
                        "0.151, 0.152, 0.153, 0.154, 0.155" \
                    );
                }
                cell_fall (grid_5x5) {
                    values ( \
                        "0.011, 0.012, 0.013, 0.014, 0.015", \
                        "0.021, 0.022, 0.023, 0.024, 0.025", \
                        "0.031, 0.032, 0.033, 0.034, 0.035", \
                        "0.041, 0.042, 0.043, 0.044, 0.045", \
                        "0.051, 0.052, 0.053, 0.054, 0.055" \
                    );
                }
            }
        }
    }
}
