library ("icon_drift_ss_100C_1v60_p040_nm025_l007d5") {
  /*
    Written by icon-drift corners --base ss --surrogate build/sample_ssff/surrogate_ss.npz -o models/samples/kit_points_ssff from build/sample_ssff/surrogate_ss.npz, which icon-drift train --base ss --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 --fit-set models/surrogate_ss.npz --grid kit -o build/sample_ssff/surrogate_ss.npz made, fitted on the fit shifts and time steps of icon-drift merge build/parts/ss/sky130_fd_sc_hd__inv_1.npz build/parts/ss/sky130_fd_sc_hd__nand3_1.npz build/parts/ss/sky130_fd_sc_hd__nor2_4.npz build/parts/ss/sky130_fd_sc_hd__a21oi_2.npz build/parts/ss/sky130_fd_sc_hd__o22ai_1.npz build/parts/ss/sky130_fd_sc_hd__mux2i_1.npz build/parts/ss/sky130_fd_sc_hd__xor2_1.npz -o models/surrogate_ss.npz, without check shifts. Shift dVthp +40 mV, dVthn -25 mV, dL +7.5 nm from the devices of the kit's ss section at 100 C and 1.6 V. Predicted by the per-point sensitivity field, not simulated at this shift.
  */
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 1.6;
  operating_conditions ("ss_100C_1v60") {
    process : 1;
    temperature : 100;
    voltage : 1.6;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "ss_100C_1v60";
  voltage_map ("VPWR", 1.6);
  voltage_map ("VSS", 0);
  voltage_map ("KAPWR", 1.6);
  voltage_map ("LOWLVPWR", 1.6);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.6);
  voltage_map ("VPWRIN", 1.6);
  lu_table_template ("driver_waveform_template") {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template ("del_7x7_e95bc117") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
    index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
  }
  lu_table_template ("del_7x7_c96bfb54") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
    index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
  }
  power_lut_template ("pwr_7x7_e95bc117") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
    index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
  }
  power_lut_template ("pwr_7x7_c96bfb54") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
    index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("0.01, 0.0281727, 0.0793701, 0.2236068, 0.6299605, 1.774768, 2.5, 5");
    index_2 ("0, 0.5, 1");
    values ("0, 0.008333333, 0.01666667", \
      "0, 0.02347724, 0.04695448", \
      "0, 0.06614171, 0.1322834", \
      "0, 0.186339, 0.372678", \
      "0, 0.5249671, 1.049934", \
      "0, 1.478974, 2.957947", \
      "0, 2.083333, 4.166667", \
      "0, 4.166667, 8.333333");
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
    cell_footprint : "sky130_fd_sc_hd__inv";
    cell_leakage_power : 0.004368337;
    leakage_power () {
      when : "!A";
      value : 0.008229597;
    }
    leakage_power () {
      when : "A";
      value : 0.0005070768;
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.002062083;
      rise_capacitance : 0.002062422;
      fall_capacitance : 0.002061743;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("0.0262654, 0.04004407, 0.07826906, 0.1910418, 0.5337847, 1.581403, 4.785781", \
            "0.03455733, 0.04787757, 0.08643127, 0.1998778, 0.543032, 1.590795, 4.795245", \
            "0.05976606, 0.0736886, 0.1115691, 0.2254273, 0.5692548, 1.617405, 4.821992", \
            "0.1103349, 0.1368433, 0.186081, 0.2994674, 0.6436817, 1.692446, 4.897402", \
            "0.2082899, 0.2597435, 0.354532, 0.5111831, 0.8555089, 1.90451, 5.109809", \
            "0.4088741, 0.503259, 0.6838549, 0.9841199, 1.455536, 2.504471, 5.709414", \
            "0.8644448, 1.023011, 1.344843, 1.911407, 2.811242, 4.201911, 7.402862");
        }
        cell_fall ("del_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("0.0140333, 0.0194961, 0.03480029, 0.08050595, 0.219844, 0.6459481, 1.949326", \
            "0.02055191, 0.02653875, 0.04209003, 0.0879362, 0.2273464, 0.6534505, 1.956823", \
            "0.0307042, 0.04172539, 0.062807, 0.1090875, 0.2485052, 0.6746745, 1.978024", \
            "0.04188757, 0.06229402, 0.1010183, 0.1679485, 0.3086478, 0.7344401, 2.037779", \
            "0.040142, 0.07901653, 0.1515665, 0.2741787, 0.4762444, 0.9043523, 2.206179", \
            "-0.02610697, 0.04749151, 0.1854442, 0.4153718, 0.7839559, 1.38112, 2.685332", \
            "-0.3127265, -0.1808372, 0.07502544, 0.5099395, 1.199744, 2.285214, 4.036387");
        }
        rise_transition ("del_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("0.01763308, 0.0342236, 0.08493534, 0.2400276, 0.7144539, 2.165657, 6.605049", \
            "0.01759478, 0.03422274, 0.08493623, 0.2400279, 0.7144462, 2.165689, 6.605192", \
            "0.02397118, 0.03630775, 0.08484517, 0.2400319, 0.7144411, 2.165734, 6.605156", \
            "0.04703114, 0.06239165, 0.09740043, 0.2398938, 0.7144565, 2.165653, 6.605258", \
            "0.0948848, 0.1231803, 0.1744842, 0.280354, 0.7141024, 2.165696, 6.605106", \
            "0.1852327, 0.242345, 0.3422041, 0.5011901, 0.8242693, 2.163915, 6.605013", \
            "0.3590748, 0.4632165, 0.6626371, 0.9769266, 1.450671, 2.445494, 6.599085");
        }
        fall_transition ("del_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("0.006837497, 0.01332554, 0.03318887, 0.09393417, 0.2797471, 0.8481519, 2.586838", \
            "0.008798996, 0.01394474, 0.03319049, 0.09392578, 0.2797346, 0.8482863, 2.587153", \
            "0.01689701, 0.02363894, 0.0385432, 0.09400223, 0.2798044, 0.8482632, 2.587364", \
            "0.03471622, 0.04614526, 0.06852052, 0.1133818, 0.2800596, 0.8482835, 2.587169", \
            "0.07381193, 0.09473216, 0.132874, 0.2011601, 0.3356868, 0.8488339, 2.587192", \
            "0.1573436, 0.1983833, 0.2694047, 0.3860948, 0.5886686, 0.9957035, 2.587982", \
            "0.3327793, 0.4129745, 0.555336, 0.7753261, 1.121488, 1.718432, 2.961196");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("0.00390303, 0.00410962, 0.004287946, 0.004374746, 0.004406447, 0.004416142, 0.004414509", \
            "0.003735839, 0.003894409, 0.00412089, 0.004293193, 0.004373755, 0.00440215, 0.004407295", \
            "0.003645215, 0.003734613, 0.003905982, 0.004134216, 0.004298813, 0.004372445, 0.004394924", \
            "0.003642428, 0.003674244, 0.003757992, 0.003926697, 0.004146685, 0.004298012, 0.004361524", \
            "0.003802582, 0.0037804, 0.003769446, 0.003813896, 0.003958624, 0.00415266, 0.004272223", \
            "0.004454288, 0.004340491, 0.004185649, 0.004027591, 0.003948097, 0.004014496, 0.00412594", \
            "0.006677898, 0.006356094, 0.005879536, 0.005310296, 0.004719841, 0.004286243, 0.004124736");
        }
        fall_power ("pwr_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("-0.001327464, -0.00117585, -0.001077613, -0.00104175, -0.001030312, -0.001025943, -0.001024979", \
            "-0.001540202, -0.001351261, -0.001165142, -0.001073398, -0.001040491, -0.001029578, -0.001026462", \
            "-0.001723458, -0.001575548, -0.001336396, -0.001151448, -0.001068632, -0.001039475, -0.001029455", \
            "-0.001782603, -0.001718237, -0.001552552, -0.001308687, -0.001137992, -0.001064091, -0.0010378", \
            "-0.00163275, -0.001646902, -0.001622434, -0.001485247, -0.001267543, -0.001119631, -0.001057082", \
            "-0.0009354431, -0.001049966, -0.001215676, -0.00135016, -0.001330869, -0.001190426, -0.001087754", \
            "0.001400371, 0.001127577, 0.0006449815, -7.196867e-06, -0.000620544, -0.0009483876, -0.001015229");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand3_1") {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__nand3";
    cell_leakage_power : 0.003306515;
    leakage_power () {
      when : "!A&!B&!C";
      value : 0.0006683389;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 0.001213965;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 0.001235402;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 0.008229508;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 0.00119909;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 0.006280037;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.00610465;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.001521127;
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.002062626;
      rise_capacitance : 0.002063096;
      fall_capacitance : 0.002062157;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.002018562;
      rise_capacitance : 0.002033297;
      fall_capacitance : 0.002003827;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.002013018;
      rise_capacitance : 0.002029117;
      fall_capacitance : 0.001996919;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A) | (!B) | (!C)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.03444996, 0.0461059, 0.0755745, 0.1538283, 0.3675693, 0.9557096, 2.576083", \
            "0.0422905, 0.05402268, 0.084128, 0.1631074, 0.3772696, 0.9655732, 2.585986", \
            "0.06766207, 0.07886094, 0.1088865, 0.1886259, 0.4035869, 0.9923119, 2.612942", \
            "0.1248067, 0.1443785, 0.1821607, 0.2619296, 0.4776496, 1.067198, 2.68828", \
            "0.2354673, 0.2732275, 0.3455825, 0.4674607, 0.6884992, 1.278559, 2.900217", \
            "0.4562224, 0.5267752, 0.6649216, 0.8988493, 1.261801, 1.877334, 3.498652", \
            "0.9341865, 1.056389, 1.304924, 1.744795, 2.440395, 3.480343, 5.190552");
        }
        cell_fall ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.03569269, 0.0475275, 0.07858277, 0.1624386, 0.3924996, 1.026041, 2.771752", \
            "0.04002106, 0.05221617, 0.08389377, 0.168251, 0.3985422, 1.032181, 2.777936", \
            "0.05580359, 0.06851738, 0.1003574, 0.185405, 0.4161857, 1.050085, 2.795931", \
            "0.08056726, 0.1020788, 0.146636, 0.2353051, 0.4666009, 1.100827, 2.846843", \
            "0.1014261, 0.13922, 0.2162854, 0.3574422, 0.610759, 1.244697, 2.990374", \
            "0.07373781, 0.1405029, 0.2764995, 0.5226578, 0.9399624, 1.6546, 3.397826", \
            "-0.1422316, -0.02808646, 0.2073965, 0.6386724, 1.36688, 2.557816, 4.556704");
        }
        rise_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.02629105, 0.04041623, 0.07932472, 0.1865731, 0.4821401, 1.29652, 3.541035", \
            "0.02629223, 0.04041365, 0.07932155, 0.1865819, 0.4821308, 1.29654, 3.541101", \
            "0.02959764, 0.04139013, 0.0792252, 0.1865891, 0.4821221, 1.29655, 3.541025", \
            "0.05585063, 0.06686641, 0.09256284, 0.1872004, 0.4821331, 1.296516, 3.540735", \
            "0.1123567, 0.1319525, 0.1700207, 0.2422948, 0.4879697, 1.296615, 3.540879", \
            "0.222464, 0.2620516, 0.3357982, 0.4572329, 0.6628884, 1.320361, 3.541085", \
            "0.43166, 0.5069601, 0.6548755, 0.8975664, 1.258843, 1.837105, 3.620467");
        }
        fall_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.0323438, 0.04728326, 0.08814521, 0.2003666, 0.5093352, 1.36063, 3.706558", \
            "0.03205554, 0.04718845, 0.08814102, 0.2003624, 0.5093355, 1.360591, 3.706557", \
            "0.03698946, 0.04944484, 0.08788802, 0.2003713, 0.5093363, 1.36058, 3.706515", \
            "0.05797963, 0.07392142, 0.1094102, 0.2046436, 0.5093579, 1.360676, 3.706478", \
            "0.1079882, 0.1318689, 0.1811577, 0.280982, 0.5312809, 1.360667, 3.706484", \
            "0.2102419, 0.252511, 0.3350298, 0.4834788, 0.7609897, 1.43701, 3.706684", \
            "0.4139523, 0.4902051, 0.639698, 0.8983362, 1.328036, 2.100064, 3.94476");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.04889594, 0.0597531, 0.08869412, 0.1668448, 0.3806917, 0.9689274, 2.589361", \
            "0.05688759, 0.0680161, 0.09736876, 0.1759378, 0.3900133, 0.9783516, 2.59884", \
            "0.08178519, 0.09291926, 0.122604, 0.2017475, 0.416365, 1.004982, 2.625605", \
            "0.1497427, 0.1645334, 0.1968217, 0.2757584, 0.4909242, 1.08008, 2.700939", \
            "0.2856788, 0.3138, 0.3737447, 0.4845851, 0.7026894, 1.29211, 2.913307", \
            "0.552642, 0.6059878, 0.7208497, 0.9330601, 1.280939, 1.892146, 3.512813", \
            "1.104806, 1.199971, 1.410488, 1.811989, 2.478925, 3.501249, 5.206892");
        }
        cell_fall ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.04735389, 0.05895042, 0.08979626, 0.173577, 0.403707, 1.037528, 2.784054", \
            "0.05266779, 0.06460231, 0.09593337, 0.1800931, 0.4104001, 1.044295, 2.790855", \
            "0.06724228, 0.07967301, 0.111464, 0.1962371, 0.4269723, 1.061069, 2.807715", \
            "0.09432159, 0.1119749, 0.1515839, 0.2402614, 0.4719428, 1.106643, 2.853533", \
            "0.1249722, 0.1567418, 0.2226309, 0.3473557, 0.5977652, 1.234218, 2.982156", \
            "0.1107913, 0.171638, 0.2948557, 0.5152212, 0.8889252, 1.590756, 3.342507", \
            "-0.0838295, 0.02621257, 0.2515376, 0.6560295, 1.320754, 2.393844, 4.34887");
        }
        rise_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.0365782, 0.05083361, 0.08997694, 0.1975649, 0.4935841, 1.308634, 3.553971", \
            "0.0365828, 0.05083479, 0.08997692, 0.1975652, 0.4935746, 1.308612, 3.553748", \
            "0.0370123, 0.05084725, 0.08995489, 0.1975661, 0.493584, 1.308633, 3.553699", \
            "0.0585179, 0.06919383, 0.09869845, 0.1978052, 0.4935899, 1.308654, 3.553914", \
            "0.1158635, 0.134327, 0.1718131, 0.2462569, 0.4984255, 1.308601, 3.553832", \
            "0.2319869, 0.2682389, 0.3387606, 0.4588863, 0.6660744, 1.331296, 3.553862", \
            "0.4465027, 0.5191051, 0.6628588, 0.9013702, 1.260511, 1.839599, 3.632526");
        }
        fall_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.03241133, 0.04727679, 0.08810307, 0.2003187, 0.5092879, 1.360568, 3.706439", \
            "0.03243229, 0.04728413, 0.08810522, 0.2003197, 0.509291, 1.360578, 3.706521", \
            "0.03527052, 0.04888532, 0.08825099, 0.2003247, 0.5093048, 1.360553, 3.706285", \
            "0.05216824, 0.06631947, 0.1018816, 0.2038957, 0.5093143, 1.360595, 3.706301", \
            "0.09735719, 0.115866, 0.1582961, 0.2559887, 0.5251127, 1.360617, 3.706441", \
            "0.2034006, 0.2321331, 0.2947122, 0.4205433, 0.6886042, 1.414281, 3.706435", \
            "0.4241097, 0.4742483, 0.5831331, 0.7870995, 1.153008, 1.894281, 3.872726");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.05714363, 0.06852068, 0.09837314, 0.1776331, 0.3924218, 0.9813214, 2.602097", \
            "0.06560118, 0.07708304, 0.1070678, 0.1864735, 0.40135, 0.9902803, 2.611072", \
            "0.09102487, 0.1026351, 0.1328865, 0.2125845, 0.4277124, 1.01678, 2.637622", \
            "0.1640366, 0.1770849, 0.207681, 0.2873006, 0.5027081, 1.092011, 2.712984", \
            "0.3170422, 0.3411728, 0.394743, 0.4985294, 0.7152531, 1.304492, 2.925543", \
            "0.6175119, 0.6628602, 0.7645013, 0.961791, 1.297901, 1.905377, 3.525434", \
            "1.228862, 1.310444, 1.497427, 1.870193, 2.513018, 3.520079, 5.220245");
        }
        cell_fall ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.05203938, 0.06363759, 0.0944945, 0.1783053, 0.4085033, 1.042533, 2.789614", \
            "0.05767874, 0.06961686, 0.1009693, 0.185148, 0.4155284, 1.049629, 2.796723", \
            "0.07163013, 0.08375545, 0.115528, 0.2003377, 0.4311439, 1.06543, 2.812615", \
            "0.09731638, 0.1123702, 0.1488933, 0.2364235, 0.4680469, 1.102844, 2.850248", \
            "0.1308833, 0.1554847, 0.2086514, 0.3197196, 0.5667633, 1.203188, 2.95151", \
            "0.1246381, 0.173983, 0.2751444, 0.4583985, 0.7888174, 1.481233, 3.233271", \
            "-0.08331089, 0.01675191, 0.2185718, 0.5721673, 1.14075, 2.08995, 4.017511");
        }
        rise_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.04646662, 0.06085774, 0.1000651, 0.2076833, 0.5038854, 1.319307, 3.564983", \
            "0.04646712, 0.06085599, 0.1000701, 0.2076776, 0.503872, 1.319325, 3.565041", \
            "0.0461045, 0.06052165, 0.1000775, 0.2076866, 0.5038915, 1.319289, 3.56503", \
            "0.06223023, 0.07333572, 0.1056037, 0.2075882, 0.5039143, 1.319321, 3.565045", \
            "0.1199871, 0.1375043, 0.1741136, 0.2502242, 0.5077208, 1.319288, 3.565053", \
            "0.2397168, 0.2732723, 0.3410474, 0.46022, 0.6687823, 1.340322, 3.56502", \
            "0.464659, 0.5315975, 0.6683719, 0.9025939, 1.261701, 1.842254, 3.641743");
        }
        fall_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.03242686, 0.04729839, 0.08814226, 0.2004118, 0.5095346, 1.361234, 3.708137", \
            "0.03244288, 0.04730322, 0.08814593, 0.2004134, 0.5095338, 1.361247, 3.708148", \
            "0.03372889, 0.04790789, 0.08820019, 0.2004152, 0.5095286, 1.361196, 3.708199", \
            "0.04511793, 0.05945193, 0.09715881, 0.2030172, 0.5095348, 1.361249, 3.708238", \
            "0.08047203, 0.09656769, 0.1369998, 0.2404062, 0.5234017, 1.361196, 3.708218", \
            "0.1773985, 0.2002131, 0.2519375, 0.3653499, 0.6434626, 1.410592, 3.708408", \
            "0.4196387, 0.4528307, 0.5318618, 0.6918444, 1.00958, 1.76646, 3.862315");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.004585106, 0.004746888, 0.004894598, 0.004978372, 0.005014248, 0.005026702, 0.00502656", \
            "0.004367521, 0.00454601, 0.004778031, 0.004949948, 0.005035817, 0.005070104, 0.005078024", \
            "0.004158825, 0.004282265, 0.004519966, 0.004792139, 0.004975245, 0.005059697, 0.00508852", \
            "0.004069328, 0.004118604, 0.004246446, 0.004502936, 0.004791573, 0.004976399, 0.005057368", \
            "0.004174462, 0.004168809, 0.004182843, 0.004272926, 0.004507035, 0.004779279, 0.004948041", \
            "0.004743923, 0.00467121, 0.004561447, 0.004446776, 0.004413263, 0.004553616, 0.004743378", \
            "0.006765124, 0.006551931, 0.006199863, 0.005739251, 0.005237857, 0.00484532, 0.004709081");
        }
        fall_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("-0.0002188358, -0.0001420933, -7.363757e-05, -3.900799e-05, -2.464721e-05, -1.887776e-05, -1.673615e-05", \
            "-0.0004239008, -0.0003047744, -0.0001680198, -7.941647e-05, -3.958316e-05, -2.472736e-05, -1.843655e-05", \
            "-0.0006460453, -0.0005335415, -0.0003500566, -0.0001774515, -8.088896e-05, -4.031732e-05, -2.457144e-05", \
            "-0.0007591794, -0.0007026176, -0.0005709937, -0.0003620695, -0.0001796373, -8.175386e-05, -4.018342e-05", \
            "-0.0006682608, -0.000668403, -0.0006424615, -0.0005386646, -0.000345295, -0.0001708987, -7.771199e-05", \
            "-8.647516e-05, -0.0001564325, -0.0002659337, -0.0003730338, -0.0003885602, -0.0002735078, -0.0001402483", \
            "0.002008037, 0.001819055, 0.001473361, 0.0009776245, 0.0004467685, 7.061682e-05, -5.165635e-05");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.006657983, 0.006686865, 0.006723964, 0.006760555, 0.006796726, 0.006834558, 0.006865489", \
            "0.006468108, 0.006532617, 0.006622525, 0.006708702, 0.006773076, 0.00682308, 0.006858622", \
            "0.006213572, 0.006286684, 0.006420911, 0.00658244, 0.00671273, 0.006795334, 0.006845466", \
            "0.006050713, 0.006090663, 0.00618752, 0.006370791, 0.006578514, 0.006728672, 0.006813124", \
            "0.006073789, 0.006080527, 0.0061084, 0.006195594, 0.006381891, 0.006588899, 0.006727363", \
            "0.006507808, 0.006475045, 0.006417628, 0.006354912, 0.006346693, 0.006455481, 0.006584727", \
            "0.008212295, 0.008110591, 0.007903287, 0.0075695, 0.007159156, 0.006809485, 0.006645285");
        }
        fall_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("-0.0001561993, -0.0001040196, -5.860921e-05, -3.316084e-05, -2.241798e-05, -1.836934e-05, -1.679256e-05", \
            "-0.0003201385, -0.000229825, -0.0001300177, -6.496233e-05, -3.448065e-05, -2.301023e-05, -1.862922e-05", \
            "-0.0005190073, -0.0004234022, -0.0002763088, -0.000142688, -6.754984e-05, -3.552127e-05, -2.298757e-05", \
            "-0.0006663971, -0.0006028043, -0.0004773641, -0.0002985789, -0.0001488678, -6.917296e-05, -3.613123e-05", \
            "-0.0007151324, -0.0006835255, -0.0006153819, -0.0004859821, -0.0003021007, -0.000148719, -6.873224e-05", \
            "-0.0004660293, -0.0004861276, -0.0005054477, -0.0004949108, -0.0004173187, -0.0002678097, -0.0001344228", \
            "0.001098307, 0.0009493827, 0.0006861857, 0.0003477534, 4.709499e-05, -0.0001162456, -0.0001216644");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.008282223, 0.008295657, 0.008324356, 0.00837509, 0.008447173, 0.008531156, 0.00861348", \
            "0.008150944, 0.008178441, 0.008224583, 0.008292966, 0.008375618, 0.008465173, 0.008549119", \
            "0.007973761, 0.008015119, 0.008093505, 0.008200655, 0.008316245, 0.008422363, 0.008513673", \
            "0.007828704, 0.007861297, 0.007937601, 0.0080721, 0.008232041, 0.008371483, 0.008479893", \
            "0.007819785, 0.007832903, 0.007871324, 0.007964374, 0.008125046, 0.008286866, 0.008415582", \
            "0.008193592, 0.008176407, 0.008147415, 0.008124976, 0.008151273, 0.008247923, 0.00833182", \
            "0.009822835, 0.009748245, 0.009586785, 0.009311154, 0.008964654, 0.008662406, 0.008486637");
        }
        fall_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("-0.0001561229, -0.0001044604, -5.795966e-05, -3.2899e-05, -2.180335e-05, -1.749583e-05, -1.616807e-05", \
            "-0.0003202901, -0.000230197, -0.0001302119, -6.48977e-05, -3.435315e-05, -2.27887e-05, -1.856056e-05", \
            "-0.0005196354, -0.0004241013, -0.0002771674, -0.0001430059, -6.707685e-05, -3.52492e-05, -2.286061e-05", \
            "-0.000669154, -0.0006049037, -0.0004790031, -0.0002992425, -0.0001491221, -6.939038e-05, -3.582322e-05", \
            "-0.0007389273, -0.0007032028, -0.0006294242, -0.0004945433, -0.0003056152, -0.0001502895, -6.941549e-05", \
            "-0.0005969401, -0.0005985351, -0.0005905825, -0.0005500905, -0.0004465822, -0.0002805303, -0.0001384326", \
            "0.0006596587, 0.0005478835, 0.0003543459, 0.0001131081, -9.076267e-05, -0.0001814405, -0.0001452536");
        }
      }
    }
  }
}
