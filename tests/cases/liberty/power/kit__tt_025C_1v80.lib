/* Hand-made kit-shaped header for the internal power tests (not a kit
   file): the LibertyWriter case's header with the kit's two power templates
   in its 2x3 shape, and a mini_inv with internal_power groups. */
library ("kit__tt_025C_1v80") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, "pf");
  default_max_transition : 0.1;
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.80;
    process : 1.0;
    temperature : 25.0;
    tree_type : "balanced_tree";
  }
  lu_table_template ("del_1_2_3") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  power_lut_template ("power_inputs_1") {
    variable_1 : "input_transition_time";
    index_1 ("1, 2");
  }
  power_lut_template ("power_outputs_1") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  voltage_map ("VPWR", 1.80);
  voltage_map ("VGND", 0.0);
  voltage_map ("VPB", 1.80);
  voltage_map ("VNB", 0.0);
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.80;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_derate_from_library : 1.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_upper_threshold_pct_rise : 80.0;
  cell ("sky130_fd_sc_hd__mini_inv") {
    area : 3.75;
    pin ("A") {
      direction : "input";
      internal_power () {
        rise_power ("power_inputs_1") { index_1 ("0.01, 0.1"); values ("0.002, 0.004"); }
        fall_power ("power_inputs_1") { index_1 ("0.01, 0.1"); values ("0.001, 0.001"); }
      }
    }
    pin ("Y") {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        cell_rise ("del_1_2_3") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.004, 0.016");
          values ("9, 9, 9", "9, 9, 9");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_1") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.01, 0.01, 0.01", "0.02, 0.02, 0.02");
        }
        fall_power ("power_outputs_1") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.004, 0.016");
          values ("-0.001, -0.002, -0.008", "-0.001, -0.002, -0.008");
        }
      }
    }
  }
}
