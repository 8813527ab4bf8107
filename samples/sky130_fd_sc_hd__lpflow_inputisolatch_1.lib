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
       Largest output transition measured: 1.708239 ns, slew axis ends at 1.5 ns. */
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
          values ("0.08933578, 0.09344307, 0.09938874, 0.1079441, 0.1204788, 0.1388442, 0.1660843, 0.2081329, 0.2751132, 0.3827417, 0.5569835, 0.8388523, 1.295459", \
                  "0.09085818, 0.09496641, 0.1009131, 0.1094718, 0.1220151, 0.1403958, 0.167647, 0.2097218, 0.2767821, 0.3840358, 0.5587733, 0.8402915, 1.296535", \
                  "0.09301267, 0.09712067, 0.1030675, 0.111626, 0.1241684, 0.142549, 0.169801, 0.2118821, 0.2789429, 0.3865795, 0.5608338, 0.8430128, 1.299761", \
                  "0.09621758, 0.1003254, 0.106272, 0.1148302, 0.1273709, 0.1457471, 0.1729951, 0.2150736, 0.2821314, 0.3900337, 0.564536, 0.8460021, 1.301774", \
                  "0.1011734, 0.1052811, 0.111227, 0.1197834, 0.1323193, 0.1506859, 0.1779242, 0.2199981, 0.2870562, 0.3949641, 0.5693402, 0.8514127, 1.30746", \
                  "0.1088495, 0.1129549, 0.1188963, 0.1274439, 0.1399654, 0.1583131, 0.1855334, 0.2276, 0.2946676, 0.4025931, 0.5771442, 0.8590569, 1.315399", \
                  "0.1203735, 0.124482, 0.1304237, 0.1389668, 0.1514756, 0.1698062, 0.1970054, 0.2390601, 0.3061348, 0.4140795, 0.5884454, 0.8703823, 1.325984", \
                  "0.1361746, 0.1404232, 0.1465259, 0.1552349, 0.1678804, 0.186273, 0.2134835, 0.2555287, 0.3226103, 0.4305882, 0.605028, 0.8871132, 1.343409", \
                  "0.1560666, 0.1605319, 0.1668992, 0.1759082, 0.1888759, 0.2075846, 0.2350228, 0.2771657, 0.3442523, 0.4522447, 0.6267209, 0.9089014, 1.365234", \
                  "0.1794841, 0.1842982, 0.1910823, 0.2005577, 0.214008, 0.2331509, 0.2608771, 0.3031783, 0.3704182, 0.4784401, 0.652942, 0.9349791, 1.391294", \
                  "0.2048394, 0.2102397, 0.2177236, 0.2279666, 0.2421933, 0.2620265, 0.2902297, 0.3327291, 0.3999465, 0.5080945, 0.6826931, 0.9647502, 1.421083", \
                  "0.2293792, 0.2356397, 0.2442305, 0.2557653, 0.2713137, 0.2923009, 0.3213093, 0.3641962, 0.4314458, 0.5394951, 0.7141686, 0.9963796, 1.452736", \
                  "0.2488466, 0.256179, 0.2662366, 0.2796678, 0.2974102, 0.3204337, 0.3508821, 0.3945297, 0.4619462, 0.5698988, 0.7444593, 1.026716, 1.483236");
        }
        rise_transition ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008095, 0.00131045, 0.002122, 0.00343455, 0.00556, 0.00900162, 0.01457, 0.0235923, 0.03819, 0.0618331, 0.1001, 0.162058");
          values ("0.02070297, 0.02424136, 0.02971791, 0.03837798, 0.05166118, 0.0725041, 0.106408, 0.162603, 0.2558932, 0.4085482, 0.6564644, 1.057787, 1.707701", \
                  "0.02070575, 0.02424242, 0.02971887, 0.03837635, 0.05165901, 0.07250961, 0.1064109, 0.1626043, 0.2558999, 0.4085545, 0.6564583, 1.05781, 1.707667", \
                  "0.02070478, 0.02424264, 0.02971888, 0.03837878, 0.05166276, 0.0725065, 0.1064102, 0.1625981, 0.2558943, 0.4085686, 0.6564293, 1.057826, 1.707698", \
                  "0.02070345, 0.0242418, 0.0297191, 0.03837935, 0.0516639, 0.07250704, 0.1064078, 0.1626063, 0.2558928, 0.4085399, 0.6564787, 1.057801, 1.707596", \
                  "0.02070635, 0.02424035, 0.02972281, 0.03838051, 0.0516669, 0.07251246, 0.1064126, 0.1626093, 0.2558963, 0.4085411, 0.6564731, 1.057834, 1.707701", \
                  "0.0207111, 0.02425063, 0.02972742, 0.03839071, 0.05168003, 0.07252935, 0.1064314, 0.1626162, 0.255903, 0.408541, 0.656479, 1.05783, 1.707607", \
                  "0.02086725, 0.02439208, 0.02985513, 0.03849542, 0.05176682, 0.07259165, 0.1064747, 0.1626314, 0.25591, 0.408543, 0.656477, 1.057855, 1.707666", \
                  "0.02186081, 0.02538167, 0.03082102, 0.03935923, 0.05244593, 0.07306166, 0.1067248, 0.1627469, 0.255944, 0.4085507, 0.656447, 1.057845, 1.707682", \
                  "0.02339408, 0.02694795, 0.03239642, 0.0409311, 0.0539416, 0.07437308, 0.107689, 0.1632936, 0.2561654, 0.4086031, 0.6564585, 1.05783, 1.707673", \
                  "0.02590156, 0.02946739, 0.0348898, 0.04334159, 0.05615662, 0.07620663, 0.1090862, 0.1642475, 0.2567161, 0.4088978, 0.6565424, 1.05782, 1.707648", \
                  "0.02985826, 0.03350119, 0.03891293, 0.04722048, 0.05966733, 0.07913364, 0.1111799, 0.1654626, 0.2574108, 0.4093096, 0.6568772, 1.057985, 1.707673", \
                  "0.03537465, 0.03937763, 0.04505796, 0.05337401, 0.0653862, 0.08391722, 0.1146533, 0.1675041, 0.2583388, 0.4097532, 0.6572272, 1.058326, 1.707872", \
                  "0.04239211, 0.04705163, 0.05349006, 0.06241394, 0.0743583, 0.09183974, 0.1206265, 0.171143, 0.2600979, 0.4103735, 0.6575428, 1.058686, 1.708239");
        }
        cell_fall ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008095, 0.00131045, 0.002122, 0.00343455, 0.00556, 0.00900162, 0.01457, 0.0235923, 0.03819, 0.0618331, 0.1001, 0.162058");
          values ("0.2086722, 0.2145617, 0.2226778, 0.2336775, 0.2481964, 0.2661002, 0.2881939, 0.316668, 0.3550035, 0.4083807, 0.489126, 0.6145798, 0.8141095", \
                  "0.2107602, 0.2166738, 0.2247671, 0.2357722, 0.2502955, 0.2682278, 0.2903188, 0.3188071, 0.3572168, 0.4110708, 0.4913363, 0.6159211, 0.8160169", \
                  "0.213918, 0.2198365, 0.2279519, 0.2389554, 0.2534784, 0.2713982, 0.2935223, 0.3219859, 0.3604, 0.4144573, 0.4943636, 0.6192028, 0.8187609", \
                  "0.2184236, 0.2243777, 0.2324682, 0.243472, 0.257996, 0.2759367, 0.2980523, 0.3265404, 0.3649633, 0.4191969, 0.4996172, 0.6238084, 0.8224693", \
                  "0.2248073, 0.2308016, 0.2388908, 0.2498937, 0.2644167, 0.2823744, 0.3044701, 0.332964, 0.371394, 0.425643, 0.5061961, 0.6314301, 0.8286265", \
                  "0.2341128, 0.2401068, 0.2482201, 0.2592206, 0.2737615, 0.2916563, 0.3137686, 0.3422586, 0.3806933, 0.4349487, 0.5155326, 0.640365, 0.8407907", \
                  "0.2479871, 0.254011, 0.2620994, 0.2730756, 0.2875927, 0.3055051, 0.3276079, 0.3561098, 0.3945416, 0.4488036, 0.529361, 0.6543277, 0.8540733", \
                  "0.2688955, 0.2749041, 0.2830112, 0.2939838, 0.3084921, 0.3264113, 0.3485039, 0.3769845, 0.4154148, 0.4696706, 0.5502004, 0.6751829, 0.874888", \
                  "0.3006263, 0.3066417, 0.3147354, 0.325694, 0.3401841, 0.3580864, 0.3801715, 0.4086509, 0.4470973, 0.5013475, 0.5818907, 0.7069259, 0.9067059", \
                  "0.3469242, 0.3531291, 0.3614225, 0.3726258, 0.3873032, 0.4053443, 0.4275318, 0.4560688, 0.4945556, 0.5488536, 0.6294084, 0.754345, 0.9540041", \
                  "0.4092615, 0.4158145, 0.4245963, 0.4364442, 0.4519673, 0.4709287, 0.4940016, 0.5233891, 0.5625991, 0.6173821, 0.6982027, 0.8232395, 1.022887", \
                  "0.4929986, 0.5000043, 0.5094509, 0.5222025, 0.5388765, 0.559146, 0.5835333, 0.6142517, 0.6547742, 0.7108338, 0.7927233, 0.9183559, 1.118115", \
                  "0.6048666, 0.6124714, 0.6228623, 0.636875, 0.6551753, 0.6772828, 0.703536, 0.7361339, 0.7785243, 0.8362707, 0.9194094, 1.045819, 1.24615");
        }
        fall_transition ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008095, 0.00131045, 0.002122, 0.00343455, 0.00556, 0.00900162, 0.01457, 0.0235923, 0.03819, 0.0618331, 0.1001, 0.162058");
          values ("0.03506157, 0.03879813, 0.04396383, 0.05066297, 0.05838376, 0.06794513, 0.08107503, 0.1015394, 0.1350353, 0.1902452, 0.2824622, 0.4373969, 0.6948956", \
                  "0.03506203, 0.03879918, 0.04396257, 0.05066323, 0.05838325, 0.06794079, 0.08107608, 0.1015434, 0.1350407, 0.190333, 0.2825141, 0.4373179, 0.6947517", \
                  "0.03506118, 0.0387996, 0.04396444, 0.05066347, 0.05838155, 0.06793875, 0.08108749, 0.1015253, 0.1350432, 0.1902251, 0.2824476, 0.4373916, 0.694887", \
                  "0.03506214, 0.03880113, 0.04396375, 0.05066316, 0.0583807, 0.06794424, 0.0810893, 0.1015334, 0.1350198, 0.1901718, 0.2824994, 0.4373896, 0.6948595", \
                  "0.03506205, 0.038803, 0.04396577, 0.05066417, 0.0583811, 0.06794901, 0.08108868, 0.1015459, 0.1350436, 0.1901733, 0.2825145, 0.4374214, 0.6947864", \
                  "0.03506449, 0.03880383, 0.0439674, 0.05066481, 0.05838589, 0.06795263, 0.08109648, 0.1015338, 0.1350461, 0.1901707, 0.2825745, 0.4373994, 0.6949133", \
                  "0.03506933, 0.03880901, 0.04396927, 0.05066505, 0.05838836, 0.06795644, 0.08109991, 0.1015572, 0.1350405, 0.190169, 0.2825718, 0.4372944, 0.6948842", \
                  "0.03507366, 0.03881053, 0.04397259, 0.05067239, 0.05839942, 0.06798284, 0.08113827, 0.1015755, 0.1350653, 0.1901868, 0.2823569, 0.4373398, 0.6950088", \
                  "0.03509209, 0.03883492, 0.0440024, 0.05071288, 0.05846042, 0.06805701, 0.08120765, 0.1016341, 0.1350919, 0.1901947, 0.2823773, 0.4374324, 0.6949494", \
                  "0.03681708, 0.04053676, 0.04562886, 0.05219193, 0.05970472, 0.06901062, 0.08188949, 0.1020939, 0.1353752, 0.1903805, 0.2825004, 0.4372789, 0.6947117", \
                  "0.03982186, 0.04373749, 0.04911305, 0.05599689, 0.06371111, 0.07303821, 0.08568173, 0.1053839, 0.1380145, 0.1922181, 0.283548, 0.4377948, 0.69494", \
                  "0.04420453, 0.04838323, 0.05411319, 0.06140529, 0.06940423, 0.07882289, 0.09134714, 0.1107106, 0.142976, 0.1966585, 0.2871261, 0.4400318, 0.6960037", \
                  "0.05062688, 0.05516067, 0.06136319, 0.06922049, 0.07760779, 0.08715165, 0.09946796, 0.1183152, 0.1499636, 0.2026709, 0.2917508, 0.4434258, 0.6981382");
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008095, 0.00131045, 0.002122, 0.00343455, 0.00556, 0.00900162, 0.01457, 0.0235923, 0.03819, 0.0618331, 0.1001, 0.162058");
          values ("0.1344303, 0.1385705, 0.1444818, 0.1530103, 0.1655187, 0.1838139, 0.2109877, 0.2530259, 0.3198806, 0.4277801, 0.6022723, 0.8851853, 1.342822", \
                  "0.1362533, 0.1403889, 0.1463056, 0.1548358, 0.1673336, 0.1856792, 0.2128814, 0.254817, 0.3218746, 0.4295358, 0.6041405, 0.8859811, 1.344595", \
                  "0.1390386, 0.1431475, 0.1490914, 0.157622, 0.1701216, 0.1884734, 0.2157083, 0.2577084, 0.3247253, 0.4326964, 0.6071978, 0.8895563, 1.347269", \
                  "0.1432567, 0.1473661, 0.1533101, 0.1618309, 0.1743352, 0.1927065, 0.2199821, 0.2620101, 0.3290628, 0.4369487, 0.6110849, 0.893704, 1.350253", \
                  "0.1493033, 0.1534125, 0.1593477, 0.1678699, 0.1803754, 0.1987462, 0.2260148, 0.268054, 0.3351162, 0.443036, 0.6169981, 0.8995796, 1.357184", \
                  "0.1568308, 0.1609337, 0.166878, 0.1754032, 0.1879121, 0.2062826, 0.2336489, 0.275698, 0.3427602, 0.4508083, 0.6251593, 0.908891, 1.362723", \
                  "0.165473, 0.1695782, 0.1755222, 0.1840493, 0.1965587, 0.2149345, 0.2421648, 0.2843238, 0.3513769, 0.4594376, 0.6343847, 0.9166691, 1.376585", \
                  "0.1751902, 0.1792974, 0.1852399, 0.1937692, 0.2062807, 0.2246563, 0.2518954, 0.2940797, 0.3611546, 0.4690364, 0.643891, 0.9258792, 1.387856", \
                  "0.1857002, 0.1898045, 0.195748, 0.2042766, 0.2167867, 0.2351623, 0.2624026, 0.3046449, 0.3717241, 0.4797992, 0.6541584, 0.936443, 1.39408", \
                  "0.1960526, 0.2001586, 0.2061021, 0.2146273, 0.2271367, 0.2455145, 0.2727566, 0.3148266, 0.3820972, 0.490077, 0.6646169, 0.9472773, 1.403473", \
                  "0.2045289, 0.2086357, 0.2145795, 0.2231033, 0.2356116, 0.2539908, 0.2812307, 0.3232992, 0.3906571, 0.4985842, 0.6730156, 0.9550065, 1.414221", \
                  "0.2079932, 0.212102, 0.2180469, 0.2265702, 0.2390781, 0.2574582, 0.2846995, 0.3267665, 0.3938352, 0.5021593, 0.6768934, 0.9590849, 1.416891", \
                  "0.2011875, 0.2053008, 0.2112502, 0.2197754, 0.2322846, 0.2506685, 0.2779133, 0.3199811, 0.3870443, 0.4950063, 0.670452, 0.9525981, 1.407118");
        }
        rise_transition ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008095, 0.00131045, 0.002122, 0.00343455, 0.00556, 0.00900162, 0.01457, 0.0235923, 0.03819, 0.0618331, 0.1001, 0.162058");
          values ("0.0207264, 0.02425051, 0.02969537, 0.03834311, 0.051654, 0.07255714, 0.1064918, 0.1626655, 0.2559304, 0.408558, 0.6564727, 1.057832, 1.70761", \
                  "0.02072589, 0.02424786, 0.02969603, 0.03834955, 0.05165286, 0.07254266, 0.1064852, 0.1626531, 0.2559225, 0.4085677, 0.6564443, 1.05781, 1.707681", \
                  "0.02072658, 0.02425125, 0.0296954, 0.03834992, 0.05165417, 0.07253075, 0.1065077, 0.1626646, 0.2559285, 0.4085322, 0.6564538, 1.05782, 1.707602", \
                  "0.02072357, 0.02424954, 0.02969069, 0.03834944, 0.05164598, 0.07252343, 0.1064935, 0.1626564, 0.2559269, 0.4085677, 0.6564685, 1.057849, 1.707699", \
                  "0.0207233, 0.02425117, 0.02969234, 0.03834525, 0.05165139, 0.0725238, 0.106484, 0.1626705, 0.2559336, 0.4085625, 0.6564775, 1.057765, 1.707649", \
                  "0.02072605, 0.02424997, 0.02969597, 0.03834607, 0.05164817, 0.07253442, 0.106523, 0.1626856, 0.2559388, 0.4085705, 0.6564351, 1.057832, 1.707618", \
                  "0.02072447, 0.02425109, 0.02969351, 0.03834974, 0.05165403, 0.07252535, 0.1064615, 0.162702, 0.2559335, 0.4085599, 0.6564632, 1.057828, 1.707701", \
                  "0.02072506, 0.02425058, 0.02969559, 0.03835255, 0.0516562, 0.0725362, 0.1064737, 0.1626999, 0.2559469, 0.4085348, 0.6564755, 1.057831, 1.707687", \
                  "0.02072577, 0.02424791, 0.02969016, 0.0383447, 0.05165083, 0.07252709, 0.1064722, 0.1627171, 0.2559535, 0.4085518, 0.6565045, 1.057842, 1.70766", \
                  "0.02073103, 0.0242535, 0.02969321, 0.03834538, 0.05164781, 0.07252426, 0.106474, 0.1626485, 0.2559567, 0.4085621, 0.6564885, 1.057792, 1.707674", \
                  "0.02073908, 0.02425753, 0.02969112, 0.03834831, 0.0516509, 0.07252607, 0.1064679, 0.1626534, 0.2559129, 0.4086116, 0.6565388, 1.057844, 1.707771", \
                  "0.02075238, 0.02426891, 0.02970194, 0.03835406, 0.05165977, 0.07253758, 0.1064771, 0.1626402, 0.2559153, 0.4086687, 0.6565592, 1.057792, 1.707791", \
                  "0.02078201, 0.0243003, 0.02972575, 0.0383766, 0.05167935, 0.07255472, 0.1064923, 0.1626563, 0.255922, 0.4085534, 0.6566097, 1.057929, 1.707783");
        }
        cell_fall ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008095, 0.00131045, 0.002122, 0.00343455, 0.00556, 0.00900162, 0.01457, 0.0235923, 0.03819, 0.0618331, 0.1001, 0.162058");
          values ("0.2037624, 0.2095167, 0.2175953, 0.2285639, 0.2430367, 0.2609658, 0.2830482, 0.3114618, 0.3493991, 0.4035731, 0.4841425, 0.6088665, 0.8079874", \
                  "0.2054422, 0.2112175, 0.2193028, 0.2302762, 0.2447536, 0.2626892, 0.2847832, 0.3132143, 0.3513431, 0.4055601, 0.4853813, 0.6101051, 0.8095522", \
                  "0.2078813, 0.21367, 0.2217688, 0.2327483, 0.2472316, 0.2651644, 0.2872765, 0.3157133, 0.3538897, 0.4078909, 0.4882333, 0.6129181, 0.8117339", \
                  "0.211491, 0.2173027, 0.2253947, 0.2363763, 0.2508635, 0.268809, 0.2909248, 0.3193841, 0.3577382, 0.4118804, 0.4921478, 0.616681, 0.815968", \
                  "0.2168782, 0.2227019, 0.2307946, 0.2417737, 0.2562616, 0.274208, 0.2963298, 0.3247859, 0.3631373, 0.4170978, 0.4975371, 0.6224002, 0.8212949", \
                  "0.2238889, 0.2297217, 0.2378108, 0.2487883, 0.2632727, 0.2812191, 0.3033444, 0.3318059, 0.3701758, 0.4243851, 0.5048007, 0.6294116, 0.8294497", \
                  "0.2323436, 0.238177, 0.2462631, 0.2572405, 0.271719, 0.2896618, 0.311786, 0.3402516, 0.3786181, 0.4328591, 0.5132827, 0.6379793, 0.8372449", \
                  "0.2421809, 0.2480128, 0.2560991, 0.2670723, 0.2815485, 0.2994852, 0.3216059, 0.3500688, 0.3884376, 0.4427176, 0.5231515, 0.6479637, 0.847404", \
                  "0.2530585, 0.258896, 0.2669879, 0.2779644, 0.2924404, 0.3103773, 0.3324959, 0.3609584, 0.399329, 0.453503, 0.5340473, 0.6589609, 0.8585347", \
                  "0.2640741, 0.2699128, 0.2780114, 0.288999, 0.3034924, 0.3214444, 0.3435752, 0.3720537, 0.4104444, 0.4646313, 0.5452323, 0.6700586, 0.8696892", \
                  "0.274221, 0.2800567, 0.2881529, 0.2991374, 0.3136222, 0.331564, 0.3536875, 0.382162, 0.4205518, 0.474742, 0.5552019, 0.6802541, 0.8798134", \
                  "0.2812014, 0.2870337, 0.2951313, 0.3061144, 0.320592, 0.3385244, 0.36064, 0.3891152, 0.4275116, 0.4817105, 0.5621729, 0.6872513, 0.886934", \
                  "0.2811334, 0.2869656, 0.295066, 0.3060492, 0.3205229, 0.3384483, 0.3605609, 0.3890428, 0.4274518, 0.4816686, 0.5621439, 0.6869974, 0.8868348");
        }
        fall_transition ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008095, 0.00131045, 0.002122, 0.00343455, 0.00556, 0.00900162, 0.01457, 0.0235923, 0.03819, 0.0618331, 0.1001, 0.162058");
          values ("0.03518595, 0.03888576, 0.04399296, 0.05061987, 0.0583338, 0.06789956, 0.08107317, 0.1015347, 0.1350932, 0.1902288, 0.2824179, 0.4372621, 0.6946723", \
                  "0.03518578, 0.03888454, 0.04399367, 0.05061998, 0.05833019, 0.0678946, 0.08106916, 0.101537, 0.1351461, 0.1902355, 0.2824225, 0.4372225, 0.6946908", \
                  "0.03518698, 0.03888575, 0.0439932, 0.05061636, 0.05832781, 0.0678988, 0.08106882, 0.1015437, 0.1350912, 0.1902241, 0.282398, 0.4372436, 0.694687", \
                  "0.03518483, 0.0388829, 0.04399037, 0.05061529, 0.05833146, 0.06789667, 0.08106248, 0.1015277, 0.1351408, 0.1902143, 0.2824353, 0.4372579, 0.6946851", \
                  "0.03518427, 0.03888255, 0.04399029, 0.05061892, 0.05832628, 0.06788653, 0.08106596, 0.1015368, 0.1350151, 0.1902029, 0.2823894, 0.4372667, 0.6946366", \
                  "0.03518584, 0.03888544, 0.04399305, 0.05061771, 0.05832457, 0.06789451, 0.08106745, 0.1015224, 0.1350336, 0.190274, 0.282434, 0.4372334, 0.6946514", \
                  "0.0351862, 0.03888512, 0.04399276, 0.05061494, 0.05832399, 0.06788676, 0.08106801, 0.101541, 0.1350384, 0.1902539, 0.2824722, 0.4372761, 0.694724", \
                  "0.0351845, 0.0388849, 0.04399261, 0.05061389, 0.05833163, 0.06789795, 0.08106455, 0.1015433, 0.1350348, 0.1902971, 0.2824849, 0.4372901, 0.6947371", \
                  "0.03527021, 0.03896237, 0.04405933, 0.05066565, 0.05836417, 0.06792317, 0.08108478, 0.1015538, 0.1350357, 0.1901672, 0.2824968, 0.4372627, 0.6947159", \
                  "0.03528049, 0.0389806, 0.04409737, 0.05072567, 0.05844388, 0.06800398, 0.08117928, 0.1016322, 0.1351148, 0.1901944, 0.2825444, 0.4373491, 0.6946905", \
                  "0.03527805, 0.03898025, 0.04409285, 0.0507247, 0.05844116, 0.06801476, 0.08118829, 0.1016446, 0.1351228, 0.1902217, 0.2824262, 0.4372826, 0.6947824", \
                  "0.03529147, 0.03899577, 0.04410737, 0.05073958, 0.05846268, 0.06804259, 0.08121974, 0.1016766, 0.1351354, 0.1902447, 0.2824232, 0.43733, 0.6948421", \
                  "0.03533754, 0.03904508, 0.0441632, 0.05080025, 0.05853234, 0.0681227, 0.08129586, 0.1017407, 0.1352074, 0.1903047, 0.282465, 0.4373094, 0.6947346");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power ("power_outputs_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008095, 0.00131045, 0.002122, 0.00343455, 0.00556, 0.00900162, 0.01457, 0.0235923, 0.03819, 0.0618331, 0.1001, 0.162058");
          values ("0.01229909, 0.01283877, 0.01369987, 0.01508091, 0.01729851, 0.02085077, 0.02656008, 0.03570538, 0.05045224, 0.07418888, 0.1125101, 0.1745585, 0.2757796", \
                  "0.0122687, 0.01281127, 0.01366864, 0.01504993, 0.01726787, 0.02082708, 0.0265276, 0.03571447, 0.05040579, 0.07423103, 0.1124607, 0.1744247, 0.2756571", \
                  "0.01223976, 0.01278311, 0.01364208, 0.01502351, 0.01724094, 0.02079943, 0.02650995, 0.03567282, 0.05041305, 0.07413315, 0.112518, 0.1745377, 0.2756788", \
                  "0.01221281, 0.01275794, 0.01361522, 0.01499671, 0.01721326, 0.02077499, 0.02648367, 0.03563979, 0.050379, 0.07412353, 0.1125245, 0.1745362, 0.2754473", \
                  "0.01218289, 0.01273073, 0.01358738, 0.01496874, 0.01718409, 0.02074452, 0.02644956, 0.0356058, 0.05034489, 0.07409108, 0.1125399, 0.1748008, 0.2750061", \
                  "0.01215063, 0.01269778, 0.01355532, 0.01493522, 0.01714845, 0.02069723, 0.0263987, 0.03555454, 0.05030049, 0.07404275, 0.1125189, 0.1746833, 0.2745671", \
                  "0.01211348, 0.01266009, 0.01351284, 0.01488543, 0.01709207, 0.02063479, 0.02632915, 0.03547984, 0.05022138, 0.07398546, 0.1123274, 0.1742791, 0.2745228", \
                  "0.01207339, 0.01261551, 0.01346497, 0.01483104, 0.01702914, 0.02056485, 0.02625179, 0.03539604, 0.05013901, 0.07391164, 0.1123131, 0.1741491, 0.274904", \
                  "0.01204685, 0.01258501, 0.01342715, 0.01478524, 0.01697371, 0.02049856, 0.02617379, 0.03531193, 0.05005669, 0.0738276, 0.112251, 0.1745227, 0.2752752", \
                  "0.01205758, 0.01259086, 0.01342375, 0.01477303, 0.01694968, 0.02046303, 0.02612715, 0.03525373, 0.04999017, 0.07376463, 0.1121828, 0.1742423, 0.2746217", \
                  "0.01213741, 0.01266509, 0.01349009, 0.01482834, 0.016992, 0.02049008, 0.02614075, 0.0352572, 0.0499865, 0.07375292, 0.112165, 0.1742367, 0.2746497", \
                  "0.01234079, 0.01286144, 0.0136761, 0.01500219, 0.01715168, 0.02063479, 0.02626936, 0.03537066, 0.05008726, 0.07384574, 0.1122697, 0.174397, 0.2747505", \
                  "0.01275718, 0.01326755, 0.01407139, 0.01538368, 0.01751712, 0.02098178, 0.02659814, 0.03568199, 0.05038297, 0.07413713, 0.1125502, 0.1746459, 0.2751953");
        }
        fall_power ("power_outputs_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008095, 0.00131045, 0.002122, 0.00343455, 0.00556, 0.00900162, 0.01457, 0.0235923, 0.03819, 0.0618331, 0.1001, 0.162058");
          values ("0.01453448, 0.01403222, 0.01321705, 0.01192036, 0.009844265, 0.006480882, 0.001028102, -0.007841772, -0.02232201, -0.04588297, -0.08408691, -0.1458523, -0.2466017", \
                  "0.01451029, 0.01401143, 0.0131933, 0.01189546, 0.009816727, 0.006461543, 0.001004962, -0.007883654, -0.02235362, -0.0459302, -0.08410232, -0.145977, -0.2466599", \
                  "0.01448155, 0.0139813, 0.0131675, 0.01186906, 0.009789561, 0.006432432, 0.0009807223, -0.007906932, -0.02239523, -0.04592222, -0.08417707, -0.1460622, -0.2465448", \
                  "0.01444643, 0.01395216, 0.01313363, 0.01183528, 0.00975632, 0.006400265, 0.0009470746, -0.007935897, -0.02242399, -0.04597008, -0.08425254, -0.1461635, -0.2463654", \
                  "0.01440757, 0.01391575, 0.01309736, 0.01179962, 0.009719186, 0.006365522, 0.0009094, -0.007975696, -0.022459, -0.0459987, -0.08414685, -0.1463098, -0.2462574", \
                  "0.0143721, 0.0138777, 0.01306251, 0.01176364, 0.009686773, 0.006324041, 0.0008690689, -0.008016264, -0.02250408, -0.04604386, -0.08431324, -0.1461191, -0.2463", \
                  "0.01434098, 0.01384865, 0.01303021, 0.01172946, 0.009646978, 0.006286522, 0.0008291848, -0.008055474, -0.02254362, -0.04608281, -0.08423716, -0.1461273, -0.2464908", \
                  "0.01431104, 0.01381665, 0.01300002, 0.01169827, 0.009615894, 0.006252287, 0.0007892691, -0.008100064, -0.0225878, -0.04612625, -0.0843497, -0.1461519, -0.2467513", \
                  "0.01428921, 0.01379377, 0.01297622, 0.0116699, 0.009581436, 0.006212281, 0.0007433439, -0.008150123, -0.02263501, -0.04616857, -0.08437625, -0.1463699, -0.2463203", \
                  "0.01433204, 0.0138319, 0.01300358, 0.01169103, 0.00959478, 0.006210028, 0.0007261904, -0.008171346, -0.02266215, -0.04619377, -0.08441494, -0.1463539, -0.2466503", \
                  "0.01444578, 0.01393582, 0.01309885, 0.01177227, 0.009656191, 0.006256954, 0.0007594079, -0.008155716, -0.02264989, -0.04617875, -0.08437491, -0.1463138, -0.246659", \
                  "0.0146971, 0.01417263, 0.0133176, 0.01197101, 0.009835036, 0.006415092, 0.0008960279, -0.008034819, -0.02254121, -0.04607376, -0.08426103, -0.1461933, -0.2465366", \
                  "0.01520692, 0.01466164, 0.01378426, 0.0124105, 0.01024594, 0.006795793, 0.001248993, -0.007707911, -0.02222823, -0.04576827, -0.08395861, -0.1458757, -0.2461269");
        }
      }
      internal_power () {
        related_pin : "SLEEP_B";
        rise_power ("power_outputs_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008095, 0.00131045, 0.002122, 0.00343455, 0.00556, 0.00900162, 0.01457, 0.0235923, 0.03819, 0.0618331, 0.1001, 0.162058");
          values ("0.01774912, 0.01827249, 0.0191385, 0.02051652, 0.02272438, 0.02626398, 0.03197993, 0.04117552, 0.0558888, 0.0796637, 0.1178699, 0.1798369, 0.2799339", \
                  "0.01770153, 0.01822718, 0.01909031, 0.02046838, 0.02268147, 0.02622899, 0.03193498, 0.04106718, 0.05579032, 0.0795478, 0.1178001, 0.1800327, 0.2799928", \
                  "0.01763287, 0.01816577, 0.0190193, 0.02040055, 0.02261346, 0.02616885, 0.03186086, 0.04099591, 0.05570039, 0.07942541, 0.117793, 0.1801484, 0.2798742", \
                  "0.0175395, 0.0180711, 0.01892709, 0.02030744, 0.02252433, 0.02607688, 0.03180088, 0.04092008, 0.05569911, 0.07931386, 0.1177878, 0.1802631, 0.2798404", \
                  "0.01743975, 0.01797227, 0.01883026, 0.02021257, 0.02242792, 0.02598215, 0.03172603, 0.04085763, 0.05555016, 0.0794264, 0.1176243, 0.1796796, 0.2801237", \
                  "0.01735039, 0.01788562, 0.01874178, 0.02012382, 0.02233979, 0.02589559, 0.03158959, 0.04073286, 0.05548598, 0.07920063, 0.1176994, 0.1797407, 0.2806479", \
                  "0.01728683, 0.01782106, 0.01867723, 0.02005887, 0.02227337, 0.02582895, 0.0315327, 0.04068648, 0.05545827, 0.07911502, 0.1175806, 0.1797946, 0.2802835", \
                  "0.01725586, 0.01779067, 0.01864936, 0.02003069, 0.02224449, 0.02579937, 0.03150211, 0.04061905, 0.05543179, 0.07918183, 0.1176664, 0.1793203, 0.2799072", \
                  "0.01727515, 0.01781428, 0.01866989, 0.02004863, 0.02226274, 0.02581711, 0.03152216, 0.04070901, 0.0554881, 0.07922827, 0.1175422, 0.1794898, 0.2793152", \
                  "0.01736851, 0.01790596, 0.01876132, 0.02014202, 0.02235632, 0.02591033, 0.03161027, 0.04076652, 0.05540816, 0.07927661, 0.1176384, 0.1801642, 0.2790579", \
                  "0.01757063, 0.01810848, 0.01896414, 0.0203444, 0.02255667, 0.02611085, 0.03181159, 0.04096968, 0.05579282, 0.07939393, 0.1180502, 0.180337, 0.2805216", \
                  "0.01794424, 0.01847987, 0.01933697, 0.02071516, 0.02292752, 0.02648196, 0.03218392, 0.0413359, 0.05606476, 0.0798367, 0.1179541, 0.1797241, 0.2805247", \
                  "0.01858528, 0.0191202, 0.01997605, 0.02135421, 0.02356717, 0.02711822, 0.03281853, 0.04196352, 0.056732, 0.0804174, 0.1184534, 0.181659, 0.2820789");
        }
        fall_power ("power_outputs_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008095, 0.00131045, 0.002122, 0.00343455, 0.00556, 0.00900162, 0.01457, 0.0235923, 0.03819, 0.0618331, 0.1001, 0.162058");
          values ("0.01543777, 0.01492698, 0.01411193, 0.01281066, 0.01073829, 0.007390377, 0.00192688, -0.00695238, -0.02142927, -0.0450082, -0.08319854, -0.1451461, -0.2457861", \
                  "0.01539155, 0.01488043, 0.0140641, 0.01276576, 0.01068919, 0.007338824, 0.001886469, -0.006992767, -0.02152591, -0.04506151, -0.08333946, -0.145304, -0.2458143", \
                  "0.01531532, 0.01480373, 0.01398805, 0.01269049, 0.01061319, 0.007261907, 0.001810246, -0.007069683, -0.02162427, -0.0452027, -0.08348053, -0.1453697, -0.2457107", \
                  "0.01519396, 0.01468675, 0.01387003, 0.01257232, 0.0104963, 0.007144853, 0.001694604, -0.007192326, -0.02166981, -0.04524665, -0.08350038, -0.1454888, -0.2456714", \
                  "0.01504807, 0.014542, 0.01372747, 0.01243031, 0.01035244, 0.006999181, 0.001552488, -0.007331646, -0.0218268, -0.04544968, -0.08362501, -0.1456036, -0.2459897", \
                  "0.01490616, 0.01440175, 0.01358463, 0.0122872, 0.01021036, 0.006858753, 0.001411328, -0.007474374, -0.02195965, -0.04557952, -0.08367488, -0.1456528, -0.2462037", \
                  "0.01478373, 0.01427556, 0.01345899, 0.01216166, 0.01008483, 0.006730966, 0.001280658, -0.007599968, -0.02209102, -0.04563697, -0.08380666, -0.1457701, -0.2460196", \
                  "0.01468987, 0.01418252, 0.01336633, 0.01206847, 0.00999058, 0.006636564, 0.001187822, -0.007694856, -0.0221863, -0.04572298, -0.08394049, -0.1459635, -0.2461571", \
                  "0.01465155, 0.01414441, 0.01332737, 0.0120282, 0.009950182, 0.006595533, 0.001146466, -0.007740241, -0.02222553, -0.04578165, -0.08394397, -0.1459258, -0.2463518", \
                  "0.01468687, 0.01417977, 0.01336165, 0.01206151, 0.009984268, 0.006629185, 0.001174844, -0.007710588, -0.02220523, -0.04575342, -0.08398469, -0.145992, -0.2464649", \
                  "0.01483597, 0.01432777, 0.01350956, 0.01220966, 0.0101297, 0.00677259, 0.001317207, -0.007569717, -0.02206097, -0.04561005, -0.08384945, -0.1458974, -0.2461543", \
                  "0.01516204, 0.01465208, 0.01383438, 0.01253283, 0.01045207, 0.00709046, 0.001631098, -0.007258145, -0.02174962, -0.04530195, -0.08352211, -0.1453593, -0.2459535", \
                  "0.01576308, 0.01525143, 0.01443244, 0.01312943, 0.01104466, 0.007677591, 0.002213283, -0.006678707, -0.02117222, -0.04471512, -0.08293614, -0.1448783, -0.2450273");
        }
      }
    }
  }
}
