/* compare_opal: a small library for tests/test_compare_timing.py, 3 x 3 tables */
library (compare_opal) {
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
  cell (opal_mux2_1) {
    area : 16.128;
    cell_leakage_power : 210;
    leakage_power () {
      value : 100;
      when : "!S";
    }
    leakage_power () {
      value : 300;
      when : "S";
    }
    pin (A0) {
      direction : input;
      capacitance : 0.003;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.003;
    }
    pin (S) {
      direction : input;
      capacitance : 0.006;
    }
    pin (Y) {
      direction : output;
      function : "(!S&A0)|(S&A1)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.5", "0.3, 0.4, 0.7", "0.9, 1, 1.3");
        }
        rise_transition (delay_3x3) {
          values ("0.1, 0.2, 0.5", "0.3, 0.4, 0.7", "0.9, 1, 1.3");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.5", "0.3, 0.4, 0.7", "0.9, 1, 1.3");
        }
        fall_transition (delay_3x3) {
          values ("0.1, 0.2, 0.5", "0.3, 0.4, 0.7", "0.9, 1, 1.3");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.5", "0.3, 0.4, 0.7", "0.9, 1, 1.3");
        }
        rise_transition (delay_3x3) {
          values ("0.1, 0.2, 0.5", "0.3, 0.4, 0.7", "0.9, 1, 1.3");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.5", "0.3, 0.4, 0.7", "0.9, 1, 1.3");
        }
        fall_transition (delay_3x3) {
          values ("0.1, 0.2, 0.5", "0.3, 0.4, 0.7", "0.9, 1, 1.3");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.5", "0.3, 0.4, 0.7", "0.9, 1, 1.3");
        }
        rise_transition (delay_3x3) {
          values ("0.1, 0.2, 0.5", "0.3, 0.4, 0.7", "0.9, 1, 1.3");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.5", "0.3, 0.4, 0.7", "0.9, 1, 1.3");
        }
        fall_transition (delay_3x3) {
          values ("0.1, 0.2, 0.5", "0.3, 0.4, 0.7", "0.9, 1, 1.3");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_3x3) {
          values ("0.004, 0.004, 0.004", "0.004, 0.004, 0.004", "0.004, 0.004, 0.004");
        }
        fall_power (energy_3x3) {
          values ("0.003, 0.003, 0.003", "0.003, 0.003, 0.003", "0.003, 0.003, 0.003");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_3x3) {
          values ("0.004, 0.004, 0.004", "0.004, 0.004, 0.004", "0.004, 0.004, 0.004");
        }
        fall_power (energy_3x3) {
          values ("0.003, 0.003, 0.003", "0.003, 0.003, 0.003", "0.003, 0.003, 0.003");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_3x3) {
          values ("0.004, 0.004, 0.004", "0.004, 0.004, 0.004", "0.004, 0.004, 0.004");
        }
        fall_power (energy_3x3) {
          values ("0.003, 0.003, 0.003", "0.003, 0.003, 0.003", "0.003, 0.003, 0.003");
        }
      }
    }
  }
}
