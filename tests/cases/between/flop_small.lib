/* Hand-made test input for the checks between grid points: setup and hold of D and the */
/* CLK minimum pulse width of one flop, every table with corners that all differ.        */
library ("between_small") {
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  lu_table_template ("constraint_3x3") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.5, 1.5");
    index_2 ("0.02, 0.3, 1.2");
  }
  lu_table_template ("pulse_4") {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.1, 0.6, 1.5");
  }
  cell ("small_flop") {
    pin ("CLK") {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint ("pulse_4") {
          index_1 ("0.01, 0.1, 0.6, 1.5");
          values ("0.16, 0.18, 0.35, 0.45");
        }
        fall_constraint ("pulse_4") {
          index_1 ("0.01, 0.1, 0.6, 1.5");
          values ("0.24, 0.26, 0.60, 0.92");
        }
      }
    }
    pin ("D") {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_3x3") {
          values (" 0.10, 0.16, 0.31", \
                  " 0.04, 0.12, 0.22", \
                  "-0.01, 0.07, 0.19");
        }
        fall_constraint ("constraint_3x3") {
          values (" 0.14, 0.20, 0.35", \
                  " 0.08, 0.16, 0.26", \
                  " 0.03, 0.11, 0.23");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("constraint_3x3") {
          values ("-0.10, -0.16, -0.31", \
                  "-0.04, -0.12, -0.22", \
                  " 0.01, -0.07, -0.19");
        }
        fall_constraint ("constraint_3x3") {
          values ("-0.13, -0.19, -0.34", \
                  "-0.07, -0.15, -0.25", \
                  "-0.02, -0.10, -0.22");
        }
      }
    }
    pin ("Q") {
      direction : output;
    }
  }
}
