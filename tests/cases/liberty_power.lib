/* Internal power groups in the layout of the characteriser's Liberty */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2");
    index_2 ("0.001, 0.05");
  }
  cell (UNSTAK_TEST_POWER) {
    area : 5.4432;
    cell_leakage_power : 12.5;
    pin (Y) {
      direction : "output";
      function : "CLK&(A|B)";
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.05");
          values ("0.004, 0.004", "0.004, 0.004");
        }
        fall_power (energy_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.05");
          values ("0.003, 0.003", "0.003, 0.003");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.05");
          values ("0.005, 0.005", "0.005, 0.005");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.05");
          values ("0.006, 0.006", "0.006, 0.006");
        }
      }
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.002;
    }
  }
  cell (UNSTAK_TEST_NOTABLE) {
    area : 5.4432;
    pin (Y) {
      direction : "output";
      function : "!A";
      internal_power () {
        related_pin : "A";
      }
    }
  }
}
