/* an output with two rising_edge timing groups, which the ladder bench's driver model refuses */
library (two_edges) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  voltage_unit : "1V";
  nom_voltage : 1.2;
  cell (dff2) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
      }
      timing () {
        related_pin : "CK2";
        timing_type : rising_edge;
      }
    }
    pin (CK) {
      direction : input;
      capacitance : 0.002;
    }
    pin (CK2) {
      direction : input;
      capacitance : 0.002;
    }
  }
}
