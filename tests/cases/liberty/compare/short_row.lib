library (compare_short_row) {
  capacitive_load_unit (1, ff);
  time_unit : "1ps";
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40, 160");
    index_2 ("1, 4, 16");
  }
  cell (FLOPA) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template_3x3) {
          values ("20.1, 24.3, 37.8", "23.6, 27.9", "31.4, 35.7, 49.9");
        }
      }
    }
  }
}
