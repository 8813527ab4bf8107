/* Nested groups, simple and complex attributes, define(). */
library (demo) {
  define(my_attr, cell, string);
  time_unit : "1ns";
  capacitive_load_unit(1.0, "pf");
  voltage_map(VPWR, 1.8);
  nom_voltage : 1.80;
  cell ("inv_1") {
    area : 3.75;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
      }
    }
  }
  cell (buf_1) {
    area : 3.75 ;
  }
}
