/* Hand-made test input for the Liberty reader: a 3x3 table whose corners all differ. */
library ("small") {
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  lu_table_template ("slew_by_load") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 1.0");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template ("load_by_slew") {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.01, 0.1");
    index_2 ("0.1, 0.5, 1.0");
  }
  cell ("small_cell") {
    pin ("Q") {
      direction : output;
      timing () {
        related_pin : "CLK";
        cell_rise ("slew_by_load") {
          values ("1.0, 2.0, 4.0", \
                  "3.0, 5.0, 9.0", \
                  "6.0, 10.0, 20.0");
        }
        cell_fall ("load_by_slew") {
          values ("1.0, 3.0, 6.0", \
                  "2.0, 5.0, 10.0", \
                  "4.0, 9.0, 20.0");
        }
      }
    }
  }
}
