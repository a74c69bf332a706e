library (edit_a) {
  define (drive_class, cell, string);
  comment : "library A";
  revision : "1.0";
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (constraint_template_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10");
    index_2 ("5, 10");
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    drive_class : "x1";
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.47;
    }
    pin (D) {
      direction : input;
      capacitance : 0.56;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("5, 10");
          index_2 ("5, 10");
          values ("9.7, 8.1", "11, 9.4");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("5, 10");
          index_2 ("5, 10");
          values ("-4.4, -3.5", "-5.9, -5.1");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
  }
  cell (DFFHQNx2_ASAP7_75t_R) {
    area : 0.30618;
    drive_class : "x2";
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.48;
    }
    pin (D) {
      direction : input;
      capacitance : 0.56;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x2) {
          index_1 ("5, 10");
          index_2 ("5, 10");
          values ("-4.2, -3.3", "-5.7, -4.9");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
  }
  cell (DHLx1_ASAP7_75t_R) {
    area : 0.2187;
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
