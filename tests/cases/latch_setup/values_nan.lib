/* --------------------------------------------------------------------------
 * values_nan.lib    Latch setup arc with a value that is not finite
 * -------------------------------------------------------------------------- */
library (case_latch) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.5, 2");
    index_2 ("0.02, 0.5, 2");
  }
  cell (sg13g2_dlhq_1) {
    area : 1;
    pin (D) {
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("-0.3, -0.2, -0.1", "-0.4, -0.3, -0.2", "-0.5, -0.4, -0.3");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.6, -0.5, -0.4", "-0.7, -0.6, -0.5", "-0.8, -0.7, -0.6");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("0.21, 0.22, 0.23", "0.31, nan, 0.33", "0.41, 0.42, 0.43");
        }
        fall_constraint (constraint_3x3) {
          values ("0.11, 0.12, 0.13", "0.16, 0.17, 0.18", "0.19, 0.24, 0.29");
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      capacitance : 0.002;
    }
  }
}
