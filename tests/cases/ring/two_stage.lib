/* Two-stage ring case for the Liberty sum: a buffer and an inverter on a 3x3 grid.
   Written by hand; the transition tables vary with the load alone, so the slews settle in one pass. */

library (ring_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  lu_table_template (grid3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.09");
    index_2 ("0.001, 0.011, 0.021");
  }
  cell (case_buf) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (grid3) {
          values ("0.010, 0.020, 0.032", "0.014, 0.026, 0.040", "0.020, 0.034, 0.050");
        }
        rise_transition (grid3) {
          values ("0.02, 0.04, 0.06", "0.02, 0.04, 0.06", "0.02, 0.04, 0.06");
        }
        cell_fall (grid3) {
          values ("0.008, 0.016, 0.026", "0.012, 0.022, 0.034", "0.018, 0.030, 0.044");
        }
        fall_transition (grid3) {
          values ("0.01, 0.03, 0.05", "0.01, 0.03, 0.05", "0.01, 0.03, 0.05");
        }
      }
    }
  }
  cell (case_inv) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (grid3) {
          values ("0.012, 0.024, 0.038", "0.018, 0.032, 0.048", "0.026, 0.042, 0.060");
        }
        rise_transition (grid3) {
          values ("0.03, 0.05, 0.07", "0.03, 0.05, 0.07", "0.03, 0.05, 0.07");
        }
        cell_fall (grid3) {
          values ("0.010, 0.020, 0.030", "0.016, 0.028, 0.040", "0.024, 0.038, 0.052");
        }
        fall_transition (grid3) {
          values ("0.02, 0.06, 0.10", "0.02, 0.06, 0.10", "0.02, 0.06, 0.10");
        }
      }
    }
  }
}
