/* A hand-made test library (written for this project, values invented):
 * one multiplexer with state-dependent (when) arcs, for the Verilog and SDF
 * writers' tests.  Each table is v = base + 1.0 * slew + 20 * load (ns, pF),
 * so any bilinear interpolation or linear extrapolation is exact. */
library ("js_when_test") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1.0, "pf");
  nom_voltage : 1.8;
  nom_temperature : 25;
  lu_table_template ("del_2x2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("js_mux2") {
    area : 1;
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pin ("A0") {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.00202;
      fall_capacitance : 0.00198;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.0021;
      rise_capacitance : 0.002121;
      fall_capacitance : 0.002079;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("S") {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.00303;
      fall_capacitance : 0.00297;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A0&!S) | (A1&S)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
          when : "!S";
        cell_rise ("del_2x2") {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011");
          values ("0.08, 0.28", \
                  "0.18, 0.38");
        }
        rise_transition ("del_2x2") {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011");
          values ("0.055, 0.255", \
                  "0.155, 0.355");
        }
        cell_fall ("del_2x2") {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011");
          values ("0.09, 0.29", \
                  "0.19, 0.39");
        }
        fall_transition ("del_2x2") {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011");
          values ("0.065, 0.265", \
                  "0.165, 0.365");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
          when : "S";
        cell_rise ("del_2x2") {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011");
          values ("0.09, 0.29", \
                  "0.19, 0.39");
        }
        rise_transition ("del_2x2") {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011");
          values ("0.06, 0.26", \
                  "0.16, 0.36");
        }
        cell_fall ("del_2x2") {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011");
          values ("0.1, 0.3", \
                  "0.2, 0.4");
        }
        fall_transition ("del_2x2") {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011");
          values ("0.07, 0.27", \
                  "0.17, 0.37");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
          when : "!A0&A1";
        cell_rise ("del_2x2") {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011");
          values ("0.1, 0.3", \
                  "0.2, 0.4");
        }
        rise_transition ("del_2x2") {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011");
          values ("0.065, 0.265", \
                  "0.165, 0.365");
        }
        cell_fall ("del_2x2") {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011");
          values ("0.11, 0.31", \
                  "0.21, 0.41");
        }
        fall_transition ("del_2x2") {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011");
          values ("0.075, 0.275", \
                  "0.175, 0.375");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
          when : "A0&!A1";
        cell_rise ("del_2x2") {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011");
          values ("0.11, 0.31", \
                  "0.21, 0.41");
        }
        rise_transition ("del_2x2") {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011");
          values ("0.07, 0.27", \
                  "0.17, 0.37");
        }
        cell_fall ("del_2x2") {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011");
          values ("0.12, 0.32", \
                  "0.22, 0.42");
        }
        fall_transition ("del_2x2") {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011");
          values ("0.08, 0.28", \
                  "0.18, 0.38");
        }
      }
    }
  }
}
