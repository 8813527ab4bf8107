/* A hand-written two-by-two inverter library in the layout our Liberty
   writer uses, for OcvSigmaWriterTest (tests/unit/liberty). */
library ("ocv_inv") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  default_operating_conditions : "typ";
  operating_conditions ("typ") {
    voltage : 1.8;
    process : 1;
    temperature : 25;
    tree_type : "balanced_tree";
  }
  lu_table_template ("del_2_2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1("1, 2");
    index_2("1, 2");
  }
  cell ("inv_t") {
    area : 1;
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_2_2") {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.4", \
                  "0.1, 0.5");
        }
        rise_transition ("del_2_2") {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.6", \
                  "0.3, 0.7");
        }
        cell_fall ("del_2_2") {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.01, 0.2", \
                  "0.08, 0.3");
        }
        fall_transition ("del_2_2") {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.015, 0.4", \
                  "0.2, 0.5");
        }
      }
    }
  }
}
