/* cells for the characteriser's arc planning: a flip-flop with a clock and a clear arc, a latch
   with a combinational arc, one arc whose tables disagree on their grid, one arc with a when
   condition, and a cell with no state */
library (plans) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.001, 0.02, 0.3");
  }
  cell (flop) {
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
        rise_transition (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
        cell_fall (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
        fall_transition (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_2x3) {
          index_2 ("0.001, 0.05, 0.3");
          values ("1, 2, 3", "4, 5, 6");
        }
        fall_transition (delay_2x3) {
          index_2 ("0.001, 0.05, 0.3");
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
  }
  cell (latch) {
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
        cell_fall (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
    pin (D) {
      direction : input;
    }
    pin (GATE) {
      direction : input;
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
  }
  cell (mixed_grid) {
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
        rise_transition (delay_2x3) {
          index_1 ("0.1, 0.5");
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
    pin (CLK) {
      direction : input;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (with_when) {
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        when : "D";
        cell_rise (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
    pin (CLK) {
      direction : input;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (inverter) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
}
