/* A two-input cell in the layout of the characteriser's Liberty */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.001, 0.021");
  }
  cell (UNSTAK_TEST_NAND2) {
    area : 5.4432;
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.021");
          values ( \
            "0.010, 0.110", \
            "0.030, 0.130" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.021");
          values ("0.020, 0.220", "0.060, 0.260");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.021");
          values ("0.012, 0.112", "0.032, 0.132");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.021");
          values ("0.024, 0.2z4", "0.064, 0.264");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0021;
    }
  }
}
