/* the CI driver arcs at 1.449 ns rise and 1.249 ns fall everywhere, whose mean of 1.349 ns puts the Elmore share of the first fixed withheld point just below 0.2 */
library (withheld_test) {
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
  lu_table_template (delay_template_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.005, 0.012, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_dfrbp_1) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template_7x9) {
          values ( \
            "1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449", \
            "1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449", \
            "1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449", \
            "1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449", \
            "1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449", \
            "1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449", \
            "1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449" \
          );
        }
        cell_fall (delay_template_7x9) {
          values ( \
            "1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249", \
            "1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249", \
            "1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249", \
            "1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249", \
            "1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249", \
            "1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249", \
            "1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0017203837584216662;
    }
  }
  cell (sg13g2_dlhq_1) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        cell_rise (delay_template_7x9) {
          values ( \
            "1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449", \
            "1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449", \
            "1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449", \
            "1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449", \
            "1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449", \
            "1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449", \
            "1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449, 1.449" \
          );
        }
        cell_fall (delay_template_7x9) {
          values ( \
            "1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249", \
            "1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249", \
            "1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249", \
            "1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249", \
            "1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249", \
            "1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249", \
            "1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249, 1.249" \
          );
        }
      }
    }
  }
}
