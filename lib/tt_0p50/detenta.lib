/* written by detenta liberty --corner tt_0p50, from the characterised cells */
library ("detenta_tt_0p50") {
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
  operating_conditions ("tt_0p50") {
    process : 1 ;
    voltage : 0.5 ;
    temperature : 25 ;
    tree_type : balanced_tree ;
  }
  default_operating_conditions : tt_0p50 ;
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
    index_2 ("0.0005, 0.00107, 0.00227, 0.00485, 0.0103, 0.022, 0.047") ;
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
    index_2 ("0.0005, 0.00107, 0.00227, 0.00485, 0.0103, 0.022, 0.047") ;
  }
  power_lut_template ("dftspc_1_input_energy") {
    variable_1 : input_transition_time ;
    index_1 ("20, 43.1, 92.8, 200, 431, 928, 2000") ;
  }
  lu_table_template ("dlp_1_delay") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("20, 43.1, 92.8, 200, 431, 928, 2000") ;
    index_2 ("0.0005, 0.00107, 0.00227, 0.00485, 0.0103, 0.022, 0.047") ;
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
    index_2 ("0.0005, 0.00107, 0.00227, 0.00485, 0.0103, 0.022, 0.047") ;
  }
  power_lut_template ("dlp_1_input_energy") {
    variable_1 : input_transition_time ;
    index_1 ("20, 43.1, 92.8, 200, 431, 928, 2000") ;
  }
  lu_table_template ("pgen_1_delay") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("20, 43.1, 92.8, 200, 431, 928, 2000") ;
    index_2 ("0.0005, 0.00107, 0.00227, 0.00485, 0.0103, 0.022, 0.047") ;
  }
  power_lut_template ("pgen_1_energy") {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("20, 43.1, 92.8, 200, 431, 928, 2000") ;
    index_2 ("0.0005, 0.00107, 0.00227, 0.00485, 0.0103, 0.022, 0.047") ;
  }
  power_lut_template ("pgen_1_input_energy") {
    variable_1 : input_transition_time ;
    index_1 ("20, 43.1, 92.8, 200, 431, 928, 2000") ;
  }
  cell ("dftspc_1") {
    area : 24.3984 ;
    cell_leakage_power : 0.0092685 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 0.0061388 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 0.0074783 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 0.011599 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 0.010757 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 0.0089133 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 0.010235 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 0.011658 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 0.0073683 ;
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
      capacitance : 0.0045459 ;
      rise_capacitance : 0.0044531 ;
      fall_capacitance : 0.0045459 ;
      clock : true ;
      min_pulse_width_high : 275.61 ;
      min_pulse_width_low : 308.97 ;
      internal_power () {
        rise_power ("dftspc_1_input_energy") {
          values ("0.0006586, 0.00065069, 0.0006587, 0.0006651, 0.00069404, 0.0007379, 0.00079479") ;
        }
        fall_power ("dftspc_1_input_energy") {
          values ("0.0015314, 0.0015325, 0.0015331, 0.0015255, 0.0015198, 0.0015217, 0.0015397") ;
        }
      }
    }
    pin ("D") {
      direction : input ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      capacitance : 0.0018248 ;
      rise_capacitance : 0.0018188 ;
      fall_capacitance : 0.0018248 ;
      internal_power () {
        rise_power ("dftspc_1_input_energy") {
          values ("0.0012592, 0.0012483, 0.0012393, 0.0012286, 0.0012193, 0.0012089, 0.0012069") ;
        }
        fall_power ("dftspc_1_input_energy") {
          values ("0.0015094, 0.0015033, 0.0015079, 0.0015055, 0.0015011, 0.0014868, 0.0014708") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint ("dftspc_1_constraint") {
          values ( \
            "6.4378, -68.085, -547.09", \
            "78.634, 2.2286, -487.97", \
            "597.3, 514.97, -28.111" \
          ) ;
        }
        fall_constraint ("dftspc_1_constraint") {
          values ( \
            "215, 267.74, 693.85", \
            "277.54, 329.85, 756.2", \
            "829.76, 871.1, 1166" \
          ) ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint ("dftspc_1_constraint") {
          values ( \
            "2.2165, 74.079, 560.5", \
            "-69.101, 5.5531, 501.27", \
            "-549.52, -484.5, 45.27" \
          ) ;
        }
        fall_constraint ("dftspc_1_constraint") {
          values ( \
            "-194.67, -236.58, -665.91", \
            "-257.31, -297.89, -725.65", \
            "-790.25, -813.23, -1120.9" \
          ) ;
        }
      }
    }
    pin ("Q") {
      direction : output ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      function : "IQ" ;
      max_capacitance : 0.047 ;
      internal_power () {
        related_pin : "CLK" ;
        rise_power ("dftspc_1_energy") {
          values ( \
            "0.00051705, 0.00051976, 0.00052339, 0.00052648, 0.00052436, 0.00051628, 0.00050389", \
            "0.00049693, 0.00049956, 0.00050331, 0.0005075, 0.00050844, 0.00050258, 0.00048938", \
            "0.00048412, 0.00048646, 0.00048974, 0.00049373, 0.00049596, 0.0004939, 0.00048341", \
            "0.00047202, 0.0004739, 0.00047656, 0.00048017, 0.00048325, 0.00048443, 0.00047824", \
            "0.00045818, 0.00045978, 0.0004624, 0.00046625, 0.0004706, 0.00047382, 0.00047158", \
            "0.00044711, 0.00044871, 0.00045128, 0.00045537, 0.00046001, 0.00046491, 0.00046465", \
            "0.00045062, 0.00045214, 0.0004545, 0.0004586, 0.00046234, 0.00046543, 0.00046671" \
          ) ;
        }
        fall_power ("dftspc_1_energy") {
          values ( \
            "0.0013777, 0.001381, 0.0013866, 0.0013943, 0.0014018, 0.0014047, 0.0014045", \
            "0.0013483, 0.0013517, 0.0013573, 0.0013653, 0.0013731, 0.0013764, 0.001376", \
            "0.0013377, 0.0013409, 0.0013464, 0.0013542, 0.0013619, 0.0013652, 0.001364", \
            "0.0013247, 0.001328, 0.0013334, 0.001341, 0.0013485, 0.0013517, 0.0013495", \
            "0.0013075, 0.0013107, 0.0013159, 0.0013231, 0.0013304, 0.0013336, 0.0013308", \
            "0.001287, 0.0012901, 0.001295, 0.0013018, 0.0013088, 0.0013126, 0.001311", \
            "0.0012635, 0.0012664, 0.001271, 0.0012777, 0.0012852, 0.001291, 0.0012924" \
          ) ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise ("dftspc_1_delay") {
          values ( \
            "153.82, 158.31, 167.21, 185.16, 221.81, 299.76, 466.31", \
            "163.53, 168, 176.93, 194.91, 231.66, 309.71, 476.25", \
            "182.18, 186.66, 195.55, 213.54, 250.36, 328.56, 495.19", \
            "221.21, 225.67, 234.54, 252.52, 289.37, 367.7, 534.51", \
            "305.72, 310.18, 319.04, 337.05, 373.93, 452.36, 619.33", \
            "489.87, 494.38, 503.3, 521.31, 558.17, 636.61, 803.66", \
            "849.96, 856.09, 867.3, 887.38, 924.77, 1002.5, 1168.6" \
          ) ;
        }
        rise_transition ("dftspc_1_delay") {
          values ( \
            "80.422, 88.552, 106.58, 147.34, 237.28, 435.02, 859.68", \
            "80.413, 88.582, 106.58, 147.33, 237.29, 435.04, 859.64", \
            "80.485, 88.632, 106.64, 147.36, 237.27, 435.02, 859.68", \
            "80.667, 88.797, 106.76, 147.42, 237.29, 435.02, 859.68", \
            "81.102, 89.149, 106.99, 147.53, 237.33, 435.03, 859.67", \
            "83.723, 91.304, 108.46, 148.25, 237.51, 435.03, 859.64", \
            "127.75, 131.94, 142.78, 172.24, 249.51, 438.23, 860.2" \
          ) ;
        }
        cell_fall ("dftspc_1_delay") {
          values ( \
            "231.36, 235.14, 242.91, 259.35, 293.47, 365.88, 519.92", \
            "242.48, 246.23, 254.05, 270.47, 304.61, 377.05, 531.08", \
            "266.22, 270.01, 277.8, 294.23, 328.38, 400.83, 554.84", \
            "315.23, 319.01, 326.8, 343.23, 377.38, 449.85, 603.82", \
            "413.09, 416.88, 424.65, 441.08, 475.23, 547.71, 701.67", \
            "609.73, 613.47, 621.27, 637.68, 671.83, 744.36, 898.39", \
            "991.54, 995.31, 1003, 1019.4, 1053.6, 1126.2, 1280.4" \
          ) ;
        }
        fall_transition ("dftspc_1_delay") {
          values ( \
            "60.541, 68.656, 85.973, 123.54, 203.24, 374.12, 738.21", \
            "60.666, 68.792, 86.097, 123.71, 203.41, 374.29, 738.37", \
            "60.725, 68.876, 86.229, 123.83, 203.56, 374.42, 738.48", \
            "60.878, 68.958, 86.319, 123.94, 203.66, 374.54, 738.61", \
            "60.947, 69.016, 86.4, 124.04, 203.77, 374.63, 738.65", \
            "61.004, 69.113, 86.46, 124.12, 203.84, 374.71, 738.76", \
            "61.176, 69.304, 86.619, 124.24, 203.96, 374.81, 738.87" \
          ) ;
        }
      }
    }
  }
  cell ("dlp_1") {
    area : 18.768 ;
    cell_leakage_power : 0.0073621 ;
    leakage_power () {
      when : "!D & GATE & !Q" ;
      value : 0.012093 ;
    }
    leakage_power () {
      when : "D & GATE & Q" ;
      value : 0.0077366 ;
    }
    leakage_power () {
      when : "!D & !GATE & !Q" ;
      value : 0.0080396 ;
    }
    leakage_power () {
      when : "D & !GATE & Q" ;
      value : 0.0024047 ;
    }
    leakage_power () {
      when : "!D & !GATE & Q" ;
      value : 0.0057936 ;
    }
    leakage_power () {
      when : "D & !GATE & !Q" ;
      value : 0.0081046 ;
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
      capacitance : 0.0017796 ;
      rise_capacitance : 0.0017796 ;
      fall_capacitance : 0.0017176 ;
      internal_power () {
        rise_power ("dlp_1_input_energy") {
          values ("-0.00021006, -0.00021621, -0.00021646, -0.00022001, -0.00022205, -0.000223, -0.00022144") ;
        }
        fall_power ("dlp_1_input_energy") {
          values ("0.00024325, 0.00025315, 0.00025141, 0.00025236, 0.00025154, 0.00025005, 0.00024904") ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_type : setup_falling ;
        rise_constraint ("dlp_1_constraint") {
          values ( \
            "158.84, 216.03, 853.68", \
            "231.64, 288.31, 902.87", \
            "921.89, 964.28, 1512.9" \
          ) ;
        }
        fall_constraint ("dlp_1_constraint") {
          values ( \
            "148, 105.52, 56.007", \
            "210.5, 169.53, 118.84", \
            "729.38, 685.48, 568.17" \
          ) ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_type : hold_falling ;
        rise_constraint ("dlp_1_constraint") {
          values ( \
            "-149.44, -200.42, -803.1", \
            "-219.96, -273.77, -874.13", \
            "-901.18, -942.61, -1460.9" \
          ) ;
        }
        fall_constraint ("dlp_1_constraint") {
          values ( \
            "-147.2, -97.959, -49.334", \
            "-203.82, -160.16, -113.47", \
            "-723.01, -678.79, -567.08" \
          ) ;
        }
      }
    }
    pin ("GATE") {
      direction : input ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      capacitance : 0.003577 ;
      rise_capacitance : 0.003577 ;
      fall_capacitance : 0.003501 ;
      clock : true ;
      min_pulse_width_high : 265.06 ;
      internal_power () {
        rise_power ("dlp_1_input_energy") {
          values ("0.00013213, 0.00011723, 0.000098959, 0.000084387, 0.00007358, 0.000069272, 0.000077355") ;
        }
        fall_power ("dlp_1_input_energy") {
          values ("0.00095951, 0.0009573, 0.00095419, 0.00094666, 0.00094325, 0.00094718, 0.00096957") ;
        }
      }
    }
    pin ("Q") {
      direction : output ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      function : "IQ" ;
      max_capacitance : 0.047 ;
      internal_power () {
        related_pin : "GATE" ;
        rise_power ("dlp_1_energy") {
          values ( \
            "0.001501, 0.0015033, 0.0015054, 0.0015091, 0.0015111, 0.0015122, 0.0015054", \
            "0.0014855, 0.001488, 0.00149, 0.0014937, 0.0014961, 0.0014947, 0.0014901", \
            "0.0014622, 0.0014644, 0.0014665, 0.0014701, 0.0014726, 0.0014712, 0.0014665", \
            "0.0014439, 0.0014461, 0.0014478, 0.0014507, 0.0014528, 0.0014522, 0.0014471", \
            "0.0014231, 0.0014249, 0.0014261, 0.0014286, 0.0014309, 0.0014297, 0.0014269", \
            "0.0014124, 0.0014137, 0.0014143, 0.0014166, 0.0014175, 0.0014188, 0.0014142", \
            "0.0014296, 0.0014299, 0.001429, 0.0014294, 0.0014293, 0.0014272, 0.0014242" \
          ) ;
        }
        fall_power ("dlp_1_energy") {
          values ( \
            "0.001502, 0.0015045, 0.0015088, 0.001515, 0.0015217, 0.0015271, 0.0015298", \
            "0.0014936, 0.0014961, 0.0015004, 0.0015065, 0.0015133, 0.0015186, 0.0015214", \
            "0.0014737, 0.0014763, 0.0014805, 0.0014867, 0.0014934, 0.0014988, 0.0015015", \
            "0.0014527, 0.0014552, 0.0014594, 0.0014656, 0.0014722, 0.0014776, 0.0014803", \
            "0.0014305, 0.0014331, 0.0014373, 0.0014433, 0.0014499, 0.0014552, 0.001458", \
            "0.0014135, 0.0014161, 0.0014201, 0.0014258, 0.001432, 0.0014372, 0.0014403", \
            "0.0014103, 0.0014126, 0.0014162, 0.0014212, 0.0014268, 0.001432, 0.0014357" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power ("dlp_1_energy") {
          values ( \
            "0.0012176, 0.0012196, 0.0012212, 0.0012248, 0.0012265, 0.0012277, 0.0012219", \
            "0.0012109, 0.0012129, 0.0012145, 0.0012181, 0.0012199, 0.001221, 0.0012154", \
            "0.0012055, 0.0012075, 0.0012091, 0.0012128, 0.0012149, 0.0012145, 0.0012097", \
            "0.0012009, 0.0012029, 0.0012045, 0.0012081, 0.0012102, 0.0012099, 0.0012052", \
            "0.0011965, 0.0011985, 0.0011998, 0.001203, 0.0012043, 0.0012056, 0.0012005", \
            "0.0011912, 0.0011927, 0.0011935, 0.0011962, 0.0011985, 0.0011975, 0.0011938", \
            "0.0011935, 0.0011942, 0.0011939, 0.0011953, 0.0011957, 0.0011943, 0.0011914" \
          ) ;
        }
        fall_power ("dlp_1_energy") {
          values ( \
            "0.0016054, 0.0016078, 0.0016121, 0.0016183, 0.0016251, 0.0016306, 0.0016333", \
            "0.0016097, 0.0016121, 0.0016164, 0.0016226, 0.0016294, 0.0016349, 0.0016376", \
            "0.001612, 0.0016144, 0.0016187, 0.0016249, 0.0016317, 0.0016372, 0.0016401", \
            "0.0016095, 0.001612, 0.0016162, 0.0016222, 0.0016287, 0.0016342, 0.0016373", \
            "0.0016053, 0.0016075, 0.0016112, 0.0016164, 0.0016221, 0.0016276, 0.0016314", \
            "0.0015927, 0.0015943, 0.0015973, 0.0016016, 0.0016068, 0.0016124, 0.0016172", \
            "0.0015795, 0.0015805, 0.0015826, 0.0015859, 0.0015904, 0.0015955, 0.0016006" \
          ) ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise ("dlp_1_delay") {
          values ( \
            "165.95, 173.34, 186.09, 208.36, 248.65, 327.94, 495.5", \
            "174.09, 181.49, 194.28, 216.54, 256.84, 336.14, 503.74", \
            "191.83, 199.23, 212.02, 234.28, 274.59, 353.92, 521.52", \
            "230.55, 237.94, 250.73, 272.99, 313.31, 392.65, 560.29", \
            "315.1, 322.54, 335.36, 357.66, 398.01, 477.37, 645.06", \
            "499.63, 507.28, 520.37, 542.83, 583.21, 662.58, 830.26", \
            "865.67, 878.34, 898.15, 927.08, 970.65, 1050.1, 1217.5" \
          ) ;
        }
        rise_transition ("dlp_1_delay") {
          values ( \
            "75.875, 83.27, 99.313, 136.04, 218.31, 408.87, 830.89", \
            "75.869, 83.226, 99.339, 136.05, 218.34, 408.86, 830.86", \
            "75.877, 83.316, 99.358, 136.01, 218.41, 408.89, 830.78", \
            "76.146, 83.492, 99.633, 136.33, 218.53, 409.02, 830.92", \
            "76.882, 84.243, 100.16, 136.66, 218.71, 409.11, 830.7", \
            "81.624, 87.922, 102.68, 137.91, 219.17, 409.18, 830.98", \
            "144.76, 147.33, 153.46, 173.39, 235.89, 412.8, 830.93" \
          ) ;
        }
        cell_fall ("dlp_1_delay") {
          values ( \
            "241.08, 247.82, 260.15, 282.8, 321.52, 395, 549.33", \
            "250.44, 257.18, 269.51, 292.16, 330.88, 404.36, 558.68", \
            "270.35, 277.08, 289.42, 312.06, 350.78, 424.26, 578.57", \
            "313.54, 320.28, 332.61, 355.25, 393.97, 467.45, 621.76", \
            "407.23, 413.97, 426.3, 448.95, 487.65, 561.14, 715.46", \
            "596.86, 603.59, 615.91, 638.54, 677.23, 750.71, 905.03", \
            "946.5, 953.23, 965.53, 988.11, 1026.8, 1100.4, 1254.9" \
          ) ;
        }
        fall_transition ("dlp_1_delay") {
          values ( \
            "63.999, 72.917, 91.354, 126.07, 195.96, 355.03, 715.68", \
            "63.995, 72.913, 91.353, 126.06, 195.96, 355.05, 715.67", \
            "63.989, 72.909, 91.354, 126.06, 195.96, 355.05, 715.66", \
            "64.002, 72.918, 91.353, 126.07, 195.96, 355.05, 715.67", \
            "63.997, 72.914, 91.369, 126.06, 195.97, 355.06, 715.67", \
            "64.085, 72.955, 91.337, 126.12, 195.99, 355.07, 715.68", \
            "64.195, 73.051, 91.468, 126.18, 196.25, 355.5, 716.05" \
          ) ;
        }
      }
      timing () {
        related_pin : "D" ;
        timing_type : combinational ;
        timing_sense : positive_unate ;
        cell_rise ("dlp_1_delay") {
          values ( \
            "185.16, 192.49, 205.19, 227.38, 267.73, 346.95, 514.52", \
            "194.54, 201.87, 214.56, 236.75, 277.11, 356.33, 523.91", \
            "214.9, 222.22, 234.93, 257.12, 297.47, 376.71, 544.29", \
            "257.9, 265.2, 277.9, 300.09, 340.44, 419.68, 587.26", \
            "348.95, 356.27, 368.94, 391.11, 431.45, 510.68, 678.28", \
            "543.4, 550.72, 563.39, 585.55, 625.87, 705.1, 872.73", \
            "947.73, 956.74, 971.53, 995.36, 1036, 1115.1, 1282.6" \
          ) ;
        }
        rise_transition ("dlp_1_delay") {
          values ( \
            "75.522, 82.865, 99.054, 135.87, 218.2, 408.74, 830.74", \
            "75.512, 82.893, 99.026, 135.83, 218.2, 408.73, 830.67", \
            "75.551, 82.915, 99.086, 135.92, 218.24, 408.84, 830.83", \
            "75.573, 82.978, 99.074, 135.95, 218.25, 408.85, 830.83", \
            "75.618, 83.03, 99.156, 136.02, 218.24, 408.74, 830.67", \
            "76.042, 83.368, 99.4, 136.06, 218.25, 408.81, 830.8", \
            "100.33, 104.91, 116.1, 146.11, 221.71, 408.85, 830.48" \
          ) ;
        }
        cell_fall ("dlp_1_delay") {
          values ( \
            "206.18, 212.92, 225.26, 247.91, 286.65, 360.13, 514.45", \
            "214.46, 221.19, 233.53, 256.18, 294.92, 368.41, 522.71", \
            "232.08, 238.81, 251.15, 273.81, 312.55, 386.04, 540.34", \
            "268.91, 275.65, 287.98, 310.63, 349.36, 422.84, 577.17", \
            "345.99, 352.71, 365.02, 387.63, 426.34, 499.82, 654.18", \
            "507.01, 513.75, 526.05, 548.64, 587.33, 660.81, 815.2", \
            "795.94, 805.59, 822.01, 849.58, 892.12, 966.73, 1120.9" \
          ) ;
        }
        fall_transition ("dlp_1_delay") {
          values ( \
            "64.029, 72.95, 91.38, 126.11, 196, 355.05, 715.66", \
            "64.047, 72.956, 91.371, 126.12, 195.99, 355.06, 715.68", \
            "64.069, 72.944, 91.359, 126.12, 195.99, 355.05, 715.67", \
            "63.987, 72.914, 91.386, 126.11, 196.02, 355.06, 715.68", \
            "64.158, 72.997, 91.396, 126.22, 196.08, 355.08, 715.65", \
            "64.955, 73.593, 91.756, 126.43, 196.13, 355.05, 715.63", \
            "98.347, 106.7, 122.84, 152.55, 212.87, 361.21, 716.54" \
          ) ;
        }
      }
    }
  }
  cell ("pgen_1") {
    area : 37.536 ;
    cell_leakage_power : 0.02681 ;
    leakage_power () {
      when : "!CLK" ;
      value : 0.019593 ;
    }
    leakage_power () {
      when : "CLK" ;
      value : 0.034026 ;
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
      capacitance : 0.005911 ;
      rise_capacitance : 0.005911 ;
      fall_capacitance : 0.0057812 ;
      clock : true ;
      min_pulse_width_high : 989.13 ;
      min_pulse_width_low : 453.5 ;
      internal_power () {
        rise_power ("pgen_1_input_energy") {
          values ("0, 0, 0, 0, 0, 0, 0") ;
        }
        fall_power ("pgen_1_input_energy") {
          values ("0.0047018, 0.0047237, 0.0047121, 0.0046978, 0.0046735, 0.004649, 0.004643") ;
        }
      }
    }
    pin ("PCLK") {
      direction : output ;
      related_power_pin : VPWR ;
      related_ground_pin : VGND ;
      max_capacitance : 0.047 ;
      pulse_clock : rise_triggered_high_pulse ;
      internal_power () {
        related_pin : "CLK" ;
        rise_power ("pgen_1_energy") {
          values ( \
            "0.0037995, 0.0038155, 0.0038455, 0.0038972, 0.003979, 0.0041119, 0.0043453", \
            "0.003773, 0.0037892, 0.0038191, 0.0038708, 0.0039523, 0.0040855, 0.0043188", \
            "0.0037419, 0.003758, 0.0037879, 0.0038395, 0.0039206, 0.0040543, 0.0042863", \
            "0.0037007, 0.0037168, 0.0037464, 0.0037973, 0.003877, 0.0040102, 0.0042399", \
            "0.0036422, 0.0036575, 0.0036859, 0.0037349, 0.0038121, 0.0039457, 0.0041712", \
            "0.0035571, 0.0035709, 0.0035971, 0.0036433, 0.0037177, 0.0038504, 0.0040713", \
            "0.0033958, 0.0034069, 0.0034278, 0.0034667, 0.00354, 0.0036699, 0.0038999" \
          ) ;
        }
        fall_power ("pgen_1_energy") {
          values ( \
            "0.0035533, 0.0035449, 0.0035293, 0.0035017, 0.003454, 0.0033622, 0.0031688", \
            "0.0035527, 0.0035441, 0.0035286, 0.0035011, 0.0034534, 0.0033616, 0.0031682", \
            "0.0035555, 0.003547, 0.0035314, 0.003504, 0.0034563, 0.0033645, 0.003171", \
            "0.0035661, 0.0035577, 0.0035422, 0.0035147, 0.003467, 0.003375, 0.0031811", \
            "0.0035909, 0.0035827, 0.0035675, 0.0035404, 0.0034929, 0.0034007, 0.0032054", \
            "0.0036438, 0.0036361, 0.0036214, 0.0035948, 0.0035476, 0.0034548, 0.0032569", \
            "0.003801, 0.003794, 0.0037812, 0.0037567, 0.0037054, 0.0036037, 0.0033963" \
          ) ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise ("pgen_1_delay") {
          values ( \
            "152.52, 155.26, 160.34, 169.1, 182.9, 205.76, 248.63", \
            "161.36, 164.16, 169.23, 177.94, 191.75, 214.61, 257.49", \
            "179.43, 182.19, 187.29, 196.01, 209.83, 232.68, 275.55", \
            "218.27, 221.05, 226.11, 234.85, 248.64, 271.47, 314.33", \
            "302.83, 305.58, 310.65, 319.37, 333.17, 356, 398.85", \
            "486.64, 489.47, 494.71, 503.66, 517.64, 540.56, 583.42", \
            "843.42, 848.52, 857.63, 872.36, 893.41, 921.95, 966.77" \
          ) ;
        }
        rise_transition ("pgen_1_delay") {
          values ( \
            "66.02, 67.85, 71.36, 78.549, 94.394, 133.7, 231", \
            "66.043, 67.777, 71.31, 78.535, 94.372, 133.69, 230.99", \
            "66.087, 67.87, 71.393, 78.504, 94.331, 133.7, 230.98", \
            "66.045, 67.815, 71.327, 78.598, 94.49, 133.67, 231.01", \
            "66.255, 68.08, 71.629, 78.773, 94.575, 133.87, 231.03", \
            "71.607, 72.881, 75.68, 81.857, 96.471, 134.79, 231.27", \
            "134.72, 135.5, 136.43, 138.21, 143.3, 165.66, 244.69" \
          ) ;
        }
        cell_fall ("pgen_1_delay") {
          values ( \
            "1088.7, 1090.8, 1094.7, 1101.6, 1113.1, 1133.7, 1173.8", \
            "1097.3, 1099.4, 1103.2, 1110.1, 1121.7, 1142.3, 1182.3", \
            "1116.4, 1118.5, 1122.4, 1129.3, 1140.8, 1161.4, 1201.5", \
            "1159.2, 1161.2, 1165.1, 1172, 1183.6, 1204.2, 1244.2", \
            "1253.1, 1255.2, 1259.1, 1266, 1277.5, 1298.2, 1338.2", \
            "1457.7, 1459.8, 1463.6, 1470.5, 1482.1, 1502.7, 1542.7", \
            "1893.7, 1895.8, 1899.7, 1906.5, 1918.1, 1938.7, 1978.7" \
          ) ;
        }
        fall_transition ("pgen_1_delay") {
          values ( \
            "50.782, 52.547, 55.906, 63.38, 79.695, 117.73, 205.05", \
            "50.873, 52.447, 56.023, 63.429, 79.792, 117.72, 205.05", \
            "50.872, 52.458, 56.017, 63.427, 79.79, 117.72, 205.05", \
            "50.811, 52.579, 55.918, 63.376, 79.718, 117.75, 205.05", \
            "50.871, 52.455, 56.018, 63.427, 79.791, 117.72, 205.05", \
            "50.831, 52.406, 56.019, 63.414, 79.791, 117.72, 205.05", \
            "50.872, 52.459, 56.017, 63.427, 79.79, 117.72, 205.05" \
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
