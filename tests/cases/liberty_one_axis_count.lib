library (bad) {
  lu_table_template (slew_2) {
    variable_1 : input_net_transition;
    index_1 ("0.1, 0.2");
  }
  cell (dff) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CK";
        cell_rise (slew_2) {
          values ("1.0, 2.0, 3.0");
        }
      }
    }
  }
}
