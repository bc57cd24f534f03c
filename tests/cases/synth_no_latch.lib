/* the driver flip-flop without the latch, so the shift register's latch stage has no cell to map to */
library (synth_no_latch) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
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
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.4");
    index_2 ("0.002, 0.02, 0.1");
  }
  lu_table_template (constraint_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.05, 0.4");
  }
  cell (sg13g2_dfrbp_1) {
    area : 48;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0021;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0017;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2) {
          values ("0.08, 0.12");
        }
        fall_constraint (constraint_2) {
          values ("0.10, 0.15");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x3) {
          values ("0.21, 0.29, 0.62", "0.26, 0.34, 0.68");
        }
        cell_fall (delay_2x3) {
          values ("0.24, 0.31, 0.58", "0.30, 0.37, 0.65");
        }
        rise_transition (delay_2x3) {
          values ("0.04, 0.12, 0.52", "0.05, 0.13, 0.53");
        }
        fall_transition (delay_2x3) {
          values ("0.03, 0.09, 0.41", "0.04, 0.10, 0.42");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x3) {
          values ("0.18, 0.25, 0.55", "0.22, 0.29, 0.60");
        }
        fall_transition (delay_2x3) {
          values ("0.03, 0.09, 0.41", "0.04, 0.10, 0.42");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x3) {
          values ("0.27, 0.35, 0.69", "0.32, 0.40, 0.74");
        }
        cell_fall (delay_2x3) {
          values ("0.25, 0.33, 0.63", "0.31, 0.39, 0.70");
        }
        rise_transition (delay_2x3) {
          values ("0.04, 0.12, 0.52", "0.05, 0.13, 0.53");
        }
        fall_transition (delay_2x3) {
          values ("0.03, 0.09, 0.41", "0.04, 0.10, 0.42");
        }
      }
    }
  }
}
