/*
 * joulescale_mini__mini_inv: sky130_fd_sc_hd cells characterised by joulescale-datasheets.
 * Corner mini (mini.corner): tt, 1.8 V, 25 C.
 * Header (units, thresholds, slew derate, lu_table_template) and cell areas are the
 * kit's sky130_fd_sc_hd__tt_025C_1v80.lib.
 * The corner is that kit point: nominal PVT, operating_conditions and voltage_map as the kit.
 * Every table value, pin capacitance and leakage value comes from this project's own
 * ngspice runs (measurement CSVs); index grids are the measured grid.
 */
library ("joulescale_mini__mini_inv") {
  comment : "joulescale-datasheets, corner mini: tt, VDD 1.8 V, 25 C (typical process, 1.80 V, 25 C); header from the kit's tt_025C_1v80";
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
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
    index_1("1, 2");
  }
  power_lut_template ("power_outputs_1") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1("1, 2");
    index_2("1, 2, 3");
  }
  voltage_map ("VPWR", 1.80);
  voltage_map ("VGND", 0.0);
  voltage_map ("VPB", 1.80);
  voltage_map ("VNB", 0.0);
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_derate_from_library : 1.0;
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.80;
  cell ("sky130_fd_sc_hd__mini_inv") {
    /* index_1 (input_net_transition) and index_2 are the measured grid.
       Largest output transition measured: 0.044 ns, slew axis ends at 0.1 ns. */
    area : 3.75;  /* from the kit's Liberty */
    cell_leakage_power : 0.0025;  /* mean of the 2 leakage states */
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    leakage_power () {
      value : 0.00125;
      when : "!A";
    }
    leakage_power () {
      value : 0.00375;
      when : "A";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.001925;
      rise_capacitance : 0.002025;
      fall_capacitance : 0.001825;
      max_transition : 0.1;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        rise_power ("power_inputs_1") {
          index_1 ("0.01, 0.1");
          values ("0.003, 0.003");
        }
        fall_power ("power_inputs_1") {
          index_1 ("0.01, 0.1");
          values ("0.003, 0.003");
        }
      }
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.016;
      max_transition : 0.1;
      power_down_function : "(!VPWR+VGND)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_2_3") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.0245, 0.0265, 0.0285", \
                  "0.047, 0.049, 0.051");
        }
        rise_transition ("del_1_2_3") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.0155, 0.0185, 0.0215", \
                  "0.038, 0.041, 0.044");
        }
        cell_fall ("del_1_2_3") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.0195, 0.0215, 0.0235", \
                  "0.042, 0.044, 0.046");
        }
        fall_transition ("del_1_2_3") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.0135, 0.0165, 0.0195", \
                  "0.036, 0.039, 0.042");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_1") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.012, 0.015, 0.027", \
                  "0.021, 0.024, 0.036");
        }
        fall_power ("power_outputs_1") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.004, 0.016");
          values ("-0.00162, -0.00648, -0.02592", \
                  "-0.00162, -0.00648, -0.02592");
        }
      }
    }
  }
}
