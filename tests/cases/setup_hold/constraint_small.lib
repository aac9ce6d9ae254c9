/* Hand-made test input for constraint lookup: one 3x3 surface whose corners all differ. */
/* Setup holds it with the clock's slew as index_1, hold the same surface swapped.       */
library ("constraint_small") {
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  lu_table_template ("related_by_constrained") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.5, 1.5");
    index_2 ("0.02, 0.3, 1.2");
  }
  lu_table_template ("constrained_by_related") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.3, 1.2");
    index_2 ("0.01, 0.5, 1.5");
  }
  lu_table_template ("slew_by_load") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 1.0");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell ("small_flop") {
    pin ("D") {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("related_by_constrained") {
          values (" 0.10, 0.16, 0.31", \
                  " 0.04, 0.12, 0.22", \
                  "-0.01, 0.07, 0.19");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constrained_by_related") {
          values ("0.10, 0.04, -0.01", \
                  "0.16, 0.12,  0.07", \
                  "0.31, 0.22,  0.19");
        }
      }
    }
    pin ("Q") {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise ("slew_by_load") {
          values ("1.0, 2.0, 4.0", \
                  "3.0, 5.0, 9.0", \
                  "6.0, 10.0, 20.0");
        }
      }
    }
  }
}
