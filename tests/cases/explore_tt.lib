/* ---------------------------------------------------------------------
   explore_tt.lib    two cells for the explorer tests
   --------------------------------------------------------------------- */

library (explore_tt) {
  cell (c2wfr_1) {
    statetable ("A B RESET_B", "IQ") {
      table : "L L L : - : L, \
               L L H : - : L, \
               L H L : - : L, \
               L H H : - : N, \
               H L L : - : L, \
               H L H : - : N, \
               H H L : - : L, \
               H H H : - : H";
    }
    pin (IQ) {
      direction : "internal";
      internal_node : "IQ";
    }
    pin (Z) {
      direction : "output";
      state_function : "IQ";
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
    }
  }
  cell (sg13g2_inv_1) {
    pin (Y) {
      direction : "output";
      function : "!(A)";
    }
    pin (A) {
      direction : "input";
    }
  }
}
