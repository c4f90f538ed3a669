/* --------------------------------------------------------------------------
 * hoshake_c2r_1.lib    Hand-written test input, made-up table values
 * --------------------------------------------------------------------------
 * The RESET_B fall entries at the grid point differ between its two groups.
 */
library (hoshake_c2r_1_typ_1p20V_25C) {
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
  operating_conditions (hoshake_c2r_1_typ_1p20V_25C) {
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
  cell (hoshake_c2r_1) {
    area : 19.9584;
    statetable ("A B RESET_B", "IQ") {
      table : "- - L : - : L ,\
               H H H : - : H ,\
               L L H : - : L ,\
               H L H : - : N ,\
               L H H : - : N ";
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
        when : "B&RESET_B";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0944, 0.1234, 0.1416", \
            "0.1127, 0.1523, 0.1721", \
            "0.1340, 0.1843, 0.2087" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0661, 0.0864, 0.0991", \
            "0.0789, 0.1066, 0.1205", \
            "0.0938, 0.1290, 0.1461" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B&RESET_B";
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0860, 0.1123, 0.1290", \
            "0.1026, 0.1387, 0.1567", \
            "0.1221, 0.1678, 0.1900" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0602, 0.0786, 0.0903", \
            "0.0718, 0.0971, 0.1097", \
            "0.0854, 0.1175, 0.1330" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&RESET_B";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0999, 0.1305, 0.1498", \
            "0.1192, 0.1611, 0.1820", \
            "0.1418, 0.1949, 0.2207" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0699, 0.0913, 0.1049", \
            "0.0834, 0.1128, 0.1274", \
            "0.0992, 0.1365, 0.1545" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&RESET_B";
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0894, 0.1168, 0.1341", \
            "0.1067, 0.1442, 0.1629", \
            "0.1269, 0.1745, 0.1976" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0626, 0.0818, 0.0939", \
            "0.0747, 0.1009, 0.1141", \
            "0.0888, 0.1221, 0.1383" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&B";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.1057, 0.1381, 0.1586", \
            "0.1262, 0.1705, 0.1927", \
            "0.1500, 0.2063, 0.2336" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0740, 0.0967, 0.1110", \
            "0.0883, 0.1193, 0.1349", \
            "0.1050, 0.1444, 0.1635" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0737, 0.0963, 0.1106", \
            "0.0880, 0.1189, 0.1344", \
            "0.1046, 0.1439, 0.1629" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0516, 0.0674, 0.0774", \
            "0.0616, 0.0832, 0.0940", \
            "0.0732, 0.1007, 0.1140" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&!B";
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0791, 0.1034, 0.1187", \
            "0.0944, 0.1276, 0.1442", \
            "0.1123, 0.1544, 0.1748" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.0554, 0.0723, 0.0831", \
            "0.0661, 0.0893, 0.1009", \
            "0.0786, 0.1081, 0.1224" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0031;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0029;
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.0024;
    }
  }
}
