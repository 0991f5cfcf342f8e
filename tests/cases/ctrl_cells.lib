/* Five cells in the kit's Liberty form, with made-up tables */
library (ctrl_cells) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (TIMING_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.01, 0.03");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (TIMING_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.01, 0.03");
          values ( \
            "0.02, 0.04", \
            "0.05, 0.08" \
          );
        }
        rise_transition (TIMING_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.01, 0.03");
          values ( \
            "0.012, 0.036", \
            "0.05, 0.09" \
          );
        }
        cell_fall (TIMING_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.01, 0.03");
          values ( \
            "0.0, 0.04", \
            "0.05, 0.08" \
          );
        }
        fall_transition (TIMING_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.01, 0.03");
          values ( \
            "0.006, 0.018", \
            "0.05, 0.09" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell (sg13g2_a21oi_1) {
    pin (Y) {
      direction : "output";
      function : "!((A1*A2)+B1)";
      timing () {
        related_pin : "A1";
        cell_rise (TIMING_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.01, 0.03");
          values ("0.05, 0.07", "0.5, 0.7");
        }
        cell_fall (TIMING_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.01, 0.03");
          values ("0.05, 0.07", "0.5, 0.7");
        }
      }
      timing () {
        related_pin : "B1";
        cell_rise (TIMING_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.01, 0.03");
          values ("0.08, 0.10", "0.5, 0.7");
        }
        cell_fall (TIMING_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.01, 0.03");
          values ("0.03, 0.05", "0.5, 0.7");
        }
        rise_transition (TIMING_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.01, 0.03");
          values ("0.05, 0.07", "0.5, 0.7");
        }
        fall_transition (TIMING_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.01, 0.03");
          values ("0.02, 0.04", "0.5, 0.7");
        }
      }
    }
    pin (A1) {
      direction : "input";
    }
    pin (A2) {
      direction : "input";
    }
    pin (B1) {
      direction : "input";
    }
  }
  cell (sg13g2_nand2b_1) {
    pin (Y) {
      direction : "output";
      function : "!(!A_N*B)";
      timing () {
        related_pin : "B";
        cell_rise (TIMING_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.01, 0.03");
          values ("0.02, 0.04", "0.5, 0.7");
        }
        cell_fall (TIMING_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.01, 0.03");
          values ("0.03, 0.05", "0.5, 0.7");
        }
        rise_transition (TIMING_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.01, 0.03");
          values ("0.03, 0.09", "0.5, 0.7");
        }
        fall_transition (TIMING_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.01, 0.03");
          values ("0.024, 0.024", "0.5, 0.7");
        }
      }
    }
    pin (A_N) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
  }
  cell (sg13g2_dfrbp_1) {
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
    }
    pin (D) {
      direction : "input";
    }
  }
  cell (sg13g2_ebufn_2) {
    pin (Z) {
      direction : "output";
      function : "A";
      three_state : "TE_B";
    }
    pin (A) {
      direction : "input";
    }
    pin (TE_B) {
      direction : "input";
    }
  }
}
