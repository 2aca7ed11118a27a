/* Hand-written Liberty for the datasheet and delay table tests: gimux_mux2_1 with its select arc
   split by state, as the characteriser is to write it. S to X has a positive_unate group when
   !A0&A1, a negative_unate group when A0&!A1 and a non_unate group without a condition that holds
   the slower of the two at each point. Each has an internal_power group with the same when, and
   the inputs have internal_power groups with a when and a table on the input slew alone.
   The indices are the first three slews and five loads of the kit's 7 by 7 grid, so that the
   kit's tables meet these at the same points. Every value is a round number made up for checking
   by hand; none was simulated. Area and pins are those of the gimux_mux2_1 generator. */

library (conditional_mux) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_3x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108");
  }
  power_lut_template (energy_3x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108");
  }
  power_lut_template (input_energy_3) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174");
  }
  cell (gimux_mux2_1) {
    area : 24.192;
    cell_leakage_power : 250;
    leakage_power () {
      value : 200;
      when : "!A0&!A1&!S";
    }
    leakage_power () {
      value : 300;
      when : "A0&A1&S";
    }
    pin (X) {
      direction : output;
      function : "(!S&A0)|(S&A1)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          values ( \
            "0.060, 0.090, 0.110, 0.150, 0.260", \
            "0.090, 0.120, 0.140, 0.180, 0.290", \
            "0.120, 0.150, 0.170, 0.210, 0.320" \
          );
        }
        cell_fall (delay_3x5) {
          values ( \
            "0.070, 0.100, 0.120, 0.160, 0.270", \
            "0.100, 0.130, 0.150, 0.190, 0.300", \
            "0.130, 0.160, 0.180, 0.220, 0.330" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          values ( \
            "0.065, 0.095, 0.115, 0.155, 0.265", \
            "0.095, 0.125, 0.145, 0.185, 0.295", \
            "0.125, 0.155, 0.175, 0.215, 0.325" \
          );
        }
        cell_fall (delay_3x5) {
          values ( \
            "0.075, 0.105, 0.125, 0.165, 0.275", \
            "0.105, 0.135, 0.155, 0.195, 0.305", \
            "0.135, 0.165, 0.185, 0.225, 0.335" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b0 && A1 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A0&A1";
        cell_rise (delay_3x5) {
          values ( \
            "0.080, 0.110, 0.130, 0.170, 0.280", \
            "0.110, 0.140, 0.160, 0.200, 0.310", \
            "0.140, 0.170, 0.190, 0.230, 0.340" \
          );
        }
        cell_fall (delay_3x5) {
          values ( \
            "0.090, 0.120, 0.140, 0.180, 0.300", \
            "0.120, 0.150, 0.170, 0.210, 0.330", \
            "0.160, 0.190, 0.210, 0.250, 0.370" \
          );
        }
      }
      timing () {
        related_pin : "S";
        sdf_cond : "A0 == 1'b1 && A1 == 1'b0";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        cell_rise (delay_3x5) {
          values ( \
            "0.100, 0.120, 0.140, 0.160, 0.270", \
            "0.130, 0.150, 0.170, 0.190, 0.300", \
            "0.170, 0.190, 0.210, 0.230, 0.330" \
          );
        }
        cell_fall (delay_3x5) {
          values ( \
            "0.080, 0.130, 0.150, 0.170, 0.310", \
            "0.110, 0.160, 0.180, 0.200, 0.340", \
            "0.150, 0.200, 0.220, 0.240, 0.380" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x5) {
          values ( \
            "0.100, 0.120, 0.140, 0.170, 0.280", \
            "0.130, 0.150, 0.170, 0.200, 0.310", \
            "0.170, 0.190, 0.210, 0.230, 0.340" \
          );
        }
        cell_fall (delay_3x5) {
          values ( \
            "0.090, 0.130, 0.150, 0.180, 0.310", \
            "0.120, 0.160, 0.180, 0.210, 0.340", \
            "0.160, 0.200, 0.220, 0.250, 0.380" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_3x5) {
          values ( \
            "0.004, 0.004, 0.004, 0.004, 0.004", \
            "0.0045, 0.0045, 0.0045, 0.0045, 0.0045", \
            "0.005, 0.005, 0.005, 0.005, 0.005" \
          );
        }
        fall_power (energy_3x5) {
          values ( \
            "0.003, 0.003, 0.003, 0.003, 0.003", \
            "0.0035, 0.0035, 0.0035, 0.0035, 0.0035", \
            "0.004, 0.004, 0.004, 0.004, 0.004" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_3x5) {
          values ( \
            "0.005, 0.005, 0.005, 0.005, 0.005", \
            "0.0055, 0.0055, 0.0055, 0.0055, 0.0055", \
            "0.006, 0.006, 0.006, 0.006, 0.006" \
          );
        }
        fall_power (energy_3x5) {
          values ( \
            "0.004, 0.004, 0.004, 0.004, 0.004", \
            "0.0045, 0.0045, 0.0045, 0.0045, 0.0045", \
            "0.005, 0.005, 0.005, 0.005, 0.005" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A0&A1";
        rise_power (energy_3x5) {
          values ( \
            "0.008, 0.008, 0.008, 0.008, 0.008", \
            "0.009, 0.009, 0.009, 0.009, 0.009", \
            "0.010, 0.010, 0.010, 0.010, 0.010" \
          );
        }
        fall_power (energy_3x5) {
          values ( \
            "0.006, 0.006, 0.006, 0.006, 0.006", \
            "0.007, 0.007, 0.007, 0.007, 0.007", \
            "0.008, 0.008, 0.008, 0.008, 0.008" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "A0&!A1";
        rise_power (energy_3x5) {
          values ( \
            "0.010, 0.010, 0.010, 0.010, 0.010", \
            "0.011, 0.011, 0.011, 0.011, 0.011", \
            "0.012, 0.012, 0.012, 0.012, 0.012" \
          );
        }
        fall_power (energy_3x5) {
          values ( \
            "0.007, 0.007, 0.007, 0.007, 0.007", \
            "0.008, 0.008, 0.008, 0.008, 0.008", \
            "0.009, 0.009, 0.009, 0.009, 0.009" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_3x5) {
          values ( \
            "0.010, 0.010, 0.010, 0.010, 0.010", \
            "0.011, 0.011, 0.011, 0.011, 0.011", \
            "0.012, 0.012, 0.012, 0.012, 0.012" \
          );
        }
        fall_power (energy_3x5) {
          values ( \
            "0.007, 0.007, 0.007, 0.007, 0.007", \
            "0.008, 0.008, 0.008, 0.008, 0.008", \
            "0.009, 0.009, 0.009, 0.009, 0.009" \
          );
        }
      }
    }
    pin (A0) {
      direction : input;
      capacitance : 0.0036;
      internal_power () {
        when : "S";
        rise_power (input_energy_3) {
          values ("0.0006, 0.0007, 0.0008");
        }
        fall_power (input_energy_3) {
          values ("0.0004, 0.0005, 0.0006");
        }
      }
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0036;
      internal_power () {
        when : "!S";
        rise_power (input_energy_3) {
          values ("0.0008, 0.0009, 0.0010");
        }
        fall_power (input_energy_3) {
          values ("0.0006, 0.0007, 0.0008");
        }
      }
    }
    pin (S) {
      direction : input;
      capacitance : 0.0078;
      internal_power () {
        when : "A0&A1";
        rise_power (input_energy_3) {
          values ("0.0020, 0.0025, 0.0030");
        }
        fall_power (input_energy_3) {
          values ("0.0015, 0.0018, 0.0020");
        }
      }
      internal_power () {
        when : "!A0&!A1";
        rise_power (input_energy_3) {
          values ("0.0025, 0.0030, 0.0035");
        }
        fall_power (input_energy_3) {
          values ("0.0020, 0.0023, 0.0025");
        }
      }
      internal_power () {
        rise_power (input_energy_3) {
          values ("0.0025, 0.0030, 0.0035");
        }
        fall_power (input_energy_3) {
          values ("0.0020, 0.0023, 0.0025");
        }
      }
    }
  }
}
