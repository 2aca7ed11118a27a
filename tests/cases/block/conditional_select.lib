/* Block cells with the select arc of gimux_mux2_1 split by state.
   Written by hand for tests/test_block.py, which times the routed block with it. The A0&!A1 state,
   which the select ring holds through gimux_tie, is made 40% faster than the other state and the
   default arc, so a timer that took the default arc would miss the sum by far more than 10%. */

library (gimux_conditional_select) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p20V_25C;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0.001, 0.02, 0.1");
  }
  power_lut_template (power_3) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.1, 0.5");
  }
  cell (gimux_tie) {
    area : 12.096;
    pin (HI) {
      direction : output;
      function : "1";
    }
    pin (LO) {
      direction : output;
      function : "0";
    }
  }
  cell (gimux_inv_2) {
    area : 12.096;
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.021, 0.052, 0.180", "0.034, 0.066, 0.195", "0.080, 0.118, 0.250");
        }
        rise_transition (delay_3x3) {
          values ("0.012, 0.048, 0.210", "0.030, 0.058, 0.215", "0.110, 0.125, 0.260");
        }
        cell_fall (delay_3x3) {
          values ("0.017, 0.040, 0.135", "0.030, 0.055, 0.150", "0.072, 0.101, 0.200");
        }
        fall_transition (delay_3x3) {
          values ("0.010, 0.036, 0.150", "0.026, 0.046, 0.158", "0.095, 0.104, 0.200");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0048;
      rise_capacitance : 0.0049;
      fall_capacitance : 0.0047;
    }
  }
  cell (gimux_tbuf_8) {
    area : 43.5456;
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "!EN";
      max_capacitance : 2.4;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.070, 0.078, 0.110", "0.085, 0.093, 0.126", "0.140, 0.150, 0.185");
        }
        rise_transition (delay_3x3) {
          values ("0.040, 0.044, 0.062", "0.043, 0.047, 0.066", "0.060, 0.064, 0.082");
        }
        cell_fall (delay_3x3) {
          values ("0.075, 0.082, 0.112", "0.094, 0.101, 0.132", "0.160, 0.168, 0.200");
        }
        fall_transition (delay_3x3) {
          values ("0.045, 0.048, 0.064", "0.047, 0.050, 0.067", "0.062, 0.066, 0.083");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_3x3) {
          values ("0.090, 0.098, 0.130", "0.105, 0.113, 0.146", "0.160, 0.170, 0.205");
        }
        rise_transition (delay_3x3) {
          values ("0.040, 0.044, 0.062", "0.043, 0.047, 0.066", "0.060, 0.064, 0.082");
        }
        cell_fall (delay_3x3) {
          values ("0.095, 0.102, 0.132", "0.114, 0.121, 0.152", "0.180, 0.188, 0.220");
        }
        fall_transition (delay_3x3) {
          values ("0.045, 0.048, 0.064", "0.047, 0.050, 0.067", "0.062, 0.066, 0.083");
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x3) {
          values ("0.050, 0.050, 0.050", "0.060, 0.060, 0.060", "0.100, 0.100, 0.100");
        }
        rise_transition (delay_3x3) {
          values ("0.020, 0.020, 0.020", "0.020, 0.020, 0.020", "0.020, 0.020, 0.020");
        }
        cell_fall (delay_3x3) {
          values ("0.050, 0.050, 0.050", "0.060, 0.060, 0.060", "0.100, 0.100, 0.100");
        }
        fall_transition (delay_3x3) {
          values ("0.020, 0.020, 0.020", "0.020, 0.020, 0.020", "0.020, 0.020, 0.020");
        }
      }
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0066;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0069;
    }
  }
  cell (gimux_mux2_1) {
    area : 24.192;
    pin (X) {
      direction : output;
      function : "(!S&A0)|(S&A1)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.080, 0.110, 0.240", "0.095, 0.125, 0.256", "0.150, 0.185, 0.320");
        }
        rise_transition (delay_3x3) {
          values ("0.015, 0.050, 0.215", "0.020, 0.053, 0.218", "0.034, 0.064, 0.228");
        }
        cell_fall (delay_3x3) {
          values ("0.085, 0.108, 0.205", "0.104, 0.127, 0.224", "0.170, 0.196, 0.295");
        }
        fall_transition (delay_3x3) {
          values ("0.013, 0.040, 0.165", "0.017, 0.042, 0.167", "0.030, 0.052, 0.176");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.082, 0.112, 0.242", "0.097, 0.127, 0.258", "0.152, 0.187, 0.322");
        }
        rise_transition (delay_3x3) {
          values ("0.015, 0.050, 0.215", "0.020, 0.053, 0.218", "0.034, 0.064, 0.228");
        }
        cell_fall (delay_3x3) {
          values ("0.087, 0.110, 0.207", "0.106, 0.129, 0.226", "0.172, 0.198, 0.297");
        }
        fall_transition (delay_3x3) {
          values ("0.013, 0.040, 0.165", "0.017, 0.042, 0.167", "0.030, 0.052, 0.176");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        cell_rise (delay_3x3) {
          values ("0.150, 0.200, 0.400", "0.170, 0.222, 0.425", "0.250, 0.305, 0.520");
        }
        rise_transition (delay_3x3) {
          values ("0.020, 0.060, 0.240", "0.026, 0.064, 0.243", "0.045, 0.078, 0.255");
        }
        cell_fall (delay_3x3) {
          values ("0.140, 0.180, 0.340", "0.162, 0.203, 0.365", "0.240, 0.284, 0.455");
        }
        fall_transition (delay_3x3) {
          values ("0.018, 0.050, 0.190", "0.023, 0.053, 0.192", "0.040, 0.066, 0.203");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        cell_rise (delay_3x3) {
          values ("0.090, 0.120, 0.240", "0.102, 0.133, 0.255", "0.150, 0.183, 0.312");
        }
        rise_transition (delay_3x3) {
          values ("0.012, 0.036, 0.144", "0.016, 0.038, 0.146", "0.027, 0.047, 0.153");
        }
        cell_fall (delay_3x3) {
          values ("0.084, 0.108, 0.204", "0.097, 0.122, 0.219", "0.144, 0.170, 0.273");
        }
        fall_transition (delay_3x3) {
          values ("0.011, 0.030, 0.114", "0.014, 0.032, 0.115", "0.024, 0.040, 0.122");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.150, 0.200, 0.400", "0.170, 0.222, 0.425", "0.250, 0.305, 0.520");
        }
        rise_transition (delay_3x3) {
          values ("0.020, 0.060, 0.240", "0.026, 0.064, 0.243", "0.045, 0.078, 0.255");
        }
        cell_fall (delay_3x3) {
          values ("0.140, 0.180, 0.340", "0.162, 0.203, 0.365", "0.240, 0.284, 0.455");
        }
        fall_transition (delay_3x3) {
          values ("0.018, 0.050, 0.190", "0.023, 0.053, 0.192", "0.040, 0.066, 0.203");
        }
      }
    }
    pin (A0) {
      direction : input;
      capacitance : 0.0036;
      internal_power () {
        rise_power (power_3) {
          values ("0.0010, 0.0011, 0.0016");
        }
        fall_power (power_3) {
          values ("0.0009, 0.0010, 0.0015");
        }
      }
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0038;
      internal_power () {
        rise_power (power_3) {
          values ("0.0010, 0.0011, 0.0016");
        }
        fall_power (power_3) {
          values ("0.0009, 0.0010, 0.0015");
        }
      }
    }
    pin (S) {
      direction : input;
      capacitance : 0.0070;
      rise_capacitance : 0.0071;
      rise_capacitance_range (0.0066, 0.0076);
      fall_capacitance : 0.0069;
      fall_capacitance_range (0.0064, 0.0075);
      internal_power () {
        rise_power (power_3) {
          values ("0.0021, 0.0023, 0.0030");
        }
        fall_power (power_3) {
          values ("0.0019, 0.0021, 0.0028");
        }
      }
    }
  }
}
