/* Hand-made kit-shaped library for the KitAgreement unit tests: one buffer
   with a plain 2x2 template and one inverter whose template lists load first.
   Units as the kit: ns and pF. */
library ("mini__tt_025C_1v80") {
  time_unit : "1ns";
  capacitive_load_unit(1.0, "pf");
  nom_voltage : 1.80;
  nom_temperature : 25.0;
  lu_table_template (del_2_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  lu_table_template (swapped_2_2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.01");
    index_2 ("0.01, 0.1");
  }
  cell (buf) {
    pin (A) { direction : input; }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (del_2_2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (del_2_2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (del_2_2) { values ("0.05, 0.1", "0.15, 0.2"); }
        fall_transition (del_2_2) { values ("0.05, 0.1", "0.15, 0.2"); }
      }
    }
  }
  cell (inv) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        /* [load][slew]: at slew 0.1 ns, load 0.001 pF the kit's delay is negative */
        cell_rise (swapped_2_2) { values ("0.1, 0.3", "0.2, 0.4"); }
        cell_fall (swapped_2_2) { values ("0.1, -0.01", "0.2, 0.4"); }
      }
    }
  }
}
