/* written by detenta liberty --corner ss_0p50, from the characterised cells */
library ("detenta_ss_0p50") {
  technology (cmos) ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1nW" ;
  pulling_resistance_unit : "1kohm" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1 ;
  nom_voltage : 0.5 ;
  nom_temperature : 25 ;
  operating_conditions ("ss_0p50") {
    process : 1 ;
    voltage : 0.5 ;
    temperature : 25 ;
    tree_type : balanced_tree ;
  }
  default_operating_conditions : ss_0p50 ;
  input_threshold_pct_rise : 50 ;
  output_threshold_pct_rise : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 0.6 ;
  default_max_transition : 2000 ;
  default_input_pin_cap : 0 ;
  default_output_pin_cap : 0 ;
  default_inout_pin_cap : 0 ;
  default_cell_leakage_power : 0 ;
  default_leakage_power_density : 0 ;
  default_fanout_load : 1 ;
  voltage_map (VPWR, 0.5) ;
  voltage_map (VGND, 0) ;
  voltage_map (VPB, 0.5) ;
  voltage_map (VNB, 0) ;
  lu_table_template ("dftspc_1_delay") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("20, 43.1, 92.8, 200, 431, 928, 2000") ;
    index_2 ("0.0005, 0.00107, 0.00231, 0.00495, 0.0106, 0.0228, 0.049") ;
  }
  lu_table_template ("dftspc_1_constraint") {
    variable_1 : constrained_pin_transition ;
    variable_2 : related_pin_transition ;
    index_1 ("20, 200, 2000") ;
    index_2 ("20, 200, 2000") ;
  }
  power_lut_template ("dftspc_1_energy") {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("20, 43.1, 92.8, 200, 431, 928, 2000") ;
    index_2 ("0.0005, 0.00107, 0.00231, 0.00495, 0.0106, 0.0228, 0.049") ;
  }
  power_lut_template ("dftspc_1_input_energy") {
    variable_1 : input_transition_time ;
    index_1 ("20, 43.1, 92.8, 200, 431, 928, 2000") ;
  }
  lu_table_template ("dlp_1_delay") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("20, 43.1, 92.8, 200, 431, 928, 2000") ;
    index_2 ("0.0005, 0.00107, 0.00231, 0.00495, 0.0106, 0.0228, 0.049") ;
  }
  lu_table_template ("dlp_1_constraint") {
    variable_1 : constrained_pin_transition ;
    variable_2 : related_pin_transition ;
    index_1 ("20, 200, 2000") ;
    index_2 ("20, 200, 2000") ;
  }
  power_lut_template ("dlp_1_energy") {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("20, 43.1, 92.8, 200, 431, 928, 2000") ;
    index_2 ("0.0005, 0.00107, 0.00231, 0.00495, 0.0106, 0.0228, 0.049") ;
  }
  power_lut_template ("dlp_1_input_energy") {
    variable_1 : input_transition_time ;
    index_1 ("20, 43.1, 92.8, 200, 431, 928, 2000") ;
  }
  lu_table_template ("pgen_1_delay") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("20, 43.1, 92.8, 200, 431, 928, 2000") ;
    index_2 ("0.0005, 0.00107, 0.00231, 0.00495, 0.0106, 0.0228, 0.049") ;
  }
  power_lut_template ("pgen_1_energy") {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("20, 43.1, 92.8, 200, 431, 928, 2000") ;
    index_2 ("0.0005, 0.00107, 0.00231, 0.00495, 0.0106, 0.0228, 0.049") ;
  }
  power_lut_template ("pgen_1_input_energy") {
    variable_1 : input_transition_time ;
    index_1 ("20, 43.1, 92.8, 200, 431, 928, 2000") ;
  }
  cell ("dftspc_1") {
    area : 24.3984 ;
    cell_leakage_power : 0.0011209 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 0.00073378 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 0.00084882 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 0.0013936 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 0.0013186 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 0.0011283 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 0.001243 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 0.0013992 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 0.00090214 ;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power ;
      voltage_name : VPWR ;
      related_bias_pin : VPB ;
    }
    pg_pin ("VGND") {
      pg_type : primary_ground ;
      voltage_name : VGND ;
      related_bias_pin : VNB ;
    }
    pg_pin ("VPB") {
      pg_type : nwell ;
      voltage_name : VPB ;
      physical_connection : device_layer ;
    }
    pg_pin ("VNB") {
      pg_type : pwell ;
      voltage_name : VNB ;
      physical_connection : device_layer ;
    }
    ff ("IQ", "IQN") {
      next_state : "D" ;
      clocked_on : "CLK" ;
    }
    pin ("CLK") {
      direction : input ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      capacitance : 0.0045108 ;
      rise_capacitance : 0.0045108 ;
      fall_capacitance : 0.0043463 ;
      clock : true ;
      min_pulse_width_high : 1115 ;
      min_pulse_width_low : 587.22 ;
      internal_power () {
        rise_power ("dftspc_1_input_energy") {
          values ("0.00054709, 0.00053562, 0.0005223, 0.00051446, 0.0005093, 0.00051586, 0.00053094") ;
        }
        fall_power ("dftspc_1_input_energy") {
          values ("0.0014511, 0.001469, 0.0014692, 0.0014693, 0.0014645, 0.0014577, 0.0014524") ;
        }
      }
    }
    pin ("D") {
      direction : input ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      capacitance : 0.0017786 ;
      rise_capacitance : 0.0017786 ;
      fall_capacitance : 0.0017208 ;
      internal_power () {
        rise_power ("dftspc_1_input_energy") {
          values ("0.0012469, 0.001239, 0.0012348, 0.0012295, 0.0012222, 0.0012146, 0.0012081") ;
        }
        fall_power ("dftspc_1_input_energy") {
          values ("0.0014786, 0.001484, 0.0014841, 0.0014837, 0.0014819, 0.0014787, 0.0014662") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint ("dftspc_1_constraint") {
          values ( \
            "153.97, 2.1647, -673.46", \
            "212.71, 112.15, -606.33", \
            "880.41, 805.44, 82.718" \
          ) ;
        }
        fall_constraint ("dftspc_1_constraint") {
          values ( \
            "502.38, 545.4, 1102.8", \
            "568.44, 614.61, 1168.8", \
            "1178.2, 1224.2, 1771.6" \
          ) ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint ("dftspc_1_constraint") {
          values ( \
            "-65.093, 53.053, 714.72", \
            "-123.27, -29.473, 648.2", \
            "-795.71, -725.06, -23.535" \
          ) ;
        }
        fall_constraint ("dftspc_1_constraint") {
          values ( \
            "-474.74, -508.32, -1038.1", \
            "-538.79, -573.18, -1102.6", \
            "-1144.9, -1178.3, -1689.2" \
          ) ;
        }
      }
    }
    pin ("Q") {
      direction : output ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      function : "IQ" ;
      max_capacitance : 0.049 ;
      internal_power () {
        related_pin : "CLK" ;
        rise_power ("dftspc_1_energy") {
          values ( \
            "0.00052911, 0.00053098, 0.00053274, 0.00053196, 0.00052588, 0.00051569, 0.00050748", \
            "0.00049832, 0.00050048, 0.00050289, 0.00050307, 0.00049803, 0.00048807, 0.00047985", \
            "0.00049591, 0.00049819, 0.00050126, 0.00050259, 0.00049877, 0.00048953, 0.00048045", \
            "0.00049527, 0.00049752, 0.0005008, 0.00050307, 0.00050154, 0.00049231, 0.00048182", \
            "0.00048858, 0.00049068, 0.00049377, 0.00049629, 0.00049677, 0.00049072, 0.00048076", \
            "0.00048233, 0.00048407, 0.00048672, 0.00048934, 0.00049136, 0.00048886, 0.00048209", \
            "0.00047275, 0.00047425, 0.00047665, 0.00047944, 0.00048237, 0.00048301, 0.00048079" \
          ) ;
        }
        fall_power ("dftspc_1_energy") {
          values ( \
            "0.0013102, 0.0013127, 0.0013172, 0.0013238, 0.0013313, 0.0013361, 0.0013346", \
            "0.0012941, 0.0012967, 0.0013013, 0.001308, 0.0013158, 0.001321, 0.0013196", \
            "0.0012882, 0.0012908, 0.0012953, 0.001302, 0.0013098, 0.0013153, 0.0013141", \
            "0.0012799, 0.0012826, 0.0012871, 0.0012935, 0.0013011, 0.0013069, 0.001306", \
            "0.0012704, 0.0012731, 0.0012776, 0.0012839, 0.0012914, 0.0012971, 0.0012962", \
            "0.0012599, 0.0012625, 0.0012669, 0.0012733, 0.0012806, 0.0012862, 0.0012853", \
            "0.0012447, 0.0012472, 0.0012516, 0.0012577, 0.0012648, 0.0012702, 0.0012693" \
          ) ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise ("dftspc_1_delay") {
          values ( \
            "818.55, 836.79, 870.99, 931.1, 1039.1, 1253.9, 1708.4", \
            "829.46, 847.74, 881.96, 942.12, 1050.1, 1264.9, 1719.4", \
            "851.89, 870.17, 904.54, 964.92, 1073, 1287.7, 1742.2", \
            "894.24, 912.48, 946.97, 1007.4, 1115.8, 1330.6, 1784.9", \
            "979.83, 997.98, 1032.4, 1093, 1201.6, 1416.8, 1871.2", \
            "1162.1, 1180.3, 1214.7, 1275.3, 1384.2, 1599.7, 2054.4", \
            "1560.4, 1578.7, 1613.2, 1674, 1783, 1998.8, 2454.1" \
          ) ;
        }
        rise_transition ("dftspc_1_delay") {
          values ( \
            "356.6, 373.01, 410.11, 494.55, 693.27, 1170.7, 2255", \
            "356.52, 373.02, 409.91, 494.28, 693.04, 1170.7, 2254.8", \
            "356.75, 373.09, 410.03, 494.16, 693, 1170.5, 2254.9", \
            "356.48, 373.37, 410.23, 493.19, 692.22, 1170.4, 2255.1", \
            "356.73, 373.54, 410.44, 493.16, 692.18, 1170.3, 2255.1", \
            "357.55, 374.06, 410.91, 494.47, 692.73, 1170.3, 2255", \
            "359.6, 376.21, 412.51, 495.61, 693.18, 1170.3, 2254.9" \
          ) ;
        }
        cell_fall ("dftspc_1_delay") {
          values ( \
            "926.35, 949.04, 998.48, 1103, 1325, 1801, 2819.2", \
            "938.5, 961.16, 1010.7, 1115.2, 1337.2, 1813.3, 2831.5", \
            "965.67, 988.32, 1037.9, 1142.4, 1364.5, 1840.6, 2858.9", \
            "1022.8, 1045.4, 1095.1, 1199.5, 1421.6, 1897.8, 2916.1", \
            "1137.9, 1160.7, 1210.3, 1314.7, 1536.8, 2013.1, 3031.3", \
            "1365.5, 1388.6, 1437.9, 1542.4, 1764.5, 2240.9, 3259.1", \
            "1819.5, 1842.1, 1891.9, 1996.2, 2218.2, 2694.6, 3712.9" \
          ) ;
        }
        fall_transition ("dftspc_1_delay") {
          values ( \
            "338.17, 391, 507, 753.84, 1281.2, 2417.9, 4856.9", \
            "337.96, 391.48, 507.39, 754.14, 1281.6, 2418.4, 4857.1", \
            "338.63, 391.78, 507.77, 754.51, 1282, 2418.8, 4857.5", \
            "339.3, 392, 508.05, 754.83, 1282.3, 2419.1, 4857.7", \
            "339.5, 392.22, 508.16, 755.1, 1282.5, 2419.3, 4858", \
            "339.08, 392.28, 508.4, 755.32, 1282.6, 2419.5, 4858", \
            "339.55, 392.54, 508.63, 755.44, 1282.9, 2419.6, 4858.4" \
          ) ;
        }
      }
    }
  }
  cell ("dlp_1") {
    area : 18.768 ;
    cell_leakage_power : 0.00098703 ;
    leakage_power () {
      when : "!D & GATE & !Q" ;
      value : 0.0016623 ;
    }
    leakage_power () {
      when : "D & GATE & Q" ;
      value : 0.0010176 ;
    }
    leakage_power () {
      when : "!D & !GATE & !Q" ;
      value : 0.0011324 ;
    }
    leakage_power () {
      when : "D & !GATE & Q" ;
      value : 0.00027808 ;
    }
    leakage_power () {
      when : "!D & !GATE & Q" ;
      value : 0.00069456 ;
    }
    leakage_power () {
      when : "D & !GATE & !Q" ;
      value : 0.0011372 ;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power ;
      voltage_name : VPWR ;
      related_bias_pin : VPB ;
    }
    pg_pin ("VGND") {
      pg_type : primary_ground ;
      voltage_name : VGND ;
      related_bias_pin : VNB ;
    }
    pg_pin ("VPB") {
      pg_type : nwell ;
      voltage_name : VPB ;
      physical_connection : device_layer ;
    }
    pg_pin ("VNB") {
      pg_type : pwell ;
      voltage_name : VNB ;
      physical_connection : device_layer ;
    }
    latch ("IQ", "IQN") {
      enable : "GATE" ;
      data_in : "D" ;
    }
    pin ("D") {
      direction : input ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      capacitance : 0.0017 ;
      rise_capacitance : 0.0017 ;
      fall_capacitance : 0.0016382 ;
      internal_power () {
        rise_power ("dlp_1_input_energy") {
          values ("-0.00020975, -0.00021737, -0.00022271, -0.00022627, -0.00022706, -0.00022768, -0.00022839") ;
        }
        fall_power ("dlp_1_input_energy") {
          values ("0.00024098, 0.00024442, 0.00024597, 0.00024668, 0.0002466, 0.00024654, 0.00024638") ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_type : setup_falling ;
        rise_constraint ("dlp_1_constraint") {
          values ( \
            "915.2, 944.59, 1555.9", \
            "986.67, 1018, 1624.5", \
            "1715.1, 1748.5, 2351.2" \
          ) ;
        }
        fall_constraint ("dlp_1_constraint") {
          values ( \
            "392.19, 304.57, 74.976", \
            "452.63, 376.09, 136.95", \
            "1044.2, 987.85, 757.54" \
          ) ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_type : hold_falling ;
        rise_constraint ("dlp_1_constraint") {
          values ( \
            "-866.73, -892, -1462", \
            "-939.38, -962.58, -1538.8", \
            "-1664.8, -1675.9, -2256.3" \
          ) ;
        }
        fall_constraint ("dlp_1_constraint") {
          values ( \
            "-372.03, -281.23, -31.521", \
            "-426.99, -344.39, -99.933", \
            "-1028.4, -955.06, -756.27" \
          ) ;
        }
      }
    }
    pin ("GATE") {
      direction : input ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      capacitance : 0.0034611 ;
      rise_capacitance : 0.0034611 ;
      fall_capacitance : 0.003372 ;
      clock : true ;
      min_pulse_width_high : 929.53 ;
      internal_power () {
        rise_power ("dlp_1_input_energy") {
          values ("0.00015322, 0.00014133, 0.00012601, 0.0001153, 0.00010182, 0.000090572, 0.000082257") ;
        }
        fall_power ("dlp_1_input_energy") {
          values ("0.00094073, 0.00094801, 0.00094982, 0.00094831, 0.00094404, 0.00093804, 0.00093347") ;
        }
      }
    }
    pin ("Q") {
      direction : output ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      function : "IQ" ;
      max_capacitance : 0.049 ;
      internal_power () {
        related_pin : "GATE" ;
        rise_power ("dlp_1_energy") {
          values ( \
            "0.0015161, 0.0015178, 0.0015196, 0.0015225, 0.0015245, 0.0015234, 0.0015194", \
            "0.0014979, 0.0014997, 0.0015015, 0.0015046, 0.001506, 0.001505, 0.0015013", \
            "0.0014873, 0.001489, 0.0014907, 0.0014939, 0.0014954, 0.0014947, 0.0014912", \
            "0.0014725, 0.0014744, 0.001476, 0.0014791, 0.0014811, 0.0014803, 0.0014765", \
            "0.0014554, 0.0014572, 0.0014589, 0.0014619, 0.0014639, 0.0014631, 0.0014594", \
            "0.0014392, 0.001441, 0.0014424, 0.0014451, 0.0014466, 0.0014471, 0.0014429", \
            "0.0014237, 0.0014251, 0.0014262, 0.0014284, 0.0014298, 0.0014304, 0.0014276" \
          ) ;
        }
        fall_power ("dlp_1_energy") {
          values ( \
            "0.0014884, 0.0014905, 0.0014942, 0.0014992, 0.0015047, 0.0015096, 0.0015124", \
            "0.0014852, 0.0014873, 0.001491, 0.001496, 0.0015015, 0.0015064, 0.0015093", \
            "0.0014747, 0.0014768, 0.0014805, 0.0014854, 0.001491, 0.0014959, 0.0014988", \
            "0.0014619, 0.001464, 0.0014677, 0.0014726, 0.0014782, 0.0014831, 0.001486", \
            "0.0014473, 0.0014494, 0.0014531, 0.001458, 0.0014635, 0.0014684, 0.0014713", \
            "0.0014308, 0.0014329, 0.0014366, 0.0014415, 0.001447, 0.0014518, 0.0014547", \
            "0.0014125, 0.0014146, 0.0014183, 0.0014231, 0.0014285, 0.0014332, 0.0014362" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power ("dlp_1_energy") {
          values ( \
            "0.0012086, 0.0012101, 0.0012112, 0.0012142, 0.0012159, 0.0012152, 0.0012115", \
            "0.001202, 0.0012036, 0.0012046, 0.0012076, 0.0012092, 0.0012087, 0.0012051", \
            "0.0011977, 0.0011994, 0.0012004, 0.0012034, 0.0012051, 0.0012046, 0.001201", \
            "0.0011944, 0.0011961, 0.0011971, 0.0012001, 0.0012018, 0.0012014, 0.0011977", \
            "0.0011913, 0.0011929, 0.001194, 0.0011969, 0.0011987, 0.0011974, 0.0011937", \
            "0.0011881, 0.0011897, 0.0011907, 0.0011937, 0.0011953, 0.001195, 0.0011914", \
            "0.0011851, 0.0011867, 0.0011876, 0.0011903, 0.0011919, 0.0011916, 0.0011882" \
          ) ;
        }
        fall_power ("dlp_1_energy") {
          values ( \
            "0.0015658, 0.001568, 0.0015719, 0.0015773, 0.0015832, 0.0015878, 0.0015902", \
            "0.0015716, 0.0015737, 0.0015777, 0.0015831, 0.0015889, 0.0015936, 0.001596", \
            "0.0015743, 0.0015764, 0.0015804, 0.0015857, 0.0015916, 0.0015963, 0.0015987", \
            "0.0015736, 0.0015757, 0.0015796, 0.001585, 0.0015909, 0.0015957, 0.0015982", \
            "0.0015732, 0.0015753, 0.0015792, 0.0015845, 0.0015903, 0.0015951, 0.0015977", \
            "0.0015711, 0.0015731, 0.0015767, 0.0015814, 0.0015866, 0.0015914, 0.0015946", \
            "0.001562, 0.0015636, 0.0015666, 0.0015707, 0.0015755, 0.0015804, 0.0015845" \
          ) ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise ("dlp_1_delay") {
          values ( \
            "935.69, 974.85, 1041.9, 1144.2, 1294.3, 1527.9, 1986.9", \
            "941.33, 980.5, 1047.5, 1149.8, 1300, 1533.5, 1992.6", \
            "957.38, 996.55, 1063.5, 1165.8, 1316, 1549.5, 2008.6", \
            "994.34, 1033.6, 1100.5, 1202.8, 1353, 1586.6, 2045.7", \
            "1076.5, 1115.8, 1182.7, 1285.1, 1435.3, 1669, 2128.1", \
            "1256.9, 1296.2, 1363.3, 1465.7, 1616.1, 1849.9, 2309", \
            "1653, 1692.4, 1759.6, 1862.4, 2013.1, 2247, 2706.3" \
          ) ;
        }
        rise_transition ("dlp_1_delay") {
          values ( \
            "414.77, 440.66, 489.17, 573.53, 729.87, 1135.1, 2172.7", \
            "414.8, 440.74, 489.18, 573.64, 729.98, 1135.3, 2172.7", \
            "414.82, 440.8, 489.15, 573.72, 730.01, 1135.2, 2172.9", \
            "414.74, 440.83, 488.87, 573.75, 730.05, 1135.1, 2172.9", \
            "414.84, 440.97, 488.95, 573.97, 730.31, 1135.3, 2173", \
            "415.85, 441.85, 490.23, 574.77, 731.05, 1135.9, 2173.1", \
            "419.61, 445.5, 493.47, 577.59, 732.67, 1136.7, 2173.5" \
          ) ;
        }
        cell_fall ("dlp_1_delay") {
          values ( \
            "816.49, 843.5, 899.36, 1012.8, 1238.8, 1715.2, 2734.2", \
            "825.31, 852.38, 908.19, 1021.6, 1247.6, 1724, 2743", \
            "844.58, 871.62, 927.46, 1040.9, 1266.9, 1743.3, 2762.3", \
            "886.76, 913.76, 969.6, 1083.1, 1309, 1785.4, 2804.5", \
            "980.53, 1007.5, 1063.4, 1176.8, 1402.8, 1879.2, 2898.2", \
            "1185.3, 1212.4, 1268.2, 1381.7, 1607.6, 2084, 3103", \
            "1631.7, 1658.7, 1714.5, 1828, 2053.9, 2530.3, 3549.3" \
          ) ;
        }
        fall_transition ("dlp_1_delay") {
          values ( \
            "243.27, 296.52, 413.46, 652.92, 1165, 2285.8, 4723.5", \
            "243.28, 296.57, 413.46, 652.91, 1164.9, 2286, 4723.2", \
            "243.26, 296.51, 413.44, 652.91, 1165.1, 2285.9, 4723.4", \
            "243.33, 296.67, 413.49, 652.91, 1165, 2285.9, 4723.6", \
            "243.27, 296.51, 413.46, 652.87, 1165, 2285.9, 4723.6", \
            "243.23, 296.57, 413.44, 652.93, 1165, 2286, 4723.1", \
            "243.26, 296.61, 413.48, 652.92, 1165, 2286, 4723.2" \
          ) ;
        }
      }
      timing () {
        related_pin : "D" ;
        timing_type : combinational ;
        timing_sense : positive_unate ;
        cell_rise ("dlp_1_delay") {
          values ( \
            "1036.9, 1075.8, 1142.6, 1244.6, 1395.1, 1628.4, 2087.5", \
            "1045.7, 1084.7, 1151.3, 1253.4, 1403.8, 1637.1, 2096.2", \
            "1065.3, 1104.2, 1171.1, 1273.2, 1423.6, 1656.9, 2116", \
            "1108.8, 1147.8, 1214.7, 1316.7, 1467.2, 1700.5, 2159.6", \
            "1204.3, 1243.2, 1310, 1412.1, 1562.6, 1795.9, 2254.9", \
            "1409.2, 1448.2, 1514.9, 1617, 1767.4, 2000.8, 2459.8", \
            "1841.9, 1880.8, 1947.6, 2049.7, 2200.1, 2433.5, 2892.6" \
          ) ;
        }
        rise_transition ("dlp_1_delay") {
          values ( \
            "413.95, 440.1, 488.55, 573.96, 729.85, 1134.8, 2172.4", \
            "413.91, 440.11, 488.41, 573.97, 729.84, 1134.8, 2172.5", \
            "413.98, 440.04, 488.68, 573.84, 729.79, 1134.8, 2172.5", \
            "413.98, 440.05, 488.68, 573.84, 729.79, 1134.8, 2172.5", \
            "413.96, 440.08, 488.63, 573.92, 729.85, 1135, 2171.8", \
            "413.95, 440.1, 488.58, 573.98, 729.84, 1134.8, 2172.5", \
            "414.05, 440.17, 488.83, 574.1, 729.96, 1134.8, 2172.5" \
          ) ;
        }
        cell_fall ("dlp_1_delay") {
          values ( \
            "551.65, 578.68, 634.6, 748.2, 974.26, 1450.7, 2469.5", \
            "560.08, 587.11, 643, 756.6, 982.65, 1459, 2477.9", \
            "578.21, 605.25, 661.13, 774.74, 1000.8, 1477.2, 2495.9", \
            "617.03, 644.08, 699.95, 813.56, 1039.6, 1516, 2534.9", \
            "698.38, 725.39, 781.32, 894.88, 1120.9, 1597.4, 2616.3", \
            "867.65, 894.72, 950.51, 1063.9, 1289.8, 1766.2, 2785.2", \
            "1224.1, 1251.1, 1306.7, 1419.9, 1645.6, 2122.1, 3141.3" \
          ) ;
        }
        fall_transition ("dlp_1_delay") {
          values ( \
            "243.24, 296.54, 413.49, 652.95, 1165, 2285.8, 4723.5", \
            "243.36, 296.66, 413.51, 652.9, 1165, 2285.9, 4723.3", \
            "243.38, 296.66, 413.52, 652.92, 1165.1, 2286, 4723.4", \
            "243.4, 296.64, 413.51, 652.89, 1165, 2285.9, 4723.4", \
            "243.24, 296.56, 413.5, 652.95, 1165, 2285.8, 4723.6", \
            "243.21, 296.64, 413.52, 653.01, 1165.1, 2286, 4723.5", \
            "243.54, 296.83, 413.61, 652.99, 1165, 2285.8, 4723.5" \
          ) ;
        }
      }
    }
  }
  cell ("pgen_1") {
    area : 45.0432 ;
    cell_leakage_power : 0.0039099 ;
    leakage_power () {
      when : "!CLK" ;
      value : 0.0028088 ;
    }
    leakage_power () {
      when : "CLK" ;
      value : 0.005011 ;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power ;
      voltage_name : VPWR ;
      related_bias_pin : VPB ;
    }
    pg_pin ("VGND") {
      pg_type : primary_ground ;
      voltage_name : VGND ;
      related_bias_pin : VNB ;
    }
    pg_pin ("VPB") {
      pg_type : nwell ;
      voltage_name : VPB ;
      physical_connection : device_layer ;
    }
    pg_pin ("VNB") {
      pg_type : pwell ;
      voltage_name : VNB ;
      physical_connection : device_layer ;
    }
    pin ("CLK") {
      direction : input ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      capacitance : 0.006066 ;
      rise_capacitance : 0.0060448 ;
      fall_capacitance : 0.006066 ;
      clock : true ;
      min_pulse_width_high : 5393.2 ;
      min_pulse_width_low : 2256.1 ;
      internal_power () {
        rise_power ("pgen_1_input_energy") {
          values ("0, 0, 0, 0, 0, 0, 0") ;
        }
        fall_power ("pgen_1_input_energy") {
          values ("0.0056811, 0.0056782, 0.0056854, 0.0056836, 0.0056728, 0.0056553, 0.0056333") ;
        }
      }
    }
    pin ("PCLK") {
      direction : output ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      max_capacitance : 0.049 ;
      pulse_clock : rise_triggered_high_pulse ;
      internal_power () {
        related_pin : "CLK" ;
        rise_power ("pgen_1_energy") {
          values ( \
            "0.0042079, 0.004219, 0.0042405, 0.0042788, 0.0043434, 0.0044602, 0.004689", \
            "0.0041901, 0.0042011, 0.0042226, 0.0042611, 0.0043258, 0.0044438, 0.0046726", \
            "0.0041736, 0.0041847, 0.0042062, 0.0042448, 0.0043094, 0.0044283, 0.0046574", \
            "0.0041532, 0.0041643, 0.0041858, 0.0042242, 0.0042896, 0.0044079, 0.0046378", \
            "0.0041265, 0.0041376, 0.004159, 0.0041974, 0.0042614, 0.0043798, 0.0046105", \
            "0.0040934, 0.0041043, 0.0041253, 0.0041625, 0.0042254, 0.0043401, 0.0045733", \
            "0.004048, 0.0040583, 0.0040782, 0.0041138, 0.0041732, 0.0042841, 0.0045225" \
          ) ;
        }
        fall_power ("pgen_1_energy") {
          values ( \
            "0.0043379, 0.0043335, 0.0043249, 0.0043073, 0.00427, 0.0041829, 0.0039688", \
            "0.0043361, 0.0043318, 0.0043231, 0.0043054, 0.004268, 0.0041807, 0.0039664", \
            "0.0043342, 0.0043299, 0.0043212, 0.0043035, 0.0042659, 0.0041783, 0.0039638", \
            "0.0043333, 0.0043288, 0.00432, 0.0043024, 0.0042647, 0.0041768, 0.0039622", \
            "0.0043347, 0.0043303, 0.0043216, 0.004304, 0.0042665, 0.0041789, 0.0039644", \
            "0.0043423, 0.004338, 0.0043294, 0.004312, 0.0042751, 0.0041886, 0.003975", \
            "0.0043614, 0.0043571, 0.0043486, 0.0043319, 0.0042961, 0.0042125, 0.0040017" \
          ) ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise ("pgen_1_delay") {
          values ( \
            "644.73, 656.1, 677.5, 713.55, 768.06, 848, 976.12", \
            "655.01, 666.32, 687.73, 723.82, 778.31, 858.29, 986.4", \
            "673.91, 685.42, 706.89, 742.71, 797.32, 877.3, 1005.4", \
            "712.67, 724.22, 745.63, 781.48, 836.08, 916.06, 1044.2", \
            "796.16, 807.67, 829.15, 864.93, 919.52, 999.49, 1127.7", \
            "978.36, 989.89, 1011.3, 1047.1, 1101.6, 1181.6, 1309.8", \
            "1377.5, 1389, 1410.4, 1446.2, 1500.8, 1580.8, 1709" \
          ) ;
        }
        rise_transition ("pgen_1_delay") {
          values ( \
            "277.61, 284.04, 295.99, 317.11, 355.44, 439.72, 658.82", \
            "277.54, 284.07, 296.04, 317.03, 355.37, 439.76, 658.79", \
            "277.79, 283.78, 295.77, 317.13, 355.3, 439.52, 658.74", \
            "277.78, 283.85, 295.75, 317.18, 355.39, 439.46, 658.7", \
            "277.79, 283.81, 295.78, 317.17, 355.39, 439.62, 658.74", \
            "277.84, 283.91, 295.86, 317.42, 355.77, 439.75, 658.89", \
            "278.96, 285.06, 297.14, 318.59, 356.69, 440.47, 659.1" \
          ) ;
        }
        cell_fall ("pgen_1_delay") {
          values ( \
            "5951.9, 5959.1, 5973.8, 6002.9, 6061.2, 6182.8, 6439.9", \
            "5958.2, 5965.4, 5980.1, 6009.1, 6067.5, 6189.1, 6446.2", \
            "5973, 5980.2, 5994.9, 6024, 6082.3, 6203.9, 6461", \
            "6009.2, 6016.4, 6031.1, 6060.2, 6118.5, 6240.1, 6497.2", \
            "6096.2, 6103.4, 6118.1, 6147.2, 6205.5, 6327.1, 6584.2", \
            "6295.5, 6302.6, 6317.3, 6346.4, 6404.7, 6526.3, 6783.4", \
            "6737.4, 6744.6, 6759.3, 6788.4, 6846.7, 6968.3, 7225.4" \
          ) ;
        }
        fall_transition ("pgen_1_delay") {
          values ( \
            "161.02, 172.64, 198.43, 255.5, 381.93, 662.69, 1271.8", \
            "161, 172.64, 198.44, 255.5, 381.94, 662.69, 1271.8", \
            "161, 172.64, 198.44, 255.5, 381.94, 662.69, 1271.8", \
            "161.1, 172.63, 198.41, 255.49, 381.93, 662.69, 1271.8", \
            "161.01, 172.64, 198.44, 255.5, 381.94, 662.69, 1271.8", \
            "161, 172.64, 198.44, 255.5, 381.94, 662.69, 1271.8", \
            "161.1, 172.63, 198.41, 255.49, 381.93, 662.69, 1271.8" \
          ) ;
        }
      }
    }
  }
  cell ("tap_1") {
    area : 1.8768 ;
    dont_touch : true ;
    dont_use : true ;
    pg_pin ("VPWR") {
      pg_type : primary_power ;
      voltage_name : VPWR ;
    }
    pg_pin ("VGND") {
      pg_type : primary_ground ;
      voltage_name : VGND ;
    }
  }
}
