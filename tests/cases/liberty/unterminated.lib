/* The direction of Q has no closing quote. */
library (unterminated) {
  time_unit : "1ns";
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174");
    index_2 ("0.001, 0.0234, 0.108");
  }
  cell (case_one_1) {
    area : 10.8864;
    pin (Q) {
      direction : "output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x3) {
          values ( \
            "0.21, 0.25, 0.33", \
            "0.23, 0.27, 0.35" \
          );
        }
      }
    }
  }
}
