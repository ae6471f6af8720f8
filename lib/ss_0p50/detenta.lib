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
      min_pulse_width_high : 755.29 ;
      min_pulse_width_low : 587.02 ;
      internal_power () {
        rise_power ("dftspc_1_input_energy") {
          values ("0.00054671, 0.00053543, 0.00052416, 0.00051292, 0.00050928, 0.00051517, 0.00053082") ;
        }
        fall_power ("dftspc_1_input_energy") {
          values ("0.0014503, 0.0014749, 0.0014712, 0.0014694, 0.0014635, 0.0014579, 0.0014525") ;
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
          values ("0.0012493, 0.0012417, 0.0012356, 0.0012296, 0.0012223, 0.0012144, 0.0012078") ;
        }
        fall_power ("dftspc_1_input_energy") {
          values ("0.001476, 0.0014844, 0.0014837, 0.0014819, 0.0014814, 0.0014783, 0.0014661") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint ("dftspc_1_constraint") {
          values ( \
            "153.97, 2.165, -673.46", \
            "212.71, 112.16, -606.33", \
            "880.41, 805.49, 82.563" \
          ) ;
        }
        fall_constraint ("dftspc_1_constraint") {
          values ( \
            "502.26, 545.15, 1102.8", \
            "568.31, 614.36, 1168.8", \
            "1178.1, 1223.9, 1771.6" \
          ) ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint ("dftspc_1_constraint") {
          values ( \
            "-65.077, 53.029, 714.7", \
            "-123.25, -29.46, 648.19", \
            "-795.62, -724.88, -23.535" \
          ) ;
        }
        fall_constraint ("dftspc_1_constraint") {
          values ( \
            "-474.73, -508.39, -1038.1", \
            "-538.79, -573.24, -1102.6", \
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
      max_capacitance : 0.046 ;
      internal_power () {
        related_pin : "CLK" ;
        rise_power ("dftspc_1_energy") {
          values ( \
            "0.0005291, 0.00053095, 0.00053275, 0.00053203, 0.00052574, 0.00051645, 0.00050687", \
            "0.0004982, 0.00050034, 0.00050276, 0.00050304, 0.00049755, 0.00048828, 0.00047885", \
            "0.00049593, 0.00049819, 0.00050109, 0.00050254, 0.00049847, 0.00048953, 0.00047613", \
            "0.00049222, 0.00049446, 0.00049762, 0.00050036, 0.00049859, 0.00049086, 0.00047905", \
            "0.00048834, 0.00049039, 0.00049343, 0.00049635, 0.00049662, 0.00049189, 0.00048097", \
            "0.00048234, 0.00048405, 0.00048667, 0.00048944, 0.00049074, 0.00048918, 0.00048173", \
            "0.00047261, 0.00047411, 0.00047634, 0.00047916, 0.00048158, 0.00048301, 0.00047923" \
          ) ;
        }
        fall_power ("dftspc_1_energy") {
          values ( \
            "0.001302, 0.0013046, 0.0013091, 0.0013155, 0.0013231, 0.0013282, 0.0013272", \
            "0.001295, 0.0012975, 0.0013021, 0.0013086, 0.0013163, 0.0013217, 0.0013208", \
            "0.0012866, 0.0012892, 0.0012937, 0.0013002, 0.0013079, 0.0013136, 0.001313", \
            "0.0012783, 0.0012809, 0.0012853, 0.0012916, 0.0012991, 0.001305, 0.0013046", \
            "0.00127, 0.0012726, 0.0012769, 0.0012832, 0.0012905, 0.0012964, 0.0012961", \
            "0.0012594, 0.001262, 0.0012663, 0.0012725, 0.0012797, 0.0012854, 0.0012852", \
            "0.0012447, 0.0012472, 0.0012514, 0.0012575, 0.0012645, 0.00127, 0.0012697" \
          ) ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise ("dftspc_1_delay") {
          values ( \
            "818.55, 836.51, 869.72, 927.96, 1031.8, 1234.7, 1656.5", \
            "829.41, 847.4, 880.64, 938.93, 1042.8, 1245.7, 1667.4", \
            "851.77, 869.77, 903.12, 961.57, 1065.6, 1268.4, 1690", \
            "894.37, 912.16, 945.65, 1004.3, 1108.5, 1311.5, 1733", \
            "979.5, 997.41, 1030.9, 1089.5, 1194, 1397.3, 1819", \
            "1162.3, 1180.2, 1213.6, 1272.3, 1377, 1580.7, 2002.6", \
            "1560.4, 1578.3, 1611.8, 1670.7, 1775.6, 1979.6, 2402" \
          ) ;
        }
        rise_transition ("dftspc_1_delay") {
          values ( \
            "356.57, 372.81, 408.62, 489.57, 678.26, 1126.1, 2129.6", \
            "356.5, 372.78, 408.51, 489.31, 678.04, 1126.1, 2129.6", \
            "356.62, 372.69, 408.23, 489.06, 677.89, 1125.9, 2129.8", \
            "356.66, 373.06, 408.74, 488.47, 677.82, 1125.8, 2130.1", \
            "356.61, 373.28, 408.93, 488.26, 677.42, 1125.7, 2130.1", \
            "357.54, 373.77, 409.43, 489.56, 677.89, 1125.7, 2130", \
            "359.65, 375.63, 411.02, 490.6, 678.32, 1125.7, 2130.1" \
          ) ;
        }
        cell_fall ("dftspc_1_delay") {
          values ( \
            "926.11, 948.39, 996.3, 1096.9, 1309.1, 1757.9, 2702.5", \
            "938.45, 961.09, 1008.7, 1109.4, 1321.6, 1770.5, 2715.1", \
            "965.65, 987.96, 1035.9, 1136.5, 1348.8, 1797.8, 2742.3", \
            "1022.2, 1044.5, 1092.6, 1193.1, 1405.4, 1854.5, 2799.1", \
            "1137.9, 1160.3, 1208.3, 1308.7, 1521.1, 1970.2, 2914.9", \
            "1365.8, 1388, 1436.1, 1536.6, 1748.9, 2198.1, 3142.8", \
            "1819.4, 1841.7, 1889.8, 1990.2, 2202.5, 2651.6, 3596.4" \
          ) ;
        }
        fall_transition ("dftspc_1_delay") {
          values ( \
            "338.16, 390.13, 502.33, 739.78, 1244, 2315.5, 4577.7", \
            "338.61, 390.43, 502.55, 740.19, 1244.3, 2315.8, 4578", \
            "338.84, 390.76, 503.07, 740.47, 1244.6, 2316.2, 4578.2", \
            "339.31, 391.07, 503.4, 740.77, 1245, 2316.6, 4578.3", \
            "339.5, 391.3, 503.61, 741.01, 1245.2, 2316.8, 4578.7", \
            "339.84, 391.52, 503.8, 741.23, 1245.4, 2316.9, 4579", \
            "339.55, 391.59, 503.9, 741.43, 1245.5, 2317.2, 4579" \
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
