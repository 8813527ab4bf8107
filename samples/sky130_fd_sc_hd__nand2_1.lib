/*
 * joulescale_lab-nominal__nand2_1: sky130_fd_sc_hd cells characterised by joulescale-datasheets.
 * Corner lab-nominal (corners/lab-nominal.corner): tt, 1.8 V, 25 C.
 * Header (units, thresholds, slew derate, lu_table_template) and cell areas are the
 * kit's sky130_fd_sc_hd__tt_025C_1v80.lib.
 * The corner refines the kit's index grid (slew_refine 2, load_refine 2):
 * its delay template is the kit's with the refined axis lengths.
 * The corner is that kit point: nominal PVT, operating_conditions and voltage_map as the kit.
 * Every table value, pin capacitance and leakage value comes from this project's own
 * ngspice runs (measurement CSVs); index grids are the measured grid.
 */
library ("joulescale_lab-nominal__nand2_1") {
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
  cell ("sky130_fd_sc_hd__nand2_1") {
    /* index_1 (input_net_transition) = kit tt_025C_1v80 grid x 1, each interval split in 2 (slew_refine);
       index_2 (total_output_net_capacitance) = kit tt_025C_1v80 grid x 1, each interval split in 2 (load_refine).
       Largest output transition measured: 1.767579 ns, slew axis ends at 1.5 ns. */
    area : 3.7536;  /* from the kit's Liberty */
    cell_leakage_power : 0.001489909;  /* mean of the 4 leakage states */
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
      value : 6.207586e-05;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.0002169747;
      when : "A&!B";
    }
    leakage_power () {
      value : 0.0002249935;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.005455593;
      when : "A&B";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.001918271;
      rise_capacitance : 0.001928861;
      fall_capacitance : 0.001907681;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "!B";
        rise_power ("power_inputs_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          values ("-0.003238712, -0.003239276, -0.003238856, -0.003239398, -0.003236299, -0.003233841, -0.003230313, -0.00322694, -0.003221441, -0.00321492, -0.003207922, -0.003195205, -0.003189122");
        }
        fall_power ("power_inputs_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          values ("0.00376026, 0.003759914, 0.003759897, 0.003760061, 0.003760573, 0.003760856, 0.0037608, 0.003760736, 0.003760014, 0.003759936, 0.003758864, 0.003758447, 0.003757913");
        }
      }
    }
    pin ("B") {
      direction : input;
      capacitance : 0.001910552;
      rise_capacitance : 0.001967374;
      fall_capacitance : 0.00185373;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        when : "!A";
        rise_power ("power_inputs_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          values ("-0.003250967, -0.003251179, -0.003251379, -0.003252412, -0.003250853, -0.003249807, -0.003249254, -0.003249593, -0.003249019, -0.003249408, -0.003249315, -0.003249375, -0.003249543");
        }
        fall_power ("power_inputs_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          values ("0.003316189, 0.003284249, 0.003265834, 0.003256103, 0.003251807, 0.003250081, 0.003249331, 0.0032493, 0.003249122, 0.003249565, 0.003249336, 0.003249574, 0.003249709");
        }
      }
    }
    pin ("Y") {
      direction : output;
      function : "(!A) | (!B)";
      max_capacitance : 0.166636;
      max_transition : 1.5;
      power_down_function : "(!VPWR+VGND)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008113, 0.00131655, 0.002136, 0.00346659, 0.005625, 0.00912787, 0.01481, 0.0240345, 0.039, 0.0632852, 0.1027, 0.166636");
          values ("0.0197662, 0.02252883, 0.02683666, 0.03350894, 0.0438978, 0.06025892, 0.08637251, 0.1283863, 0.1962977, 0.3063648, 0.4848575, 0.7751625, 1.245671", \
                  "0.0217859, 0.02448295, 0.02874463, 0.03542333, 0.04588281, 0.06235588, 0.08858287, 0.1306855, 0.1987141, 0.3087354, 0.4873151, 0.7770948, 1.247849", \
                  "0.02515428, 0.0277615, 0.03193425, 0.03855897, 0.04903487, 0.06559033, 0.09193854, 0.1341644, 0.2022953, 0.3124914, 0.4910042, 0.7806686, 1.251147", \
                  "0.03058141, 0.0330806, 0.03712956, 0.04364274, 0.05405817, 0.07064376, 0.09708453, 0.1394348, 0.2076938, 0.3180027, 0.496668, 0.7862948, 1.255753", \
                  "0.03779296, 0.04097085, 0.04539826, 0.05175068, 0.06203529, 0.07855519, 0.1050355, 0.1474902, 0.2158786, 0.3263276, 0.5051378, 0.7949477, 1.264524", \
                  "0.04686149, 0.05083141, 0.05644762, 0.06417259, 0.07457474, 0.09094498, 0.117357, 0.1598606, 0.2283578, 0.338943, 0.5178993, 0.8078906, 1.27778", \
                  "0.05844972, 0.0634724, 0.0705501, 0.0802262, 0.09315908, 0.1102089, 0.1364534, 0.1788881, 0.2474293, 0.3581289, 0.5372358, 0.8274215, 1.297636", \
                  "0.07320915, 0.07958874, 0.08857391, 0.1008206, 0.117092, 0.1383042, 0.1659081, 0.2081481, 0.276617, 0.3873622, 0.5665747, 0.8569273, 1.327322", \
                  "0.09215362, 0.1002205, 0.1116177, 0.127173, 0.1478043, 0.1745549, 0.2088436, 0.2531542, 0.3213853, 0.432036, 0.6113022, 0.9017715, 1.372441", \
                  "0.11682, 0.126885, 0.1412027, 0.160869, 0.1870462, 0.2209761, 0.2642366, 0.3190102, 0.3899126, 0.500279, 0.6794185, 0.9699065, 1.440715", \
                  "0.1496714, 0.1620352, 0.1797607, 0.2043323, 0.2373391, 0.2803498, 0.3352126, 0.4043151, 0.4912333, 0.604543, 0.7833423, 1.073673, 1.54446", \
                  "0.1943579, 0.2093534, 0.2309895, 0.2612509, 0.3023542, 0.356492, 0.4260089, 0.5136183, 0.6232052, 0.7603519, 0.94188, 1.231719, 1.702241", \
                  "0.2562681, 0.2742952, 0.3004252, 0.3372318, 0.3877149, 0.455018, 0.5424512, 0.6534427, 0.7923392, 0.9651247, 1.180911, 1.472615, 1.942513");
        }
        rise_transition ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008113, 0.00131655, 0.002136, 0.00346659, 0.005625, 0.00912787, 0.01481, 0.0240345, 0.039, 0.0632852, 0.1027, 0.166636");
          values ("0.01396436, 0.01723217, 0.0225395, 0.03113951, 0.04509996, 0.06774065, 0.1044902, 0.1640932, 0.2608366, 0.4178179, 0.6725262, 1.085953, 1.756541", \
                  "0.01396414, 0.01723235, 0.0225396, 0.03114024, 0.04509817, 0.06774666, 0.1044879, 0.1640954, 0.2608484, 0.417811, 0.6725432, 1.085959, 1.756535", \
                  "0.01397156, 0.01723306, 0.02253704, 0.03113844, 0.04509893, 0.0677466, 0.104494, 0.1640959, 0.2608391, 0.4178226, 0.6725265, 1.085931, 1.756538", \
                  "0.01557746, 0.01822528, 0.02288048, 0.03113776, 0.04510052, 0.06774191, 0.1044872, 0.1640968, 0.2608499, 0.4178238, 0.6725256, 1.085962, 1.756581", \
                  "0.01935235, 0.0214532, 0.02537314, 0.03252849, 0.0453189, 0.06775442, 0.1044921, 0.1640967, 0.2608489, 0.4178213, 0.6725495, 1.085937, 1.756539", \
                  "0.02482348, 0.02752001, 0.03099707, 0.03690864, 0.04810797, 0.06848751, 0.1044981, 0.1640934, 0.2608477, 0.4178, 0.6725412, 1.085963, 1.756543", \
                  "0.03169775, 0.03488635, 0.03949092, 0.04603924, 0.05524287, 0.07307011, 0.1059053, 0.1641033, 0.2608599, 0.4178326, 0.6725525, 1.085915, 1.756577", \
                  "0.04095089, 0.04489373, 0.05048482, 0.05824825, 0.06899282, 0.08417563, 0.1129682, 0.1662928, 0.2608743, 0.4178428, 0.6725636, 1.085976, 1.756599", \
                  "0.05297028, 0.05801722, 0.06507456, 0.07468821, 0.08760564, 0.1050174, 0.1298538, 0.1767717, 0.2639119, 0.4178194, 0.6725259, 1.085974, 1.756523", \
                  "0.06826833, 0.07478837, 0.08389546, 0.0961742, 0.112323, 0.1334542, 0.1614379, 0.2019556, 0.2790027, 0.4215414, 0.672604, 1.08601, 1.756593", \
                  "0.08783986, 0.09611218, 0.1078104, 0.1236755, 0.1444485, 0.1710169, 0.2051007, 0.2497187, 0.3160508, 0.4431904, 0.6767393, 1.085951, 1.756636", \
                  "0.1134825, 0.1236716, 0.1383295, 0.1585789, 0.1853862, 0.2196347, 0.2626016, 0.3170123, 0.3879932, 0.4969705, 0.7066731, 1.090337, 1.756555", \
                  "0.1480915, 0.1603082, 0.1781596, 0.2033161, 0.237371, 0.281532, 0.3369296, 0.4055448, 0.4918911, 0.6043794, 0.7844137, 1.130628, 1.760377");
        }
        cell_fall ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008113, 0.00131655, 0.002136, 0.00346659, 0.005625, 0.00912787, 0.01481, 0.0240345, 0.039, 0.0632852, 0.1027, 0.166636");
          values ("0.01596503, 0.01788591, 0.02088104, 0.02555372, 0.03291616, 0.04464278, 0.06349497, 0.09393811, 0.1432539, 0.2231931, 0.3531521, 0.5638451, 0.9058901", \
                  "0.01744378, 0.01937106, 0.02239176, 0.02711306, 0.03453607, 0.04632209, 0.06522646, 0.09570701, 0.1450673, 0.2250755, 0.3547045, 0.5657533, 0.9074444", \
                  "0.01992779, 0.02182978, 0.02484593, 0.02959151, 0.03706675, 0.04891638, 0.06788041, 0.09841787, 0.1478296, 0.2278472, 0.3576655, 0.5680327, 0.9103426", \
                  "0.02296564, 0.02535007, 0.02876996, 0.03352267, 0.04101762, 0.05291871, 0.07194397, 0.1025405, 0.152002, 0.2320838, 0.3618602, 0.5725395, 0.9138235", \
                  "0.02625314, 0.02918953, 0.03340135, 0.03926353, 0.04719612, 0.05910472, 0.07817132, 0.1088252, 0.1583432, 0.2384844, 0.3683621, 0.5789063, 0.9204952", \
                  "0.02969193, 0.03332415, 0.03853414, 0.04578169, 0.05561978, 0.06869982, 0.08775264, 0.1184352, 0.167994, 0.2481878, 0.3781259, 0.588836, 0.9302963", \
                  "0.03292884, 0.03744711, 0.04392025, 0.05291316, 0.06510281, 0.08128332, 0.1025268, 0.1331574, 0.182728, 0.2629441, 0.3929393, 0.6037468, 0.9454653", \
                  "0.03534057, 0.0409799, 0.04905062, 0.06025137, 0.07540739, 0.09547444, 0.1216992, 0.1557661, 0.2052388, 0.2854201, 0.4154193, 0.6262735, 0.9680765", \
                  "0.0359302, 0.04296543, 0.05303762, 0.06701839, 0.08592222, 0.1108998, 0.1434369, 0.1854681, 0.2397811, 0.3197858, 0.4497115, 0.6605333, 1.002443", \
                  "0.03312696, 0.04187342, 0.05441097, 0.07183751, 0.09541848, 0.1265674, 0.1670741, 0.2191988, 0.2861027, 0.3723759, 0.5019937, 0.7126696, 1.054528", \
                  "0.02449265, 0.03531598, 0.05084762, 0.07248468, 0.1018341, 0.1406744, 0.1911832, 0.2560578, 0.338978, 0.444844, 0.5819747, 0.792179, 1.133756", \
                  "0.006260818, 0.01957746, 0.03872016, 0.06544259, 0.1018011, 0.1500841, 0.21303, 0.2938945, 0.3970549, 0.5281941, 0.6952501, 0.9136466, 1.254524", \
                  "-0.02741679, -0.0111378, 0.01232288, 0.0451574, 0.08997131, 0.149709, 0.2278968, 0.3286547, 0.4572073, 0.620269, 0.8270531, 1.09021, 1.438983");
        }
        fall_transition ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008113, 0.00131655, 0.002136, 0.00346659, 0.005625, 0.00912787, 0.01481, 0.0240345, 0.039, 0.0632852, 0.1027, 0.166636");
          values ("0.01036608, 0.01260741, 0.01623338, 0.0221088, 0.0316392, 0.04708892, 0.07215537, 0.1128109, 0.1787924, 0.2858632, 0.45957, 0.741551, 1.198922", \
                  "0.01035365, 0.01259528, 0.01622736, 0.02210967, 0.03164033, 0.04709092, 0.07215801, 0.112799, 0.1787904, 0.2858604, 0.4595666, 0.7415527, 1.198957", \
                  "0.01120973, 0.01311901, 0.01640749, 0.0221038, 0.03163649, 0.04709005, 0.07215864, 0.1128057, 0.1787914, 0.2858588, 0.4595802, 0.741511, 1.198912", \
                  "0.01372149, 0.01527569, 0.01807246, 0.02306858, 0.03186945, 0.04709067, 0.07215752, 0.1128052, 0.17881, 0.2858658, 0.4595759, 0.7415026, 1.198937", \
                  "0.01651413, 0.01874824, 0.0220623, 0.02626639, 0.0339769, 0.04786055, 0.07216316, 0.1128128, 0.1788029, 0.2858714, 0.4595883, 0.7415169, 1.198953", \
                  "0.02056049, 0.02308876, 0.02679694, 0.03215383, 0.03942793, 0.05154996, 0.07371478, 0.1128093, 0.1787891, 0.2858742, 0.4595995, 0.7415365, 1.198836", \
                  "0.02629146, 0.02928203, 0.03359049, 0.03972006, 0.04835525, 0.06028683, 0.07967462, 0.1154041, 0.1788049, 0.2858862, 0.4595723, 0.7415842, 1.198939", \
                  "0.03401544, 0.03768555, 0.0428961, 0.05015686, 0.06017847, 0.07403787, 0.09318541, 0.124649, 0.182655, 0.2858784, 0.4595877, 0.741584, 1.198862", \
                  "0.04425962, 0.04883874, 0.05529122, 0.06416192, 0.07618977, 0.09240956, 0.1145287, 0.1450689, 0.1963732, 0.2911056, 0.4595838, 0.7416099, 1.198907", \
                  "0.05782147, 0.06354587, 0.0716095, 0.08263645, 0.09740225, 0.1169459, 0.1429933, 0.1781392, 0.2269613, 0.3110116, 0.4662242, 0.7415661, 1.198856", \
                  "0.07596854, 0.08307866, 0.09311659, 0.1068821, 0.1252524, 0.1493453, 0.1808011, 0.2222663, 0.2780299, 0.3566361, 0.494646, 0.7495716, 1.199111", \
                  "0.1005558, 0.1093198, 0.1217508, 0.1388467, 0.16175, 0.1917325, 0.230509, 0.2806674, 0.3464901, 0.4349307, 0.5616254, 0.7894818, 1.207913", \
                  "0.1343122, 0.1450148, 0.160287, 0.1814207, 0.2098666, 0.2472168, 0.2954941, 0.3572816, 0.4368728, 0.5409806, 0.6811673, 0.886877, 1.262781");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008113, 0.00131655, 0.002136, 0.00346659, 0.005625, 0.00912787, 0.01481, 0.0240345, 0.039, 0.0632852, 0.1027, 0.166636");
          values ("0.02832957, 0.03084452, 0.03483739, 0.04116338, 0.05125782, 0.06740829, 0.09338981, 0.135316, 0.2031544, 0.3133069, 0.4914076, 0.7819911, 1.252501", \
                  "0.03037039, 0.03290104, 0.03691927, 0.04329351, 0.05343006, 0.06963667, 0.09567642, 0.1376671, 0.2055873, 0.3155949, 0.4942015, 0.7836326, 1.254589", \
                  "0.03367875, 0.03621073, 0.04023914, 0.04663594, 0.05681564, 0.07307741, 0.09917832, 0.1412296, 0.2092475, 0.3193466, 0.4977138, 0.7874356, 1.257841", \
                  "0.03896121, 0.04147573, 0.04548947, 0.05188333, 0.0620855, 0.07838164, 0.1045384, 0.146658, 0.214744, 0.3249479, 0.5034944, 0.7929608, 1.262387", \
                  "0.04727489, 0.04974774, 0.05372111, 0.06007719, 0.07025786, 0.08656045, 0.1127559, 0.1549341, 0.2230889, 0.3333745, 0.5120687, 0.8017631, 1.271239", \
                  "0.05916166, 0.0620957, 0.06647279, 0.07280473, 0.08291766, 0.09918098, 0.1253626, 0.1675762, 0.2357919, 0.3461541, 0.5249432, 0.814833, 1.284587", \
                  "0.07431431, 0.0779701, 0.08341715, 0.09130036, 0.1024243, 0.1185969, 0.1447148, 0.1868984, 0.2551363, 0.3655559, 0.544437, 0.8344421, 1.304554", \
                  "0.09370754, 0.09831525, 0.1051678, 0.1150646, 0.1289637, 0.1479688, 0.1743503, 0.2164364, 0.2846277, 0.395063, 0.5739991, 0.8641103, 1.33437", \
                  "0.1185164, 0.1243437, 0.1330172, 0.1455413, 0.163086, 0.1869433, 0.2187005, 0.2616445, 0.3296918, 0.4400546, 0.6189912, 0.9091686, 1.379609", \
                  "0.1503153, 0.1576624, 0.1686224, 0.1844858, 0.2067181, 0.2369006, 0.2768636, 0.3288937, 0.3984403, 0.5085934, 0.687411, 0.9775744, 1.448091", \
                  "0.1915677, 0.2007433, 0.214476, 0.2344474, 0.2625713, 0.3008379, 0.3514396, 0.4169707, 0.5010105, 0.6131115, 0.7916333, 1.081639, 1.552084", \
                  "0.2460289, 0.2573264, 0.2743094, 0.2991733, 0.3344332, 0.3827395, 0.4468655, 0.5298698, 0.6357249, 0.7699446, 0.9504397, 1.240018, 1.710209", \
                  "0.3194308, 0.333141, 0.3538877, 0.3844044, 0.4280429, 0.4883745, 0.5692037, 0.6743579, 0.808426, 0.9773962, 1.190276, 1.48117, 1.950736");
        }
        rise_transition ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008113, 0.00131655, 0.002136, 0.00346659, 0.005625, 0.00912787, 0.01481, 0.0240345, 0.039, 0.0632852, 0.1027, 0.166636");
          values ("0.02058027, 0.02387858, 0.02921881, 0.03786905, 0.05188282, 0.07459242, 0.1114126, 0.1711102, 0.2679617, 0.4250341, 0.6798641, 1.093332, 1.764054", \
                  "0.02058045, 0.02387852, 0.02921829, 0.03786317, 0.05187918, 0.07459017, 0.1114115, 0.1710999, 0.2679551, 0.4250166, 0.679848, 1.093359, 1.764098", \
                  "0.02057954, 0.02387789, 0.02921887, 0.03786305, 0.05188582, 0.07458872, 0.1114188, 0.1711109, 0.2679634, 0.4250281, 0.6798563, 1.093367, 1.764049", \
                  "0.02066406, 0.02385878, 0.02921591, 0.03786284, 0.0518765, 0.07459717, 0.1114123, 0.1711005, 0.2679631, 0.4250271, 0.6798587, 1.093335, 1.764096", \
                  "0.02259714, 0.02543534, 0.0301919, 0.03821045, 0.05187947, 0.07459877, 0.1114109, 0.1711134, 0.2679565, 0.4250403, 0.6798556, 1.093378, 1.764098", \
                  "0.02743425, 0.02984029, 0.03396533, 0.04108821, 0.05345117, 0.07482278, 0.1114327, 0.1711195, 0.2679749, 0.4250243, 0.6798344, 1.093351, 1.764048", \
                  "0.03470584, 0.03769292, 0.04211161, 0.04823894, 0.05899474, 0.07823387, 0.1122213, 0.1711284, 0.2679535, 0.425039, 0.6798545, 1.093388, 1.764098", \
                  "0.04435335, 0.04795821, 0.05322988, 0.06074827, 0.07118342, 0.08773153, 0.1181181, 0.1726607, 0.2679908, 0.4250519, 0.6798848, 1.093338, 1.764077", \
                  "0.05727513, 0.06177228, 0.06827836, 0.07742036, 0.09002496, 0.107303, 0.1333849, 0.182018, 0.2704215, 0.4250374, 0.6798772, 1.093339, 1.764117", \
                  "0.07400533, 0.07976853, 0.088034, 0.09952687, 0.1150766, 0.1358396, 0.1636956, 0.2055827, 0.2844127, 0.4282889, 0.6799208, 1.093426, 1.764013", \
                  "0.09522332, 0.1026704, 0.113355, 0.1281251, 0.1479107, 0.1737822, 0.207485, 0.2520309, 0.3199157, 0.4485717, 0.6836776, 1.093372, 1.764179", \
                  "0.1219695, 0.1315277, 0.1452974, 0.1644119, 0.1899823, 0.2231274, 0.2653541, 0.3194011, 0.3902978, 0.5010744, 0.712228, 1.09727, 1.764206", \
                  "0.1560588, 0.168131, 0.1856292, 0.2101135, 0.2431459, 0.2860649, 0.3403697, 0.408297, 0.4943162, 0.606707, 0.7888016, 1.136325, 1.767579");
        }
        cell_fall ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008113, 0.00131655, 0.002136, 0.00346659, 0.005625, 0.00912787, 0.01481, 0.0240345, 0.039, 0.0632852, 0.1027, 0.166636");
          values ("0.01963288, 0.02149834, 0.02442125, 0.02901309, 0.03630595, 0.04797463, 0.06679929, 0.09722139, 0.1464402, 0.2263045, 0.3563201, 0.5670286, 0.9090703", \
                  "0.02118635, 0.02307169, 0.02602831, 0.03066892, 0.03801722, 0.04974223, 0.06860463, 0.0990825, 0.1483449, 0.2285142, 0.3580854, 0.5687188, 0.9109976", \
                  "0.02346629, 0.02536001, 0.02833569, 0.03301352, 0.04041181, 0.05218983, 0.0711028, 0.1016168, 0.1510627, 0.2310812, 0.3615112, 0.5719825, 0.9136097", \
                  "0.02651838, 0.02861976, 0.0317453, 0.03646512, 0.04390777, 0.0557464, 0.07471225, 0.1052776, 0.1547342, 0.234861, 0.3649193, 0.5756906, 0.9169243", \
                  "0.03018869, 0.03256074, 0.03611491, 0.04139335, 0.04914729, 0.06105496, 0.080097, 0.1107226, 0.1602309, 0.2403853, 0.3703742, 0.5812345, 0.9224914", \
                  "0.03449065, 0.03733286, 0.041512, 0.04755884, 0.05629925, 0.06903987, 0.08820705, 0.1189302, 0.1685171, 0.2487384, 0.3787435, 0.589502, 0.9314787", \
                  "0.03900135, 0.04254475, 0.04770198, 0.05502191, 0.06526411, 0.07965009, 0.1003386, 0.1313086, 0.1810265, 0.2613436, 0.3914389, 0.6024026, 0.9444892", \
                  "0.04308495, 0.0475809, 0.05409264, 0.06325053, 0.07584085, 0.09292772, 0.1164099, 0.149801, 0.1998944, 0.2803858, 0.4106006, 0.6216308, 0.9636986", \
                  "0.04569363, 0.05145483, 0.05976952, 0.07140202, 0.08725287, 0.1084075, 0.1364764, 0.1744563, 0.2281952, 0.3091674, 0.4396321, 0.6508415, 0.9930434", \
                  "0.04507737, 0.05249644, 0.06317719, 0.07805767, 0.09822336, 0.1248983, 0.1597229, 0.2051635, 0.2661999, 0.3523966, 0.4834299, 0.6949741, 1.037427", \
                  "0.03852205, 0.04809286, 0.06182811, 0.08091148, 0.1066741, 0.1405833, 0.1844764, 0.2408316, 0.3137148, 0.4112726, 0.5493365, 0.7616153, 1.104545", \
                  "0.02209279, 0.03436004, 0.05194011, 0.07633568, 0.109218, 0.1524012, 0.208072, 0.2790104, 0.3692164, 0.4852058, 0.6407463, 0.8619617, 1.205892", \
                  "-0.009584551, 0.005860742, 0.02807195, 0.05893468, 0.1006067, 0.1553946, 0.226024, 0.3157828, 0.4290975, 0.5722676, 0.7561549, 1.003866, 1.358609");
        }
        fall_transition ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008113, 0.00131655, 0.002136, 0.00346659, 0.005625, 0.00912787, 0.01481, 0.0240345, 0.039, 0.0632852, 0.1027, 0.166636");
          values ("0.0103776, 0.01260918, 0.01623032, 0.02210672, 0.031642, 0.04709279, 0.0721599, 0.1128063, 0.1788074, 0.2858353, 0.4595566, 0.741492, 1.198945", \
                  "0.01039182, 0.0126169, 0.01623471, 0.02210598, 0.0316454, 0.04708774, 0.07215044, 0.1128016, 0.1787962, 0.285859, 0.4595954, 0.741527, 1.198947", \
                  "0.01061504, 0.01273415, 0.01627993, 0.02211483, 0.03164342, 0.0470921, 0.07215919, 0.1128154, 0.1788083, 0.2858705, 0.4595485, 0.741558, 1.198939", \
                  "0.01180717, 0.01374074, 0.0170204, 0.02252457, 0.03171946, 0.04710417, 0.07216941, 0.1128172, 0.1787861, 0.2858421, 0.4595989, 0.7415681, 1.19891", \
                  "0.01403154, 0.01601498, 0.01912217, 0.02413012, 0.03281823, 0.04754653, 0.07216149, 0.1128267, 0.1788139, 0.2858781, 0.4596081, 0.7415563, 1.198957", \
                  "0.01734408, 0.0194046, 0.02265111, 0.02777121, 0.03578585, 0.04950657, 0.07313678, 0.1128597, 0.178824, 0.2858787, 0.459605, 0.7415276, 1.198829", \
                  "0.02227869, 0.02455477, 0.0280524, 0.0333953, 0.04166838, 0.05461133, 0.07643114, 0.1145073, 0.1789438, 0.2858938, 0.459554, 0.7415415, 1.198932", \
                  "0.02924358, 0.03187684, 0.03585065, 0.0417661, 0.0505631, 0.06388038, 0.08468302, 0.119722, 0.1814014, 0.2860307, 0.4596334, 0.7415181, 1.19888", \
                  "0.03891341, 0.04204886, 0.04672417, 0.05356128, 0.06343352, 0.07777358, 0.0991836, 0.1325493, 0.1894904, 0.2895233, 0.4597409, 0.7416045, 1.198916", \
                  "0.05231409, 0.0560734, 0.06166435, 0.06977847, 0.08129783, 0.09750802, 0.1206868, 0.1550523, 0.2087316, 0.3014229, 0.4644408, 0.7415611, 1.199029", \
                  "0.07101885, 0.07548344, 0.08218577, 0.09190274, 0.1056413, 0.1246625, 0.1509912, 0.1882392, 0.2434694, 0.3300061, 0.4816474, 0.7477383, 1.199008", \
                  "0.09719126, 0.1024253, 0.1103677, 0.1220384, 0.1385866, 0.1614099, 0.1923985, 0.2347746, 0.2944576, 0.3832249, 0.5233891, 0.7717051, 1.206351", \
                  "0.1332562, 0.1393573, 0.1487896, 0.1628359, 0.1829457, 0.2107165, 0.2481103, 0.2981298, 0.3659953, 0.4615616, 0.6043067, 0.8325305, 1.239296");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008113, 0.00131655, 0.002136, 0.00346659, 0.005625, 0.00912787, 0.01481, 0.0240345, 0.039, 0.0632852, 0.1027, 0.166636");
          values ("0.006009483, 0.006624021, 0.00758014, 0.009054406, 0.01133507, 0.01494443, 0.02068616, 0.02994543, 0.04493275, 0.0692105, 0.1085704, 0.172425, 0.2759826", \
                  "0.005895485, 0.006496663, 0.007443652, 0.008921984, 0.01123606, 0.01486335, 0.02063848, 0.0299079, 0.04488577, 0.0691441, 0.10857, 0.1724615, 0.2760334", \
                  "0.005797162, 0.006379768, 0.007309068, 0.00878071, 0.01109795, 0.01475123, 0.0205587, 0.02985626, 0.04485876, 0.06911237, 0.1085624, 0.1724318, 0.276023", \
                  "0.00572189, 0.006284448, 0.007190642, 0.008640099, 0.01094884, 0.0146141, 0.02044841, 0.02977884, 0.04480858, 0.06909902, 0.1084052, 0.1724254, 0.2760269", \
                  "0.005673625, 0.006218693, 0.00710031, 0.008521728, 0.01080752, 0.0144645, 0.02031088, 0.02967221, 0.04473597, 0.06905342, 0.1084227, 0.1721652, 0.2760062", \
                  "0.00565456, 0.006184605, 0.007044752, 0.008437565, 0.01069091, 0.01432328, 0.02016207, 0.02953895, 0.04463322, 0.06899135, 0.1083852, 0.1722347, 0.2755638", \
                  "0.00566865, 0.006186318, 0.007027951, 0.008394817, 0.01061473, 0.01421056, 0.02002385, 0.02939427, 0.04450683, 0.06889334, 0.1083333, 0.1722159, 0.2757287", \
                  "0.005725744, 0.006231839, 0.007056972, 0.008400735, 0.01058957, 0.01414607, 0.01991813, 0.02925878, 0.04436734, 0.06877441, 0.1082464, 0.1721761, 0.2757327", \
                  "0.005845589, 0.006340028, 0.007148439, 0.008469749, 0.01062825, 0.01414601, 0.01987089, 0.02916714, 0.04424063, 0.06864375, 0.1081377, 0.1721046, 0.2757312", \
                  "0.006065306, 0.00654544, 0.007334924, 0.008630824, 0.01075672, 0.0142333, 0.01990807, 0.02914632, 0.04416923, 0.06853181, 0.1080218, 0.1720086, 0.2756711", \
                  "0.006447118, 0.006907466, 0.007671332, 0.008935334, 0.011022, 0.01445058, 0.02006785, 0.02923938, 0.0441881, 0.06848247, 0.1079301, 0.1719107, 0.2755909", \
                  "0.007090192, 0.007522493, 0.008249992, 0.009469502, 0.01150387, 0.01487144, 0.02041717, 0.02950648, 0.0443639, 0.0685695, 0.1079224, 0.17185, 0.2755265", \
                  "0.00814896, 0.008543345, 0.009219622, 0.01037511, 0.01233455, 0.01561833, 0.02106976, 0.03005186, 0.04478983, 0.06886691, 0.1081036, 0.1719091, 0.2755162");
        }
        fall_power ("power_outputs_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008113, 0.00131655, 0.002136, 0.00346659, 0.005625, 0.00912787, 0.01481, 0.0240345, 0.039, 0.0632852, 0.1027, 0.166636");
          values ("-0.001963975, -0.002394776, -0.003130561, -0.004377427, -0.006458211, -0.009913264, -0.01555086, -0.02474144, -0.0396442, -0.06388466, -0.1031832, -0.1670498, -0.2706067", \
                  "-0.002083153, -0.002509643, -0.003233718, -0.004463163, -0.006529195, -0.009958943, -0.01558417, -0.02475332, -0.03967949, -0.0639054, -0.1032302, -0.167052, -0.2706205", \
                  "-0.002201805, -0.002629652, -0.00335044, -0.004567547, -0.006616463, -0.01001883, -0.01562617, -0.02478527, -0.0396951, -0.06391985, -0.1032483, -0.1670827, -0.270626", \
                  "-0.002311351, -0.002745448, -0.003471218, -0.004683946, -0.006715529, -0.01010038, -0.01568612, -0.02482658, -0.03972284, -0.06393532, -0.1032538, -0.1671002, -0.2706628", \
                  "-0.002397588, -0.002847553, -0.00358498, -0.004805374, -0.006833619, -0.01020233, -0.01576359, -0.02488015, -0.03975842, -0.06396206, -0.1032711, -0.1670954, -0.2706762", \
                  "-0.002456482, -0.002920042, -0.003676766, -0.004913028, -0.006952656, -0.01031403, -0.01585884, -0.02495204, -0.03981059, -0.06399739, -0.1032994, -0.167124, -0.2706895", \
                  "-0.002476133, -0.002953648, -0.003730299, -0.00499384, -0.007054417, -0.01042909, -0.01596649, -0.02504294, -0.03988092, -0.06404395, -0.103327, -0.1671448, -0.2707049", \
                  "-0.002450684, -0.002942961, -0.003740386, -0.005028852, -0.007121046, -0.0105214, -0.01607355, -0.02514428, -0.03996151, -0.06410513, -0.1033726, -0.167173, -0.270704", \
                  "-0.002360852, -0.002869088, -0.003686363, -0.0050029, -0.007129091, -0.01056944, -0.01615227, -0.02523925, -0.04005158, -0.06417996, -0.1034316, -0.1672103, -0.2707407", \
                  "-0.00216942, -0.002696057, -0.003538428, -0.004886696, -0.007052494, -0.01053804, -0.01617104, -0.02529669, -0.04013124, -0.06425769, -0.1034911, -0.1672576, -0.2707734", \
                  "-0.001810859, -0.002361233, -0.003236128, -0.004626188, -0.006842172, -0.01038609, -0.0160826, -0.02527149, -0.04015541, -0.06430729, -0.1035465, -0.1673056, -0.270809", \
                  "-0.001181428, -0.001763545, -0.002682293, -0.004128809, -0.006413315, -0.01003598, -0.01581766, -0.02509617, -0.04006545, -0.06428391, -0.1035606, -0.1673326, -0.2708361", \
                  "-0.0001255271, -0.0007470726, -0.001721849, -0.003243567, -0.005622949, -0.009356495, -0.01526031, -0.02466555, -0.03976252, -0.06409711, -0.1034655, -0.1672932, -0.2708235");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("power_outputs_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008113, 0.00131655, 0.002136, 0.00346659, 0.005625, 0.00912787, 0.01481, 0.0240345, 0.039, 0.0632852, 0.1027, 0.166636");
          values ("0.008536962, 0.008991206, 0.009845048, 0.01120716, 0.01340496, 0.01692595, 0.02263906, 0.03186035, 0.04680512, 0.07113221, 0.1104285, 0.1743275, 0.277903", \
                  "0.008437616, 0.008902351, 0.009761221, 0.01113565, 0.01334305, 0.01688639, 0.02260058, 0.03183501, 0.04678473, 0.07104051, 0.1104777, 0.1742933, 0.2779258", \
                  "0.008337505, 0.008809454, 0.009671018, 0.01105356, 0.01326944, 0.01682702, 0.02255656, 0.03180865, 0.04677841, 0.07100717, 0.1104347, 0.1743301, 0.2779072", \
                  "0.008247425, 0.008725577, 0.009584618, 0.01096794, 0.0131905, 0.01675958, 0.02250723, 0.03177002, 0.04675361, 0.07100881, 0.1102987, 0.1742942, 0.2778959", \
                  "0.008176235, 0.00866138, 0.009514029, 0.0108911, 0.01311065, 0.01668255, 0.02243877, 0.03171972, 0.04672129, 0.07099856, 0.1103441, 0.1740645, 0.2778919", \
                  "0.008133315, 0.00862421, 0.009468796, 0.01083422, 0.01304367, 0.01661651, 0.02237, 0.03165728, 0.0466767, 0.07097755, 0.1103351, 0.1741627, 0.2774754", \
                  "0.008124489, 0.008625419, 0.009458323, 0.01080864, 0.01300392, 0.01655522, 0.02230327, 0.03159219, 0.04662057, 0.07093555, 0.1103226, 0.1741709, 0.2776645", \
                  "0.008154374, 0.008654067, 0.009477795, 0.01081932, 0.01299705, 0.01653162, 0.02226014, 0.0315372, 0.04656144, 0.07088633, 0.1102909, 0.1741704, 0.2776997", \
                  "0.008243985, 0.008743958, 0.009560345, 0.01088894, 0.01304419, 0.01655362, 0.02225677, 0.03150821, 0.0465149, 0.07083624, 0.1102509, 0.1741492, 0.2777328", \
                  "0.008427916, 0.008926664, 0.009730064, 0.01103812, 0.01317372, 0.01665284, 0.02231971, 0.03153456, 0.0465124, 0.07080494, 0.1102135, 0.1741228, 0.2777238", \
                  "0.008759112, 0.009253212, 0.01004057, 0.01132763, 0.01343409, 0.01687376, 0.02249511, 0.03165865, 0.0465822, 0.07083665, 0.1102052, 0.1741027, 0.2777104", \
                  "0.009327671, 0.009812793, 0.01058021, 0.01183659, 0.013902, 0.017293, 0.02285257, 0.03194485, 0.04679256, 0.07097101, 0.1102869, 0.1741286, 0.2777226", \
                  "0.01027102, 0.01073943, 0.01147915, 0.01269751, 0.0147109, 0.01803435, 0.02351056, 0.03250723, 0.04724542, 0.07130811, 0.1105177, 0.1742838, 0.2777944");
        }
        fall_power ("power_outputs_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008113, 0.00131655, 0.002136, 0.00346659, 0.005625, 0.00912787, 0.01481, 0.0240345, 0.039, 0.0632852, 0.1027, 0.166636");
          values ("-0.001850302, -0.002296825, -0.003054465, -0.004320967, -0.006438744, -0.009885856, -0.01553559, -0.02472578, -0.03959931, -0.06388545, -0.1032114, -0.1670419, -0.2706085", \
                  "-0.001951715, -0.002392246, -0.003137235, -0.004392403, -0.006482587, -0.009927267, -0.01556601, -0.0247426, -0.03966709, -0.06390078, -0.1032276, -0.1670504, -0.2706194", \
                  "-0.00206167, -0.002498875, -0.003236387, -0.004475352, -0.006550773, -0.009975598, -0.0155981, -0.02476704, -0.03968362, -0.06390999, -0.1032439, -0.1670821, -0.270625", \
                  "-0.002167744, -0.002609192, -0.003346141, -0.004577303, -0.006635703, -0.01003983, -0.01564372, -0.02479536, -0.0397077, -0.06392297, -0.1032457, -0.1670972, -0.2706601", \
                  "-0.0022585, -0.002710787, -0.003454689, -0.004685807, -0.006733323, -0.01012446, -0.01570822, -0.02484475, -0.0397366, -0.06394634, -0.1032686, -0.1670895, -0.2706737", \
                  "-0.002335116, -0.002795636, -0.003549149, -0.004791955, -0.00684262, -0.01022659, -0.01578914, -0.02490732, -0.03977747, -0.06397338, -0.1032871, -0.1671165, -0.2706862", \
                  "-0.002388926, -0.002859001, -0.003627835, -0.004884638, -0.006948644, -0.01033336, -0.01588892, -0.02498425, -0.03983972, -0.06401525, -0.103311, -0.1671383, -0.2706947", \
                  "-0.002418853, -0.002897711, -0.003678532, -0.004952869, -0.007035583, -0.01043296, -0.01599207, -0.0250765, -0.03991413, -0.06407174, -0.1033507, -0.1671585, -0.2706917", \
                  "-0.002417449, -0.002905276, -0.003697924, -0.004987995, -0.007088692, -0.01051156, -0.01608667, -0.02517659, -0.04000316, -0.06414079, -0.1034011, -0.1671935, -0.2707282", \
                  "-0.002354572, -0.002852617, -0.003663434, -0.004973744, -0.007097281, -0.01054484, -0.01614947, -0.02525769, -0.04008846, -0.06421831, -0.1034627, -0.167239, -0.2707602", \
                  "-0.002174189, -0.002692033, -0.003524056, -0.004860399, -0.007020575, -0.01050453, -0.01614584, -0.025291, -0.0401498, -0.06429, -0.1035275, -0.1672881, -0.2707971", \
                  "-0.001773279, -0.002318353, -0.00318838, -0.004573951, -0.006785135, -0.01032589, -0.01602545, -0.02522767, -0.04013729, -0.06431552, -0.1035707, -0.167333, -0.2708329", \
                  "-0.0009816503, -0.00156727, -0.002493124, -0.003950045, -0.006249273, -0.009886067, -0.01568397, -0.02498077, -0.03997739, -0.06423137, -0.1035425, -0.1673359, -0.2708462");
        }
      }
    }
  }
}
