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
      min_pulse_width_high : 313.8 ;
      min_pulse_width_low : 308.96 ;
      internal_power () {
        rise_power ("dftspc_1_input_energy") {
          values ("0.00065385, 0.0006644, 0.00065843, 0.00066523, 0.00069487, 0.0007379, 0.00079522") ;
        }
        fall_power ("dftspc_1_input_energy") {
          values ("0.0015312, 0.0015324, 0.0015308, 0.001525, 0.00152, 0.0015217, 0.0015393") ;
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
          values ("0.0012592, 0.0012422, 0.0012371, 0.0012284, 0.0012193, 0.0012089, 0.0012068") ;
        }
        fall_power ("dftspc_1_input_energy") {
          values ("0.0015094, 0.0015108, 0.0015078, 0.0015064, 0.0015013, 0.0014868, 0.001471") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint ("dftspc_1_constraint") {
          values ( \
            "6.4381, -68.085, -547.09", \
            "78.637, 2.2286, -487.97", \
            "597.31, 514.97, -28.111" \
          ) ;
        }
        fall_constraint ("dftspc_1_constraint") {
          values ( \
            "215.01, 267.72, 693.86", \
            "277.55, 329.84, 756.21", \
            "829.77, 871.09, 1166" \
          ) ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint ("dftspc_1_constraint") {
          values ( \
            "2.2166, 74.076, 560.5", \
            "-69.103, 5.5529, 501.27", \
            "-549.53, -484.49, 45.271" \
          ) ;
        }
        fall_constraint ("dftspc_1_constraint") {
          values ( \
            "-194.68, -236.58, -665.92", \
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
      max_capacitance : 0.049 ;
      internal_power () {
        related_pin : "CLK" ;
        rise_power ("dftspc_1_energy") {
          values ( \
            "0.00051711, 0.00051969, 0.00052346, 0.00052647, 0.00052461, 0.00051603, 0.0005002", \
            "0.00048594, 0.00048854, 0.00049242, 0.00049644, 0.00049725, 0.00049098, 0.00047647", \
            "0.00048159, 0.00048393, 0.00048728, 0.00049123, 0.00049416, 0.00049113, 0.0004808", \
            "0.00047016, 0.00047198, 0.00047479, 0.00047842, 0.00048196, 0.00048271, 0.00047443", \
            "0.00045804, 0.00045978, 0.00046247, 0.00046638, 0.00047022, 0.00047511, 0.00047195", \
            "0.00044768, 0.00044924, 0.00045194, 0.0004559, 0.00046084, 0.00046515, 0.00046448", \
            "0.00045069, 0.00045222, 0.00045465, 0.00045897, 0.00046269, 0.00046705, 0.00046794" \
          ) ;
        }
        fall_power ("dftspc_1_energy") {
          values ( \
            "0.0013726, 0.0013759, 0.0013817, 0.0013895, 0.001397, 0.0013998, 0.0013998", \
            "0.0013485, 0.0013519, 0.0013577, 0.0013657, 0.0013735, 0.0013766, 0.0013761", \
            "0.0013382, 0.0013415, 0.0013471, 0.0013549, 0.0013626, 0.0013657, 0.0013644", \
            "0.001326, 0.0013293, 0.0013349, 0.0013424, 0.00135, 0.001353, 0.0013506", \
            "0.0013068, 0.00131, 0.0013154, 0.0013227, 0.00133, 0.001333, 0.0013299", \
            "0.0012874, 0.0012904, 0.0012956, 0.0013025, 0.0013094, 0.0013131, 0.0013112", \
            "0.0012637, 0.0012666, 0.0012714, 0.0012781, 0.0012856, 0.0012914, 0.0012925" \
          ) ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise ("dftspc_1_delay") {
          values ( \
            "153.83, 158.32, 167.48, 185.85, 223.81, 305.08, 479.63", \
            "163.51, 167.98, 177.19, 195.57, 233.64, 315, 489.55", \
            "182.17, 186.65, 195.82, 214.21, 252.36, 333.88, 508.5", \
            "221.21, 225.65, 234.82, 253.19, 291.37, 373.03, 547.84", \
            "305.72, 310.17, 319.35, 337.73, 375.95, 457.7, 632.66", \
            "489.91, 494.42, 503.62, 522.03, 560.23, 641.99, 817.06", \
            "849.97, 856.08, 867.65, 888.12, 926.79, 1007.8, 1182" \
          ) ;
        }
        rise_transition ("dftspc_1_delay") {
          values ( \
            "80.499, 88.583, 107.18, 148.95, 242.33, 448.55, 893.69", \
            "80.373, 88.558, 107.15, 148.95, 242.32, 448.54, 893.61", \
            "80.526, 88.645, 107.26, 148.96, 242.32, 448.62, 893.8", \
            "80.552, 88.756, 107.33, 149.04, 242.33, 448.54, 893.63", \
            "80.984, 89.117, 107.62, 149.16, 242.35, 448.6, 893.79", \
            "83.719, 91.299, 109.03, 149.84, 242.52, 448.54, 893.68", \
            "127.85, 132.08, 143.22, 173.54, 254.13, 451.49, 894.15" \
          ) ;
        }
        cell_fall ("dftspc_1_delay") {
          values ( \
            "231.37, 235.13, 243.17, 259.98, 295.33, 370.82, 532.23", \
            "242.41, 246.15, 254.23, 271.03, 306.41, 381.91, 543.32", \
            "266.25, 270.02, 278.08, 294.87, 330.26, 405.78, 567.15", \
            "315.21, 318.99, 327.05, 343.85, 379.24, 454.77, 616.11", \
            "413.11, 416.9, 424.94, 441.74, 477.13, 552.67, 714", \
            "609.72, 613.48, 621.53, 638.3, 673.69, 749.29, 910.67", \
            "991.57, 995.34, 1003.3, 1020.1, 1055.5, 1131.2, 1292.7" \
          ) ;
        }
        fall_transition ("dftspc_1_delay") {
          values ( \
            "60.565, 68.644, 86.557, 125, 207.62, 385.79, 767.32", \
            "60.713, 68.776, 86.683, 125.17, 207.8, 385.95, 767.47", \
            "60.696, 68.899, 86.805, 125.29, 207.96, 386.1, 767.6", \
            "60.927, 68.974, 86.901, 125.4, 208.06, 386.19, 767.7", \
            "60.948, 69.015, 86.971, 125.51, 208.15, 386.28, 767.81", \
            "60.932, 69.122, 87.068, 125.57, 208.26, 386.38, 767.88", \
            "61.201, 69.283, 87.195, 125.7, 208.35, 386.46, 767.97" \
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
          values ("-0.00020119, -0.00021201, -0.00021943, -0.00021992, -0.00022261, -0.00022273, -0.00022167") ;
        }
        fall_power ("dlp_1_input_energy") {
          values ("0.00024965, 0.00025261, 0.00025196, 0.00025152, 0.00025144, 0.00025002, 0.0002491") ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_type : setup_falling ;
        rise_constraint ("dlp_1_constraint") {
          values ( \
            "158.84, 216.03, 853.68", \
            "231.64, 288.3, 902.87", \
            "921.89, 964.27, 1512.9" \
          ) ;
        }
        fall_constraint ("dlp_1_constraint") {
          values ( \
            "148, 105.52, 56.007", \
            "210.5, 169.53, 118.84", \
            "729.46, 685.55, 568.21" \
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
            "-723.09, -678.86, -567.11" \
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
          values ("0.00013123, 0.00011609, 0.00010028, 0.000084706, 0.000073379, 0.000069076, 0.000077084") ;
        }
        fall_power ("dlp_1_input_energy") {
          values ("0.0009664, 0.00096022, 0.00095407, 0.00094799, 0.00094337, 0.00094727, 0.00096934") ;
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
            "0.0015023, 0.0015047, 0.0015069, 0.0015107, 0.0015132, 0.0015136, 0.0015063", \
            "0.0014787, 0.0014812, 0.0014833, 0.001487, 0.0014896, 0.0014892, 0.0014829", \
            "0.0014623, 0.0014646, 0.0014667, 0.0014704, 0.0014722, 0.0014716, 0.0014653", \
            "0.001445, 0.0014471, 0.0014488, 0.001452, 0.0014537, 0.0014534, 0.001449", \
            "0.0014238, 0.0014257, 0.0014269, 0.0014295, 0.0014315, 0.0014303, 0.0014257", \
            "0.0014121, 0.0014134, 0.001414, 0.0014162, 0.0014176, 0.0014176, 0.0014134", \
            "0.0014303, 0.0014306, 0.0014296, 0.0014299, 0.0014302, 0.0014292, 0.0014245" \
          ) ;
        }
        fall_power ("dlp_1_energy") {
          values ( \
            "0.0015077, 0.0015103, 0.0015146, 0.0015208, 0.0015276, 0.0015329, 0.0015355", \
            "0.0014943, 0.0014969, 0.0015012, 0.0015074, 0.0015142, 0.0015196, 0.0015222", \
            "0.0014771, 0.0014797, 0.001484, 0.0014902, 0.001497, 0.0015023, 0.0015049", \
            "0.0014533, 0.0014559, 0.0014602, 0.0014664, 0.0014731, 0.0014784, 0.001481", \
            "0.0014307, 0.0014333, 0.0014376, 0.0014437, 0.0014503, 0.0014555, 0.0014583", \
            "0.0014132, 0.0014157, 0.0014199, 0.0014257, 0.0014319, 0.0014371, 0.0014402", \
            "0.0014103, 0.0014125, 0.0014162, 0.0014213, 0.001427, 0.0014322, 0.0014358" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power ("dlp_1_energy") {
          values ( \
            "0.0012176, 0.0012196, 0.0012213, 0.0012247, 0.0012271, 0.001227, 0.0012211", \
            "0.0012109, 0.0012129, 0.0012146, 0.0012179, 0.0012204, 0.0012202, 0.0012146", \
            "0.0012056, 0.0012076, 0.0012093, 0.0012129, 0.0012148, 0.0012143, 0.0012095", \
            "0.0012009, 0.0012029, 0.0012045, 0.0012079, 0.0012103, 0.001211, 0.0012046", \
            "0.0011967, 0.0011986, 0.0012, 0.0012028, 0.0012049, 0.0012049, 0.0011999", \
            "0.0011912, 0.0011927, 0.0011936, 0.0011959, 0.0011975, 0.0011985, 0.0011936", \
            "0.0011935, 0.0011942, 0.001194, 0.0011951, 0.0011959, 0.0011954, 0.0011912" \
          ) ;
        }
        fall_power ("dlp_1_energy") {
          values ( \
            "0.0016053, 0.0016078, 0.0016122, 0.0016185, 0.0016254, 0.0016307, 0.0016334", \
            "0.0016114, 0.0016139, 0.0016183, 0.0016245, 0.0016314, 0.0016368, 0.0016395", \
            "0.0016119, 0.0016144, 0.0016188, 0.001625, 0.0016319, 0.0016374, 0.0016402", \
            "0.0016095, 0.0016119, 0.0016163, 0.0016223, 0.0016289, 0.0016344, 0.0016374", \
            "0.0016053, 0.0016075, 0.0016113, 0.0016165, 0.0016224, 0.0016278, 0.0016316", \
            "0.0015927, 0.0015943, 0.0015974, 0.0016018, 0.0016071, 0.0016127, 0.0016175", \
            "0.0015798, 0.0015807, 0.0015829, 0.0015862, 0.0015908, 0.001596, 0.0016011" \
          ) ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise ("dlp_1_delay") {
          values ( \
            "165.93, 173.32, 186.49, 209.16, 250.76, 333.34, 508.92", \
            "174.14, 181.52, 194.67, 217.34, 258.94, 341.54, 517.04", \
            "191.83, 199.23, 212.41, 235.08, 276.69, 359.28, 534.9", \
            "230.56, 237.96, 251.11, 273.79, 315.41, 398.02, 573.65", \
            "315.11, 322.53, 335.73, 358.45, 400.1, 482.76, 658.44", \
            "499.63, 507.28, 520.75, 543.62, 585.31, 667.97, 843.62", \
            "865.66, 878.34, 898.69, 928.01, 972.78, 1055.5, 1230.8" \
          ) ;
        }
        rise_transition ("dlp_1_delay") {
          values ( \
            "75.886, 83.19, 99.885, 137.49, 223.05, 422.16, 864.8", \
            "75.899, 83.272, 99.912, 137.51, 223.06, 422.3, 864.71", \
            "75.905, 83.305, 99.916, 137.51, 223.11, 422.28, 864.89", \
            "76.153, 83.546, 100.17, 137.76, 223.25, 422.38, 864.93", \
            "76.895, 84.232, 100.77, 138.18, 223.47, 422.4, 864.79", \
            "81.623, 87.949, 103.16, 139.4, 223.9, 422.61, 864.97", \
            "144.78, 147.32, 153.64, 174.25, 239.91, 425.89, 864.76" \
          ) ;
        }
        cell_fall ("dlp_1_delay") {
          values ( \
            "241.08, 247.82, 260.54, 283.62, 323.47, 399.97, 561.64", \
            "250.46, 257.2, 269.92, 293, 332.85, 409.35, 571.02", \
            "270.34, 277.08, 289.8, 312.88, 352.73, 429.22, 590.9", \
            "313.55, 320.28, 333, 356.07, 395.92, 472.42, 634.1", \
            "407.27, 414.01, 426.72, 449.8, 489.64, 566.13, 727.82", \
            "596.82, 603.56, 616.27, 639.33, 679.16, 755.65, 917.34", \
            "946.5, 953.23, 965.92, 988.93, 1028.8, 1105.4, 1267.2" \
          ) ;
        }
        fall_transition ("dlp_1_delay") {
          values ( \
            "63.973, 72.899, 91.944, 127.31, 199.89, 366.34, 744.7", \
            "63.994, 72.911, 91.954, 127.31, 199.89, 366.34, 744.7", \
            "63.993, 72.911, 91.954, 127.31, 199.89, 366.34, 744.7", \
            "64.006, 72.919, 91.953, 127.32, 199.9, 366.33, 744.75", \
            "64.014, 72.824, 91.929, 127.34, 199.89, 366.34, 744.7", \
            "63.985, 72.93, 91.98, 127.36, 199.92, 366.36, 744.73", \
            "64.163, 73.06, 92.061, 127.45, 200.19, 366.8, 745.11" \
          ) ;
        }
      }
      timing () {
        related_pin : "D" ;
        timing_type : combinational ;
        timing_sense : positive_unate ;
        cell_rise ("dlp_1_delay") {
          values ( \
            "185.16, 192.49, 205.57, 228.17, 269.82, 352.34, 527.84", \
            "194.54, 201.87, 214.94, 237.55, 279.19, 361.72, 537.24", \
            "214.91, 222.23, 235.32, 257.92, 299.56, 382.08, 557.68", \
            "257.9, 265.2, 278.29, 300.88, 342.52, 425.06, 600.66", \
            "348.95, 356.26, 369.33, 391.91, 433.54, 516.08, 691.63", \
            "543.4, 550.72, 563.77, 586.35, 627.96, 710.49, 886.13", \
            "947.73, 956.74, 971.97, 996.19, 1038.1, 1120.5, 1295.9" \
          ) ;
        }
        rise_transition ("dlp_1_delay") {
          values ( \
            "75.519, 82.864, 99.59, 137.29, 222.95, 422.15, 864.61", \
            "75.505, 82.895, 99.555, 137.31, 222.95, 422.16, 864.65", \
            "75.587, 82.962, 99.659, 137.42, 222.96, 422.13, 864.83", \
            "75.568, 82.975, 99.635, 137.4, 222.96, 422.02, 864.66", \
            "75.643, 83.043, 99.725, 137.49, 222.97, 422.16, 864.68", \
            "76.042, 83.367, 99.931, 137.53, 222.97, 421.94, 864.35", \
            "100.33, 104.9, 116.47, 147.35, 226.24, 422.21, 864.42" \
          ) ;
        }
        cell_fall ("dlp_1_delay") {
          values ( \
            "206.18, 212.92, 225.64, 248.73, 288.6, 365.1, 526.77", \
            "214.43, 221.17, 233.89, 256.98, 296.85, 373.35, 535.02", \
            "232.08, 238.82, 251.54, 274.62, 314.5, 391, 552.68", \
            "268.91, 275.65, 288.36, 311.44, 351.31, 427.8, 589.5", \
            "345.99, 352.72, 365.4, 388.44, 428.29, 504.78, 666.52", \
            "507.02, 513.76, 526.43, 549.46, 589.29, 665.78, 827.54", \
            "796.12, 805.69, 822.62, 850.64, 894.26, 971.8, 1133.3" \
          ) ;
        }
        fall_transition ("dlp_1_delay") {
          values ( \
            "64.029, 72.949, 91.979, 127.37, 199.93, 366.34, 744.7", \
            "64.025, 72.95, 91.981, 127.37, 199.93, 366.35, 744.74", \
            "64.029, 72.915, 91.984, 127.37, 199.94, 366.34, 744.75", \
            "63.991, 72.914, 91.983, 127.39, 199.94, 366.33, 744.76", \
            "64.159, 72.996, 91.997, 127.49, 200, 366.35, 744.76", \
            "64.932, 73.588, 92.35, 127.69, 200.05, 366.34, 744.7", \
            "98.454, 106.39, 123.49, 153.66, 216.38, 372.11, 745.47" \
          ) ;
        }
      }
    }
  }
  cell ("pgen_1") {
    area : 45.0432 ;
    cell_leakage_power : 0.029386 ;
    leakage_power () {
      when : "!CLK" ;
      value : 0.020441 ;
    }
    leakage_power () {
      when : "CLK" ;
      value : 0.038331 ;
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
      capacitance : 0.0061484 ;
      rise_capacitance : 0.0061484 ;
      fall_capacitance : 0.0060873 ;
      clock : true ;
      min_pulse_width_high : 1260.9 ;
      min_pulse_width_low : 581.09 ;
      internal_power () {
        rise_power ("pgen_1_input_energy") {
          values ("0, 0, 0, 0, 0, 0, 0") ;
        }
        fall_power ("pgen_1_input_energy") {
          values ("0.0059039, 0.0059158, 0.0059112, 0.0058965, 0.005874, 0.0058506, 0.0058425") ;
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
            "0.0045474, 0.0045614, 0.0045875, 0.0046296, 0.0046921, 0.0047847, 0.0049388", \
            "0.0045206, 0.0045346, 0.0045606, 0.0046026, 0.0046649, 0.0047563, 0.0049126", \
            "0.0044896, 0.0045036, 0.0045298, 0.0045719, 0.004634, 0.004726, 0.0048806", \
            "0.0044494, 0.0044636, 0.0044899, 0.0045321, 0.0045933, 0.0046862, 0.0048381", \
            "0.004393, 0.0044071, 0.0044332, 0.0044751, 0.004536, 0.0046312, 0.0047795", \
            "0.004308, 0.0043221, 0.0043486, 0.0043917, 0.0044551, 0.0045545, 0.0046985", \
            "0.0040958, 0.0041137, 0.0041472, 0.0042033, 0.0042898, 0.0044106, 0.004575" \
          ) ;
        }
        fall_power ("pgen_1_energy") {
          values ( \
            "0.0041221, 0.0041157, 0.0041043, 0.0040865, 0.0040586, 0.0040067, 0.0038922", \
            "0.0041215, 0.0041151, 0.0041037, 0.0040859, 0.0040581, 0.0040062, 0.0038918", \
            "0.004124, 0.0041176, 0.0041061, 0.0040882, 0.0040602, 0.0040081, 0.0038937", \
            "0.0041328, 0.0041261, 0.0041143, 0.0040958, 0.0040671, 0.0040144, 0.0038996", \
            "0.0041553, 0.0041482, 0.0041356, 0.0041158, 0.0040853, 0.0040307, 0.0039148", \
            "0.0042072, 0.0041992, 0.0041844, 0.0041609, 0.0041252, 0.0040655, 0.003946", \
            "0.0044114, 0.0043976, 0.0043722, 0.0043308, 0.0042659, 0.0041713, 0.0040303" \
          ) ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise ("pgen_1_delay") {
          values ( \
            "152.12, 154.89, 160.15, 169.04, 183.24, 206.87, 251.65", \
            "160.99, 163.75, 169, 177.91, 192.09, 215.72, 260.52", \
            "179.05, 181.81, 187.07, 195.97, 210.15, 233.77, 278.57", \
            "217.88, 220.66, 225.92, 234.8, 248.98, 272.58, 317.36", \
            "302.42, 305.2, 310.44, 319.32, 333.49, 357.1, 401.87", \
            "486.24, 489.1, 494.52, 503.62, 517.98, 541.68, 586.46", \
            "842.71, 847.83, 857.27, 872.28, 893.82, 923.1, 969.69" \
          ) ;
        }
        rise_transition ("pgen_1_delay") {
          values ( \
            "65.848, 67.626, 71.267, 78.548, 95.006, 136.32, 238.85", \
            "65.785, 67.616, 71.231, 78.592, 95.087, 136.24, 238.82", \
            "65.826, 67.625, 71.259, 78.566, 95.053, 136.31, 238.82", \
            "65.854, 67.63, 71.276, 78.568, 95.045, 136.38, 238.87", \
            "66.052, 67.852, 71.515, 78.835, 95.217, 136.49, 238.88", \
            "71.429, 72.708, 75.567, 81.894, 97.121, 137.33, 239.1", \
            "134.58, 135.35, 136.31, 138.12, 143.53, 167.55, 251.71" \
          ) ;
        }
        cell_fall ("pgen_1_delay") {
          values ( \
            "1389.6, 1391.6, 1395.6, 1402.6, 1414.5, 1435.9, 1477.7", \
            "1398.1, 1400.2, 1404.2, 1411.2, 1423.1, 1444.4, 1486.3", \
            "1417.3, 1419.4, 1423.4, 1430.4, 1442.3, 1463.7, 1505.5", \
            "1460, 1462.1, 1466.1, 1473.1, 1485, 1506.3, 1548.2", \
            "1554.1, 1556.2, 1560.2, 1567.2, 1579.1, 1600.4, 1642.2", \
            "1758.7, 1760.8, 1764.8, 1771.8, 1783.7, 1805, 1846.8", \
            "2194.6, 2196.7, 2200.7, 2207.7, 2219.6, 2241, 2282.8" \
          ) ;
        }
        fall_transition ("pgen_1_delay") {
          values ( \
            "50.445, 52.25, 55.718, 63.38, 80.306, 120.09, 211.85", \
            "50.54, 52.33, 55.738, 63.367, 80.357, 120.11, 211.84", \
            "50.511, 52.283, 55.745, 63.388, 80.313, 120.09, 211.85", \
            "50.601, 52.17, 55.866, 63.425, 80.42, 120.1, 211.84", \
            "50.415, 52.236, 55.732, 63.373, 80.316, 120.1, 211.85", \
            "50.424, 52.241, 55.728, 63.376, 80.314, 120.1, 211.85", \
            "50.549, 52.157, 55.847, 63.397, 80.407, 120.1, 211.84" \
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
