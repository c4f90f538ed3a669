/* --------------------------------------------------------------------------
 * hoshake_ac2p_1.lib    Hand-written test input, made-up table values
 * --------------------------------------------------------------------------
 * P only raises Q, so its group holds cell_rise alone.
 */
library (hoshake_ac2p_1_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (hoshake_ac2p_1_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
  }
  cell (hoshake_ac2p_1) {
    area : 13.608;
    statetable ("A P", "IQ") {
      table : "L - : - : L ,\
               H H : - : H ,\
               H L : - : N ";
    }
    pin (IQ) {
      direction : "internal";
      internal_node : "IQ";
    }
    pin (Q) {
      direction : "output";
      max_capacitance : 0.3;
      state_function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "P";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0929, 0.1213, 0.1393", \
            "0.1109, 0.1498, 0.1693", \
            "0.1318, 0.1813, 0.2052" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0650, 0.0849, 0.0975", \
            "0.0776, 0.1049, 0.1185", \
            "0.0923, 0.1269, 0.1437" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0678, 0.0885, 0.1016", \
            "0.0809, 0.1093, 0.1235", \
            "0.0962, 0.1323, 0.1497" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0474, 0.0620, 0.0712", \
            "0.0566, 0.0765, 0.0865", \
            "0.0673, 0.0926, 0.1048" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!P";
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0633, 0.0827, 0.0950", \
            "0.0756, 0.1021, 0.1154", \
            "0.0898, 0.1235, 0.1399" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0443, 0.0579, 0.0665", \
            "0.0529, 0.0715, 0.0808", \
            "0.0629, 0.0865, 0.0979" \
          );
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0835, 0.1091, 0.1253", \
            "0.0997, 0.1347, 0.1522", \
            "0.1185, 0.1630, 0.1845" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0585, 0.0764, 0.0877", \
            "0.0698, 0.0943, 0.1065", \
            "0.0830, 0.1141, 0.1292" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0036;
    }
    pin (P) {
      direction : "input";
      capacitance : 0.0027;
    }
  }
}
