/* small library for the Liberty reader and the table lookup tests */
library (small) {
  delay_model : table_lookup;
  comment : "a quoted string that runs \
on over two lines";
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 45;
  output_threshold_pct_rise : 55;
  output_threshold_pct_fall : 40;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 30;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 70;
  slew_derate_from_library : 0.5;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  vendor_group (anything) {
    vendor_attribute : 3;
    vendor_list (1, "two", 3);
    vendor_inner () {
      deeper : yes;
    }
  }
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template (load_first_2x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.05");
    index_2 ("0.1, 0.4");
  }
  lu_table_template (slew_3) {
    variable_1 : input_net_transition;
    index_1 ("0.1, 0.2, 0.4");
  }
  lu_table_template (constraint_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.1, 0.4");
  }
  power_lut_template (power_2) {
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.4");
  }
  cell (dff) {
    area : 10;
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.05");
          values ( \
            "1.0, 1.5, 2.5", \
            "1.2, 1.9, 3.1", \
            "1.8, 2.6, 4.4" \
          );
        }
        cell_fall (load_first_2x2) {
          values ("2.0, 2.6", "3.0, 4.2");
        }
        rise_transition (slew_3) {
          values ("0.05, 0.08, 0.14");
        }
        fall_transition (scalar) {
          values ("0.07");
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : clear;
        when : "!CK";
        cell_fall (slew_3) {
          values ("0.3, 0.4, 0.6");
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (power_2) {
          values ("1, 2");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (slew_3) {
          values ("0.2, 0.3, 0.5");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_2) {
          values ("0.03, 0.05");
        }
      }
    }
    pin (CK, RN) {
      direction : input;
      capacitance : 0.003;
    }
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
      clear : "!RN";
    }
  }
  cell (dlatch) {
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "G";
        timing_sense : positive_unate;
        timing_type : rising_edge;
        cell_rise (slew_3) {
          values ("0.1, 0.2, 0.3");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (slew_3) {
          values ("0.11, 0.21, 0.31");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
    }
    pin (G) {
      direction : input;
      capacitance : 0.0015;
    }
    latch (IQ, IQN) {
      enable : "G";
      data_in : "D";
    }
  }
  cell (dffn) {
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (CKN) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    ff (IQ, IQN) {
      clocked_on : "!CKN";
      next_state : "D";
    }
  }
  cell (inv) {
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
