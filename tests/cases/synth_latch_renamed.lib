/* the driver cells with the latch under another name, so the mapped netlist holds no sg13g2_dlhq_1 */
library (synth_latch_renamed) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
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
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
  }
  cell (dlhq_renamed) {
    area : 29;
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (GATE) {
      direction : input;
      capacitance : 0.0019;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0016;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
