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
    index_1 ("20, 50, 100, 200, 400, 800, 2000") ;
    index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
  }
  lu_table_template ("dftspc_1_constraint") {
    variable_1 : constrained_pin_transition ;
    variable_2 : related_pin_transition ;
    index_1 ("20, 200, 2000") ;
    index_2 ("30, 300, 3000") ;
  }
  power_lut_template ("dftspc_1_energy") {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("20, 50, 100, 200, 400, 800, 2000") ;
    index_2 ("0.0005, 0.001, 0.002, 0.004, 0.008, 0.016, 0.032") ;
  }
  power_lut_template ("dftspc_1_input_energy") {
    variable_1 : input_transition_time ;
    index_1 ("20, 50, 100, 200, 400, 800, 2000") ;
  }
  cell ("dftspc_1") {
    area : 24.3984 ;
    cell_leakage_power : 0.00845 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 0.006 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 0.0067 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 0.0074 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 0.0081 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 0.0088 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 0.0095 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 0.0102 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 0.0109 ;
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
      capacitance : 0.00238 ;
      rise_capacitance : 0.00238 ;
      fall_capacitance : 0.00237 ;
      clock : true ;
      min_pulse_width_high : 647.51234 ;
      min_pulse_width_low : 262.31 ;
      internal_power () {
        rise_power ("dftspc_1_input_energy") {
          values ("0.00021, 0.0002247, 0.0002394, 0.0002541, 0.0002688, 0.0002835, 0.0002982") ;
        }
        fall_power ("dftspc_1_input_energy") {
          values ("0.00079, 0.0008453, 0.0009006, 0.0009559, 0.0010112, 0.0010665, 0.0011218") ;
        }
      }
    }
    pin ("D") {
      direction : input ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      capacitance : 0.00123 ;
      rise_capacitance : 0.00123 ;
      fall_capacitance : 0.0012 ;
      internal_power () {
        rise_power ("dftspc_1_input_energy") {
          values ("0.00028, 0.0002996, 0.0003192, 0.0003388, 0.0003584, 0.000378, 0.0003976") ;
        }
        fall_power ("dftspc_1_input_energy") {
          values ("0.00062, 0.0006634, 0.0007068, 0.0007502, 0.0007936, 0.000837, 0.0008804") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint ("dftspc_1_constraint") {
          values ( \
            "-36, -36.468, -36.936", \
            "-39.6, -40.068, -40.536", \
            "-43.2, -43.668, -44.136" \
          ) ;
        }
        fall_constraint ("dftspc_1_constraint") {
          values ( \
            "290, 293.77, 297.54", \
            "319, 322.77, 326.54", \
            "348, 351.77, 355.54" \
          ) ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint ("dftspc_1_constraint") {
          values ( \
            "55, 55.715, 56.43", \
            "60.5, 61.215, 61.93", \
            "66, 66.715, 67.43" \
          ) ;
        }
        fall_constraint ("dftspc_1_constraint") {
          values ( \
            "-280, -283.64, -287.28", \
            "-308, -311.64, -315.28", \
            "-336, -339.64, -343.28" \
          ) ;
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
        related_pin : "CLK" ;
        rise_power ("dftspc_1_energy") {
          values ( \
            "0.0076, 0.0076988, 0.0077976, 0.0078964, 0.0079952, 0.008094, 0.0081928", \
            "0.00836, 0.0084588, 0.0085576, 0.0086564, 0.0087552, 0.008854, 0.0089528", \
            "0.00912, 0.0092188, 0.0093176, 0.0094164, 0.0095152, 0.009614, 0.0097128", \
            "0.00988, 0.0099788, 0.0100776, 0.0101764, 0.0102752, 0.010374, 0.0104728", \
            "0.01064, 0.0107388, 0.0108376, 0.0109364, 0.0110352, 0.011134, 0.0112328", \
            "0.0114, 0.0114988, 0.0115976, 0.0116964, 0.0117952, 0.011894, 0.0119928", \
            "0.01216, 0.0122588, 0.0123576, 0.0124564, 0.0125552, 0.012654, 0.0127528" \
          ) ;
        }
        fall_power ("dftspc_1_energy") {
          values ( \
            "0.0114, 0.0115482, 0.0116964, 0.0118446, 0.0119928, 0.012141, 0.0122892", \
            "0.01254, 0.0126882, 0.0128364, 0.0129846, 0.0131328, 0.013281, 0.0134292", \
            "0.01368, 0.0138282, 0.0139764, 0.0141246, 0.0142728, 0.014421, 0.0145692", \
            "0.01482, 0.0149682, 0.0151164, 0.0152646, 0.0154128, 0.015561, 0.0157092", \
            "0.01596, 0.0161082, 0.0162564, 0.0164046, 0.0165528, 0.016701, 0.0168492", \
            "0.0171, 0.0172482, 0.0173964, 0.0175446, 0.0176928, 0.017841, 0.0179892", \
            "0.01824, 0.0183882, 0.0185364, 0.0186846, 0.0188328, 0.018981, 0.0191292" \
          ) ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise ("dftspc_1_delay") {
          values ( \
            "570, 577.41, 584.82, 592.23, 599.64, 607.05, 614.46", \
            "627, 634.41, 641.82, 649.23, 656.64, 664.05, 671.46", \
            "684, 691.41, 698.82, 706.23, 713.64, 721.05, 728.46", \
            "741, 748.41, 755.82, 763.23, 770.64, 778.05, 785.46", \
            "798, 805.41, 812.82, 820.23, 827.64, 835.05, 842.46", \
            "855, 862.41, 869.82, 877.23, 884.64, 892.05, 899.46", \
            "912, 919.41, 926.82, 934.23, 941.64, 949.05, 956.46" \
          ) ;
        }
        rise_transition ("dftspc_1_delay") {
          values ( \
            "950, 962.35, 974.7, 987.05, 999.4, 1011.75, 1024.1", \
            "1045, 1057.35, 1069.7, 1082.05, 1094.4, 1106.75, 1119.1", \
            "1140, 1152.35, 1164.7, 1177.05, 1189.4, 1201.75, 1214.1", \
            "1235, 1247.35, 1259.7, 1272.05, 1284.4, 1296.75, 1309.1", \
            "1330, 1342.35, 1354.7, 1367.05, 1379.4, 1391.75, 1404.1", \
            "1425, 1437.35, 1449.7, 1462.05, 1474.4, 1486.75, 1499.1", \
            "1520, 1532.35, 1544.7, 1557.05, 1569.4, 1581.75, 1594.1" \
          ) ;
        }
        cell_fall ("dftspc_1_delay") {
          values ( \
            "1330, 1347.29, 1364.58, 1381.87, 1399.16, 1416.45, 1433.74", \
            "1463, 1480.29, 1497.58, 1514.87, 1532.16, 1549.45, 1566.74", \
            "1596, 1613.29, 1630.58, 1647.87, 1665.16, 1682.45, 1699.74", \
            "1729, 1746.29, 1763.58, 1780.87, 1798.16, 1815.45, 1832.74", \
            "1862, 1879.29, 1896.58, 1913.87, 1931.16, 1948.45, 1965.74", \
            "1995, 2012.29, 2029.58, 2046.87, 2064.16, 2081.45, 2098.74", \
            "2128, 2145.29, 2162.58, 2179.87, 2197.16, 2214.45, 2231.74" \
          ) ;
        }
        fall_transition ("dftspc_1_delay") {
          values ( \
            "1710, 1732.23, 1754.46, 1776.69, 1798.92, 1821.15, 1843.38", \
            "1881, 1903.23, 1925.46, 1947.69, 1969.92, 1992.15, 2014.38", \
            "2052, 2074.23, 2096.46, 2118.69, 2140.92, 2163.15, 2185.38", \
            "2223, 2245.23, 2267.46, 2289.69, 2311.92, 2334.15, 2356.38", \
            "2394, 2416.23, 2438.46, 2460.69, 2482.92, 2505.15, 2527.38", \
            "2565, 2587.23, 2609.46, 2631.69, 2653.92, 2676.15, 2698.38", \
            "2736, 2758.23, 2780.46, 2802.69, 2824.92, 2847.15, 2869.38" \
          ) ;
        }
      }
    }
  }
}
