/* datasheet_leakage.lib: two cells whose leakage groups give the same
   states with unequal values in both orders, for the worst-state tests */
library (datasheet_leakage) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1nW";
  time_unit : "1ns";
  cell (worst_first) {
    area : 1;
    leakage_power () {
      value : 0.25;
      when : "A&!B&!Z";
    }
    leakage_power () {
      value : 0.125;
      when : "!A&B&Z";
    }
  }
  cell (worst_last) {
    area : 1;
    leakage_power () {
      value : 0.125;
      when : "A&!B&!Z";
    }
    leakage_power () {
      value : 0.25;
      when : "!A&B&Z";
    }
  }
}
