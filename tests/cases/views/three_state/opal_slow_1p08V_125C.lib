/* opal-slice test case: opal_einvn_1 in the characteriser's form, 3 x 3 tables, each
   a + b * slew + c * load (ns, pF) times 1.5, a, b, c in the comments below */
library (opal_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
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
    cell_leakage_power : 400;
    leakage_power () {
      value : 320;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 360;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 480;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 440;
      when : "A&TE_B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0038;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      capacitance : 0.0019;
      rise_capacitance : 0.0018;
      fall_capacitance : 0.002;
      max_capacitance : 0.08;
      /* A: rise 0.02 0.2 3, fall 0.01 0.2 2, transitions 0.01 0.1 5 and 0.01 0.1 4 */
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.0675, 0.135, 0.405", "0.1125, 0.18, 0.45", "0.2925, 0.36, 0.63");
        }
        rise_transition (delay_3x3) {
          values ("0.06, 0.1725, 0.6225", "0.0825, 0.195, 0.645", "0.1725, 0.285, 0.735");
        }
        cell_fall (delay_3x3) {
          values ("0.045, 0.09, 0.27", "0.09, 0.135, 0.315", "0.27, 0.315, 0.495");
        }
        fall_transition (delay_3x3) {
          values ("0.0525, 0.1425, 0.5025", "0.075, 0.165, 0.525", "0.165, 0.255, 0.615");
        }
      }
      /* enable: Z to 1 0.03 0.2 3, Z to 0 0.025 0.2 2, transitions as A's */
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_3x3) {
          values ("0.0825, 0.15, 0.42", "0.1275, 0.195, 0.465", "0.3075, 0.375, 0.645");
        }
        rise_transition (delay_3x3) {
          values ("0.06, 0.1725, 0.6225", "0.0825, 0.195, 0.645", "0.1725, 0.285, 0.735");
        }
        cell_fall (delay_3x3) {
          values ("0.0675, 0.1125, 0.2925", "0.1125, 0.1575, 0.3375", "0.2925, 0.3375, 0.5175");
        }
        fall_transition (delay_3x3) {
          values ("0.0525, 0.1425, 0.5025", "0.075, 0.165, 0.525", "0.165, 0.255, 0.615");
        }
      }
      /* disable: 0 to Z 0.015 0.1 0, 1 to Z 0.004 0.02 0, transitions repeat them */
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x3) {
          values ("0.03, 0.03, 0.03", "0.0525, 0.0525, 0.0525", "0.1425, 0.1425, 0.1425");
        }
        rise_transition (delay_3x3) {
          values ("0.03, 0.03, 0.03", "0.0525, 0.0525, 0.0525", "0.1425, 0.1425, 0.1425");
        }
        cell_fall (delay_3x3) {
          values ("0.0075, 0.0075, 0.0075", "0.012, 0.012, 0.012", "0.03, 0.03, 0.03");
        }
        fall_transition (delay_3x3) {
          values ("0.0075, 0.0075, 0.0075", "0.012, 0.012, 0.012", "0.03, 0.03, 0.03");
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
