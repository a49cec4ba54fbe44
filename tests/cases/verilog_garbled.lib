/* ----------------------------------------------------------------------
   verilog_garbled.lib    test case of Liberty tables the reader refuses
   ----------------------------------------------------------------------
   A test case for tests/verilog.test, not generated. The delays are made up.
   c2wf_1 holds a word among the cell_rise values of A, short_row has a
   row one number short, and other_template names a template that the
   library does not define. */

library (verilog_garbled) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
  }
  cell (c2wf_1) {
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (TIMING_DELAY_3x3) {
          values ( \
            "0.0485, 0.1136, 0.1589", \
            "0.0719, n/a, 0.1832", \
            "0.0952, 0.1613, 0.2073" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ( \
            "0.0421, 0.0959, 0.1335", \
            "0.0616, 0.1160, 0.1539", \
            "0.0810, 0.1359, 0.1741" \
          );
        }
      }
    }
  }
  cell (short_row) {
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (TIMING_DELAY_3x3) {
          values ( \
            "0.0485, 0.1136, 0.1589", \
            "0.0719, 0.1375", \
            "0.0952, 0.1613, 0.2073" \
          );
        }
      }
    }
  }
  cell (other_template) {
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.0485, 0.1136, 0.1589", \
            "0.0719, 0.1375, 0.1832", \
            "0.0952, 0.1613, 0.2073" \
          );
        }
      }
    }
  }
}
