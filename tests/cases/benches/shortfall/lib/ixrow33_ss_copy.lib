/* constraint tables for tests/test_constraint_benches.py, in which each entry that a test reads differs
   from its transpose and from the other edge's */
library (ixrow33_ss_copy) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 0.4, 1.5");
    index_2 ("0.05, 0.4, 1.5");
  }
  cell (RMUX4) {
    pin (WE) {
      direction : input;
      capacitance : 0.004;
    }
    pin (S1) {
      direction : input;
      capacitance : 0.0035;
      timing () {
        related_pin : "WE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 1.5");
          index_2 ("0.05, 0.4, 1.5");
          values ( \
            "0.26, 0.3, 0.41", \
            "0.35, 0.37, 0.46", \
            "0.51, 0.42, 0.68" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 1.5");
          index_2 ("0.05, 0.4, 1.5");
          values ( \
            "0.33, 0.36, 0.59", \
            "0.25, 0.31, 0.3", \
            "0.13, 0.38, 0.34" \
          );
        }
      }
    }
  }
  cell (CFGDFF) {
    pin (CLK) {
      direction : input;
      capacitance : 0.003;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 1.5");
          index_2 ("0.05, 0.4, 1.5");
          values ( \
            "-0.1, -0.07, -0.25", \
            "-0.056, -0.099, -0.18", \
            "-0.021, -0.054, -0.13" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 1.5");
          index_2 ("0.05, 0.4, 1.5");
          values ( \
            "-0.034, -0.05, -0.26", \
            "-0.03, 0.013, -0.16", \
            "0.2, 0.16, 0.004" \
          );
        }
      }
    }
  }
}
