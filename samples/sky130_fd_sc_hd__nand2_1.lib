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
       Largest output transition measured: 1.767424 ns, slew axis ends at 1.5 ns. */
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
          values ("0.01976588, 0.02252945, 0.02683693, 0.03350937, 0.04389878, 0.06026066, 0.08637474, 0.1283863, 0.1962977, 0.3063648, 0.4848575, 0.7751625, 1.245671", \
                  "0.02178605, 0.02448278, 0.02874514, 0.03542395, 0.04588374, 0.06235644, 0.08858338, 0.1306974, 0.198723, 0.3087816, 0.4873268, 0.7770551, 1.247849", \
                  "0.0251544, 0.0277611, 0.03193315, 0.03855808, 0.04903552, 0.0655917, 0.09193892, 0.1341644, 0.2022953, 0.3124914, 0.4910042, 0.7806687, 1.251147", \
                  "0.0305812, 0.0330808, 0.03712939, 0.04364258, 0.05405891, 0.0706444, 0.09708545, 0.1394427, 0.2076993, 0.3180197, 0.4966822, 0.7863035, 1.255753", \
                  "0.03779305, 0.04097078, 0.04539817, 0.05175095, 0.06203525, 0.07855648, 0.105035, 0.1474931, 0.2158835, 0.3263343, 0.5051513, 0.794962, 1.264524", \
                  "0.04686132, 0.05083129, 0.05644762, 0.06417261, 0.07457561, 0.09094522, 0.1173614, 0.159863, 0.2283616, 0.338953, 0.5179148, 0.8079254, 1.277779", \
                  "0.05844974, 0.06347163, 0.07054996, 0.08022654, 0.09315964, 0.1102129, 0.1364533, 0.1788904, 0.2474329, 0.3581377, 0.5372378, 0.8274352, 1.297636", \
                  "0.07320949, 0.07958846, 0.08857306, 0.10082, 0.1170908, 0.1383043, 0.1659082, 0.2081471, 0.276619, 0.387368, 0.5665893, 0.8569517, 1.32743", \
                  "0.09215316, 0.1002208, 0.111617, 0.1271721, 0.1478046, 0.1745551, 0.2088444, 0.2531505, 0.3213975, 0.432051, 0.6113201, 0.9017799, 1.372442", \
                  "0.1168191, 0.1268855, 0.1412041, 0.1608665, 0.1870479, 0.2209744, 0.2642353, 0.3190128, 0.3899108, 0.5002907, 0.6794263, 0.9699254, 1.440715", \
                  "0.1496707, 0.1620354, 0.1797615, 0.204332, 0.237339, 0.2803509, 0.3352146, 0.4043197, 0.491233, 0.604574, 0.7833636, 1.073675, 1.544473", \
                  "0.1943593, 0.2093523, 0.2309862, 0.2612524, 0.3023538, 0.3564952, 0.4260098, 0.5136226, 0.6232136, 0.7603465, 0.9418938, 1.231729, 1.702319", \
                  "0.2562714, 0.2742938, 0.3004244, 0.3372328, 0.3877098, 0.4550148, 0.5424533, 0.6534389, 0.792347, 0.9651131, 1.180855, 1.47263, 1.94249");
        }
        rise_transition ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008113, 0.00131655, 0.002136, 0.00346659, 0.005625, 0.00912787, 0.01481, 0.0240345, 0.039, 0.0632852, 0.1027, 0.166636");
          values ("0.01396528, 0.01723453, 0.02253741, 0.03113993, 0.04510169, 0.06774349, 0.104485, 0.1640932, 0.2608366, 0.4178179, 0.6725262, 1.085953, 1.756541", \
                  "0.01396431, 0.01723306, 0.02253916, 0.0311407, 0.04509995, 0.06774623, 0.1044895, 0.1640902, 0.2608479, 0.4178211, 0.6725296, 1.085957, 1.756535", \
                  "0.01397193, 0.0172318, 0.02253879, 0.03114114, 0.04509971, 0.06774524, 0.104491, 0.1640959, 0.2608391, 0.4178226, 0.6725265, 1.085931, 1.756538", \
                  "0.01557836, 0.0182262, 0.02288114, 0.03114332, 0.04510404, 0.06774213, 0.104492, 0.164083, 0.2608406, 0.4178114, 0.6725402, 1.085955, 1.756581", \
                  "0.01935276, 0.02145467, 0.02537094, 0.03252788, 0.04533316, 0.06774521, 0.1044944, 0.1640968, 0.2608503, 0.4178246, 0.672551, 1.085945, 1.756539", \
                  "0.02482445, 0.02752197, 0.03099792, 0.0369051, 0.04810912, 0.06850206, 0.1044957, 0.1640866, 0.2608492, 0.417805, 0.6725301, 1.085965, 1.756543", \
                  "0.03170235, 0.03488445, 0.03949266, 0.04603882, 0.0552378, 0.07309556, 0.1059336, 0.1641053, 0.2608607, 0.4178107, 0.6725204, 1.085948, 1.756577", \
                  "0.0409508, 0.04489707, 0.05047687, 0.05825063, 0.06898828, 0.08417228, 0.1129662, 0.1663081, 0.26085, 0.4178392, 0.6725523, 1.085938, 1.756595", \
                  "0.05297916, 0.05802288, 0.06507784, 0.07468129, 0.08759622, 0.1050154, 0.1298447, 0.1767813, 0.2638689, 0.4178404, 0.6725651, 1.085949, 1.756529", \
                  "0.06827876, 0.07479004, 0.08389247, 0.09616751, 0.1123331, 0.1334499, 0.1614271, 0.2019385, 0.2790647, 0.4215373, 0.6725238, 1.085995, 1.756593", \
                  "0.08785105, 0.09610714, 0.1078027, 0.1236676, 0.1444485, 0.1710192, 0.2050851, 0.2497374, 0.3160548, 0.4430699, 0.6766031, 1.086006, 1.75664", \
                  "0.1134755, 0.1236688, 0.1383359, 0.158584, 0.1853917, 0.2196222, 0.2626057, 0.317011, 0.3879764, 0.4969427, 0.7063991, 1.090097, 1.756613", \
                  "0.1480802, 0.1603071, 0.1781614, 0.2033193, 0.2373808, 0.2815341, 0.3369265, 0.4055606, 0.4918643, 0.6043099, 0.7845534, 1.130538, 1.760112");
        }
        cell_fall ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008113, 0.00131655, 0.002136, 0.00346659, 0.005625, 0.00912787, 0.01481, 0.0240345, 0.039, 0.0632852, 0.1027, 0.166636");
          values ("0.01596503, 0.01788563, 0.0208813, 0.02555469, 0.03291947, 0.04464932, 0.06351055, 0.09397298, 0.143321, 0.2233443, 0.3530579, 0.5640631, 0.9058768", \
                  "0.01744378, 0.01937115, 0.02239255, 0.02711352, 0.03453801, 0.04632728, 0.06523623, 0.09573923, 0.1451292, 0.225149, 0.3549977, 0.5655089, 0.9077557", \
                  "0.01992779, 0.0218296, 0.02484622, 0.02959143, 0.03706783, 0.0489196, 0.06788632, 0.09843729, 0.1478643, 0.227945, 0.3577415, 0.5684603, 0.9100338", \
                  "0.02296535, 0.02534984, 0.02877015, 0.03352321, 0.04101877, 0.05292073, 0.07194828, 0.1025522, 0.1520312, 0.232148, 0.3620326, 0.5726692, 0.9144129", \
                  "0.02625283, 0.02918931, 0.0334014, 0.03926258, 0.04719597, 0.05910537, 0.07817522, 0.1088339, 0.1583602, 0.2385242, 0.3684647, 0.5792135, 0.9208461", \
                  "0.02969144, 0.0333248, 0.03853387, 0.04577944, 0.05561866, 0.06869912, 0.08775594, 0.1184401, 0.1680103, 0.2482154, 0.3782021, 0.5890284, 0.9308508", \
                  "0.03292804, 0.03744765, 0.04392021, 0.05291315, 0.06509944, 0.08128105, 0.1025256, 0.1331626, 0.1827362, 0.2629679, 0.3929896, 0.6038608, 0.9457741", \
                  "0.03534044, 0.04098047, 0.04905159, 0.06025228, 0.07540166, 0.09547427, 0.1216905, 0.1557701, 0.2052432, 0.2854366, 0.4154569, 0.6263572, 0.9683368", \
                  "0.03592963, 0.0429665, 0.05303838, 0.0670201, 0.08592113, 0.1108934, 0.1434291, 0.1854596, 0.2397863, 0.3198043, 0.44973, 0.6605981, 1.002587", \
                  "0.03312527, 0.04187204, 0.05440969, 0.07183686, 0.09541867, 0.1265574, 0.1670634, 0.2191909, 0.2860888, 0.3723794, 0.5020117, 0.7127031, 1.054622", \
                  "0.02449302, 0.03531471, 0.05085024, 0.0724834, 0.1018319, 0.1406622, 0.1911631, 0.2560333, 0.3389548, 0.444862, 0.5819771, 0.7922026, 1.133821", \
                  "0.006260287, 0.01957516, 0.03871976, 0.06543931, 0.1018038, 0.1500863, 0.2130012, 0.2938928, 0.3970356, 0.5281701, 0.6953028, 0.9136894, 1.25459", \
                  "-0.02741829, -0.01113754, 0.01232499, 0.04516007, 0.08997876, 0.1497132, 0.2278838, 0.3286218, 0.4571725, 0.6202498, 0.8270578, 1.090306, 1.439039");
        }
        fall_transition ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008113, 0.00131655, 0.002136, 0.00346659, 0.005625, 0.00912787, 0.01481, 0.0240345, 0.039, 0.0632852, 0.1027, 0.166636");
          values ("0.01036608, 0.01260214, 0.01622847, 0.02210259, 0.03163365, 0.04708479, 0.0721447, 0.1127999, 0.1787801, 0.2858409, 0.4595527, 0.7414688, 1.198844", \
                  "0.01035365, 0.01259594, 0.01622642, 0.0221029, 0.03163626, 0.0470859, 0.07214481, 0.1127998, 0.1787865, 0.2858337, 0.459541, 0.7414672, 1.198804", \
                  "0.01120973, 0.01311784, 0.01641271, 0.02209619, 0.03163312, 0.04708217, 0.07215113, 0.1128011, 0.1787843, 0.2858412, 0.4595398, 0.7414972, 1.198847", \
                  "0.01372188, 0.01527489, 0.01807165, 0.02307377, 0.03185759, 0.04708626, 0.07215196, 0.1128024, 0.1787912, 0.2858373, 0.4595599, 0.7414908, 1.19884", \
                  "0.0165151, 0.01874631, 0.02206276, 0.02627109, 0.03398488, 0.04784928, 0.07215112, 0.1127941, 0.1787831, 0.2858351, 0.4595439, 0.7414728, 1.1988", \
                  "0.02056354, 0.02308883, 0.02679372, 0.03216506, 0.03944516, 0.05155472, 0.07369769, 0.1128022, 0.1787843, 0.2858306, 0.4595658, 0.7415034, 1.198853", \
                  "0.02628801, 0.02927934, 0.03359377, 0.03973426, 0.04837372, 0.06030187, 0.07968623, 0.1153801, 0.1788158, 0.2858462, 0.4595645, 0.7415112, 1.198856", \
                  "0.03401388, 0.03768195, 0.04289024, 0.05014837, 0.06021369, 0.07406591, 0.09322084, 0.1245746, 0.1826018, 0.2858433, 0.4595666, 0.7414773, 1.19886", \
                  "0.0442584, 0.04883537, 0.05529268, 0.06416224, 0.07617879, 0.09244657, 0.1145685, 0.1451288, 0.1962984, 0.2910637, 0.4595805, 0.7415156, 1.19885", \
                  "0.05782023, 0.06354347, 0.07160321, 0.08262814, 0.09739755, 0.1169919, 0.1430351, 0.1781833, 0.2270277, 0.3109396, 0.4661347, 0.7415447, 1.19887", \
                  "0.0759672, 0.08307614, 0.09312241, 0.1068781, 0.1252418, 0.1493739, 0.1808932, 0.2223297, 0.2780776, 0.356379, 0.4945459, 0.7493289, 1.198914", \
                  "0.1005596, 0.1093127, 0.1217478, 0.1388454, 0.1617434, 0.1917179, 0.2305877, 0.2807495, 0.3465218, 0.4349844, 0.5613628, 0.7890844, 1.207477", \
                  "0.1343096, 0.145003, 0.1602928, 0.1814114, 0.2098587, 0.2472165, 0.2955809, 0.3573328, 0.4370639, 0.5411918, 0.6813407, 0.8861981, 1.262235");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008113, 0.00131655, 0.002136, 0.00346659, 0.005625, 0.00912787, 0.01481, 0.0240345, 0.039, 0.0632852, 0.1027, 0.166636");
          values ("0.02832713, 0.03083637, 0.03482977, 0.04116354, 0.05125876, 0.0674106, 0.09339425, 0.135316, 0.2031544, 0.3133069, 0.4914076, 0.7819911, 1.252501", \
                  "0.03036783, 0.03289447, 0.03691309, 0.04328602, 0.05343153, 0.06963877, 0.09567829, 0.1376671, 0.2056166, 0.3155742, 0.4942015, 0.7836326, 1.254589", \
                  "0.03367663, 0.03620407, 0.04023293, 0.04662985, 0.05681634, 0.07307838, 0.09918046, 0.1412296, 0.2092476, 0.3193466, 0.4977138, 0.7874356, 1.257841", \
                  "0.03895961, 0.04147469, 0.0454836, 0.05187808, 0.06208, 0.07838329, 0.1045435, 0.1466628, 0.2147543, 0.3249519, 0.5035188, 0.7929695, 1.262387", \
                  "0.0472733, 0.04974742, 0.05372021, 0.06007462, 0.07025341, 0.08656206, 0.1127584, 0.1549371, 0.2230984, 0.3333826, 0.5120802, 0.8017676, 1.271239", \
                  "0.05916073, 0.06209569, 0.0664711, 0.07280505, 0.08291366, 0.09917678, 0.1253661, 0.1675801, 0.235797, 0.3461599, 0.5249569, 0.8148392, 1.284608", \
                  "0.07431443, 0.077971, 0.08341388, 0.0913005, 0.1024244, 0.1185968, 0.1447106, 0.1869009, 0.2551403, 0.3655647, 0.5444413, 0.8344617, 1.304554", \
                  "0.09370527, 0.09831166, 0.105163, 0.1150621, 0.1289621, 0.1479675, 0.1743502, 0.2164317, 0.2846328, 0.39507, 0.5740041, 0.8641413, 1.33437", \
                  "0.11852, 0.1243387, 0.1330179, 0.1455365, 0.1630822, 0.1869431, 0.2187006, 0.2616443, 0.3296951, 0.4400625, 0.6190052, 0.9091808, 1.379616", \
                  "0.1503077, 0.1576581, 0.1686219, 0.1844785, 0.206719, 0.2369051, 0.2768607, 0.3288931, 0.398442, 0.5085917, 0.6874244, 0.9775918, 1.448091", \
                  "0.1915581, 0.2007299, 0.2144705, 0.2344424, 0.262567, 0.3008288, 0.3514386, 0.4169643, 0.5010143, 0.6131088, 0.7916497, 1.081647, 1.552121", \
                  "0.2460258, 0.2573205, 0.2743068, 0.2991674, 0.334434, 0.3827289, 0.4468644, 0.5298667, 0.6357227, 0.7699467, 0.9504178, 1.24003, 1.71025", \
                  "0.3194022, 0.333134, 0.3538848, 0.3843946, 0.4280416, 0.4883703, 0.5692025, 0.6743478, 0.8084252, 0.9773924, 1.190273, 1.481173, 1.950771");
        }
        rise_transition ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008113, 0.00131655, 0.002136, 0.00346659, 0.005625, 0.00912787, 0.01481, 0.0240345, 0.039, 0.0632852, 0.1027, 0.166636");
          values ("0.02058357, 0.02388596, 0.02922351, 0.03786769, 0.05188056, 0.07459334, 0.1114162, 0.1711102, 0.2679617, 0.4250341, 0.6798641, 1.093332, 1.764054", \
                  "0.02058275, 0.02388612, 0.02922389, 0.03786783, 0.05187784, 0.07459347, 0.1114184, 0.1710999, 0.2679647, 0.4250164, 0.679848, 1.093359, 1.764098", \
                  "0.02058062, 0.02388679, 0.02922737, 0.03787059, 0.05188166, 0.07459283, 0.1114132, 0.1711109, 0.2679634, 0.4250281, 0.6798563, 1.093367, 1.764049", \
                  "0.02066832, 0.02386069, 0.02922759, 0.03787124, 0.05188438, 0.07459266, 0.1114137, 0.1711025, 0.2679659, 0.4250404, 0.6798448, 1.093332, 1.764096", \
                  "0.0226018, 0.02543742, 0.03019522, 0.03822604, 0.05188164, 0.07459621, 0.111424, 0.171109, 0.2679539, 0.4250398, 0.6798468, 1.093377, 1.764098", \
                  "0.02743588, 0.02984173, 0.03396833, 0.04109071, 0.05347439, 0.07485362, 0.1114213, 0.171111, 0.2679639, 0.4250223, 0.6798664, 1.093353, 1.764049", \
                  "0.03471668, 0.03769985, 0.04211664, 0.04823507, 0.05899788, 0.07823581, 0.1122427, 0.1711206, 0.2679631, 0.4250457, 0.6798741, 1.093384, 1.764098", \
                  "0.04436921, 0.04796915, 0.05322921, 0.06075429, 0.07118752, 0.0877338, 0.1181196, 0.1726982, 0.2679737, 0.4250351, 0.6798494, 1.093397, 1.764077", \
                  "0.05728782, 0.06178743, 0.06827951, 0.07742531, 0.09003202, 0.1073086, 0.1333879, 0.1820863, 0.2703404, 0.4250613, 0.6798603, 1.093404, 1.764096", \
                  "0.07402014, 0.07977981, 0.08803784, 0.09953649, 0.1150774, 0.1358375, 0.1637136, 0.2056103, 0.284553, 0.4282524, 0.6798455, 1.09341, 1.764013", \
                  "0.09523961, 0.1026781, 0.1133505, 0.1281332, 0.1479212, 0.173783, 0.2074811, 0.2520242, 0.3199107, 0.4487474, 0.6835983, 1.093439, 1.764089", \
                  "0.1219666, 0.1315362, 0.1452953, 0.1644103, 0.1899947, 0.2231269, 0.2653883, 0.319429, 0.3903056, 0.5010809, 0.7124718, 1.097163, 1.764181", \
                  "0.1560699, 0.1681301, 0.1856431, 0.2101216, 0.2431548, 0.2860693, 0.3403828, 0.408309, 0.4943131, 0.6067135, 0.7888366, 1.136571, 1.767424");
        }
        cell_fall ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008113, 0.00131655, 0.002136, 0.00346659, 0.005625, 0.00912787, 0.01481, 0.0240345, 0.039, 0.0632852, 0.1027, 0.166636");
          values ("0.01963288, 0.02149837, 0.02442108, 0.02901617, 0.03631101, 0.04799117, 0.066813, 0.09724088, 0.1466064, 0.2265529, 0.3562395, 0.5671698, 0.9090579", \
                  "0.02118635, 0.02307156, 0.02602815, 0.03066878, 0.03801587, 0.04974242, 0.06860974, 0.09909304, 0.1484851, 0.2284365, 0.3585663, 0.5691388, 0.9107776", \
                  "0.02346629, 0.02535993, 0.02833564, 0.03301374, 0.04040952, 0.05218777, 0.07109926, 0.1016173, 0.1510426, 0.2311555, 0.3612063, 0.5718136, 0.9135413", \
                  "0.02651837, 0.02861968, 0.03174508, 0.03646484, 0.043908, 0.05574363, 0.07471265, 0.1052745, 0.1547344, 0.2348631, 0.3648131, 0.5757951, 0.9170067", \
                  "0.03018875, 0.03256077, 0.03611488, 0.04139326, 0.04914687, 0.06105229, 0.08009561, 0.110723, 0.1602321, 0.2403938, 0.3703838, 0.581183, 0.923096", \
                  "0.03449064, 0.0373329, 0.04151193, 0.04755902, 0.05629928, 0.06903932, 0.08820211, 0.118928, 0.168515, 0.2487365, 0.3787503, 0.5896407, 0.9316938", \
                  "0.03900124, 0.04254475, 0.04770203, 0.0550215, 0.0652648, 0.0796506, 0.1003387, 0.1313048, 0.1810225, 0.2613433, 0.3914357, 0.6023782, 0.944472", \
                  "0.04308501, 0.04758102, 0.05409236, 0.06325121, 0.07584159, 0.09292857, 0.1164106, 0.1498013, 0.1998894, 0.2803892, 0.4106066, 0.6216438, 0.963808", \
                  "0.04569335, 0.05145458, 0.05976978, 0.07140238, 0.08725331, 0.1084084, 0.1364764, 0.1744531, 0.2281942, 0.3091695, 0.4396307, 0.6508414, 0.9930852", \
                  "0.04507697, 0.05249712, 0.06317707, 0.07805841, 0.09822233, 0.1249002, 0.1597215, 0.205156, 0.2661959, 0.3523944, 0.4834214, 0.6949697, 1.037438", \
                  "0.03852348, 0.04808893, 0.06182833, 0.08091138, 0.1066768, 0.1405863, 0.1844805, 0.2408412, 0.3137084, 0.4112668, 0.5493338, 0.7616181, 1.104545", \
                  "0.02209567, 0.03436116, 0.05194252, 0.07633564, 0.1092197, 0.1524019, 0.2080768, 0.2790102, 0.3692161, 0.4851784, 0.6407408, 0.8619491, 1.205917", \
                  "-0.009587731, 0.005875067, 0.02807493, 0.05893476, 0.1006084, 0.1553986, 0.2260287, 0.3157871, 0.4291112, 0.5722143, 0.756115, 1.003857, 1.358578");
        }
        fall_transition ("del_1_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008113, 0.00131655, 0.002136, 0.00346659, 0.005625, 0.00912787, 0.01481, 0.0240345, 0.039, 0.0632852, 0.1027, 0.166636");
          values ("0.0103776, 0.01260863, 0.01623424, 0.02210696, 0.03163497, 0.04708325, 0.07214474, 0.112801, 0.1787801, 0.2858391, 0.4595571, 0.7414923, 1.198848", \
                  "0.01039182, 0.01261626, 0.01623687, 0.02210469, 0.03163673, 0.04708625, 0.07214824, 0.1128006, 0.1787871, 0.2858366, 0.4595364, 0.7414945, 1.19883", \
                  "0.01061504, 0.012733, 0.01627882, 0.0221202, 0.03163437, 0.04708669, 0.07215016, 0.1128016, 0.1787802, 0.2858454, 0.4595627, 0.7414701, 1.198831", \
                  "0.0118072, 0.01373878, 0.01701824, 0.02252168, 0.03172239, 0.04708553, 0.07215235, 0.1127982, 0.1787881, 0.2858427, 0.4595575, 0.7414672, 1.198848", \
                  "0.01403135, 0.01601359, 0.01912057, 0.02412744, 0.03281682, 0.04752801, 0.07216138, 0.1127997, 0.1787939, 0.2858466, 0.4595599, 0.7414928, 1.1988", \
                  "0.01734407, 0.01940356, 0.02264825, 0.02777275, 0.03578639, 0.04951611, 0.07309839, 0.1128469, 0.1787906, 0.2858372, 0.4595655, 0.7415009, 1.198856", \
                  "0.02227707, 0.0245523, 0.02805008, 0.03339541, 0.04166236, 0.05460369, 0.07641788, 0.114458, 0.1788817, 0.2858292, 0.4595509, 0.7415096, 1.198856", \
                  "0.02924381, 0.03187602, 0.03585104, 0.04176474, 0.0505577, 0.06387244, 0.08467241, 0.1197479, 0.1813026, 0.2859808, 0.4595687, 0.7415134, 1.198836", \
                  "0.03891216, 0.04204809, 0.04672552, 0.05355691, 0.06343455, 0.07775831, 0.09917632, 0.1325931, 0.1893813, 0.2894017, 0.4596616, 0.7414693, 1.19884", \
                  "0.05231127, 0.05606902, 0.06166388, 0.06977606, 0.08128596, 0.09750769, 0.1206713, 0.1551496, 0.2087666, 0.3012545, 0.4643117, 0.7415141, 1.198843", \
                  "0.07101881, 0.07548524, 0.08218192, 0.09190371, 0.1056305, 0.1246458, 0.1509702, 0.188217, 0.243538, 0.3300884, 0.4812809, 0.7474508, 1.198926", \
                  "0.09720148, 0.1024203, 0.1103684, 0.1220315, 0.1385911, 0.1613975, 0.1923739, 0.2347342, 0.2944506, 0.3832486, 0.5234696, 0.7714144, 1.205883", \
                  "0.1332525, 0.139343, 0.1487858, 0.1628244, 0.1829418, 0.2107001, 0.2481038, 0.2981186, 0.3659682, 0.4618659, 0.6045147, 0.8326759, 1.239263");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008113, 0.00131655, 0.002136, 0.00346659, 0.005625, 0.00912787, 0.01481, 0.0240345, 0.039, 0.0632852, 0.1027, 0.166636");
          values ("0.006008537, 0.006624735, 0.007580369, 0.009054715, 0.01134075, 0.01494473, 0.0206901, 0.02994559, 0.04493093, 0.06920923, 0.108561, 0.1724312, 0.2759986", \
                  "0.005895496, 0.006496488, 0.007443689, 0.008923037, 0.01123176, 0.01486359, 0.02063919, 0.02990915, 0.04489061, 0.06916298, 0.1084194, 0.1724671, 0.2760188", \
                  "0.005797228, 0.006379765, 0.007308869, 0.00877842, 0.01109723, 0.01475313, 0.02055782, 0.02985683, 0.04485948, 0.06911321, 0.1085645, 0.1724295, 0.2760283", \
                  "0.005721878, 0.006285265, 0.007190727, 0.00863966, 0.0109486, 0.01461452, 0.02044752, 0.02977888, 0.04481124, 0.06910098, 0.1084128, 0.1724263, 0.2760274", \
                  "0.005673635, 0.006218767, 0.007100273, 0.008521731, 0.01080701, 0.01446474, 0.02031047, 0.02967335, 0.04473712, 0.06905601, 0.1084287, 0.1721715, 0.2760078", \
                  "0.005654655, 0.006184645, 0.007044753, 0.008437404, 0.01069121, 0.01432282, 0.02016337, 0.02954007, 0.04463558, 0.06899024, 0.1083899, 0.1722413, 0.2756282", \
                  "0.005668891, 0.006186274, 0.007027926, 0.00839484, 0.01061478, 0.01420975, 0.02002221, 0.02939466, 0.0445079, 0.0688959, 0.1083361, 0.1722182, 0.2757288", \
                  "0.005725868, 0.006231844, 0.007056964, 0.008400492, 0.01058938, 0.01414634, 0.01991818, 0.02925969, 0.04436867, 0.0687757, 0.1082492, 0.1721809, 0.2757442", \
                  "0.005845588, 0.00634001, 0.007148673, 0.008469686, 0.01062824, 0.01414599, 0.01987085, 0.02916726, 0.04424279, 0.0686465, 0.1081417, 0.1721088, 0.2757265", \
                  "0.006065434, 0.006545449, 0.007334927, 0.008630845, 0.01075672, 0.01423335, 0.01990811, 0.02914644, 0.04416604, 0.06853334, 0.1080245, 0.1720143, 0.2756709", \
                  "0.006447127, 0.00690745, 0.007671312, 0.008935333, 0.011022, 0.01445054, 0.02006783, 0.02923914, 0.04418847, 0.06848523, 0.1079352, 0.1719181, 0.2756012", \
                  "0.007090203, 0.007522544, 0.008249996, 0.009469465, 0.01150387, 0.01487144, 0.02041705, 0.02950636, 0.04436397, 0.06856984, 0.1079286, 0.1718589, 0.2755372", \
                  "0.008148966, 0.008543351, 0.009219643, 0.01037511, 0.01233467, 0.01561833, 0.02106972, 0.03005177, 0.04478979, 0.0688672, 0.1080942, 0.1719156, 0.2755265");
        }
        fall_power ("power_outputs_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008113, 0.00131655, 0.002136, 0.00346659, 0.005625, 0.00912787, 0.01481, 0.0240345, 0.039, 0.0632852, 0.1027, 0.166636");
          values ("-0.001963975, -0.002397425, -0.003130234, -0.004376402, -0.006460341, -0.009910187, -0.01555483, -0.02473422, -0.03966514, -0.06390159, -0.1032269, -0.1670574, -0.2706192", \
                  "-0.002083153, -0.002509771, -0.003235435, -0.004464395, -0.006531352, -0.009957459, -0.0155847, -0.02475719, -0.03967656, -0.06390586, -0.1032433, -0.1670827, -0.2706215", \
                  "-0.002201805, -0.002629701, -0.003352301, -0.004567636, -0.006614727, -0.0100206, -0.01562859, -0.02478517, -0.0397004, -0.06391977, -0.103236, -0.1670983, -0.2706581", \
                  "-0.002310775, -0.00274704, -0.00347205, -0.00468565, -0.006716804, -0.01010056, -0.01568425, -0.02482669, -0.03972542, -0.06393775, -0.1032633, -0.1670812, -0.2706708", \
                  "-0.002400041, -0.00284913, -0.003584882, -0.00480628, -0.006833072, -0.01020168, -0.01576131, -0.0248801, -0.03976112, -0.06395979, -0.1032771, -0.1671153, -0.2706783", \
                  "-0.002455878, -0.002918859, -0.003675805, -0.004915484, -0.006952794, -0.01031548, -0.01585698, -0.02495384, -0.03981164, -0.06399693, -0.1032978, -0.1671254, -0.2706956", \
                  "-0.002475989, -0.002953748, -0.00373177, -0.004992432, -0.007053573, -0.01042808, -0.01596588, -0.0250418, -0.03988067, -0.06404305, -0.103331, -0.167146, -0.2706914", \
                  "-0.002449923, -0.002943131, -0.003739717, -0.00502849, -0.007120807, -0.01052312, -0.01607282, -0.02514372, -0.03996252, -0.06410784, -0.1033737, -0.1671741, -0.2707158", \
                  "-0.002361269, -0.002868879, -0.003686562, -0.005002904, -0.007128731, -0.01056978, -0.016153, -0.02523875, -0.04005388, -0.06418041, -0.1034288, -0.1672138, -0.2707424", \
                  "-0.002169668, -0.002695868, -0.003538204, -0.004886548, -0.007053138, -0.01053857, -0.01617088, -0.02529643, -0.04013144, -0.06425602, -0.1034913, -0.1672589, -0.2707739", \
                  "-0.001810747, -0.002361253, -0.00323629, -0.004626428, -0.006842267, -0.01038616, -0.01608204, -0.02527088, -0.04015563, -0.06430834, -0.103547, -0.1673062, -0.2708096", \
                  "-0.001181374, -0.001763488, -0.002682183, -0.004128582, -0.006413577, -0.01003591, -0.01581758, -0.02509504, -0.04006583, -0.06428366, -0.1035611, -0.1673342, -0.2708371", \
                  "-0.0001255732, -0.0007471328, -0.001721812, -0.003243655, -0.005623201, -0.009356427, -0.01525995, -0.02466575, -0.03976182, -0.0640972, -0.1034651, -0.1672944, -0.2708258");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("power_outputs_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008113, 0.00131655, 0.002136, 0.00346659, 0.005625, 0.00912787, 0.01481, 0.0240345, 0.039, 0.0632852, 0.1027, 0.166636");
          values ("0.008536781, 0.008987949, 0.009841182, 0.0112021, 0.01340357, 0.01692491, 0.02263238, 0.03186001, 0.04680713, 0.07113072, 0.1104398, 0.1743277, 0.2779158", \
                  "0.008437668, 0.008896464, 0.009754586, 0.01112975, 0.01334047, 0.01688358, 0.02259934, 0.03183469, 0.04679002, 0.07108898, 0.1104763, 0.1742948, 0.2779109", \
                  "0.008337606, 0.008800839, 0.009663281, 0.01104654, 0.01326353, 0.01682352, 0.02255302, 0.03180869, 0.04677743, 0.07100614, 0.1104349, 0.1743291, 0.2779125", \
                  "0.008247524, 0.008716397, 0.00957643, 0.01095858, 0.0131831, 0.01675554, 0.02250025, 0.03176891, 0.04675273, 0.0710183, 0.1103055, 0.1742955, 0.2778963", \
                  "0.008176138, 0.008649927, 0.009502919, 0.01088046, 0.01310063, 0.01667715, 0.02243577, 0.0317172, 0.0467201, 0.07099874, 0.1103453, 0.1740705, 0.2778936", \
                  "0.00812933, 0.008611873, 0.009456093, 0.01082236, 0.01303198, 0.01660123, 0.02236167, 0.03165342, 0.04667337, 0.07097392, 0.1103365, 0.1741671, 0.2775451", \
                  "0.008117066, 0.00860398, 0.009439774, 0.01079409, 0.01299331, 0.01654526, 0.02229282, 0.03158636, 0.04661641, 0.07093335, 0.110322, 0.1741717, 0.2776647", \
                  "0.008142946, 0.008639697, 0.009463304, 0.01080624, 0.01298524, 0.01652112, 0.0222507, 0.03152661, 0.0465564, 0.07088324, 0.1102902, 0.1741734, 0.2776996", \
                  "0.008224793, 0.008729225, 0.009542753, 0.01087027, 0.01303262, 0.0165402, 0.022245, 0.03149499, 0.04650847, 0.07083179, 0.110249, 0.1741529, 0.2777281", \
                  "0.008402964, 0.008907339, 0.009712216, 0.01102122, 0.01315873, 0.01663893, 0.02230761, 0.03152366, 0.04649936, 0.0708005, 0.110211, 0.1741244, 0.2777236", \
                  "0.008719803, 0.009232603, 0.01002105, 0.01130785, 0.0134146, 0.01685783, 0.02248135, 0.03164652, 0.04657138, 0.07082252, 0.110202, 0.1741046, 0.2777174", \
                  "0.009275207, 0.009786767, 0.01055424, 0.01181363, 0.01388228, 0.01727433, 0.02283627, 0.03193185, 0.04678117, 0.07096104, 0.1102693, 0.1741293, 0.2777272", \
                  "0.01019328, 0.01071056, 0.01145219, 0.01267212, 0.01468765, 0.01801386, 0.02349266, 0.03248954, 0.04723019, 0.07129955, 0.1105076, 0.1742626, 0.2777994");
        }
        fall_power ("power_outputs_13_13") {
          index_1 ("0.01, 0.01518, 0.0230506, 0.035, 0.0531329, 0.08067, 0.122474, 0.1859, 0.282311, 0.4286, 0.650743, 0.988, 1.5");
          index_2 ("0.0005, 0.0008113, 0.00131655, 0.002136, 0.00346659, 0.005625, 0.00912787, 0.01481, 0.0240345, 0.039, 0.0632852, 0.1027, 0.166636");
          values ("-0.001850302, -0.00229696, -0.00305331, -0.004325875, -0.006432206, -0.009883868, -0.01554405, -0.02472455, -0.0396588, -0.06389868, -0.103225, -0.16705, -0.2706187", \
                  "-0.001951715, -0.002393416, -0.003138744, -0.004391419, -0.006480066, -0.009923782, -0.01556342, -0.02474559, -0.03966989, -0.06390083, -0.1032419, -0.1670805, -0.2706207", \
                  "-0.00206167, -0.002499445, -0.003236473, -0.004476953, -0.006547269, -0.009976289, -0.01559837, -0.02476737, -0.03968729, -0.06391506, -0.1032326, -0.1670964, -0.2706586", \
                  "-0.002166514, -0.00260901, -0.003345101, -0.00457644, -0.006635099, -0.01004142, -0.01564483, -0.02479843, -0.03970725, -0.06392894, -0.1032565, -0.1670752, -0.2706689", \
                  "-0.00225931, -0.002710513, -0.003454403, -0.004685919, -0.006733595, -0.0101234, -0.01570751, -0.02484373, -0.03973725, -0.06394761, -0.1032676, -0.1671104, -0.2706756", \
                  "-0.002335013, -0.002793668, -0.00354991, -0.004792771, -0.006842882, -0.01022599, -0.01579225, -0.0249069, -0.03977897, -0.06397738, -0.1032851, -0.1671151, -0.2706873", \
                  "-0.002390519, -0.002857703, -0.003627735, -0.004885407, -0.00694809, -0.01033303, -0.01588784, -0.02498484, -0.03983932, -0.06401682, -0.1033131, -0.1671363, -0.2706888", \
                  "-0.002418553, -0.002898476, -0.003678791, -0.004953116, -0.007035129, -0.01043409, -0.01599297, -0.02507703, -0.03991369, -0.06407253, -0.1033514, -0.1671593, -0.2707064", \
                  "-0.002417445, -0.00290365, -0.003699072, -0.004988248, -0.007088787, -0.01051187, -0.0160868, -0.02517519, -0.04000248, -0.06414132, -0.1034004, -0.1671938, -0.2707305", \
                  "-0.002353133, -0.002853277, -0.003662406, -0.004972428, -0.007097284, -0.01054529, -0.01614893, -0.02525792, -0.04008757, -0.06421876, -0.1034642, -0.1672386, -0.2707612", \
                  "-0.002173657, -0.002692124, -0.003524493, -0.004862723, -0.007021098, -0.01050554, -0.01614569, -0.02529147, -0.04014821, -0.06428917, -0.1035269, -0.1672894, -0.2707974", \
                  "-0.001772426, -0.00231891, -0.003188281, -0.004573307, -0.006785484, -0.01032641, -0.01602551, -0.02522774, -0.04013726, -0.06431507, -0.1035699, -0.167332, -0.2708337", \
                  "-0.0009815147, -0.001567492, -0.002492526, -0.003950688, -0.006248719, -0.009886682, -0.01568348, -0.02498044, -0.03997736, -0.06423092, -0.1035418, -0.1673352, -0.270847");
        }
      }
    }
  }
}
