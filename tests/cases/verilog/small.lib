/* one-cell library for the specify interpolation tests */
library (small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.01, 0.03, 0.09");
  }
  cell (INV_X1) {
    area : 7.2576;
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          values ( \
            "0.20, 0.30, 0.60", \
            "0.40, 0.70, 1.30" \
          );
        }
        cell_fall (delay_2x3) {
          values ("0.10, 0.20, 0.50", "0.30, 0.50, 0.90");
        }
      }
    }
  }
}
