/*
 * joulescale_lab-nominal__lpflow_inputisolatch_1: sky130_fd_sc_hd cells characterised by joulescale-datasheets.
 * Corner lab-nominal (corners/lab-nominal.corner): tt, 1.8 V, 25 C.
 * Header (units, thresholds, slew derate, lu_table_template) and cell areas are the
 * kit's sky130_fd_sc_hd__tt_025C_1v80.lib.
 * The corner refines the kit's index grid (slew_refine 2, load_refine 2):
 * its delay template is the kit's with the refined axis lengths.
 * The corner is that kit point: nominal PVT, operating_conditions and voltage_map as the kit.
 * Every table value, pin capacitance and leakage value comes from this project's own
 * ngspice runs (measurement CSVs); index grids are the measured grid.
 */
library ("joulescale_lab-nominal__lpflow_inputisolatch_1") {
  comment : "joulescale-datasheets, corner lab-nominal: tt, VDD 1.8 V, 25 C (typical process, 1.80 V, 25 C); header from the kit's tt_025C_1v80";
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
  lu_table_template ("del_1_13_13") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
  }
  power_lut_template ("power_inputs_1") {
    variable_1 : "input_transition_time";
    index_1("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template ("power_outputs_1") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1("1, 2, 3, 4, 5, 6, 7");
    index_2("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template ("power_inputs_13") {  /* the kit's with the corner's refined axis lengths */
    variable_1 : "input_transition_time";
    index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
  }
  power_lut_template ("power_outputs_13_13") {  /* the kit's with the corner's refined axis lengths */
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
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
  cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
    /* index_1 (input_net_transition) = kit tt_025C_1v80 grid x 1, each interval split in 2 (slew_refine);
       index_2 (total_output_net_capacitance) = kit tt_025C_1v80 grid x 1, each interval split in 2 (load_refine).
       Largest output transition measured: 1.708379 ns, slew axis ends at 1.5 ns. */
    area : 13.7632;  /* from the kit's Liberty */
    cell_leakage_power : 0.027385;  /* mean of the 6 leakage states */
    is_isolation_cell : true;  /* lpflow isolation cell, SLEEP/SLEEP_B clamps */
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
      value : 0.05995278;
      when : "!D&!SLEEP_B&!Q";
    }
    leakage_power () {
      value : 0.01941642;
      when : "!D&!SLEEP_B&Q";
    }
    leakage_power () {
      value : 0.01021873;
      when : "D&!SLEEP_B&!Q";
    }
    leakage_power () {
      value : 0.05913037;
      when : "D&!SLEEP_B&Q";
    }
    leakage_power () {
      value : 0.008255732;
      when : "!D&SLEEP_B&!Q";
    }
    leakage_power () {
      value : 0.007335991;
      when : "D&SLEEP_B&Q";
    }
    latch ("IQ", "IQ_N") {
      data_in : "D";
      enable : "SLEEP_B";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00120656;
      rise_capacitance : 0.001245914;
      fall_capacitance : 0.001167207;
      max_transition : 1.5;
      isolation_cell_data_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "SLEEP_B";
        timing_type : setup_falling;
        violation_delay_degrade_pct : 10;
        rise_constraint ("vio_3_3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.005149929, 0.1106087, 0.172792", \
                  "-0.152853, -0.06307513, -0.001315492", \
                  "-0.3257227, -0.2517966, -0.1951521");
        }
        fall_constraint ("vio_3_3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.1724383, 0.3333821, 0.5736432", \
                  "0.07930404, 0.2298739, 0.4604234", \
                  "0.03641686, 0.1396205, 0.3386712");
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_type : hold_falling;
        violation_delay_degrade_pct : 10;
        rise_constraint ("vio_3_3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.004097271, -0.09178982, -0.1406052", \
                  "0.1627032, 0.07947011, 0.0315718", \
                  "0.3388155, 0.2673183, 0.2240398");
        }
        fall_constraint ("vio_3_3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.1331521, -0.2901325, -0.512837", \
                  "-0.04233033, -0.1928942, -0.4064261", \
                  "0.04944675, -0.08204974, -0.2845112");
        }
      }
      internal_power () {
        when : "!SLEEP_B&!Q";
        rise_power ("power_inputs_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          values ("-0.002057047, -0.002055582, -0.002057804, -0.002057289, -0.002045168, -0.002057759, -0.002048343, -0.002067263, -0.002073075, -0.002076347, -0.002080399, -0.002083113, -0.002086392");
        }
        fall_power ("power_inputs_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          values ("0.00212832, 0.002104095, 0.00208746, 0.002077904, 0.002073602, 0.002071954, 0.002067137, 0.00207207, 0.00207439, 0.002080874, 0.002080233, 0.00208315, 0.002086058");
        }
      }
    }
    pin ("SLEEP_B") {
      direction : input;
      capacitance : 0.001152355;
      rise_capacitance : 0.00118022;
      fall_capacitance : 0.001124489;
      max_transition : 1.5;
      clock : true;
      isolation_cell_enable_pin : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "SLEEP_B";
        related_output_pin : "Q";
        timing_type : min_pulse_width;
        rise_constraint ("constraint_3_0_1") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.1672607, 0.8333333, 2.5");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power ("power_inputs_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          values ("0.004198818, 0.004150795, 0.004087947, 0.003981833, 0.003910143, 0.003806174, 0.0037433, 0.003712072, 0.003728822, 0.003774577, 0.004052422, 0.004415384, 0.005082561");
        }
        fall_power ("power_inputs_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          values ("0.00829225, 0.008223031, 0.008152424, 0.008083376, 0.008036891, 0.007970213, 0.00786881, 0.007922727, 0.007920052, 0.008026403, 0.008281942, 0.0086254, 0.00926052");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.162058;
      max_transition : 1.5;
      power_down_function : "(!VPWR+VGND)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008095, 0.00131045, 0.002122, 0.00343455, 0.00556, 0.00900162, 0.01457, 0.0235923, 0.03819, 0.0618331, 0.1001, 0.162058");
          values ("0.08933578, 0.09344344, 0.09938969, 0.1079465, 0.1204855, 0.1388561, 0.1660437, 0.2080432, 0.2750318, 0.3826754, 0.5569577, 0.8388601, 1.295459", \
                  "0.09085818, 0.09496582, 0.1009123, 0.1094703, 0.1220125, 0.1403931, 0.1676252, 0.2096874, 0.2768666, 0.3846013, 0.5587753, 0.8402915, 1.296535", \
                  "0.09301267, 0.09712042, 0.1030667, 0.1116246, 0.1241663, 0.1425457, 0.1698242, 0.2119061, 0.2789662, 0.3870862, 0.5611611, 0.8430128, 1.299761", \
                  "0.09621755, 0.1003252, 0.1062714, 0.114829, 0.1273693, 0.1457452, 0.1730093, 0.2150919, 0.2821613, 0.3900704, 0.5646281, 0.8461468, 1.301774", \
                  "0.1011735, 0.1052809, 0.1112267, 0.1197825, 0.132318, 0.1506845, 0.1779227, 0.2200115, 0.287068, 0.3949933, 0.569339, 0.851447, 1.30746", \
                  "0.1088494, 0.1129547, 0.1188959, 0.1274433, 0.139964, 0.1583116, 0.1855323, 0.2276188, 0.2946963, 0.4026549, 0.5771103, 0.8590305, 1.315399", \
                  "0.1203735, 0.1244819, 0.1304233, 0.138966, 0.1514745, 0.1698043, 0.1970045, 0.2390743, 0.306145, 0.4140843, 0.5884488, 0.8702721, 1.325984", \
                  "0.1361744, 0.1404231, 0.1465255, 0.1552343, 0.1678793, 0.1862718, 0.2134826, 0.2555307, 0.3226425, 0.4306304, 0.6050887, 0.8870865, 1.343686", \
                  "0.1560667, 0.1605317, 0.1668987, 0.1759076, 0.1888749, 0.2075832, 0.2350223, 0.2771653, 0.3442862, 0.4522947, 0.626785, 0.9088551, 1.365234", \
                  "0.1794841, 0.1842982, 0.1910822, 0.2005572, 0.2140073, 0.2331498, 0.2608764, 0.3031799, 0.370421, 0.4784986, 0.6530152, 0.9351151, 1.391534", \
                  "0.204839, 0.2102401, 0.2177241, 0.2279665, 0.242193, 0.2620256, 0.290229, 0.3327299, 0.3999496, 0.5081536, 0.6827671, 0.9648697, 1.421388", \
                  "0.2293785, 0.2356399, 0.2442318, 0.2557649, 0.2713137, 0.2923007, 0.3213082, 0.3641958, 0.4314467, 0.5395047, 0.7142706, 0.9964931, 1.452954", \
                  "0.2488466, 0.2561792, 0.266237, 0.2796681, 0.2974104, 0.3204342, 0.3508813, 0.3945287, 0.4619492, 0.5699058, 0.7444716, 1.026854, 1.48351");
        }
        rise_transition ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008095, 0.00131045, 0.002122, 0.00343455, 0.00556, 0.00900162, 0.01457, 0.0235923, 0.03819, 0.0618331, 0.1001, 0.162058");
          values ("0.02070297, 0.02423992, 0.02971619, 0.03837416, 0.05165425, 0.07250498, 0.1064149, 0.1626165, 0.2558996, 0.4085496, 0.6564642, 1.057798, 1.707701", \
                  "0.02070575, 0.02424012, 0.02971862, 0.03837331, 0.05165349, 0.07250485, 0.1064306, 0.1626151, 0.2559158, 0.4085642, 0.6564554, 1.05781, 1.707667", \
                  "0.02070478, 0.02423915, 0.0297154, 0.03837272, 0.05165751, 0.07250027, 0.1064259, 0.1626145, 0.2559117, 0.4085305, 0.6564386, 1.057826, 1.707698", \
                  "0.02070453, 0.02423966, 0.02971726, 0.03837416, 0.0516579, 0.07250475, 0.1064299, 0.162606, 0.2559151, 0.408546, 0.6564722, 1.0578, 1.707596", \
                  "0.02070415, 0.02423934, 0.02971771, 0.03837498, 0.05165957, 0.07250759, 0.1064161, 0.1626288, 0.2558972, 0.4085484, 0.6564441, 1.057835, 1.707701", \
                  "0.02071382, 0.02424911, 0.02972756, 0.03838777, 0.05167397, 0.07252252, 0.1064276, 0.1626397, 0.2559025, 0.408547, 0.6564729, 1.057833, 1.707607", \
                  "0.02086732, 0.02438821, 0.02985026, 0.03849233, 0.05176033, 0.07258963, 0.1064712, 0.1626513, 0.2559102, 0.4085588, 0.6564756, 1.057836, 1.707666", \
                  "0.02185878, 0.02537901, 0.03081748, 0.03935512, 0.05244453, 0.07305288, 0.1067251, 0.1627464, 0.2559775, 0.4085732, 0.6564745, 1.05784, 1.707671", \
                  "0.02339235, 0.02694117, 0.03239256, 0.04092497, 0.05394245, 0.07436581, 0.1076926, 0.1632964, 0.2561834, 0.4086162, 0.6564671, 1.057857, 1.707673", \
                  "0.02589689, 0.02946282, 0.03488356, 0.04333649, 0.05615353, 0.07620757, 0.1090835, 0.1642484, 0.2567193, 0.4089369, 0.6565693, 1.057846, 1.707611", \
                  "0.02985304, 0.03349701, 0.03891069, 0.04721017, 0.05966692, 0.0791234, 0.1111768, 0.1654607, 0.2574127, 0.4093365, 0.6569373, 1.058029, 1.707656", \
                  "0.03537923, 0.03937501, 0.04505501, 0.05337039, 0.06538697, 0.08390853, 0.1146477, 0.1675135, 0.258342, 0.4097586, 0.6573161, 1.058349, 1.707894", \
                  "0.04238908, 0.04704504, 0.0534852, 0.06240873, 0.0743543, 0.09183331, 0.1206217, 0.171155, 0.2601047, 0.4103763, 0.657533, 1.058704, 1.708379");
        }
        cell_fall ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008095, 0.00131045, 0.002122, 0.00343455, 0.00556, 0.00900162, 0.01457, 0.0235923, 0.03819, 0.0618331, 0.1001, 0.162058");
          values ("0.2102812, 0.2160963, 0.2241796, 0.2351465, 0.2496244, 0.2675297, 0.2896069, 0.3180332, 0.356364, 0.4104382, 0.4900299, 0.6147423, 0.8150548", \
                  "0.2123534, 0.2181694, 0.226254, 0.2372232, 0.2517058, 0.2696174, 0.2917026, 0.3201466, 0.3584982, 0.4126547, 0.4926265, 0.6176417, 0.8158461", \
                  "0.2155883, 0.221403, 0.2294886, 0.2404582, 0.2549398, 0.2728547, 0.2949439, 0.3233864, 0.361746, 0.4158991, 0.4961377, 0.6203725, 0.8204777", \
                  "0.220282, 0.2260954, 0.2341786, 0.2451483, 0.2596282, 0.2775424, 0.2996332, 0.3280831, 0.3664453, 0.420607, 0.5008557, 0.6253376, 0.8245377", \
                  "0.226895, 0.2327069, 0.2407884, 0.2517554, 0.2662353, 0.2841476, 0.3062357, 0.3346836, 0.3730525, 0.4272182, 0.507724, 0.6324699, 0.8318176", \
                  "0.2363728, 0.2421848, 0.2502663, 0.2612322, 0.2757094, 0.2936172, 0.3157027, 0.3441499, 0.3825155, 0.4366834, 0.5171122, 0.6419349, 0.8413346", \
                  "0.2503355, 0.2561473, 0.2642283, 0.2751939, 0.2896677, 0.3075715, 0.3296515, 0.358096, 0.3964618, 0.4506319, 0.5310579, 0.6558796, 0.8553894", \
                  "0.2712917, 0.2771029, 0.285183, 0.2961458, 0.3106132, 0.3285088, 0.3505825, 0.3790261, 0.4173953, 0.4715684, 0.5520019, 0.6768244, 0.8763139", \
                  "0.3030134, 0.3088193, 0.3168896, 0.3278388, 0.3422938, 0.3601797, 0.3822475, 0.4106928, 0.4490723, 0.5032598, 0.5837021, 0.7085143, 0.908057", \
                  "0.3493524, 0.3553232, 0.3635992, 0.3747588, 0.3893829, 0.4073977, 0.4295533, 0.4580682, 0.496506, 0.5507379, 0.6312116, 0.7560359, 0.955589", \
                  "0.4116349, 0.4179484, 0.4266978, 0.4385067, 0.4539771, 0.4729219, 0.4959674, 0.525305, 0.5644625, 0.619181, 0.6999225, 0.8248485, 1.02442", \
                  "0.4950263, 0.501825, 0.5112487, 0.5239596, 0.540583, 0.5608278, 0.5851932, 0.6158758, 0.6563625, 0.7123644, 0.7941682, 0.919755, 1.119406", \
                  "0.6061898, 0.6136644, 0.6240291, 0.6380062, 0.6562556, 0.6783608, 0.7045978, 0.7371769, 0.7795336, 0.8372462, 0.9203566, 1.046711, 1.247002");
        }
        fall_transition ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008095, 0.00131045, 0.002122, 0.00343455, 0.00556, 0.00900162, 0.01457, 0.0235923, 0.03819, 0.0618331, 0.1001, 0.162058");
          values ("0.03518381, 0.03888509, 0.04399817, 0.05065612, 0.05836762, 0.06794368, 0.08110714, 0.1015512, 0.1350267, 0.1901512, 0.2824263, 0.4372109, 0.6946957", \
                  "0.0351822, 0.03888533, 0.0439996, 0.05065592, 0.05837085, 0.06794259, 0.08110297, 0.1015483, 0.1350277, 0.1901407, 0.2824055, 0.4372642, 0.6946789", \
                  "0.03518163, 0.0388861, 0.04399974, 0.05065579, 0.05837177, 0.06794441, 0.08110258, 0.1015538, 0.1350301, 0.190141, 0.2824189, 0.4372545, 0.6946867", \
                  "0.03518147, 0.03888611, 0.0439987, 0.05065639, 0.05837219, 0.06794337, 0.081103, 0.1015435, 0.1350318, 0.190149, 0.2824443, 0.4372548, 0.6947018", \
                  "0.03518384, 0.03888495, 0.04399759, 0.05065486, 0.05837103, 0.06794375, 0.08110437, 0.1015518, 0.1350358, 0.1901423, 0.2824353, 0.4372656, 0.6946983", \
                  "0.03518054, 0.0388861, 0.04399837, 0.05065652, 0.05836986, 0.06794645, 0.08110855, 0.101549, 0.1350294, 0.1901427, 0.2823555, 0.4372356, 0.6946797", \
                  "0.03518314, 0.03888524, 0.04399925, 0.05065706, 0.05837558, 0.06795516, 0.08112379, 0.1015648, 0.1350378, 0.190153, 0.2823532, 0.4372244, 0.6947377", \
                  "0.03518347, 0.03888624, 0.04399942, 0.0506612, 0.05838719, 0.06797657, 0.08114878, 0.10158, 0.1350556, 0.1901556, 0.2823601, 0.4372761, 0.6946987", \
                  "0.03519149, 0.0389004, 0.04402363, 0.05069735, 0.0584366, 0.06804171, 0.08121811, 0.1016352, 0.1350808, 0.190173, 0.2823622, 0.437204, 0.6947058", \
                  "0.03683526, 0.0405191, 0.04556104, 0.05208467, 0.05959864, 0.06892618, 0.08185455, 0.1020616, 0.1353637, 0.1903433, 0.2824559, 0.4372576, 0.6947902", \
                  "0.03981608, 0.04370336, 0.04902831, 0.05587062, 0.06358685, 0.07292724, 0.08560319, 0.1052968, 0.1379306, 0.1921489, 0.2835195, 0.4377448, 0.694991", \
                  "0.04418696, 0.04833641, 0.05401019, 0.0612616, 0.0692643, 0.07870448, 0.09125864, 0.1106246, 0.1428947, 0.1965741, 0.2870317, 0.4399738, 0.6958923", \
                  "0.05063031, 0.05512471, 0.06126951, 0.06908832, 0.07748481, 0.08705213, 0.09941235, 0.1182623, 0.149909, 0.2026117, 0.2916962, 0.4433924, 0.698038");
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008095, 0.00131045, 0.002122, 0.00343455, 0.00556, 0.00900162, 0.01457, 0.0235923, 0.03819, 0.0618331, 0.1001, 0.162058");
          values ("0.1344303, 0.1385738, 0.1445171, 0.1530466, 0.1655563, 0.1839258, 0.2111465, 0.2531371, 0.3200272, 0.4279741, 0.6025125, 0.8854546, 1.343168", \
                  "0.1362533, 0.1403934, 0.1463368, 0.1548664, 0.1673779, 0.1857491, 0.2129733, 0.2549226, 0.3220199, 0.4297162, 0.6043727, 0.8863699, 1.34491", \
                  "0.1390386, 0.1431736, 0.1491171, 0.157647, 0.1701587, 0.1885311, 0.215758, 0.2578175, 0.3248608, 0.4328746, 0.6074558, 0.8898203, 1.347589", \
                  "0.1432566, 0.1473768, 0.1533208, 0.1618511, 0.1743639, 0.1927392, 0.2199734, 0.2620973, 0.3291852, 0.4371196, 0.6114552, 0.8940525, 1.350526", \
                  "0.1493033, 0.153412, 0.1593557, 0.1678858, 0.1803986, 0.1987729, 0.2260052, 0.2680916, 0.3351188, 0.4433283, 0.6170416, 0.8989572, 1.357392", \
                  "0.1568375, 0.1609461, 0.1668899, 0.1754203, 0.1879332, 0.2063091, 0.233546, 0.2756036, 0.3428702, 0.4510467, 0.6253899, 0.9091946, 1.362685", \
                  "0.1654813, 0.1695857, 0.1755293, 0.1840592, 0.1965712, 0.2149462, 0.2421814, 0.2842346, 0.3514329, 0.45947, 0.6336278, 0.9164941, 1.376734", \
                  "0.1751979, 0.1793043, 0.1852487, 0.1937796, 0.2062926, 0.2246689, 0.2519037, 0.2939586, 0.3611343, 0.4692401, 0.6437197, 0.9262487, 1.388008", \
                  "0.1857086, 0.1898115, 0.1957547, 0.2042828, 0.2167933, 0.2351682, 0.2624017, 0.3044584, 0.3715129, 0.4796979, 0.6544958, 0.9366995, 1.392902", \
                  "0.1960609, 0.2001656, 0.2061087, 0.2146344, 0.2271443, 0.2455201, 0.2727557, 0.3148107, 0.3818643, 0.4900401, 0.6645512, 0.9473143, 1.403377", \
                  "0.2045393, 0.208644, 0.2145875, 0.2231115, 0.2356201, 0.2539969, 0.281234, 0.3232908, 0.39034, 0.4985229, 0.6730821, 0.9552485, 1.413924", \
                  "0.2080047, 0.2121116, 0.2180568, 0.22658, 0.2390882, 0.2574665, 0.2847047, 0.326763, 0.3938118, 0.5017375, 0.6764712, 0.9587603, 1.415641", \
                  "0.2012014, 0.2053125, 0.2112619, 0.2197876, 0.2322977, 0.2506795, 0.2779192, 0.3199802, 0.3870297, 0.4949504, 0.6697163, 0.9523212, 1.407567");
        }
        rise_transition ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008095, 0.00131045, 0.002122, 0.00343455, 0.00556, 0.00900162, 0.01457, 0.0235923, 0.03819, 0.0618331, 0.1001, 0.162058");
          values ("0.0207264, 0.02424886, 0.02969244, 0.03834602, 0.05164482, 0.0725267, 0.1064626, 0.1626643, 0.2559296, 0.4085562, 0.656474, 1.057832, 1.707612", \
                  "0.02072589, 0.02424753, 0.02969113, 0.03834424, 0.05164919, 0.07252663, 0.1064591, 0.1626539, 0.2559235, 0.4085644, 0.6564417, 1.057809, 1.707684", \
                  "0.02072658, 0.02424913, 0.02969147, 0.03834294, 0.05164921, 0.07252627, 0.1064573, 0.1626665, 0.2559275, 0.4085352, 0.6564712, 1.057819, 1.707606", \
                  "0.020727, 0.02424894, 0.02969335, 0.03834527, 0.05164914, 0.07252441, 0.1064596, 0.1626572, 0.2559277, 0.4085654, 0.6564657, 1.057837, 1.707699", \
                  "0.02072528, 0.02424691, 0.02969338, 0.03834272, 0.05164468, 0.07252415, 0.1064598, 0.1626752, 0.2559096, 0.4085674, 0.656427, 1.057814, 1.707651", \
                  "0.02072629, 0.02424696, 0.02968937, 0.03834541, 0.05164518, 0.07252509, 0.1064628, 0.1626408, 0.2559356, 0.4085506, 0.6564846, 1.057834, 1.707689", \
                  "0.02072674, 0.0242499, 0.02969279, 0.03834332, 0.05164898, 0.07252243, 0.1064592, 0.1626327, 0.255929, 0.4085619, 0.6564405, 1.057771, 1.707701", \
                  "0.02072356, 0.02425042, 0.02969612, 0.03834772, 0.05165287, 0.07253058, 0.1064623, 0.1626383, 0.2559399, 0.4085743, 0.656465, 1.057818, 1.707687", \
                  "0.02072731, 0.02424881, 0.02969136, 0.03834229, 0.05164605, 0.07252308, 0.1064611, 0.1626389, 0.2559143, 0.4085775, 0.6564293, 1.05784, 1.707708", \
                  "0.02073084, 0.02425112, 0.02968801, 0.03834157, 0.05164684, 0.0725247, 0.1064574, 0.1626333, 0.2558977, 0.4085422, 0.6564783, 1.057765, 1.707701", \
                  "0.02073778, 0.02425677, 0.02969367, 0.03834577, 0.05164919, 0.07252508, 0.1064605, 0.1626327, 0.2559056, 0.4085919, 0.6564625, 1.057848, 1.707614", \
                  "0.02075427, 0.02426821, 0.02969892, 0.03835352, 0.05165221, 0.07253284, 0.1064659, 0.1626349, 0.2559031, 0.4085434, 0.6564568, 1.057858, 1.7076", \
                  "0.02077921, 0.02429591, 0.02972496, 0.03837452, 0.05167194, 0.07254634, 0.106475, 0.1626405, 0.2559062, 0.4085378, 0.6564409, 1.05791, 1.707694");
        }
        cell_fall ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008095, 0.00131045, 0.002122, 0.00343455, 0.00556, 0.00900162, 0.01457, 0.0235923, 0.03819, 0.0618331, 0.1001, 0.162058");
          values ("0.2037624, 0.2095175, 0.2176198, 0.2286097, 0.2431051, 0.2610522, 0.2831739, 0.3116275, 0.3499708, 0.4040715, 0.4844417, 0.6093905, 0.8085271", \
                  "0.2054422, 0.2112183, 0.2193203, 0.2303095, 0.2448062, 0.2627563, 0.2848793, 0.3133361, 0.3516894, 0.4058202, 0.4854794, 0.6105322, 0.8095915", \
                  "0.2078813, 0.2136795, 0.2217793, 0.2327669, 0.2472613, 0.2652129, 0.2873367, 0.3157959, 0.3541484, 0.4082854, 0.488358, 0.6131387, 0.8118772", \
                  "0.211491, 0.2173026, 0.2253987, 0.2363838, 0.2508751, 0.2688275, 0.2909539, 0.319418, 0.3577832, 0.4119434, 0.4922616, 0.6167703, 0.8161145", \
                  "0.2168782, 0.2227029, 0.2307949, 0.2417761, 0.2562649, 0.2742131, 0.2963385, 0.3248003, 0.3631602, 0.41731, 0.4977617, 0.6223048, 0.821358", \
                  "0.2238842, 0.2297181, 0.2378079, 0.2487841, 0.2632685, 0.2812138, 0.303337, 0.3318013, 0.3701646, 0.4243264, 0.5047586, 0.6294504, 0.829108", \
                  "0.2323339, 0.238172, 0.2462588, 0.2572324, 0.2717124, 0.2896543, 0.3117742, 0.3402354, 0.3785982, 0.4327611, 0.5131915, 0.6382736, 0.8377146", \
                  "0.2421667, 0.2480046, 0.2560892, 0.2670596, 0.2815356, 0.2994716, 0.3215881, 0.3500466, 0.3884108, 0.4425744, 0.5229992, 0.647941, 0.8476995", \
                  "0.2530373, 0.2588874, 0.2669777, 0.2779512, 0.2924284, 0.3103648, 0.3324787, 0.3609354, 0.3993017, 0.4534647, 0.5338921, 0.6588172, 0.8584447", \
                  "0.2640509, 0.2699, 0.2779983, 0.2889845, 0.3034765, 0.3214276, 0.3435548, 0.3720316, 0.4104169, 0.464593, 0.5450243, 0.6698345, 0.8696118", \
                  "0.2741942, 0.2800408, 0.2881372, 0.2991211, 0.3136056, 0.3315456, 0.3536665, 0.3821394, 0.4205219, 0.4747053, 0.5551463, 0.6799688, 0.8796843", \
                  "0.2811758, 0.2870173, 0.2951139, 0.3060952, 0.3205742, 0.3385047, 0.3606189, 0.3890907, 0.4274832, 0.4816756, 0.5621218, 0.6869382, 0.8866604", \
                  "0.2811074, 0.286947, 0.2950471, 0.3060301, 0.3205053, 0.3384305, 0.3605408, 0.3890195, 0.4274253, 0.4816362, 0.5620994, 0.6869216, 0.8864226");
        }
        fall_transition ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008095, 0.00131045, 0.002122, 0.00343455, 0.00556, 0.00900162, 0.01457, 0.0235923, 0.03819, 0.0618331, 0.1001, 0.162058");
          values ("0.03518595, 0.03888412, 0.04399104, 0.05061931, 0.05832726, 0.06789345, 0.08106383, 0.1015256, 0.1350206, 0.1901404, 0.2824196, 0.4372624, 0.6946686", \
                  "0.03518578, 0.03888425, 0.04399244, 0.0506162, 0.0583271, 0.06789234, 0.08105779, 0.1015224, 0.1350204, 0.1901311, 0.2824227, 0.4372147, 0.6946908", \
                  "0.03518698, 0.03888432, 0.04399234, 0.05061863, 0.05833007, 0.06789349, 0.08106189, 0.1015233, 0.1350123, 0.1901393, 0.2823958, 0.4372597, 0.6946885", \
                  "0.03518479, 0.03888451, 0.04399126, 0.0506184, 0.05832918, 0.06789069, 0.0810565, 0.1015262, 0.1350185, 0.1901346, 0.2824206, 0.4372579, 0.6946787", \
                  "0.03518468, 0.03888437, 0.04399095, 0.0506152, 0.05832436, 0.06789039, 0.08105697, 0.1015174, 0.1350185, 0.1901314, 0.2824352, 0.4372443, 0.6946681", \
                  "0.03518619, 0.03888389, 0.04399143, 0.05061624, 0.0583277, 0.06788927, 0.08105369, 0.1015176, 0.1350142, 0.1901341, 0.2823429, 0.437251, 0.6946573", \
                  "0.03518598, 0.03888376, 0.04399029, 0.05061571, 0.0583274, 0.06788918, 0.08105779, 0.1015169, 0.1350103, 0.1901394, 0.2823502, 0.4372515, 0.6947229", \
                  "0.03518396, 0.0388838, 0.04398966, 0.05061526, 0.05832944, 0.06789179, 0.08105778, 0.1015252, 0.1350101, 0.1901396, 0.282349, 0.4372531, 0.6946502", \
                  "0.03527191, 0.03896427, 0.04405815, 0.05066538, 0.05836694, 0.06791982, 0.08108106, 0.1015457, 0.1350289, 0.1901398, 0.2823475, 0.4372415, 0.6946679", \
                  "0.03527785, 0.0389827, 0.04409606, 0.05072498, 0.05844257, 0.06800357, 0.08117083, 0.1016226, 0.1350885, 0.1901928, 0.2823802, 0.4372248, 0.6947092", \
                  "0.03527916, 0.03897934, 0.04409189, 0.05072528, 0.05844226, 0.06800953, 0.08118002, 0.101623, 0.1350989, 0.1902132, 0.2824074, 0.4372466, 0.6947517", \
                  "0.03529156, 0.03899228, 0.04410793, 0.05074177, 0.05846262, 0.0680402, 0.08121372, 0.1016653, 0.135135, 0.1902311, 0.2824114, 0.4372431, 0.6947184", \
                  "0.03533678, 0.03904367, 0.04416002, 0.05080028, 0.05852696, 0.06811536, 0.08129427, 0.1017221, 0.13519, 0.190273, 0.2824356, 0.4372679, 0.6946585");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power ("power_outputs_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008095, 0.00131045, 0.002122, 0.00343455, 0.00556, 0.00900162, 0.01457, 0.0235923, 0.03819, 0.0618331, 0.1001, 0.162058");
          values ("0.01229909, 0.01280733, 0.013669, 0.01505146, 0.01727057, 0.02083688, 0.02654117, 0.03571711, 0.05045575, 0.07417585, 0.1125398, 0.174598, 0.2757796", \
                  "0.0122687, 0.01277752, 0.0136371, 0.01502076, 0.01724059, 0.02080601, 0.02649144, 0.03567047, 0.05042275, 0.07412664, 0.1124792, 0.1744247, 0.2756571", \
                  "0.01223976, 0.01274988, 0.01360972, 0.01499351, 0.01721325, 0.02077737, 0.02650244, 0.03563257, 0.05042838, 0.07410729, 0.1124691, 0.1745377, 0.2756788", \
                  "0.0122125, 0.01272434, 0.01358436, 0.01496787, 0.0171862, 0.02075132, 0.02646958, 0.03563157, 0.05035447, 0.07418863, 0.1125099, 0.1745062, 0.2754473", \
                  "0.01218243, 0.01269714, 0.01355691, 0.01493952, 0.01715966, 0.02071734, 0.0264319, 0.03559298, 0.05032802, 0.07403953, 0.112592, 0.1747814, 0.2750061", \
                  "0.01214741, 0.01266636, 0.0135237, 0.01490728, 0.01712118, 0.02067361, 0.02638285, 0.03553848, 0.05028568, 0.07412014, 0.1124009, 0.1746997, 0.2745671", \
                  "0.01210678, 0.0126272, 0.01347982, 0.01485804, 0.01706508, 0.02061405, 0.02631094, 0.03546156, 0.05019675, 0.07397601, 0.1122886, 0.1741159, 0.2745228", \
                  "0.01206416, 0.01258587, 0.01343716, 0.01480298, 0.01700329, 0.02054254, 0.02623228, 0.0353816, 0.0501538, 0.07386035, 0.1122677, 0.1743741, 0.2743043", \
                  "0.01203174, 0.01255567, 0.01339639, 0.01475779, 0.01694733, 0.02047519, 0.02615397, 0.035294, 0.05004219, 0.07386665, 0.1121307, 0.1742212, 0.2752752", \
                  "0.01203931, 0.01255984, 0.01339256, 0.01474351, 0.01692158, 0.02043678, 0.02610358, 0.03523523, 0.04997643, 0.0737726, 0.1122552, 0.1741499, 0.2742331", \
                  "0.01211078, 0.0126308, 0.01345735, 0.01479692, 0.01696173, 0.02046113, 0.02611554, 0.03523414, 0.04996769, 0.07376967, 0.1120976, 0.1744514, 0.27479", \
                  "0.0123085, 0.01282485, 0.01363945, 0.01496671, 0.01711933, 0.02060292, 0.0262412, 0.03534449, 0.05006665, 0.07382959, 0.1122687, 0.1743027, 0.2750929", \
                  "0.01271477, 0.01322602, 0.01403117, 0.01534463, 0.01747919, 0.0209465, 0.02656449, 0.03565179, 0.05035688, 0.07410755, 0.1125261, 0.1745714, 0.2749688");
        }
        fall_power ("power_outputs_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008095, 0.00131045, 0.002122, 0.00343455, 0.00556, 0.00900162, 0.01457, 0.0235923, 0.03819, 0.0618331, 0.1001, 0.162058");
          values ("0.0146825, 0.01417308, 0.01335634, 0.0120556, 0.009977415, 0.006611832, 0.001156826, -0.007728488, -0.02221127, -0.04575079, -0.08403517, -0.1459894, -0.2463073", \
                  "0.01465408, 0.01414599, 0.01332924, 0.01202931, 0.009947989, 0.006589807, 0.001135411, -0.007754534, -0.02224995, -0.04579453, -0.08402869, -0.1459452, -0.2464292", \
                  "0.01462441, 0.01411654, 0.01329878, 0.01199911, 0.009917202, 0.006560438, 0.001101655, -0.007783583, -0.02227771, -0.04582849, -0.08400225, -0.1459619, -0.2464119", \
                  "0.01458844, 0.01408067, 0.01326551, 0.01196532, 0.009884333, 0.006524417, 0.001067317, -0.007817081, -0.02230957, -0.04585899, -0.0841062, -0.1460263, -0.2463372", \
                  "0.01454883, 0.01404366, 0.01322702, 0.01192466, 0.009845591, 0.006486412, 0.001029479, -0.007856757, -0.02234651, -0.04589625, -0.08411176, -0.1461237, -0.2462849", \
                  "0.01450577, 0.01400363, 0.01318662, 0.01188582, 0.009804546, 0.006444709, 0.0009880161, -0.007900582, -0.02239181, -0.04593997, -0.08416869, -0.1460319, -0.2464566", \
                  "0.01446807, 0.01396638, 0.01314827, 0.01184751, 0.009764994, 0.006404795, 0.0009446773, -0.007944301, -0.02243766, -0.04598238, -0.08420834, -0.1461731, -0.246448", \
                  "0.01443335, 0.01393292, 0.01311488, 0.01181251, 0.009728745, 0.006365301, 0.0009009426, -0.007990495, -0.02248197, -0.04602653, -0.08425213, -0.146201, -0.2466204", \
                  "0.0144027, 0.01390367, 0.01308517, 0.01178102, 0.009691761, 0.00632044, 0.0008521807, -0.008043372, -0.02253332, -0.0460735, -0.08429241, -0.1462181, -0.2466743", \
                  "0.0144341, 0.01393161, 0.01310455, 0.01179087, 0.009691828, 0.006310736, 0.0008284767, -0.008074948, -0.02256607, -0.04610116, -0.08430901, -0.1462406, -0.2466011", \
                  "0.01452678, 0.01401925, 0.01318152, 0.01185513, 0.009740646, 0.006341527, 0.000844206, -0.008069863, -0.02256574, -0.04609923, -0.08430254, -0.1462198, -0.2463965", \
                  "0.01474498, 0.01422853, 0.01337493, 0.0120285, 0.00989407, 0.006473457, 0.0009546031, -0.007977206, -0.02248228, -0.0460159, -0.08421236, -0.1461281, -0.2464052", \
                  "0.01520941, 0.01468458, 0.01380712, 0.01243379, 0.01026946, 0.006820091, 0.001273884, -0.00768192, -0.02220399, -0.04574433, -0.08393836, -0.145843, -0.2461486");
        }
      }
      internal_power () {
        related_pin : "SLEEP_B";
        rise_power ("power_outputs_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008095, 0.00131045, 0.002122, 0.00343455, 0.00556, 0.00900162, 0.01457, 0.0235923, 0.03819, 0.0618331, 0.1001, 0.162058");
          values ("0.01774912, 0.01827245, 0.0191301, 0.02051555, 0.02273214, 0.0262853, 0.03198497, 0.04117746, 0.05591782, 0.0796779, 0.1179015, 0.1799071, 0.2800891", \
                  "0.01770153, 0.01822579, 0.0190887, 0.02046727, 0.02268329, 0.02624018, 0.03194712, 0.04107429, 0.05580659, 0.07958621, 0.1178393, 0.1800887, 0.2801282", \
                  "0.01763287, 0.01815793, 0.01902047, 0.02040036, 0.02261866, 0.02617186, 0.03187594, 0.04101294, 0.05568395, 0.07944717, 0.1177881, 0.1801733, 0.2799601", \
                  "0.01754007, 0.01806787, 0.01892421, 0.02030663, 0.02252104, 0.02607993, 0.03178006, 0.04092871, 0.05571553, 0.07933688, 0.1178617, 0.1802589, 0.2798622", \
                  "0.0174395, 0.01797053, 0.01882839, 0.02020986, 0.0224256, 0.02597978, 0.03168781, 0.0408291, 0.05553417, 0.07950502, 0.1176814, 0.1798806, 0.280159", \
                  "0.01734722, 0.01787872, 0.01873935, 0.02012174, 0.02233658, 0.0258914, 0.03159723, 0.04074462, 0.05544219, 0.07921975, 0.1177058, 0.179768, 0.2804177", \
                  "0.01727957, 0.01781455, 0.01867096, 0.02005266, 0.02226835, 0.02582238, 0.03152874, 0.04067561, 0.05537425, 0.0790047, 0.1176002, 0.1799525, 0.280271", \
                  "0.0172458, 0.01778099, 0.01864028, 0.02001884, 0.02223617, 0.02579108, 0.03149183, 0.04064256, 0.05533085, 0.07921905, 0.117423, 0.1794443, 0.2799196", \
                  "0.01725909, 0.01780111, 0.01865702, 0.0200385, 0.02225275, 0.02580577, 0.03151109, 0.04065936, 0.05538994, 0.07905395, 0.1176286, 0.1796281, 0.2792379", \
                  "0.01734886, 0.01789003, 0.01874633, 0.02012703, 0.02234111, 0.02589422, 0.03160051, 0.04074705, 0.05548433, 0.07917211, 0.1176552, 0.1793784, 0.2798788", \
                  "0.01754386, 0.01808734, 0.01894337, 0.02032389, 0.02253777, 0.02609263, 0.03179441, 0.04095014, 0.0556879, 0.07946547, 0.1177682, 0.1803943, 0.2802574", \
                  "0.01791394, 0.01845528, 0.01931125, 0.02069124, 0.02290422, 0.02645615, 0.03216185, 0.04131167, 0.0560546, 0.07977212, 0.1181803, 0.1807449, 0.2815338", \
                  "0.01854945, 0.01908935, 0.01994514, 0.02132454, 0.0235375, 0.02709076, 0.0327945, 0.0419451, 0.05668207, 0.08044482, 0.1188568, 0.1804811, 0.2819373");
        }
        fall_power ("power_outputs_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008095, 0.00131045, 0.002122, 0.00343455, 0.00556, 0.00900162, 0.01457, 0.0235923, 0.03819, 0.0618331, 0.1001, 0.162058");
          values ("0.01543777, 0.0149261, 0.01411222, 0.01281333, 0.01073372, 0.007388698, 0.001943325, -0.006953079, -0.02144126, -0.04502259, -0.08315765, -0.1451403, -0.2457079", \
                  "0.01539155, 0.0148808, 0.01406504, 0.01276742, 0.01069034, 0.007339019, 0.001892537, -0.006995533, -0.02148391, -0.04506048, -0.08335013, -0.1453726, -0.2457007", \
                  "0.01531532, 0.01480289, 0.01399099, 0.01269056, 0.01061445, 0.007262205, 0.001813649, -0.0070731, -0.02156117, -0.0451099, -0.0834599, -0.1453525, -0.2457418", \
                  "0.01519396, 0.01468678, 0.01387023, 0.01257096, 0.01049503, 0.007144938, 0.001694973, -0.007193304, -0.02168591, -0.0452377, -0.08350248, -0.1454932, -0.2457425", \
                  "0.01504812, 0.01454221, 0.01372593, 0.0124284, 0.01035305, 0.00700001, 0.001549206, -0.007334181, -0.02183054, -0.04538311, -0.08360365, -0.1456644, -0.2459693", \
                  "0.01490286, 0.01439799, 0.01358239, 0.01228454, 0.01020758, 0.006856352, 0.0014062, -0.007477215, -0.02197138, -0.04551752, -0.08374438, -0.1456652, -0.2462942", \
                  "0.0147782, 0.01427399, 0.01345583, 0.01215752, 0.01008022, 0.006729589, 0.001278776, -0.007604164, -0.02209762, -0.04564802, -0.08389745, -0.1457943, -0.2460359", \
                  "0.01468298, 0.01417978, 0.01336153, 0.01206367, 0.009985874, 0.006633399, 0.001183653, -0.007699718, -0.02219441, -0.04574498, -0.08397444, -0.1458603, -0.2462177", \
                  "0.01464003, 0.01413839, 0.01332045, 0.01202186, 0.009943698, 0.006589348, 0.001139974, -0.007743397, -0.02223755, -0.04578602, -0.0840218, -0.1458975, -0.2461698", \
                  "0.01467412, 0.01417164, 0.01335402, 0.01205444, 0.009975598, 0.006620427, 0.001167863, -0.007717553, -0.02221269, -0.04576236, -0.08399467, -0.1459385, -0.2464105", \
                  "0.01481921, 0.01431656, 0.0134997, 0.01219901, 0.01011855, 0.00676141, 0.001307544, -0.007580238, -0.02207256, -0.04562139, -0.08384979, -0.1457976, -0.2462439", \
                  "0.01514313, 0.0146388, 0.01382143, 0.01251919, 0.01043778, 0.007078425, 0.00161825, -0.007269952, -0.02176111, -0.045312, -0.08354045, -0.1454761, -0.2457095", \
                  "0.01574055, 0.01523368, 0.01441496, 0.01311215, 0.01102621, 0.007661282, 0.002196227, -0.006695646, -0.02118675, -0.04473232, -0.08295348, -0.1448924, -0.2452361");
        }
      }
    }
  }
}
