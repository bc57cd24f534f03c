/* made-up driver whose delay and slew fall sharply between 0.05 and 0.07 pF, so that Ceff on a
   resistive load swings between both sides of the drop and never settles */
library (ceff_swing) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_2x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.5");
    index_2 ("0.001, 0.05, 0.07, 0.3");
  }
  cell (swing) {
    pin (CLK) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x4) {
          values ("0.4, 0.4, 0.1, 0.1", "0.4, 0.4, 0.1, 0.1");
        }
        rise_transition (delay_2x4) {
          values ("0.6, 0.6, 0.05, 0.05", "0.6, 0.6, 0.05, 0.05");
        }
        cell_fall (delay_2x4) {
          values ("0.4, 0.4, 0.1, 0.1", "0.4, 0.4, 0.1, 0.1");
        }
        fall_transition (delay_2x4) {
          values ("0.6, 0.6, 0.05, 0.05", "0.6, 0.6, 0.05, 0.05");
        }
      }
    }
  }
}
