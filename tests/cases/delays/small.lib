/* Hand-made Liberty for the delay table tests: one three-state buffer and one filler.
   Each row and each edge has its own values, and the loads are unevenly spaced. */

library (small) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (T3x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.1");
    index_2 ("0.001, 0.004, 0.01, 0.02, 0.05");
  }
  cell (small_tbuf) {
    area : 2;
    cell_leakage_power : 10;
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "!EN";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (T3x5) {
          values ( \
            "0.100, 0.130, 0.190, 0.300, 0.600", \
            "0.200, 0.230, 0.290, 0.400, 0.700", \
            "0.300, 0.330, 0.390, 0.500, 0.800" \
          );
        }
        cell_fall (T3x5) {
          index_1 ("0.01, 0.05, 0.1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.05");
          values ( \
            "0.050, 0.090, 0.150, 0.270, 0.550", \
            "0.120, 0.160, 0.220, 0.340, 0.620", \
            "0.200, 0.240, 0.300, 0.420, 0.700" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (T3x5) {
          values ( \
            "0.150, 0.200, 0.270, 0.350, 0.650", \
            "0.250, 0.300, 0.370, 0.450, 0.750", \
            "0.400, 0.450, 0.520, 0.600, 0.900" \
          );
        }
        cell_fall (T3x5) {
          values ( \
            "0.100, 0.130, 0.190, 0.300, 0.500", \
            "0.200, 0.230, 0.290, 0.400, 0.600", \
            "0.350, 0.380, 0.440, 0.550, 0.750" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (T3x5) {
          values ( \
            "0.050, 0.060, 0.080, 0.110, 0.170", \
            "0.150, 0.160, 0.180, 0.210, 0.270", \
            "0.250, 0.260, 0.280, 0.310, 0.370" \
          );
        }
        cell_fall (T3x5) {
          values ( \
            "0.010, 0.015, 0.030, 0.060, 0.130", \
            "0.110, 0.115, 0.130, 0.160, 0.230", \
            "0.210, 0.215, 0.230, 0.260, 0.330" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0166;
    }
  }
  cell (small_fill) {
    area : 1;
    cell_leakage_power : 0;
    is_filler_cell : true;
  }
}
