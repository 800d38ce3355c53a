/* compare_kit: a small library for tests/test_compare_timing.py, 3 x 3 tables */
library (compare_kit) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15, 0.6");
    index_2 ("0.005, 0.015, 0.06");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15, 0.6");
    index_2 ("0.005, 0.015, 0.06");
  }
  cell (sg13g2_mux2_1) {
    area : 16.128;
    cell_leakage_power : 310;
    leakage_power () {
      value : 200;
      when : "!S";
    }
    leakage_power () {
      value : 200;
      when : "S";
    }
    leakage_power () {
      value : 500;
      when : "A0";
    }
    pin (A0) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (S) {
      direction : input;
      capacitance : 0.004;
    }
    pin (X) {
      direction : output;
      function : "(!S&A0)|(S&A1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.2, 0.4, 1", "0.6, 0.8, 1.4", "1.8, 2, 2.6");
        }
        rise_transition (delay_3x3) {
          values ("0.2, 0.4, 1", "0.6, 0.8, 1.4", "1.8, 2, 2.6");
        }
        cell_fall (delay_3x3) {
          values ("0.2, 0.4, 1", "0.6, 0.8, 1.4", "1.8, 2, 2.6");
        }
        fall_transition (delay_3x3) {
          values ("0.2, 0.4, 1", "0.6, 0.8, 1.4", "1.8, 2, 2.6");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.2, 0.4, 1", "0.6, 0.8, 1.4", "1.8, 2, 2.6");
        }
        rise_transition (delay_3x3) {
          values ("0.2, 0.4, 1", "0.6, 0.8, 1.4", "1.8, 2, 2.6");
        }
        cell_fall (delay_3x3) {
          values ("0.2, 0.4, 1", "0.6, 0.8, 1.4", "1.8, 2, 2.6");
        }
        fall_transition (delay_3x3) {
          values ("0.2, 0.4, 1", "0.6, 0.8, 1.4", "1.8, 2, 2.6");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.2, 0.4, 1", "0.6, 0.8, 1.4", "1.8, 2, 2.6");
        }
        rise_transition (delay_3x3) {
          values ("0.2, 0.4, 1", "0.6, 0.8, 1.4", "1.8, 2, 2.6");
        }
        cell_fall (delay_3x3) {
          values ("0.2, 0.4, 1", "0.6, 0.8, 1.4", "1.8, 2, 2.6");
        }
        fall_transition (delay_3x3) {
          values ("0.2, 0.4, 1", "0.6, 0.8, 1.4", "1.8, 2, 2.6");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_3x3) {
          values ("0.004, 0.004, 0.004", "0.004, 0.004, 0.004", "0.004, 0.004, 0.004");
        }
        fall_power (energy_3x3) {
          values ("0.006, 0.006, 0.006", "0.006, 0.006, 0.006", "0.006, 0.006, 0.006");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_3x3) {
          values ("0.004, 0.004, 0.004", "0.004, 0.004, 0.004", "0.004, 0.004, 0.004");
        }
        fall_power (energy_3x3) {
          values ("0.006, 0.006, 0.006", "0.006, 0.006, 0.006", "0.006, 0.006, 0.006");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_3x3) {
          values ("0.004, 0.004, 0.004", "0.004, 0.004, 0.004", "0.004, 0.004, 0.004");
        }
        fall_power (energy_3x3) {
          values ("0.006, 0.006, 0.006", "0.006, 0.006, 0.006", "0.006, 0.006, 0.006");
        }
      }
    }
  }
}
