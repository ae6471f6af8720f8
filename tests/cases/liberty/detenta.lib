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
  lu_table_template ("dlp_1_delay") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("20, 50, 100, 200, 400, 800, 2000") ;
    index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
  }
  lu_table_template ("dlp_1_constraint") {
    variable_1 : constrained_pin_transition ;
    variable_2 : related_pin_transition ;
    index_1 ("20, 200, 2000") ;
    index_2 ("30, 300, 3000") ;
  }
  power_lut_template ("dlp_1_energy") {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("20, 50, 100, 200, 400, 800, 2000") ;
    index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
  }
  power_lut_template ("dlp_1_input_energy") {
    variable_1 : input_transition_time ;
    index_1 ("20, 50, 100, 200, 400, 800, 2000") ;
  }
  cell ("dlp_1") {
    area : 18.768 ;
    cell_leakage_power : 0.1275 ;
    leakage_power () {
      when : "!D & !GATE & !Q" ;
      value : 0.1 ;
    }
    leakage_power () {
      when : "!D & !GATE & Q" ;
      value : 0.111 ;
    }
    leakage_power () {
      when : "!D & GATE & !Q" ;
      value : 0.122 ;
    }
    leakage_power () {
      when : "D & !GATE & !Q" ;
      value : 0.133 ;
    }
    leakage_power () {
      when : "D & !GATE & Q" ;
      value : 0.144 ;
    }
    leakage_power () {
      when : "D & GATE & Q" ;
      value : 0.155 ;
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
      capacitance : 0.0021 ;
      rise_capacitance : 0.00217 ;
      fall_capacitance : 0.00203 ;
      internal_power () {
        rise_power ("dlp_1_input_energy") {
          values ("0.0007, 0.000749, 0.000798, 0.000847, 0.000896, 0.000945, 0.000994") ;
        }
        fall_power ("dlp_1_input_energy") {
          values ("0.0009, 0.000963, 0.001026, 0.001089, 0.001152, 0.001215, 0.001278") ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_type : setup_falling ;
        rise_constraint ("dlp_1_constraint") {
          values ( \
            "110, 111.43, 112.86", \
            "121, 122.43, 123.86", \
            "132, 133.43, 134.86" \
          ) ;
        }
        fall_constraint ("dlp_1_constraint") {
          values ( \
            "130, 131.69, 133.38", \
            "143, 144.69, 146.38", \
            "156, 157.69, 159.38" \
          ) ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_type : hold_falling ;
        rise_constraint ("dlp_1_constraint") {
          values ( \
            "-40, -40.52, -41.04", \
            "-44, -44.52, -45.04", \
            "-48, -48.52, -49.04" \
          ) ;
        }
        fall_constraint ("dlp_1_constraint") {
          values ( \
            "60, 60.78, 61.56", \
            "66, 66.78, 67.56", \
            "72, 72.78, 73.56" \
          ) ;
        }
      }
    }
    pin ("GATE") {
      direction : input ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      capacitance : 0.0031 ;
      rise_capacitance : 0.00319 ;
      fall_capacitance : 0.00301 ;
      clock : true ;
      min_pulse_width_high : 951.2345678 ;
      internal_power () {
        rise_power ("dlp_1_input_energy") {
          values ("0.0011, 0.001177, 0.001254, 0.001331, 0.001408, 0.001485, 0.001562") ;
        }
        fall_power ("dlp_1_input_energy") {
          values ("0.0013, 0.001391, 0.001482, 0.001573, 0.001664, 0.001755, 0.001846") ;
        }
      }
    }
    pin ("Q") {
      direction : output ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      function : "IQ" ;
      max_capacitance : 0.03 ;
      internal_power () {
        related_pin : "GATE" ;
        rise_power ("dlp_1_energy") {
          values ( \
            "0.004, 0.004052, 0.004104, 0.004156, 0.004208, 0.00426, 0.004312", \
            "0.0044, 0.004452, 0.004504, 0.004556, 0.004608, 0.00466, 0.004712", \
            "0.0048, 0.004852, 0.004904, 0.004956, 0.005008, 0.00506, 0.005112", \
            "0.0052, 0.005252, 0.005304, 0.005356, 0.005408, 0.00546, 0.005512", \
            "0.0056, 0.005652, 0.005704, 0.005756, 0.005808, 0.00586, 0.005912", \
            "0.006, 0.006052, 0.006104, 0.006156, 0.006208, 0.00626, 0.006312", \
            "0.0064, 0.006452, 0.006504, 0.006556, 0.006608, 0.00666, 0.006712" \
          ) ;
        }
        fall_power ("dlp_1_energy") {
          values ( \
            "0.006, 0.006078, 0.006156, 0.006234, 0.006312, 0.00639, 0.006468", \
            "0.0066, 0.006678, 0.006756, 0.006834, 0.006912, 0.00699, 0.007068", \
            "0.0072, 0.007278, 0.007356, 0.007434, 0.007512, 0.00759, 0.007668", \
            "0.0078, 0.007878, 0.007956, 0.008034, 0.008112, 0.00819, 0.008268", \
            "0.0084, 0.008478, 0.008556, 0.008634, 0.008712, 0.00879, 0.008868", \
            "0.009, 0.009078, 0.009156, 0.009234, 0.009312, 0.00939, 0.009468", \
            "0.0096, 0.009678, 0.009756, 0.009834, 0.009912, 0.00999, 0.010068" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power ("dlp_1_energy") {
          values ( \
            "0.0052, 0.0052676, 0.0053352, 0.0054028, 0.0054704, 0.005538, 0.0056056", \
            "0.00572, 0.0057876, 0.0058552, 0.0059228, 0.0059904, 0.006058, 0.0061256", \
            "0.00624, 0.0063076, 0.0063752, 0.0064428, 0.0065104, 0.006578, 0.0066456", \
            "0.00676, 0.0068276, 0.0068952, 0.0069628, 0.0070304, 0.007098, 0.0071656", \
            "0.00728, 0.0073476, 0.0074152, 0.0074828, 0.0075504, 0.007618, 0.0076856", \
            "0.0078, 0.0078676, 0.0079352, 0.0080028, 0.0080704, 0.008138, 0.0082056", \
            "0.00832, 0.0083876, 0.0084552, 0.0085228, 0.0085904, 0.008658, 0.0087256" \
          ) ;
        }
        fall_power ("dlp_1_energy") {
          values ( \
            "0.0078, 0.0079014, 0.0080028, 0.0081042, 0.0082056, 0.008307, 0.0084084", \
            "0.00858, 0.0086814, 0.0087828, 0.0088842, 0.0089856, 0.009087, 0.0091884", \
            "0.00936, 0.0094614, 0.0095628, 0.0096642, 0.0097656, 0.009867, 0.0099684", \
            "0.01014, 0.0102414, 0.0103428, 0.0104442, 0.0105456, 0.010647, 0.0107484", \
            "0.01092, 0.0110214, 0.0111228, 0.0112242, 0.0113256, 0.011427, 0.0115284", \
            "0.0117, 0.0118014, 0.0119028, 0.0120042, 0.0121056, 0.012207, 0.0123084", \
            "0.01248, 0.0125814, 0.0126828, 0.0127842, 0.0128856, 0.012987, 0.0130884" \
          ) ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise ("dlp_1_delay") {
          values ( \
            "300, 303.9, 307.8, 311.7, 315.6, 319.5, 323.4", \
            "330, 333.9, 337.8, 341.7, 345.6, 349.5, 353.4", \
            "360, 363.9, 367.8, 371.7, 375.6, 379.5, 383.4", \
            "390, 393.9, 397.8, 401.7, 405.6, 409.5, 413.4", \
            "420, 423.9, 427.8, 431.7, 435.6, 439.5, 443.4", \
            "450, 453.9, 457.8, 461.7, 465.6, 469.5, 473.4", \
            "480, 483.9, 487.8, 491.7, 495.6, 499.5, 503.4" \
          ) ;
        }
        rise_transition ("dlp_1_delay") {
          values ( \
            "500, 506.5, 513, 519.5, 526, 532.5, 539", \
            "550, 556.5, 563, 569.5, 576, 582.5, 589", \
            "600, 606.5, 613, 619.5, 626, 632.5, 639", \
            "650, 656.5, 663, 669.5, 676, 682.5, 689", \
            "700, 706.5, 713, 719.5, 726, 732.5, 739", \
            "750, 756.5, 763, 769.5, 776, 782.5, 789", \
            "800, 806.5, 813, 819.5, 826, 832.5, 839" \
          ) ;
        }
        cell_fall ("dlp_1_delay") {
          values ( \
            "700, 709.1, 718.2, 727.3, 736.4, 745.5, 754.6", \
            "770, 779.1, 788.2, 797.3, 806.4, 815.5, 824.6", \
            "840, 849.1, 858.2, 867.3, 876.4, 885.5, 894.6", \
            "910, 919.1, 928.2, 937.3, 946.4, 955.5, 964.6", \
            "980, 989.1, 998.2, 1007.3, 1016.4, 1025.5, 1034.6", \
            "1050, 1059.1, 1068.2, 1077.3, 1086.4, 1095.5, 1104.6", \
            "1120, 1129.1, 1138.2, 1147.3, 1156.4, 1165.5, 1174.6" \
          ) ;
        }
        fall_transition ("dlp_1_delay") {
          values ( \
            "900, 911.7, 923.4, 935.1, 946.8, 958.5, 970.2", \
            "990, 1001.7, 1013.4, 1025.1, 1036.8, 1048.5, 1060.2", \
            "1080, 1091.7, 1103.4, 1115.1, 1126.8, 1138.5, 1150.2", \
            "1170, 1181.7, 1193.4, 1205.1, 1216.8, 1228.5, 1240.2", \
            "1260, 1271.7, 1283.4, 1295.1, 1306.8, 1318.5, 1330.2", \
            "1350, 1361.7, 1373.4, 1385.1, 1396.8, 1408.5, 1420.2", \
            "1440, 1451.7, 1463.4, 1475.1, 1486.8, 1498.5, 1510.2" \
          ) ;
        }
      }
      timing () {
        related_pin : "D" ;
        timing_type : combinational ;
        timing_sense : positive_unate ;
        cell_rise ("dlp_1_delay") {
          values ( \
            "390, 395.07, 400.14, 405.21, 410.28, 415.35, 420.42", \
            "429, 434.07, 439.14, 444.21, 449.28, 454.35, 459.42", \
            "468, 473.07, 478.14, 483.21, 488.28, 493.35, 498.42", \
            "507, 512.07, 517.14, 522.21, 527.28, 532.35, 537.42", \
            "546, 551.07, 556.14, 561.21, 566.28, 571.35, 576.42", \
            "585, 590.07, 595.14, 600.21, 605.28, 610.35, 615.42", \
            "624, 629.07, 634.14, 639.21, 644.28, 649.35, 654.42" \
          ) ;
        }
        rise_transition ("dlp_1_delay") {
          values ( \
            "650, 658.45, 666.9, 675.35, 683.8, 692.25, 700.7", \
            "715, 723.45, 731.9, 740.35, 748.8, 757.25, 765.7", \
            "780, 788.45, 796.9, 805.35, 813.8, 822.25, 830.7", \
            "845, 853.45, 861.9, 870.35, 878.8, 887.25, 895.7", \
            "910, 918.45, 926.9, 935.35, 943.8, 952.25, 960.7", \
            "975, 983.45, 991.9, 1000.35, 1008.8, 1017.25, 1025.7", \
            "1040, 1048.45, 1056.9, 1065.35, 1073.8, 1082.25, 1090.7" \
          ) ;
        }
        cell_fall ("dlp_1_delay") {
          values ( \
            "910, 921.83, 933.66, 945.49, 957.32, 969.15, 980.98", \
            "1001, 1012.83, 1024.66, 1036.49, 1048.32, 1060.15, 1071.98", \
            "1092, 1103.83, 1115.66, 1127.49, 1139.32, 1151.15, 1162.98", \
            "1183, 1194.83, 1206.66, 1218.49, 1230.32, 1242.15, 1253.98", \
            "1274, 1285.83, 1297.66, 1309.49, 1321.32, 1333.15, 1344.98", \
            "1365, 1376.83, 1388.66, 1400.49, 1412.32, 1424.15, 1435.98", \
            "1456, 1467.83, 1479.66, 1491.49, 1503.32, 1515.15, 1526.98" \
          ) ;
        }
        fall_transition ("dlp_1_delay") {
          values ( \
            "1170, 1185.21, 1200.42, 1215.63, 1230.84, 1246.05, 1261.26", \
            "1287, 1302.21, 1317.42, 1332.63, 1347.84, 1363.05, 1378.26", \
            "1404, 1419.21, 1434.42, 1449.63, 1464.84, 1480.05, 1495.26", \
            "1521, 1536.21, 1551.42, 1566.63, 1581.84, 1597.05, 1612.26", \
            "1638, 1653.21, 1668.42, 1683.63, 1698.84, 1714.05, 1729.26", \
            "1755, 1770.21, 1785.42, 1800.63, 1815.84, 1831.05, 1846.26", \
            "1872, 1887.21, 1902.42, 1917.63, 1932.84, 1948.05, 1963.26" \
          ) ;
        }
      }
    }
  }
}
