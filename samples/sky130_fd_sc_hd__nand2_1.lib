/*
 * joulescale_lab-nominal__nand2_1: sky130_fd_sc_hd cells characterised by joulescale-datasheets.
 * Corner lab-nominal (corners/lab-nominal.corner): tt, 1.8 V, 25 C.
 * Header (units, thresholds, slew derate, lu_table_template) and cell areas are the
 * kit's sky130_fd_sc_hd__tt_025C_1v80.lib.
 * The corner is that kit point: nominal PVT, operating_conditions and voltage_map as the kit.
 * Every table value, pin capacitance and leakage value comes from this project's own
 * ngspice runs (measurement CSVs); index grids are the measured grid.
 */
library ("joulescale_lab-nominal__nand2_1") {
  comment : "joulescale-datasheets, corner lab-nominal: typical process, 1.80 V, 25 C; header from the kit's tt_025C_1v80";
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1.0000000000, "pf");
  default_cell_leakage_power : 0.0000000000;
  default_fanout_load : 1.0000000000;
  default_inout_pin_cap : 0.0000000000;
  default_input_pin_cap : 0.0000000000;
  default_max_transition : 1.5000000000;
  default_output_pin_cap : 0.0000000000;
  default_leakage_power_density : 0.0000000000;
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8000000000;
    process : 1.0000000000;
    temperature : 25.000000000;
    tree_type : "balanced_tree";
  }
  lu_table_template ("constraint_3_0_1") {
    variable_1 : "related_pin_transition";
    index_1 ("1, 2, 3");
  }
  lu_table_template ("del_1_7_7") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("driver_waveform_template") {
    variable_1 : "input_net_transition";
    variable_2 : "normalized_voltage";
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template ("vio_3_3_1") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  voltage_map ("VSS", 0.0000000000);
  voltage_map ("KAPWR", 1.8000000000);
  voltage_map ("LOWLVPWR", 1.8000000000);
  voltage_map ("VGND", 0.0000000000);
  voltage_map ("VNB", 0.0000000000);
  voltage_map ("VPB", 1.8000000000);
  voltage_map ("VPWR", 1.8000000000);
  voltage_map ("VPWRIN", 1.8000000000);
  input_threshold_pct_fall : 50.000000000;
  input_threshold_pct_rise : 50.000000000;
  output_threshold_pct_fall : 50.000000000;
  output_threshold_pct_rise : 50.000000000;
  slew_lower_threshold_pct_fall : 20.000000000;
  slew_lower_threshold_pct_rise : 20.000000000;
  slew_upper_threshold_pct_fall : 80.00000000;
  slew_upper_threshold_pct_rise : 80.00000000;
  slew_derate_from_library : 1.0000000000;
  nom_process : 1.0000000000;
  nom_temperature : 25.000000000;
  nom_voltage : 1.8000000000;
  cell ("sky130_fd_sc_hd__nand2_1") {
    /* index_1 (input_net_transition) = kit tt_025C_1v80 grid x 1;
       index_2 (total_output_net_capacitance) = kit tt_025C_1v80 grid x 1.
       Largest output transition measured: 1.767411 ns, slew axis ends at 1.5 ns. */
    area : 3.7536;  /* from the kit's Liberty */
    cell_leakage_power : 0.001489905;  /* mean of the 4 leakage states */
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
      value : 6.206932e-05;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.0002169674;
      when : "A&!B";
    }
    leakage_power () {
      value : 0.0002249879;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.005455595;
      when : "A&B";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.001817321;
      rise_capacitance : 0.001816853;
      fall_capacitance : 0.001817789;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.001859047;
      rise_capacitance : 0.00192609;
      fall_capacitance : 0.001792003;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A) | (!B)";
      max_capacitance : 0.166636;
      max_transition : 1.767411;
      power_down_function : "(!VPWR+VGND)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
          values ("0.01974798, 0.02683808, 0.0439019, 0.08639365, 0.1964277, 0.4851311, 1.245659", \
                  "0.02516983, 0.03193424, 0.04903608, 0.09194635, 0.2023535, 0.4913336, 1.251184", \
                  "0.0377844, 0.04539909, 0.06203411, 0.1050388, 0.2159045, 0.5052984, 1.265532", \
                  "0.05843051, 0.0705429, 0.0931538, 0.1364501, 0.2474378, 0.5373066, 1.298128", \
                  "0.09215022, 0.111596, 0.1477849, 0.2088309, 0.3213877, 0.6113326, 1.372649", \
                  "0.1496741, 0.1797258, 0.2372967, 0.3351727, 0.491201, 0.7833471, 1.544553", \
                  "0.2562633, 0.3003775, 0.3876198, 0.5424337, 0.7922568, 1.180855, 1.942528");
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
          values ("0.01406281, 0.02253763, 0.04509824, 0.1044849, 0.2608384, 0.6725172, 1.756493", \
                  "0.01409081, 0.02253937, 0.0451006, 0.1044871, 0.2608382, 0.6725136, 1.756511", \
                  "0.01947628, 0.02538907, 0.04532707, 0.1044919, 0.2608448, 0.672515, 1.756513", \
                  "0.03191611, 0.03954565, 0.05525729, 0.1059318, 0.2608417, 0.6725293, 1.756488", \
                  "0.05311389, 0.06518921, 0.08768835, 0.1299438, 0.2638541, 0.6725448, 1.756523", \
                  "0.08793516, 0.1079442, 0.1445822, 0.2053667, 0.3162563, 0.676736, 1.756519", \
                  "0.1485245, 0.1785765, 0.2378234, 0.3374331, 0.492431, 0.7846381, 1.760018");
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
          values ("0.01597705, 0.02088117, 0.03291899, 0.06351055, 0.1433392, 0.3531262, 0.9058716", \
                  "0.01992085, 0.02484639, 0.0370673, 0.06788631, 0.1478697, 0.3578004, 0.9100694", \
                  "0.02624835, 0.03339918, 0.04719721, 0.07817438, 0.1583602, 0.3684784, 0.9209606", \
                  "0.03288978, 0.04390887, 0.06509404, 0.1025247, 0.1827345, 0.3929896, 0.9458212", \
                  "0.03589715, 0.05301826, 0.08589433, 0.143415, 0.2397841, 0.4497313, 1.0026", \
                  "0.0244459, 0.05079022, 0.1017732, 0.1911297, 0.3389235, 0.5819754, 1.133821", \
                  "-0.0274051, 0.01224223, 0.08985332, 0.2277804, 0.4570693, 0.8269443, 1.439003");
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
          values ("0.01053187, 0.01623001, 0.0316358, 0.0721447, 0.178777, 0.4595531, 1.198825", \
                  "0.01127495, 0.0164143, 0.03163513, 0.07214816, 0.1787819, 0.4595522, 1.198828", \
                  "0.0167546, 0.02207774, 0.03398362, 0.07214789, 0.1787831, 0.4595587, 1.198816", \
                  "0.02654468, 0.0336795, 0.04842424, 0.07969607, 0.1788, 0.4595645, 1.198816", \
                  "0.04439997, 0.05543383, 0.07627735, 0.1146053, 0.1963221, 0.4595832, 1.19885", \
                  "0.07606616, 0.09330285, 0.1254131, 0.1810615, 0.2783425, 0.4945723, 1.198914", \
                  "0.1344741, 0.1605208, 0.2101985, 0.2957001, 0.4375921, 0.6817595, 1.262584");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
          values ("0.02820725, 0.0348303, 0.05126377, 0.09341978, 0.2033331, 0.492074, 1.252486", \
                  "0.03361273, 0.04023558, 0.05681745, 0.0991906, 0.2093118, 0.4981505, 1.257954", \
                  "0.04725397, 0.05371461, 0.07025262, 0.1127627, 0.2231208, 0.5122355, 1.272301", \
                  "0.07419757, 0.08340603, 0.1024211, 0.1447106, 0.2551505, 0.5445118, 1.305045", \
                  "0.1184093, 0.1329683, 0.1630676, 0.218689, 0.3296959, 0.6190212, 1.379833", \
                  "0.1914129, 0.214387, 0.2625019, 0.3513688, 0.5009728, 0.7916597, 1.552176", \
                  "0.319206, 0.3535252, 0.4278506, 0.5690393, 0.8083051, 1.190205, 1.950748");
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
          values ("0.02070345, 0.02922409, 0.05188111, 0.111408, 0.2679536, 0.6798368, 1.764016", \
                  "0.02070501, 0.02922861, 0.05188364, 0.1114128, 0.2679551, 0.6798324, 1.764029", \
                  "0.02274796, 0.03022191, 0.05189191, 0.1114171, 0.2679579, 0.6798416, 1.764036", \
                  "0.03487575, 0.04217208, 0.05904268, 0.1122427, 0.2679532, 0.6798269, 1.764003", \
                  "0.05753259, 0.0684968, 0.09017982, 0.1334891, 0.2703653, 0.6798318, 1.764048", \
                  "0.09555895, 0.1136912, 0.1481485, 0.20776, 0.320173, 0.6835436, 1.764067", \
                  "0.1564925, 0.1862987, 0.2437534, 0.3408585, 0.4949205, 0.7892442, 1.767411");
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
          values ("0.01961826, 0.02441906, 0.03630865, 0.06680507, 0.1466064, 0.3562319, 0.909056", \
                  "0.02349443, 0.02833916, 0.04041209, 0.07109986, 0.1510426, 0.3610229, 0.9140174", \
                  "0.03020594, 0.03611505, 0.0491504, 0.08009598, 0.1602317, 0.3703702, 0.923273", \
                  "0.03900981, 0.04769475, 0.06525865, 0.1003402, 0.1810246, 0.3914333, 0.9444977", \
                  "0.0457123, 0.05975714, 0.08723095, 0.1364675, 0.2281953, 0.43963, 0.9930854", \
                  "0.03858736, 0.0618669, 0.1066188, 0.184393, 0.3136612, 0.5493345, 1.104548", \
                  "-0.009354424, 0.02821854, 0.1004959, 0.225832, 0.4288733, 0.7560727, 1.35856");
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636");
          values ("0.01048461, 0.01623727, 0.0316347, 0.07214585, 0.1787801, 0.4595364, 1.198823", \
                  "0.01074995, 0.0162948, 0.03164452, 0.07215353, 0.1787802, 0.4595569, 1.19883", \
                  "0.01416975, 0.01914694, 0.03284389, 0.07216769, 0.1787878, 0.4595628, 1.198817", \
                  "0.02249559, 0.02811516, 0.04174053, 0.07647503, 0.1789046, 0.4595701, 1.198803", \
                  "0.0390034, 0.04687241, 0.06359743, 0.0993665, 0.1894213, 0.4596382, 1.198871", \
                  "0.07111408, 0.08242733, 0.1058769, 0.1512636, 0.2437711, 0.4812926, 1.198849", \
                  "0.1334247, 0.1494192, 0.1835406, 0.2487304, 0.3668019, 0.6047964, 1.23942");
        }
      }
    }
  }
}
