/* Tiny kit-shaped library for KitLibrary unit tests. */
library ("mini__ss_100C_1v60") {
  time_unit : "1ps";
  capacitive_load_unit(1.0, "ff");
  nom_voltage : 1.60;
  nom_temperature : 100.0;
  voltage_map("VPWR", 1.6);
  voltage_map("VGND", 0.0);
  lu_table_template (swapped) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2");
    index_2 ("10, 20, 30");
  }
  cell (nand2) {
    area : 3.75;
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A B";
        timing_sense : negative_unate;
        cell_fall (swapped) {
          values ("1, 2, 3", "4, 5, 6");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : setup_rising;
      }
    }
  }
}
