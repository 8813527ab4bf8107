/*
 * joulescale_lab-nominal__lpflow_inputisolatch_1: sky130_fd_sc_hd cells characterised by joulescale-datasheets.
 * Corner lab-nominal (corners/lab-nominal.corner): tt, 1.8 V, 25 C.
 * Header (units, thresholds, slew derate, lu_table_template) and cell areas are the
 * kit's sky130_fd_sc_hd__tt_025C_1v80.lib.
 * The corner is that kit point: nominal PVT, operating_conditions and voltage_map as the kit.
 * Every table value, pin capacitance and leakage value comes from this project's own
 * ngspice runs (measurement CSVs); index grids are the measured grid.
 */
library ("joulescale_lab-nominal__lpflow_inputisolatch_1") {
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
  cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
    /* index_1 (input_net_transition) = kit tt_025C_1v80 grid x 1;
       index_2 (total_output_net_capacitance) = kit tt_025C_1v80 grid x 1.
       Largest output transition measured: 1.708391 ns, slew axis ends at 1.5 ns. */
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
      capacitance : 0.001205267;
      rise_capacitance : 0.001244996;
      fall_capacitance : 0.001165537;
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
          values ("0.005259519, 0.1110989, 0.1650397", \
                  "-0.1507489, -0.05813701, 0.008757737", \
                  "-0.3199768, -0.2281906, -0.161617");
        }
        fall_constraint ("vio_3_3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.1725377, 0.3332238, 0.5711992", \
                  "0.08059531, 0.2328019, 0.4699522", \
                  "0.03534495, 0.1466758, 0.3534388");
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_type : hold_falling;
        violation_delay_degrade_pct : 10;
        rise_constraint ("vio_3_3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.004045784, -0.09351671, -0.141366", \
                  "0.1625046, 0.07085449, 0.0166397", \
                  "0.3371867, 0.241107, 0.1988146");
        }
        fall_constraint ("vio_3_3_1") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.133388, -0.2952351, -0.5177447", \
                  "-0.0428975, -0.1994021, -0.4256534", \
                  "0.04668201, -0.086919, -0.3178209");
        }
      }
    }
    pin ("SLEEP_B") {
      direction : input;
      capacitance : 0.001148321;
      rise_capacitance : 0.001174916;
      fall_capacitance : 0.001121726;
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
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.162058;
      max_transition : 1.708391;
      power_down_function : "(!VPWR+VGND)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.08928384, 0.0992396, 0.1203483, 0.1658778, 0.2749523, 0.5570726, 1.294968", \
                  "0.09303787, 0.1031228, 0.1242326, 0.1698633, 0.2790444, 0.5609099, 1.299135", \
                  "0.1011908, 0.111266, 0.1323465, 0.1779542, 0.2870755, 0.5693346, 1.307537", \
                  "0.1203946, 0.1304618, 0.1515096, 0.19704, 0.3061469, 0.5884687, 1.32652", \
                  "0.1560826, 0.1669766, 0.1889441, 0.2350935, 0.3443143, 0.6267826, 1.365097", \
                  "0.2048206, 0.2176593, 0.2422734, 0.2904159, 0.4000873, 0.6828043, 1.421236", \
                  "0.2486977, 0.2660217, 0.2970766, 0.3511488, 0.4621792, 0.7446637, 1.483473");
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.02084575, 0.02985704, 0.05175948, 0.1064558, 0.255899, 0.6564433, 1.707641", \
                  "0.02084141, 0.02992041, 0.0517829, 0.1064551, 0.2559036, 0.6564496, 1.707633", \
                  "0.02091603, 0.02993321, 0.05177068, 0.1064841, 0.2559142, 0.6564261, 1.707639", \
                  "0.02116186, 0.03022394, 0.05191451, 0.1065008, 0.2559455, 0.6564609, 1.707628", \
                  "0.02375949, 0.03306845, 0.05425118, 0.1078797, 0.2562342, 0.6564577, 1.707656", \
                  "0.03072581, 0.04020991, 0.06108484, 0.1117236, 0.257471, 0.656929, 1.707714", \
                  "0.04388838, 0.05612066, 0.07718921, 0.1231596, 0.2607996, 0.65777, 1.708391");
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.2085503, 0.2224987, 0.2480396, 0.2879336, 0.3545852, 0.4887982, 0.8139174", \
                  "0.2138595, 0.2278862, 0.2534081, 0.2933902, 0.3602527, 0.4948757, 0.8185358", \
                  "0.2248124, 0.2388842, 0.2643704, 0.3044238, 0.3713329, 0.5060537, 0.8307752", \
                  "0.2479814, 0.2620572, 0.2875241, 0.3275509, 0.3944844, 0.5292472, 0.8537075", \
                  "0.3006179, 0.314724, 0.3401307, 0.3801056, 0.4470527, 0.5818468, 0.906359", \
                  "0.4092381, 0.4244774, 0.4516837, 0.4938822, 0.5625771, 0.6982104, 1.022867", \
                  "0.6048721, 0.6225665, 0.654448, 0.7031205, 0.7784766, 0.9195861, 1.246326");
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.03510383, 0.04400378, 0.05843045, 0.08119073, 0.1350894, 0.282412, 0.6947157", \
                  "0.03510316, 0.04403256, 0.05847899, 0.08121274, 0.1351354, 0.2823996, 0.6947173", \
                  "0.03511249, 0.04406354, 0.05846346, 0.08125208, 0.1351754, 0.2824102, 0.6947325", \
                  "0.03514708, 0.04410257, 0.05848666, 0.0813196, 0.135207, 0.2824705, 0.6947127", \
                  "0.03520448, 0.04416071, 0.05876492, 0.08153732, 0.1352527, 0.2825485, 0.6947674", \
                  "0.04012537, 0.04987761, 0.06446496, 0.08645321, 0.1385702, 0.2839503, 0.6950718", \
                  "0.05145747, 0.06236681, 0.07907604, 0.1020541, 0.1522101, 0.2926174, 0.6985098");
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.1344221, 0.1444961, 0.1655103, 0.2110396, 0.3200415, 0.6021315, 1.341325", \
                  "0.1390644, 0.1491112, 0.1701375, 0.215714, 0.3247309, 0.6070451, 1.345694", \
                  "0.1493441, 0.1593954, 0.1804231, 0.2260072, 0.335073, 0.6173824, 1.355711", \
                  "0.165543, 0.1755975, 0.1966337, 0.2422375, 0.3513322, 0.633785, 1.372816", \
                  "0.185808, 0.1958789, 0.2169155, 0.2625439, 0.3716621, 0.6541481, 1.392601", \
                  "0.2047362, 0.2148376, 0.2358647, 0.2814492, 0.390554, 0.6729057, 1.411115", \
                  "0.2019986, 0.2117854, 0.2328376, 0.2785842, 0.3873132, 0.6697674, 1.408713");
        }
        rise_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.02086383, 0.02974085, 0.05169471, 0.1064729, 0.2559175, 0.6564477, 1.707628", \
                  "0.02083498, 0.02979321, 0.05168246, 0.1064908, 0.2559095, 0.6564386, 1.707625", \
                  "0.02094521, 0.0298167, 0.05172031, 0.1064984, 0.2559218, 0.656446, 1.707629", \
                  "0.02102136, 0.02989852, 0.05172663, 0.1065087, 0.2559016, 0.6564561, 1.707639", \
                  "0.02116341, 0.0300846, 0.05174972, 0.1065683, 0.2559528, 0.6564552, 1.707654", \
                  "0.02206604, 0.03062149, 0.05214577, 0.1065513, 0.2559537, 0.6564813, 1.707616", \
                  "0.02389597, 0.03185842, 0.05348441, 0.1070493, 0.2560405, 0.6565531, 1.707585");
        }
        cell_fall ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.2037341, 0.2174935, 0.2429017, 0.2829694, 0.3496561, 0.4839852, 0.8083151", \
                  "0.2078686, 0.2216981, 0.2471479, 0.2872273, 0.3539882, 0.4883032, 0.8123741", \
                  "0.216875, 0.2307691, 0.2562279, 0.2963036, 0.3630345, 0.4975093, 0.8218421", \
                  "0.2323586, 0.246303, 0.2717008, 0.3118009, 0.3786642, 0.5132722, 0.8374204", \
                  "0.2530871, 0.2670103, 0.2924, 0.3325442, 0.399402, 0.5340126, 0.8584025", \
                  "0.2742328, 0.2881447, 0.3136267, 0.3537367, 0.4206683, 0.5553475, 0.8796951", \
                  "0.2810891, 0.2950306, 0.3204891, 0.3605163, 0.4276573, 0.5624012, 0.88679");
        }
        fall_transition ("del_1_7_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.03522932, 0.04403633, 0.05838409, 0.08116759, 0.1350938, 0.2823921, 0.6946592", \
                  "0.03521072, 0.04403782, 0.0584001, 0.08116358, 0.1350808, 0.2823902, 0.6946747", \
                  "0.03521018, 0.04405996, 0.05842334, 0.08118583, 0.1351055, 0.2823847, 0.6946447", \
                  "0.0352487, 0.04410536, 0.05842389, 0.08122662, 0.1351283, 0.2823822, 0.6946668", \
                  "0.03538204, 0.04426918, 0.05852056, 0.08138017, 0.1352573, 0.282426, 0.6946629", \
                  "0.03558884, 0.04458491, 0.05897621, 0.08181654, 0.1354749, 0.2825605, 0.6947065", \
                  "0.03663857, 0.04530006, 0.06016663, 0.08286125, 0.1358094, 0.2829209, 0.6947044");
        }
      }
    }
  }
}
