/* kit_flop.lib    test input: a small kit-style flip-flop library

   Invented numbers in the kit's units and shape, with tables that carry
   their own index lines and flat values, so that a lookup anywhere gives
   them. CLK to Q_N rises in 0.100 ns and falls in 0.120 ns; D sets up in
   0.050 ns rising and 0.060 ns falling, so the falling period is the longer
   (0.180 ns). D has the larger capacitance. */

library (kit_case) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  lu_table_template (TIMING_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.021");
  }
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.5");
    index_2 ("0.02, 0.5");
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_leakage_power : 567.0;
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.021");
          values ( \
            "0.100, 0.100", \
            "0.100, 0.100" \
          );
        }
        cell_fall (TIMING_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.021");
          values ( \
            "0.120, 0.120", \
            "0.120, 0.120" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.02, 0.5");
          values ( \
            "0.050, 0.050", \
            "0.050, 0.050" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.02, 0.5");
          values ( \
            "0.060, 0.060", \
            "0.060, 0.060" \
          );
        }
      }
    }
  }
}
