library (adkin_case) {
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("0.72, 1.44");
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    pin (QN) {
      timing () {
        related_pin : CLK;
        cell_rise (delay_template_2x2) {
          values ( \
            "10.5, 11.25", \
            "12.0, 1.3e-" \
          );
        }
      }
    }
  }
}
