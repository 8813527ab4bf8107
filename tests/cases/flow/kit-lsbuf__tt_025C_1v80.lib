/* Hand-made kit-shaped header for the level-shifter test (not a kit file):
   the kit's units and thresholds, 1x7 delay and power templates for the one
   slew row the test measures (and a 1-point input power template), both
   supply rails in voltage_map, and the cell's area. */
library ("kit-lsbuf__tt_025C_1v80") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, "pf");
  default_max_transition : 1.5;
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.80;
    process : 1.0;
    temperature : 25.0;
    tree_type : "balanced_tree";
  }
  lu_table_template ("del_1_1_7") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template ("power_inputs_1_1") {
    variable_1 : "input_transition_time";
    index_1 ("1");
  }
  power_lut_template ("power_outputs_1_1_7") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  voltage_map ("LOWLVPWR", 1.80);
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
  cell ("sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1") {
    area : 35.0;
    pin ("A") { direction : "input"; }
    pin ("X") { direction : "output"; }
  }
}
