/* Small library for the KO load bench's tests: the pins that set its loads and KO's arcs from D0 */
library (small) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.1");
    index_2 ("0.001, 0.0234");
  }
  cell (knv_th22_1) {
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
  }
  cell (knv_th23_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0041;
    }
  }
  cell (knv_th34w2_1) {
    pin (B) {
      direction : input;
      capacitance : 0.008;
    }
  }
  cell (knv_regtmr_1) {
    pin (KO) {
      direction : output;
      timing () {
        related_pin : "D0";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.001, 0.0234");
          values ("0.25, 0.35", "0.45, 0.55");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.001, 0.0234");
          values ("0.05, 0.2", "0.1, 0.3");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.001, 0.0234");
          values ("0.2, 0.3", "0.4, 0.5");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.001, 0.0234");
          values ("0.02, 0.08", "0.06, 0.1");
        }
      }
    }
  }
}
