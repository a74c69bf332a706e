/* NAND2x1 and NOR2x1 for the mapping tests. Every number below is made up, and
   the header carries the units, thresholds and nominal conditions of our TT
   library so that python -m adkin lib merge takes the two cells next to it. */
library (adkin_mapping_synthetic) {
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
  lu_table_template (synthetic_delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100");
    index_2 ("1, 10");
  }
  cell (NAND2x1_ASAP7_75t_R) {
    area : 0.1;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 320;
      capacitance : 0.6;
      rise_capacitance : 0.6;
      fall_capacitance : 0.6;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 320;
      capacitance : 0.6;
      rise_capacitance : 0.6;
      fall_capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (synthetic_delay_2x2) {
          values ("10, 30", "20, 40");
        }
        rise_transition (synthetic_delay_2x2) {
          values ("10, 50", "40, 80");
        }
        cell_fall (synthetic_delay_2x2) {
          values ("12, 35", "22, 45");
        }
        fall_transition (synthetic_delay_2x2) {
          values ("12, 60", "45, 90");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (synthetic_delay_2x2) {
          values ("11, 31", "21, 41");
        }
        rise_transition (synthetic_delay_2x2) {
          values ("11, 51", "41, 81");
        }
        cell_fall (synthetic_delay_2x2) {
          values ("13, 36", "23, 46");
        }
        fall_transition (synthetic_delay_2x2) {
          values ("13, 61", "46, 91");
        }
      }
    }
  }
  cell (NOR2x1_ASAP7_75t_R) {
    area : 0.1;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 320;
      capacitance : 0.7;
      rise_capacitance : 0.7;
      fall_capacitance : 0.7;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 320;
      capacitance : 0.7;
      rise_capacitance : 0.7;
      fall_capacitance : 0.7;
    }
    pin (Y) {
      direction : output;
      function : "!(A | B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (synthetic_delay_2x2) {
          values ("15, 45", "30, 60");
        }
        rise_transition (synthetic_delay_2x2) {
          values ("15, 75", "60, 120");
        }
        cell_fall (synthetic_delay_2x2) {
          values ("9, 25", "18, 34");
        }
        fall_transition (synthetic_delay_2x2) {
          values ("9, 45", "35, 70");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (synthetic_delay_2x2) {
          values ("16, 46", "31, 61");
        }
        rise_transition (synthetic_delay_2x2) {
          values ("16, 76", "61, 121");
        }
        cell_fall (synthetic_delay_2x2) {
          values ("10, 26", "19, 35");
        }
        fall_transition (synthetic_delay_2x2) {
          values ("10, 46", "36, 71");
        }
      }
    }
  }
}
