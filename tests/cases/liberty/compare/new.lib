library (compare_new) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40, 160");
    index_2 ("1, 4, 16");
  }
  lu_table_template (constraint_template_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 40, 160");
    index_2 ("10, 40, 160");
  }
  lu_table_template (delay_template_3) {
    variable_1 : input_net_transition;
    index_1 ("10, 40, 160");
  }
  cell (FLOPA) {
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.5235;
      rise_capacitance : 0.51;
      fall_capacitance : 0.5185;
    }
    pin (D) {
      direction : input;
      capacitance : 0.61;
      rise_capacitance : 0.6;
      fall_capacitance : 0.6125;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          values ("12.1, 9.3, 4.2", "16.3, 12.2, 6.8", "24.4, 20.9, 13.5");
        }
        fall_constraint (constraint_template_3x3) {
          values ("3.2, 0.8, -5.6", "6.1, 2.4, -3.3", "14.8, 10.2, 2.4");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x3) {
          values ("-4.1, -2.2, 1.9", "-6.3, -4.0, 0.4", "-11.2, -8.7, -3.5");
        }
        fall_constraint (constraint_template_3x3) {
          values ("2.5, 4.6, 9.8", "0.7, 2.9, 8.1", "-3.4, -1.2, 5.3");
        }
      }
    }
    pin (SE) {
      direction : input;
      capacitance : 0.45;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 4, 16");
          values ("21.1, 24.3, 37.8", "23.6, 28.15, 41.2", "31.4, 35.7, 51.9");
        }
        cell_fall (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 4, 16");
          values ("20.2, 22.5, 35.1", "21.9, 26.0, 39.4", "29.3, 33.8, 48.6");
        }
        rise_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 4, 16");
          values ("8.4, 14.9, 40.2", "12.7, 18.3, 41.1", "30.5, 36.7, 58.9");
        }
        fall_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 4, 15");
          values ("7.9, 13.2, 35.8", "11.8, 16.4, 39.1", "27.6, 32.1, 52.6");
        }
      }
    }
  }
  cell (LATCHB) {
    pin (D) {
      direction : input;
      capacitance : 0.483;
    }
    pin (G) {
      direction : input;
      capacitance : 0.55;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.326;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "G";
        timing_type : rising_edge;
        cell_rise (delay_template_3x3) {
          values ("30.2, 34.6, 48.1", "33.5, 37.9, 52.9", "41.8, 46.3, 60.4");
        }
      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          values ("25.3, 29.8, 43.2", "28.6, 33.1, 46.7", "36.2, 41.5, 55.6");
        }
        fall_transition (delay_template_3x3) {
          values ("8.2, 13.7, 38.3", "12.1, 17.5, 40.8", "28.3, 33.4, 55.1");
        }
      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        when : "(G | EN)";
        cell_rise (delay_template_3x3) {
          values ("26.1, 30.4, 44.0", "29.2, 33.8, 47.5", "37.7, 41.8, 56.3");
        }
      }
    }
  }
  cell (BUFD) {
    pin (A) {
      direction : input;
      capacitance : 0.41;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template_3) {
          values ("5.1, 7.9, 12.9");
        }
      }
    }
  }
  cell (INVC) {
    pin (A) {
      direction : input;
      capacitance : 0.66;
    }
  }
}
