library (compare_old) {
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
      capacitance : 0.52;
      rise_capacitance : 0.51;
      fall_capacitance : 0.52;
    }
    pin (D) {
      direction : input;
      capacitance : 0.61;
      rise_capacitance : 0.6;
      fall_capacitance : 0.61;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          values ("12.1, 9.3, 4.2", "15.7, 12.2, 6.8", "24.4, 20.9, 13.5");
        }
        fall_constraint (constraint_template_3x3) {
          values ("3.2, 0, -5.6", "6.1, 2.4, -3.3", "14.8, 10.2, 2.7");
        }
      }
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
          values ("20.1, 24.3, 37.8", "23.6, 27.9, 41.2", "31.4, 35.7, 49.9");
        }
        cell_fall (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 4, 16");
          values ("18.2, 22.5, 35.1", "21.9, 26.0, 39.4", "29.3, 33.8, 47.6");
        }
        rise_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 4, 16");
          values ("8.4, 14.9, 40.2", "12.7, 18.3, 43.6", "30.5, 35.2, 58.9");
        }
        fall_transition (delay_template_3x3) {
          index_1 ("10, 40, 160");
          index_2 ("1, 4, 16");
          values ("7.9, 13.2, 36.5", "11.8, 16.4, 39.9", "27.6, 32.1, 53.3");
        }
      }
    }
  }
  cell (LATCHB) {
    pin (D) {
      direction : input;
      capacitance : 0.48;
    }
    pin (G) {
      direction : input;
      capacitance : 0.55;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.33;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "G";
        timing_type : rising_edge;
        cell_rise (delay_template_3x3) {
          values ("30.2, 34.6, 48.1", "33.5, 37.9, 51.7", "41.8, 46.3, 60.4");
        }
        rise_transition (delay_template_3x3) {
          values ("9.1, 15.6, 41.3", "13.4, 19.2, 44.8", "31.7, 36.9, 60.2");
        }
      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          values ("25.3, 29.8, 43.2", "28.6, 33.1, 46.7", "36.9, 41.5, 55.6");
        }
        fall_transition (delay_template_3x3) {
          values ("8.2, 13.7, 37.4", "12.1, 17.5, 40.8", "28.3, 33.4, 55.1");
        }
      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        when : "(G | EN)";
        cell_rise (delay_template_3x3) {
          values ("26.1, 30.4, 44.0", "29.2, 33.8, 47.5", "37.7, 42.2, 56.3");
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
          values ("5.1, 7.3, 12.9");
        }
      }
    }
  }
  cell (GONE) {
    pin (A) {
      direction : input;
      capacitance : 0.7;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template_3x3) {
          values ("6.2, 9.8, 21.4", "9.5, 13.1, 24.9", "17.3, 21.6, 33.8");
        }
      }
    }
  }
}
