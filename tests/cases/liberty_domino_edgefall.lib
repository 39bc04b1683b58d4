/* A two-input footed domino in the layout of the characteriser's Liberty */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.001, 0.021");
  }
  cell (UNSTAK_TEST_DOMINO) {
    area : 5.4432;
    pin (Y) {
      direction : "output";
      function : "CLK&(A|B)";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.021");
          values ("0.010, 0.110", "0.030, 0.130");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.021");
          values ("0.010, 0.110", "0.030, 0.130");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.021");
          values ("0.020, 0.220", "0.060, 0.260");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.021");
          values ("0.012, 0.112", "0.032, 0.132");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.021");
          values ("0.014, 0.114", "0.034, 0.134");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.004;
      min_pulse_width_high : 0.2;
      min_pulse_width_low : 0.3;
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.003");
        }
        fall_constraint (scalar) {
          values ("0.05");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.1");
        }
        fall_constraint (scalar) {
          values ("0.002");
        }
      }
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0021;
    }
  }
}
