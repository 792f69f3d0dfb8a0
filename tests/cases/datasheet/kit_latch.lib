/* kit_latch.lib    test input: a small kit-style latch library

   Invented numbers in the kit's units and shape, with tables that carry
   their own index lines. Pin D has the larger capacitance. */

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
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    cell_leakage_power : 368.5;
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.021");
          values ( \
            "0.10, 0.20", \
            "0.18, 0.28" \
          );
        }
        rise_transition (TIMING_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.021");
          values ( \
            "0.02, 0.10", \
            "0.02, 0.10" \
          );
        }
        cell_fall (TIMING_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.021");
          values ( \
            "0.12, 0.22", \
            "0.20, 0.30" \
          );
        }
        fall_transition (TIMING_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.021");
          values ( \
            "0.02, 0.08", \
            "0.02, 0.08" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.021");
          values ( \
            "0.14, 0.24", \
            "0.22, 0.32" \
          );
        }
        rise_transition (TIMING_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.021");
          values ( \
            "0.02, 0.10", \
            "0.02, 0.10" \
          );
        }
        cell_fall (TIMING_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.021");
          values ( \
            "0.16, 0.26", \
            "0.24, 0.34" \
          );
        }
        fall_transition (TIMING_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.021");
          values ( \
            "0.02, 0.08", \
            "0.02, 0.08" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.003;
      rise_capacitance_range (0.0029, 0.0031);
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.02, 0.5");
          values ( \
            "-0.09, -0.06", \
            "-0.20, -0.17" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.02, 0.5");
          values ( \
            "-0.03, 0.08", \
            "-0.14, -0.02" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.02, 0.5");
          values ( \
            "0.10, 0.09", \
            "0.21, 0.19" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.02, 0.5");
          values ( \
            "0.05, -0.07", \
            "0.15, 0.03" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      capacitance : 0.002;
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
}
