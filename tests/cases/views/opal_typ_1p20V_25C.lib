/* opal-slice test case: a small Liberty in the characteriser's form, 3 x 3 tables */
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
  cell (opal_mux2_1) {
    area : 16.128;
    cell_leakage_power : 246.35;
    leakage_power () {
      value : 223.5;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 242.8;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 220.2;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 235.8;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 255.0;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 251.8;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 274.3;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 267.4;
      when : "A0&A1&S";
    }
    pin (Y) {
      direction : output;
      function : "(S&A1)|(!S&A0)";
      max_capacitance : 0.08;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.03, 0.045, 0.1", \
          "0.06, 0.075, 0.13", \
          "0.15, 0.17, 0.23" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.035, 0.08, 0.26", \
          "0.065, 0.11, 0.29", \
          "0.185, 0.23, 0.41" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0435, 0.0615, 0.1335", \
          "0.081, 0.099, 0.171", \
          "0.231, 0.249, 0.321" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0275, 0.0635, 0.2075", \
          "0.05, 0.086, 0.23", \
          "0.14, 0.176, 0.32" );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0445, 0.067, 0.157", \
          "0.0895, 0.112, 0.202", \
          "0.2695, 0.292, 0.382" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.035, 0.08, 0.26", \
          "0.065, 0.11, 0.29", \
          "0.185, 0.23, 0.41" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0455, 0.0635, 0.1355", \
          "0.083, 0.101, 0.173", \
          "0.233, 0.251, 0.323" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0275, 0.0635, 0.2075", \
          "0.05, 0.086, 0.23", \
          "0.14, 0.176, 0.32" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0525, 0.075, 0.165", \
          "0.0975, 0.12, 0.21", \
          "0.2775, 0.3, 0.39" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.035, 0.08, 0.26", \
          "0.065, 0.11, 0.29", \
          "0.185, 0.23, 0.41" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0535, 0.0715, 0.1435", \
          "0.091, 0.109, 0.181", \
          "0.241, 0.259, 0.331" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0275, 0.0635, 0.2075", \
          "0.05, 0.086, 0.23", \
          "0.14, 0.176, 0.32" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0505, 0.073, 0.163", \
          "0.0955, 0.118, 0.208", \
          "0.2755, 0.298, 0.388" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.035, 0.08, 0.26", \
          "0.065, 0.11, 0.29", \
          "0.185, 0.23, 0.41" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0515, 0.0695, 0.1415", \
          "0.089, 0.107, 0.179", \
          "0.239, 0.257, 0.329" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0275, 0.0635, 0.2075", \
          "0.05, 0.086, 0.23", \
          "0.14, 0.176, 0.32" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0495, 0.072, 0.162", \
          "0.0945, 0.117, 0.207", \
          "0.2745, 0.297, 0.387" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.035, 0.08, 0.26", \
          "0.065, 0.11, 0.29", \
          "0.185, 0.23, 0.41" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0505, 0.0685, 0.1405", \
          "0.088, 0.106, 0.178", \
          "0.238, 0.256, 0.328" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0275, 0.0635, 0.2075", \
          "0.05, 0.086, 0.23", \
          "0.14, 0.176, 0.32" );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.00135, 0.0015, 0.0021", \
          "0.00165, 0.0018, 0.0024", \
          "0.00285, 0.003, 0.0036" );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.00114, 0.00126, 0.00174", \
          "0.00144, 0.00156, 0.00204", \
          "0.00264, 0.00276, 0.00324" );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.00135, 0.0015, 0.0021", \
          "0.00165, 0.0018, 0.0024", \
          "0.00285, 0.003, 0.0036" );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.00114, 0.00126, 0.00174", \
          "0.00144, 0.00156, 0.00204", \
          "0.00264, 0.00276, 0.00324" );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.00135, 0.0015, 0.0021", \
          "0.00165, 0.0018, 0.0024", \
          "0.00285, 0.003, 0.0036" );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.00114, 0.00126, 0.00174", \
          "0.00144, 0.00156, 0.00204", \
          "0.00264, 0.00276, 0.00324" );
        }
      }
    }
    pin (A0) {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0021;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0022;
      rise_capacitance : 0.0022;
      fall_capacitance : 0.0022;
    }
    pin (S) {
      direction : input;
      capacitance : 0.0035;
      rise_capacitance : 0.0035;
      fall_capacitance : 0.0035;
    }
  }
  cell (opal_einvn_1) {
    area : 16.128;
    cell_leakage_power : 147.5;
    leakage_power () {
      value : 150.0;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 190.0;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 120.0;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 130.0;
      when : "A&TE_B";
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      max_capacitance : 0.08;
      capacitance : 0.0031;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0375, 0.06, 0.15", \
          "0.0825, 0.105, 0.195", \
          "0.2625, 0.285, 0.375" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.035, 0.08, 0.26", \
          "0.065, 0.11, 0.29", \
          "0.185, 0.23, 0.41" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0385, 0.0565, 0.1285", \
          "0.076, 0.094, 0.166", \
          "0.226, 0.244, 0.316" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0275, 0.0635, 0.2075", \
          "0.05, 0.086, 0.23", \
          "0.14, 0.176, 0.32" );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0625, 0.085, 0.175", \
          "0.1075, 0.13, 0.22", \
          "0.2875, 0.31, 0.4" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.035, 0.08, 0.26", \
          "0.065, 0.11, 0.29", \
          "0.185, 0.23, 0.41" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0635, 0.0815, 0.1535", \
          "0.101, 0.119, 0.191", \
          "0.251, 0.269, 0.341" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0275, 0.0635, 0.2075", \
          "0.05, 0.086, 0.23", \
          "0.14, 0.176, 0.32" );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.06, 0.06, 0.06", \
          "0.09, 0.09, 0.09", \
          "0.21, 0.21, 0.21" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.055, 0.055, 0.055", \
          "0.085, 0.085, 0.085", \
          "0.205, 0.205, 0.205" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.00135, 0.0015, 0.0021", \
          "0.00165, 0.0018, 0.0024", \
          "0.00285, 0.003, 0.0036" );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.00114, 0.00126, 0.00174", \
          "0.00144, 0.00156, 0.00204", \
          "0.00264, 0.00276, 0.00324" );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.00135, 0.0015, 0.0021", \
          "0.00165, 0.0018, 0.0024", \
          "0.00285, 0.003, 0.0036" );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.00114, 0.00126, 0.00174", \
          "0.00144, 0.00156, 0.00204", \
          "0.00264, 0.00276, 0.00324" );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0024;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.003;
    }
  }
}
