/* opal-slice test case: a small Liberty in the characteriser's form, 3 x 3 tables */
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
  cell (opal_mux2_1) {
    area : 16.128;
    cell_leakage_power : 9854.0;
    leakage_power () {
      value : 8940.0;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 9712.0;
      when : "A0&!A1&!S";
    }
    leakage_power () {
      value : 8808.0;
      when : "!A0&A1&!S";
    }
    leakage_power () {
      value : 9432.0;
      when : "A0&A1&!S";
    }
    leakage_power () {
      value : 10200.0;
      when : "!A0&!A1&S";
    }
    leakage_power () {
      value : 10072.0;
      when : "A0&!A1&S";
    }
    leakage_power () {
      value : 10972.0;
      when : "!A0&A1&S";
    }
    leakage_power () {
      value : 10696.0;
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
          "0.068, 0.104, 0.248", \
          "0.14, 0.176, 0.32", \
          "0.428, 0.464, 0.608" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.056, 0.128, 0.416", \
          "0.104, 0.176, 0.464", \
          "0.296, 0.368, 0.656" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0696, 0.0984, 0.2136", \
          "0.1296, 0.1584, 0.2736", \
          "0.3696, 0.3984, 0.5136" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.044, 0.1016, 0.332", \
          "0.08, 0.1376, 0.368", \
          "0.224, 0.2816, 0.512" );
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
          "0.0712, 0.1072, 0.2512", \
          "0.1432, 0.1792, 0.3232", \
          "0.4312, 0.4672, 0.6112" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.056, 0.128, 0.416", \
          "0.104, 0.176, 0.464", \
          "0.296, 0.368, 0.656" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0728, 0.1016, 0.2168", \
          "0.1328, 0.1616, 0.2768", \
          "0.3728, 0.4016, 0.5168" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.044, 0.1016, 0.332", \
          "0.08, 0.1376, 0.368", \
          "0.224, 0.2816, 0.512" );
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
          "0.084, 0.12, 0.264", \
          "0.156, 0.192, 0.336", \
          "0.444, 0.48, 0.624" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.056, 0.128, 0.416", \
          "0.104, 0.176, 0.464", \
          "0.296, 0.368, 0.656" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0856, 0.1144, 0.2296", \
          "0.1456, 0.1744, 0.2896", \
          "0.3856, 0.4144, 0.5296" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.044, 0.1016, 0.332", \
          "0.08, 0.1376, 0.368", \
          "0.224, 0.2816, 0.512" );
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
          "0.0808, 0.1168, 0.2608", \
          "0.1528, 0.1888, 0.3328", \
          "0.4408, 0.4768, 0.6208" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.056, 0.128, 0.416", \
          "0.104, 0.176, 0.464", \
          "0.296, 0.368, 0.656" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0824, 0.1112, 0.2264", \
          "0.1424, 0.1712, 0.2864", \
          "0.3824, 0.4112, 0.5264" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.044, 0.1016, 0.332", \
          "0.08, 0.1376, 0.368", \
          "0.224, 0.2816, 0.512" );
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
          "0.0792, 0.1152, 0.2592", \
          "0.1512, 0.1872, 0.3312", \
          "0.4392, 0.4752, 0.6192" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.056, 0.128, 0.416", \
          "0.104, 0.176, 0.464", \
          "0.296, 0.368, 0.656" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0808, 0.1096, 0.2248", \
          "0.1408, 0.1696, 0.2848", \
          "0.3808, 0.4096, 0.5248" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.044, 0.1016, 0.332", \
          "0.08, 0.1376, 0.368", \
          "0.224, 0.2816, 0.512" );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.00216, 0.0024, 0.00336", \
          "0.00264, 0.00288, 0.00384", \
          "0.00456, 0.0048, 0.00576" );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.001824, 0.002016, 0.002784", \
          "0.002304, 0.002496, 0.003264", \
          "0.004224, 0.004416, 0.005184" );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.00216, 0.0024, 0.00336", \
          "0.00264, 0.00288, 0.00384", \
          "0.00456, 0.0048, 0.00576" );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.001824, 0.002016, 0.002784", \
          "0.002304, 0.002496, 0.003264", \
          "0.004224, 0.004416, 0.005184" );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.00216, 0.0024, 0.00336", \
          "0.00264, 0.00288, 0.00384", \
          "0.00456, 0.0048, 0.00576" );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.001824, 0.002016, 0.002784", \
          "0.002304, 0.002496, 0.003264", \
          "0.004224, 0.004416, 0.005184" );
        }
      }
    }
    pin (A0) {
      direction : input;
      capacitance : 0.001995;
      rise_capacitance : 0.001995;
      fall_capacitance : 0.001995;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.00209;
      rise_capacitance : 0.00209;
      fall_capacitance : 0.00209;
    }
    pin (S) {
      direction : input;
      capacitance : 0.003325;
      rise_capacitance : 0.003325;
      fall_capacitance : 0.003325;
    }
  }
  cell (opal_einvn_1) {
    area : 16.128;
    cell_leakage_power : 5900.0;
    leakage_power () {
      value : 6000.0;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 7600.0;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 4800.0;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 5200.0;
      when : "A&TE_B";
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      max_capacitance : 0.08;
      capacitance : 0.002945;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.06, 0.096, 0.24", \
          "0.132, 0.168, 0.312", \
          "0.42, 0.456, 0.6" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.056, 0.128, 0.416", \
          "0.104, 0.176, 0.464", \
          "0.296, 0.368, 0.656" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.0616, 0.0904, 0.2056", \
          "0.1216, 0.1504, 0.2656", \
          "0.3616, 0.3904, 0.5056" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.044, 0.1016, 0.332", \
          "0.08, 0.1376, 0.368", \
          "0.224, 0.2816, 0.512" );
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
          "0.1, 0.136, 0.28", \
          "0.172, 0.208, 0.352", \
          "0.46, 0.496, 0.64" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.056, 0.128, 0.416", \
          "0.104, 0.176, 0.464", \
          "0.296, 0.368, 0.656" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.1016, 0.1304, 0.2456", \
          "0.1616, 0.1904, 0.3056", \
          "0.4016, 0.4304, 0.5456" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.044, 0.1016, 0.332", \
          "0.08, 0.1376, 0.368", \
          "0.224, 0.2816, 0.512" );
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
          "0.096, 0.096, 0.096", \
          "0.144, 0.144, 0.144", \
          "0.336, 0.336, 0.336" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.088, 0.088, 0.088", \
          "0.136, 0.136, 0.136", \
          "0.328, 0.328, 0.328" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.00216, 0.0024, 0.00336", \
          "0.00264, 0.00288, 0.00384", \
          "0.00456, 0.0048, 0.00576" );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.001824, 0.002016, 0.002784", \
          "0.002304, 0.002496, 0.003264", \
          "0.004224, 0.004416, 0.005184" );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.00216, 0.0024, 0.00336", \
          "0.00264, 0.00288, 0.00384", \
          "0.00456, 0.0048, 0.00576" );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
          "0.001824, 0.002016, 0.002784", \
          "0.002304, 0.002496, 0.003264", \
          "0.004224, 0.004416, 0.005184" );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00228;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.00285;
    }
  }
}
