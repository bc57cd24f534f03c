/* reset arc of sg13g2_dfrbp_1 on a 3 x 3 grid whose values all differ, for the side-state bench tests */
library (side_states_small) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (grid_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.001, 0.005, 0.02");
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (grid_3x3) {
          values ( \
            "0.20, 0.23, 0.31", \
            "0.24, 0.28, 0.37", \
            "0.29, 0.34, 0.45" \
          );
        }
        rise_transition (grid_3x3) {
          values ( \
            "0.030, 0.050, 0.110", \
            "0.032, 0.054, 0.116", \
            "0.036, 0.060, 0.126" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        when : "CLK";
        cell_rise (grid_3x3) {
          values ( \
            "9.0, 9.0, 9.0", \
            "9.0, 9.0, 9.0", \
            "9.0, 9.0, 9.0" \
          );
        }
        rise_transition (grid_3x3) {
          values ( \
            "9.0, 9.0, 9.0", \
            "9.0, 9.0, 9.0", \
            "9.0, 9.0, 9.0" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (grid_3x3) {
          values ( \
            "0.20, 0.23, 0.31", \
            "0.24, 0.28, 0.37", \
            "0.29, 0.34, 0.45" \
          );
        }
        fall_transition (grid_3x3) {
          values ( \
            "0.030, 0.050, 0.110", \
            "0.032, 0.054, 0.116", \
            "0.036, 0.060, 0.126" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (grid_3x3) {
          values ("0.3, 0.3, 0.3", "0.3, 0.3, 0.3", "0.3, 0.3, 0.3");
        }
        fall_transition (grid_3x3) {
          values ("0.1, 0.1, 0.1", "0.1, 0.1, 0.1", "0.1, 0.1, 0.1");
        }
      }
    }
  }
}
