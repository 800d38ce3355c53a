/* opal-slice test case: opal_einvn_1 in the characteriser's form, 3 x 3 tables, each
   a + b * slew + c * load (ns, pF) times 1, a, b, c in the comments below */
library (opal_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.8");
    index_2 ("0.005, 0.02, 0.08");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.8");
    index_2 ("0.005, 0.02, 0.08");
  }
  cell (opal_einvn_1) {
    area : 16.128;
    cell_leakage_power : 100;
    leakage_power () {
      value : 80;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 90;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 120;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 110;
      when : "A&TE_B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      capacitance : 0.0018;
      rise_capacitance : 0.0017;
      fall_capacitance : 0.0019;
      max_capacitance : 0.08;
      /* A: rise 0.02 0.2 3, fall 0.01 0.2 2, transitions 0.01 0.1 5 and 0.01 0.1 4 */
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.045, 0.09, 0.27", "0.075, 0.12, 0.3", "0.195, 0.24, 0.42");
        }
        rise_transition (delay_3x3) {
          values ("0.04, 0.115, 0.415", "0.055, 0.13, 0.43", "0.115, 0.19, 0.49");
        }
        cell_fall (delay_3x3) {
          values ("0.03, 0.06, 0.18", "0.06, 0.09, 0.21", "0.18, 0.21, 0.33");
        }
        fall_transition (delay_3x3) {
          values ("0.035, 0.095, 0.335", "0.05, 0.11, 0.35", "0.11, 0.17, 0.41");
        }
      }
      /* enable: Z to 1 0.03 0.2 3, Z to 0 0.025 0.2 2, transitions as A's */
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_3x3) {
          values ("0.055, 0.1, 0.28", "0.085, 0.13, 0.31", "0.205, 0.25, 0.43");
        }
        rise_transition (delay_3x3) {
          values ("0.04, 0.115, 0.415", "0.055, 0.13, 0.43", "0.115, 0.19, 0.49");
        }
        cell_fall (delay_3x3) {
          values ("0.045, 0.075, 0.195", "0.075, 0.105, 0.225", "0.195, 0.225, 0.345");
        }
        fall_transition (delay_3x3) {
          values ("0.035, 0.095, 0.335", "0.05, 0.11, 0.35", "0.11, 0.17, 0.41");
        }
      }
      /* disable: 0 to Z 0.015 0.1 0, 1 to Z 0.004 0.02 0, transitions repeat them */
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x3) {
          values ("0.02, 0.02, 0.02", "0.035, 0.035, 0.035", "0.095, 0.095, 0.095");
        }
        rise_transition (delay_3x3) {
          values ("0.02, 0.02, 0.02", "0.035, 0.035, 0.035", "0.095, 0.095, 0.095");
        }
        cell_fall (delay_3x3) {
          values ("0.005, 0.005, 0.005", "0.008, 0.008, 0.008", "0.02, 0.02, 0.02");
        }
        fall_transition (delay_3x3) {
          values ("0.005, 0.005, 0.005", "0.008, 0.008, 0.008", "0.02, 0.02, 0.02");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          values ("0.003, 0.003, 0.003", "0.003, 0.003, 0.003", "0.003, 0.003, 0.003");
        }
        fall_power (energy_3x3) {
          values ("0.001, 0.001, 0.001", "0.001, 0.001, 0.001", "0.001, 0.001, 0.001");
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_3x3) {
          values ("0.005, 0.005, 0.005", "0.005, 0.005, 0.005", "0.005, 0.005, 0.005");
        }
        fall_power (energy_3x3) {
          values ("0.004, 0.004, 0.004", "0.004, 0.004, 0.004", "0.004, 0.004, 0.004");
        }
      }
    }
  }
}
