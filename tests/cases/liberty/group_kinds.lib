library (adkin_kinds_case) {
  define (case_footprint, cell, string);
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, ff);
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_max_transition : 320;

  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;

  type (bus2) {
    base_type : array;
    data_type : bit;
    bit_width : 2;
    bit_from : 1;
    bit_to : 0;
    downto : true;
  }

  /* TEMPLATES */
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("1, 4");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 40");
    index_2 ("10, 40");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("1, 4");
  }
  lu_table_template (ramp_2x2) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("10, 40");
    index_2 ("0, 1");
  }
  normalized_driver_waveform (ramp_2x2) {
    driver_waveform_name : "ramp_case";
    index_1 ("10, 40");
    index_2 ("0, 1");
    values ( \
      "1, 14", \
      "4, 54" \
    );
  }

  /* INVERTER */
  cell (INVx1_case) {
    area : 0.05
    case_footprint : "inv";
    cell_leakage_power : 120;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "A";
      value : 1.5e2;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!A";
      value : 90;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      capacitance : 0.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 40;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 14", "12, 19");
        }
        rise_transition (delay_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("6, 15", "21, 28");
        }
        cell_fall (delay_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("7, 13", "11, 17");
        }
        fall_transition (delay_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("5, 12", "18, 24");
        }
      }
    }
  }

  /* FLIP-FLOP */
  cell (DFFHQx1_case) {
    area : 0.3;
    cell_leakage_power : 800;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "!CLK * D";
      value : 850;
      related_pg_pin : VDD;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.6;
      driver_waveform_rise : "ramp_case";
      driver_waveform_fall : "ramp_case";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      capacitance : 0.4;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("10, 40");
          index_2 ("10, 40");
          values ( \
            "20, 16", \
            "30, 25" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("10, 40");
          index_2 ("10, 40");
          values ( \
            "24, 18", \
            "35, 29" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("10, 40");
          index_2 ("10, 40");
          values ("-6, -2", "-15, -9");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("10, 40");
          index_2 ("10, 40");
          values ("-4, 3", "-12, -7");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 40;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("40, 46", "48, 55");
        }
        rise_transition (delay_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("9, 17", "10, 18");
        }
        cell_fall (delay_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("38, 43", "45, 51");
        }
        fall_transition (delay_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 14", "9, 15");
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (power_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("1.2, 1.3", "1.5, 1.7");
        }
        fall_power (power_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("1.1, 1.25", "1.4, 1.6");
        }
      }
    }
  }

  /* LATCH */
  cell (DHLx1_case) {
    area : 0.22;
    cell_leakage_power : 600;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "CLK * !D";
      value : 640;
      related_pg_pin : VDD;
    }
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.55;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      capacitance : 0.45;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("10, 40");
          index_2 ("10, 40");
          values ("22, 17", "33, 27");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("10, 40");
          index_2 ("10, 40");
          values ("26, 19", "37, 31");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("10, 40");
          index_2 ("10, 40");
          values ("-5, -1", "-14, -8");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("10, 40");
          index_2 ("10, 40");
          values ("-3, 2", "-11, -6");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 40;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("34, 40", "42, 49");
        }
        rise_transition (delay_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("7, 16", "20, 27");
        }
        cell_fall (delay_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("32, 37", "39, 45");
        }
        fall_transition (delay_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("6, 13", "17, 23");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("28, 33", "36, 42");
        }
        rise_transition (delay_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("8, 15", "19, 26");
        }
        cell_fall (delay_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("26, 31", "34, 39");
        }
        fall_transition (delay_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("7, 12", "16, 22");
        }
      }
    }
  }

  /* CLOCK GATE */
  cell (ICGx1_case) {
    area : 0.27;
    clock_gating_integrated_cell : latch_posedge_precontrol;
    cell_leakage_power : 900;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "!CLK * ENA * !SE";
      value : 950;
      related_pg_pin : VDD;
    }
    statetable ("CLK ENA SE", "IQ") {
      table : "H - - : - : N, \
               L H - : - : H, \
               L - H : - : H, \
               L L L : - : L";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      capacitance : 0.7;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (ENA) {
      direction : input;
      clock_gate_enable_pin : true;
      capacitance : 0.35;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "!SE";
        sdf_cond : "SE == 1'b0";
        rise_constraint (constraint_2x2) {
          index_1 ("10, 40");
          index_2 ("10, 40");
          values ("18, 14", "28, 23");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("10, 40");
          index_2 ("10, 40");
          values ("21, 15", "32, 26");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        when : "!SE";
        sdf_cond : "SE == 1'b0";
        rise_constraint (constraint_2x2) {
          index_1 ("10, 40");
          index_2 ("10, 40");
          values ("-7, -3", "-16, -10");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("10, 40");
          index_2 ("10, 40");
          values ("-5, 1", "-13, -8");
        }
      }
    }
    pin (SE) {
      direction : input;
      clock_gate_test_pin : true;
      capacitance : 0.3;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      state_function : "CLK & IQ";
      max_capacitance : 40;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("16, 22", "25, 30");
        }
        rise_transition (delay_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("6, 14", "18, 25");
        }
        cell_fall (delay_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("15, 20", "23, 29");
        }
        fall_transition (delay_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ("5, 11", "15, 21");
        }
      }
    }
  }

  /* TWO-BIT BUFFER */
  cell (BUFx1_bus2_case) {
    area : 0.15;
    cell_leakage_power : 300;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "A[0] * !A[1]";
      value : 310;
      related_pg_pin : VDD;
    }
    bus (A) {
      bus_type : bus2;
      direction : input;
      capacitance : 0.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      pin (A[1]) {
        capacitance : 0.52;
      }
      pin (A[0]) {
        capacitance : 0.48;
      }
    }
    bus (Y) {
      bus_type : bus2;
      direction : output;
      max_capacitance : 40;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      pin (Y[1]) {
        function : "A[1]";
        timing () {
          related_pin : "A[1]";
          timing_sense : positive_unate;
          timing_type : combinational;
          cell_rise (delay_2x2) {
            index_1 ("10, 40");
            index_2 ("1, 4");
            values ("14, 20", "22, 27");
          }
          rise_transition (delay_2x2) {
            index_1 ("10, 40");
            index_2 ("1, 4");
            values ("9, 16", "20, 28");
          }
          cell_fall (delay_2x2) {
            index_1 ("10, 40");
            index_2 ("1, 4");
            values ("13, 18", "21, 26");
          }
          fall_transition (delay_2x2) {
            index_1 ("10, 40");
            index_2 ("1, 4");
            values ("8, 13", "17, 24");
          }
        }
      }
      pin (Y[0]) {
        function : "A[0]";
        timing () {
          related_pin : "A[0]";
          timing_sense : positive_unate;
          timing_type : combinational;
          cell_rise (delay_2x2) {
            index_1 ("10, 40");
            index_2 ("1, 4");
            values ("15, 21", "23, 28");
          }
          rise_transition (delay_2x2) {
            index_1 ("10, 40");
            index_2 ("1, 4");
            values ("10, 17", "21, 29");
          }
          cell_fall (delay_2x2) {
            index_1 ("10, 40");
            index_2 ("1, 4");
            values ("12, 17", "20, 25");
          }
          fall_transition (delay_2x2) {
            index_1 ("10, 40");
            index_2 ("1, 4");
            values ("9, 14", "18, 25");
          }
        }
      }
    }
  }
}
