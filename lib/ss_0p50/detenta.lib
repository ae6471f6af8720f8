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
    index_2 ("0.0005, 0.00106, 0.00226, 0.0048, 0.0102, 0.0217, 0.046") ;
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
    index_2 ("0.0005, 0.00106, 0.00226, 0.0048, 0.0102, 0.0217, 0.046") ;
  }
  power_lut_template ("dftspc_1_input_energy") {
    variable_1 : input_transition_time ;
    index_1 ("20, 43.1, 92.8, 200, 431, 928, 2000") ;
  }
  lu_table_template ("dlp_1_delay") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("20, 43.1, 92.8, 200, 431, 928, 2000") ;
    index_2 ("0.0005, 0.00106, 0.00226, 0.0048, 0.0102, 0.0217, 0.046") ;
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
    index_2 ("0.0005, 0.00106, 0.00226, 0.0048, 0.0102, 0.0217, 0.046") ;
  }
  power_lut_template ("dlp_1_input_energy") {
    variable_1 : input_transition_time ;
    index_1 ("20, 43.1, 92.8, 200, 431, 928, 2000") ;
  }
  lu_table_template ("pgen_1_delay") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("20, 43.1, 92.8, 200, 431, 928, 2000") ;
    index_2 ("0.0005, 0.00106, 0.00226, 0.0048, 0.0102, 0.0217, 0.046") ;
  }
  power_lut_template ("pgen_1_energy") {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("20, 43.1, 92.8, 200, 431, 928, 2000") ;
    index_2 ("0.0005, 0.00106, 0.00226, 0.0048, 0.0102, 0.0217, 0.046") ;
  }
  power_lut_template ("pgen_1_input_energy") {
    variable_1 : input_transition_time ;
    index_1 ("20, 43.1, 92.8, 200, 431, 928, 2000") ;
  }
  cell ("dftspc_1") {
    area : 24.3984 ;
    cell_leakage_power : 0.0011072 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 0.00072154 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 0.00083657 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 0.0013793 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 0.0013043 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 0.0011141 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 0.0012287 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 0.0013849 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 0.00088787 ;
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
      capacitance : 0.0042258 ;
      rise_capacitance : 0.004225 ;
      fall_capacitance : 0.0042258 ;
      clock : true ;
      min_pulse_width_high : 1250.7 ;
      min_pulse_width_low : 562.26 ;
      internal_power () {
        rise_power ("dftspc_1_input_energy") {
          values ("0.00067675, 0.00064265, 0.00063797, 0.00062228, 0.00061569, 0.00062521, 0.00065794") ;
        }
        fall_power ("dftspc_1_input_energy") {
          values ("0.0013631, 0.0013661, 0.0013744, 0.0013714, 0.0013697, 0.0013661, 0.0013616") ;
        }
      }
    }
    pin ("D") {
      direction : input ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      capacitance : 0.0017521 ;
      rise_capacitance : 0.0017521 ;
      fall_capacitance : 0.0017135 ;
      internal_power () {
        rise_power ("dftspc_1_input_energy") {
          values ("0.001182, 0.0011694, 0.0011651, 0.0011606, 0.0011524, 0.0011452, 0.0011381") ;
        }
        fall_power ("dftspc_1_input_energy") {
          values ("0.0013592, 0.0013567, 0.0013605, 0.0013613, 0.0013613, 0.0013575, 0.0013454") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint ("dftspc_1_constraint") {
          values ( \
            "-25.452, -97.438, -825.64", \
            "65.645, -23.378, -759.65", \
            "744.72, 674.99, -114.04" \
          ) ;
        }
        fall_constraint ("dftspc_1_constraint") {
          values ( \
            "469.72, 523.31, 1083.8", \
            "535.08, 588.67, 1149.4", \
            "1147.4, 1203.8, 1752.2" \
          ) ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint ("dftspc_1_constraint") {
          values ( \
            "62.649, 135.1, 864.78", \
            "-17.766, 64.274, 797.82", \
            "-662.27, -598.55, 167.82" \
          ) ;
        }
        fall_constraint ("dftspc_1_constraint") {
          values ( \
            "-421.19, -465.93, -992.88", \
            "-486.06, -530.84, -1055.8", \
            "-1092.9, -1136.2, -1626.4" \
          ) ;
        }
      }
    }
    pin ("Q") {
      direction : output ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      function : "IQ" ;
      max_capacitance : 0.046 ;
      internal_power () {
        related_pin : "CLK" ;
        rise_power ("dftspc_1_energy") {
          values ( \
            "0.00051853, 0.00052043, 0.00052225, 0.00052159, 0.00051585, 0.00050597, 0.00049703", \
            "0.00050669, 0.00050879, 0.00051114, 0.00051132, 0.00050573, 0.00049642, 0.00048685", \
            "0.00050021, 0.00050244, 0.00050534, 0.00050675, 0.00050264, 0.00049367, 0.0004804", \
            "0.00049493, 0.00049717, 0.00050033, 0.00050306, 0.00050127, 0.00049352, 0.0004817", \
            "0.00048957, 0.00049168, 0.00049465, 0.00049758, 0.00049778, 0.0004931, 0.00048117", \
            "0.00048304, 0.00048478, 0.00048723, 0.00048997, 0.00049137, 0.00049008, 0.00048132", \
            "0.00047324, 0.00047471, 0.00047704, 0.00048008, 0.00048255, 0.00048392, 0.00048043" \
          ) ;
        }
        fall_power ("dftspc_1_energy") {
          values ( \
            "0.0012559, 0.0012583, 0.0012625, 0.0012687, 0.0012766, 0.0012844, 0.0012873", \
            "0.0012519, 0.0012543, 0.0012586, 0.0012648, 0.0012728, 0.0012807, 0.0012837", \
            "0.0012435, 0.0012459, 0.0012501, 0.0012564, 0.0012644, 0.0012722, 0.0012755", \
            "0.0012339, 0.0012362, 0.0012404, 0.0012466, 0.0012544, 0.0012623, 0.0012659", \
            "0.0012241, 0.0012265, 0.0012306, 0.0012367, 0.0012444, 0.0012521, 0.0012558", \
            "0.0012148, 0.0012173, 0.0012214, 0.0012276, 0.0012352, 0.0012427, 0.0012464", \
            "0.0012038, 0.0012061, 0.0012103, 0.0012164, 0.0012239, 0.0012312, 0.0012348" \
          ) ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise ("dftspc_1_delay") {
          values ( \
            "817.94, 835.65, 868.93, 927.16, 1031, 1233.9, 1655.7", \
            "828.96, 846.94, 880.18, 938.46, 1042.3, 1245.2, 1666.9", \
            "851.69, 869.73, 903.04, 961.46, 1065.5, 1268.3, 1689.9", \
            "894.5, 912.29, 945.77, 1004.4, 1108.6, 1311.6, 1733.2", \
            "979.81, 997.7, 1031.1, 1089.8, 1194.4, 1397.7, 1819.3", \
            "1162.4, 1180.3, 1213.6, 1272.3, 1377, 1580.7, 2002.7", \
            "1560.6, 1578.6, 1612, 1671, 1775.8, 1979.8, 2402.3" \
          ) ;
        }
        rise_transition ("dftspc_1_delay") {
          values ( \
            "356.57, 373.08, 409.03, 489.36, 678.6, 1126.2, 2130", \
            "356.52, 372.78, 408.5, 489.33, 678.07, 1126.1, 2129.6", \
            "356.45, 372.85, 408.46, 488.94, 677.67, 1126, 2129.9", \
            "356.65, 373.06, 408.74, 488.46, 677.82, 1125.8, 2130.1", \
            "356.91, 373.04, 408.71, 488.95, 677.69, 1125.6, 2130.1", \
            "357.4, 373.72, 409.21, 489.42, 677.6, 1125.6, 2130.1", \
            "359.61, 375.88, 411.02, 490.71, 678.36, 1125.8, 2130" \
          ) ;
        }
        cell_fall ("dftspc_1_delay") {
          values ( \
            "1426.6, 1449.1, 1496.4, 1596.4, 1808, 2256.7, 3201.8", \
            "1440.6, 1463, 1510.1, 1610.1, 1821.8, 2270.6, 3215.7", \
            "1471.3, 1493.8, 1541, 1641, 1852.7, 2301.5, 3246.7", \
            "1535.4, 1557.8, 1604.9, 1704.9, 1916.6, 2365.5, 3310.7", \
            "1661.4, 1683.5, 1731, 1830.9, 2042.6, 2491.4, 3436.7", \
            "1903.8, 1926.2, 1973.6, 2073.5, 2285.2, 2734.1, 3679.4", \
            "2376.8, 2399.2, 2446.6, 2546.5, 2758.1, 3207, 4152.3" \
          ) ;
        }
        fall_transition ("dftspc_1_delay") {
          values ( \
            "340.64, 392.51, 503.62, 739.9, 1243.4, 2314.9, 4577", \
            "341.55, 392.6, 503.88, 740.18, 1243.6, 2315.3, 4577.2", \
            "342.1, 393.06, 504.18, 740.51, 1244, 2315.4, 4577.8", \
            "342.24, 393.53, 504.66, 740.88, 1244.3, 2315.9, 4577.9", \
            "342.47, 393.77, 504.94, 741.27, 1244.6, 2316.1, 4578.1", \
            "342.4, 393.95, 505.16, 741.41, 1244.6, 2316.3, 4578.2", \
            "343.36, 394.39, 505.47, 741.65, 1244.9, 2316.4, 4578.4" \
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
          values ("-0.00022091, -0.00021735, -0.00022269, -0.00022507, -0.00022691, -0.00022786, -0.00022822") ;
        }
        fall_power ("dlp_1_input_energy") {
          values ("0.0002405, 0.00024441, 0.00024609, 0.00024645, 0.00024668, 0.0002466, 0.00024643") ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_type : setup_falling ;
        rise_constraint ("dlp_1_constraint") {
          values ( \
            "915.21, 944.6, 1555.9", \
            "986.69, 1018, 1624.5", \
            "1715.2, 1748.5, 2351.2" \
          ) ;
        }
        fall_constraint ("dlp_1_constraint") {
          values ( \
            "392.19, 304.57, 74.976", \
            "452.63, 376.1, 136.95", \
            "1044.2, 987.85, 757.54" \
          ) ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_type : hold_falling ;
        rise_constraint ("dlp_1_constraint") {
          values ( \
            "-866.74, -892.01, -1462", \
            "-939.4, -962.6, -1538.8", \
            "-1664.9, -1675.9, -2256.3" \
          ) ;
        }
        fall_constraint ("dlp_1_constraint") {
          values ( \
            "-372.03, -281.23, -31.521", \
            "-426.99, -344.39, -99.933", \
            "-1028.4, -955.06, -756.28" \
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
      min_pulse_width_high : 929.42 ;
      internal_power () {
        rise_power ("dlp_1_input_energy") {
          values ("0.0001386, 0.00013827, 0.00012546, 0.0001152, 0.00010136, 0.000090609, 0.000082061") ;
        }
        fall_power ("dlp_1_input_energy") {
          values ("0.00094393, 0.00094893, 0.00095318, 0.00094843, 0.00094411, 0.00093818, 0.00093382") ;
        }
      }
    }
    pin ("Q") {
      direction : output ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      function : "IQ" ;
      max_capacitance : 0.046 ;
      internal_power () {
        related_pin : "GATE" ;
        rise_power ("dlp_1_energy") {
          values ( \
            "0.00151, 0.0015117, 0.0015135, 0.0015166, 0.0015183, 0.0015159, 0.0015141", \
            "0.0014974, 0.0014993, 0.0015009, 0.0015042, 0.0015057, 0.001505, 0.0015013", \
            "0.001487, 0.0014888, 0.0014905, 0.0014938, 0.0014951, 0.001494, 0.0014888", \
            "0.0014723, 0.0014742, 0.0014758, 0.0014791, 0.0014808, 0.0014809, 0.0014738", \
            "0.0014551, 0.001457, 0.0014585, 0.0014617, 0.0014633, 0.0014637, 0.0014591", \
            "0.0014389, 0.0014407, 0.0014421, 0.0014449, 0.0014463, 0.0014467, 0.0014413", \
            "0.0014236, 0.001425, 0.0014261, 0.0014282, 0.0014296, 0.0014302, 0.0014263" \
          ) ;
        }
        fall_power ("dlp_1_energy") {
          values ( \
            "0.0014901, 0.0014922, 0.0014958, 0.0015006, 0.0015061, 0.001511, 0.001514", \
            "0.0014849, 0.001487, 0.0014906, 0.0014954, 0.0015009, 0.0015058, 0.0015088", \
            "0.0014748, 0.0014768, 0.0014804, 0.0014853, 0.0014908, 0.0014957, 0.0014987", \
            "0.0014631, 0.0014651, 0.0014688, 0.0014736, 0.0014791, 0.001484, 0.001487", \
            "0.001448, 0.0014501, 0.0014537, 0.0014585, 0.001464, 0.0014689, 0.0014719", \
            "0.0014306, 0.0014327, 0.0014363, 0.0014411, 0.0014465, 0.0014513, 0.0014543", \
            "0.0014126, 0.0014147, 0.0014183, 0.0014231, 0.0014284, 0.0014331, 0.0014362" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power ("dlp_1_energy") {
          values ( \
            "0.0012086, 0.0012101, 0.0012112, 0.0012138, 0.0012159, 0.0012143, 0.0012145", \
            "0.001202, 0.0012035, 0.0012046, 0.0012073, 0.0012093, 0.0012085, 0.0012043", \
            "0.0011977, 0.0011994, 0.0012004, 0.0012032, 0.0012053, 0.0012044, 0.0012004", \
            "0.0011945, 0.0011961, 0.0011971, 0.0011998, 0.0012019, 0.0012011, 0.001197", \
            "0.0011913, 0.0011929, 0.0011939, 0.0011966, 0.0011987, 0.0011967, 0.0011952", \
            "0.0011881, 0.0011897, 0.0011907, 0.0011933, 0.0011955, 0.0011944, 0.0011913", \
            "0.0011851, 0.0011867, 0.0011876, 0.0011901, 0.001192, 0.0011914, 0.0011876" \
          ) ;
        }
        fall_power ("dlp_1_energy") {
          values ( \
            "0.0015658, 0.0015679, 0.0015718, 0.0015771, 0.0015829, 0.0015875, 0.0015901", \
            "0.0015706, 0.0015727, 0.0015766, 0.0015819, 0.0015877, 0.0015923, 0.0015949", \
            "0.0015732, 0.0015754, 0.0015792, 0.0015844, 0.0015903, 0.001595, 0.0015976", \
            "0.0015736, 0.0015757, 0.0015795, 0.0015848, 0.0015906, 0.0015954, 0.0015981", \
            "0.0015732, 0.0015753, 0.0015791, 0.0015843, 0.00159, 0.0015948, 0.0015976", \
            "0.0015708, 0.0015728, 0.0015763, 0.0015809, 0.0015861, 0.0015908, 0.0015941", \
            "0.001562, 0.0015635, 0.0015665, 0.0015705, 0.0015751, 0.00158, 0.0015842" \
          ) ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise ("dlp_1_delay") {
          values ( \
            "935.76, 974.31, 1039.6, 1139.3, 1285.5, 1508.2, 1934.6", \
            "941.3, 979.87, 1045.2, 1144.9, 1291.1, 1513.8, 1940.4", \
            "957.24, 995.81, 1061.2, 1160.9, 1307.1, 1529.8, 1956.3", \
            "994.18, 1032.7, 1098.2, 1197.9, 1344.1, 1566.9, 1993.5", \
            "1076.3, 1114.9, 1180.4, 1280.1, 1426.4, 1649.3, 2075.9", \
            "1256.9, 1295.5, 1361, 1460.8, 1607.2, 1830.2, 2256.9", \
            "1653, 1691.8, 1757.3, 1857.4, 2004.1, 2227.3, 2654.1" \
          ) ;
        }
        rise_transition ("dlp_1_delay") {
          values ( \
            "414.76, 440.26, 487.3, 569.34, 718.3, 1095.5, 2049.2", \
            "414.37, 439.83, 487.02, 568.57, 718.32, 1095.3, 2049", \
            "414.44, 439.83, 487.1, 568.54, 718.34, 1095.6, 2049.1", \
            "414.77, 439.93, 487.44, 568.96, 718.42, 1095.4, 2049", \
            "415.13, 440.3, 487.82, 569.3, 718.71, 1095.6, 2048.5", \
            "415.94, 441.21, 488.67, 569.92, 719.46, 1096, 2049.2", \
            "419.5, 445.04, 491.33, 573.14, 721.1, 1096.9, 2049" \
          ) ;
        }
        cell_fall ("dlp_1_delay") {
          values ( \
            "816.49, 843.07, 897.17, 1006.5, 1223.1, 1672.4, 2617.6", \
            "825.35, 851.92, 906.03, 1015.4, 1231.9, 1681.2, 2626.5", \
            "844.62, 871.2, 925.3, 1034.7, 1251.2, 1700.5, 2645.8", \
            "886.8, 913.36, 967.41, 1076.8, 1293.4, 1742.6, 2687.9", \
            "980.54, 1007.1, 1061.2, 1170.6, 1387.1, 1836.4, 2781.7", \
            "1185.3, 1211.9, 1266, 1375.3, 1591.9, 2041.2, 2986.4", \
            "1631.8, 1658.3, 1712.4, 1821.8, 2038.3, 2487.6, 3432.8" \
          ) ;
        }
        fall_transition ("dlp_1_delay") {
          values ( \
            "243.26, 295.58, 408.76, 639.42, 1128.6, 2183.9, 4444.4", \
            "243.26, 295.58, 408.76, 639.42, 1128.6, 2183.8, 4444.4", \
            "243.26, 295.58, 408.76, 639.42, 1128.6, 2183.8, 4444.1", \
            "243.38, 295.68, 408.79, 639.44, 1128.6, 2184, 4444.4", \
            "243.26, 295.58, 408.76, 639.42, 1128.6, 2183.8, 4444.4", \
            "243.24, 295.64, 408.75, 639.44, 1128.6, 2183.8, 4444.3", \
            "243.3, 295.62, 408.78, 639.39, 1128.6, 2183.9, 4444.4" \
          ) ;
        }
      }
      timing () {
        related_pin : "D" ;
        timing_type : combinational ;
        timing_sense : positive_unate ;
        cell_rise ("dlp_1_delay") {
          values ( \
            "1036.9, 1075.2, 1140.2, 1239.7, 1386.2, 1608.7, 2035.1", \
            "1045.7, 1084.1, 1149, 1248.4, 1394.9, 1617.4, 2043.9", \
            "1065.3, 1103.6, 1168.7, 1268.2, 1414.7, 1637.2, 2063.7", \
            "1108.9, 1147.2, 1212.3, 1311.8, 1458.3, 1680.8, 2107.3", \
            "1204.3, 1242.6, 1307.7, 1407.1, 1553.6, 1776.2, 2202.6", \
            "1409.2, 1447.6, 1512.6, 1612, 1758.5, 1981.1, 2407.5", \
            "1841.9, 1880.2, 1945.3, 2044.7, 2191.2, 2413.8, 2840.3" \
          ) ;
        }
        rise_transition ("dlp_1_delay") {
          values ( \
            "413.96, 439.68, 486.63, 569.66, 718.19, 1095.3, 2049", \
            "413.92, 439.68, 486.45, 569.59, 718.19, 1095.3, 2048.6", \
            "413.99, 439.64, 486.8, 569.66, 718.25, 1095.2, 2048.5", \
            "413.99, 439.66, 486.79, 569.68, 718.2, 1095.3, 2048.6", \
            "413.97, 439.67, 486.74, 569.69, 718.24, 1095.4, 2048.9", \
            "413.96, 439.68, 486.65, 569.7, 718.18, 1095.3, 2048.9", \
            "414.05, 439.75, 486.95, 569.9, 718.41, 1095.3, 2048.5" \
          ) ;
        }
        cell_fall ("dlp_1_delay") {
          values ( \
            "551.65, 578.21, 632.4, 741.88, 958.55, 1407.8, 2352.9", \
            "560.06, 586.65, 640.77, 750.28, 966.97, 1416.2, 2361.3", \
            "578.18, 604.81, 658.95, 768.43, 985.12, 1434.4, 2379.5", \
            "617.04, 643.61, 697.73, 807.24, 1023.9, 1473.2, 2418.3", \
            "698.38, 724.93, 779.11, 888.57, 1105.2, 1554.5, 2499.7", \
            "867.65, 894.18, 948.23, 1057.6, 1274.1, 1723.3, 2668.7", \
            "1224.1, 1250.6, 1304.5, 1413.6, 1629.9, 2079.1, 3024.6" \
          ) ;
        }
        fall_transition ("dlp_1_delay") {
          values ( \
            "243.25, 295.62, 408.8, 639.42, 1128.6, 2184, 4444.3", \
            "243.41, 295.69, 408.83, 639.45, 1128.6, 2184, 4444.3", \
            "243.18, 295.64, 408.76, 639.41, 1128.6, 2183.9, 4444.1", \
            "243.39, 295.7, 408.83, 639.43, 1128.6, 2183.8, 4444.4", \
            "243.24, 295.63, 408.81, 639.41, 1128.6, 2183.9, 4444.4", \
            "243.37, 295.75, 408.88, 639.48, 1128.7, 2183.8, 4444.3", \
            "243.7, 295.86, 408.92, 639.51, 1128.6, 2183.9, 4444.3" \
          ) ;
        }
      }
    }
  }
  cell ("pgen_1") {
    area : 37.536 ;
    cell_leakage_power : 0.0035579 ;
    leakage_power () {
      when : "!CLK" ;
      value : 0.0026633 ;
    }
    leakage_power () {
      when : "CLK" ;
      value : 0.0044524 ;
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
      capacitance : 0.0058054 ;
      rise_capacitance : 0.0058054 ;
      fall_capacitance : 0.0057999 ;
      clock : true ;
      min_pulse_width_high : 4216.8 ;
      min_pulse_width_low : 1743.7 ;
      internal_power () {
        rise_power ("pgen_1_input_energy") {
          values ("0, 0, 0, 0, 0, 0, 0") ;
        }
        fall_power ("pgen_1_input_energy") {
          values ("0.004519, 0.0045361, 0.0045432, 0.0045437, 0.0045305, 0.0045125, 0.0044907") ;
        }
      }
    }
    pin ("PCLK") {
      direction : output ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      max_capacitance : 0.046 ;
      pulse_clock : rise_triggered_high_pulse ;
      internal_power () {
        related_pin : "CLK" ;
        rise_power ("pgen_1_energy") {
          values ( \
            "0.0036411, 0.0036537, 0.0036773, 0.0037185, 0.0037829, 0.003884, 0.0040489", \
            "0.0036237, 0.0036362, 0.00366, 0.0037005, 0.0037655, 0.0038668, 0.0040317", \
            "0.0036079, 0.0036205, 0.0036442, 0.0036849, 0.0037488, 0.0038512, 0.0040163", \
            "0.0035879, 0.0036005, 0.0036243, 0.0036648, 0.0037289, 0.0038322, 0.0039963", \
            "0.0035612, 0.0035738, 0.0035976, 0.0036379, 0.0037023, 0.0038035, 0.0039697", \
            "0.0035263, 0.0035389, 0.0035626, 0.0036026, 0.0036653, 0.003767, 0.0039355", \
            "0.0034768, 0.003489, 0.003512, 0.0035519, 0.0036146, 0.0037146, 0.0038917" \
          ) ;
        }
        fall_power ("pgen_1_energy") {
          values ( \
            "0.0036148, 0.003609, 0.0035977, 0.0035772, 0.0035398, 0.0034683, 0.0033235", \
            "0.0036127, 0.0036068, 0.0035956, 0.0035751, 0.0035378, 0.0034664, 0.0033216", \
            "0.0036104, 0.0036045, 0.0035933, 0.003573, 0.0035358, 0.0034645, 0.0033197", \
            "0.0036091, 0.0036032, 0.003592, 0.0035717, 0.0035345, 0.0034633, 0.0033186", \
            "0.0036111, 0.0036051, 0.003594, 0.0035736, 0.0035364, 0.003465, 0.0033203", \
            "0.0036204, 0.0036143, 0.0036029, 0.0035823, 0.0035447, 0.0034731, 0.0033279", \
            "0.0036441, 0.0036379, 0.0036261, 0.0036046, 0.003566, 0.0034933, 0.0033473" \
          ) ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise ("pgen_1_delay") {
          values ( \
            "646.5, 657.57, 678.37, 713.22, 766.29, 843.28, 963.95", \
            "656.69, 667.77, 688.52, 723.51, 776.52, 853.54, 974.22", \
            "675.62, 686.92, 707.66, 742.49, 795.54, 872.56, 993.27", \
            "714.41, 725.69, 746.4, 781.3, 834.32, 911.35, 1032.1", \
            "797.87, 809.16, 829.85, 864.74, 917.73, 994.75, 1115.5", \
            "980.1, 991.36, 1012, 1046.9, 1099.9, 1176.9, 1297.6", \
            "1379.3, 1390.4, 1411.1, 1445.9, 1499, 1576.1, 1696.9" \
          ) ;
        }
        rise_transition ("pgen_1_delay") {
          values ( \
            "278.77, 285, 296.63, 316.84, 353.47, 432.88, 632.86", \
            "278.68, 285.1, 296.74, 316.99, 353.76, 433, 632.8", \
            "278.88, 284.76, 296.33, 317.14, 353.9, 432.73, 632.78", \
            "278.88, 284.86, 296.46, 317.17, 353.96, 432.94, 632.74", \
            "278.89, 284.85, 296.43, 317.18, 354.02, 433, 632.79", \
            "278.93, 284.93, 296.58, 317.4, 354.32, 433.33, 632.87", \
            "279.9, 286.25, 297.96, 318.32, 354.9, 433.79, 633.16" \
          ) ;
        }
        cell_fall ("pgen_1_delay") {
          values ( \
            "4648.4, 4655.4, 4669.7, 4697.8, 4753.6, 4868.5, 5107.1", \
            "4654.6, 4661.6, 4675.9, 4704, 4759.8, 4874.7, 5113.3", \
            "4669.4, 4676.4, 4690.7, 4718.7, 4774.6, 4889.5, 5128.1", \
            "4705.7, 4712.7, 4726.9, 4755, 4810.9, 4925.7, 5164.4", \
            "4792.7, 4799.7, 4814, 4842, 4897.9, 5012.8, 5251.4", \
            "4991.9, 4998.9, 5013.2, 5041.2, 5097.1, 5211.9, 5450.6", \
            "5433.9, 5440.9, 5455.1, 5483.2, 5539.1, 5653.9, 5892.6" \
          ) ;
        }
        fall_transition ("pgen_1_delay") {
          values ( \
            "161.95, 173.44, 198.4, 253.28, 374, 638.37, 1203.2", \
            "161.95, 173.44, 198.4, 253.28, 374, 638.37, 1203.2", \
            "161.95, 173.44, 198.4, 253.28, 374, 638.37, 1203.2", \
            "162.06, 173.42, 198.36, 253.27, 374, 638.36, 1203.2", \
            "161.95, 173.44, 198.4, 253.28, 374, 638.37, 1203.2", \
            "162.05, 173.42, 198.36, 253.28, 374, 638.36, 1203.2", \
            "162.05, 173.42, 198.36, 253.28, 374, 638.36, 1203.2" \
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
