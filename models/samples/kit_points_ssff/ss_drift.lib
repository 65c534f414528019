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
    cell_leakage_power : 0.004353702;
    leakage_power () {
      when : "!A";
      value : 0.008229655;
    }
    leakage_power () {
      when : "A";
      value : 0.0004777497;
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
      capacitance : 0.002062537;
      rise_capacitance : 0.002062883;
      fall_capacitance : 0.002062191;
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
          values ("0.02637441, 0.04022742, 0.07865976, 0.192043, 0.536641, 1.589921, 4.811654", \
            "0.03466054, 0.04805284, 0.0868142, 0.2008752, 0.5458852, 1.599319, 4.821093", \
            "0.05989877, 0.07385363, 0.111943, 0.2264166, 0.5721065, 1.625929, 4.847849", \
            "0.1105721, 0.1371302, 0.1864676, 0.3004463, 0.6465186, 1.700968, 4.923264", \
            "0.2086876, 0.2602608, 0.3552509, 0.512215, 0.8583346, 1.913008, 5.135637", \
            "0.4095276, 0.5041305, 0.6851618, 0.9860758, 1.458485, 2.512939, 5.735197", \
            "0.865683, 1.024538, 1.347069, 1.915014, 2.816814, 4.21056, 7.428606");
        }
        cell_fall ("del_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("0.01403769, 0.01949941, 0.03480198, 0.08050675, 0.2198471, 0.6459443, 1.949329", \
            "0.0205583, 0.0265436, 0.04209322, 0.08793772, 0.2273486, 0.6534467, 1.956827", \
            "0.0307142, 0.04173327, 0.06281051, 0.1090899, 0.248506, 0.6746749, 1.978045", \
            "0.04189862, 0.06230323, 0.1010228, 0.1679452, 0.3086488, 0.7344459, 2.037775", \
            "0.04013873, 0.0790167, 0.151565, 0.2741684, 0.4762225, 0.9043469, 2.206183", \
            "-0.026231, 0.04740682, 0.1854, 0.4153348, 0.783899, 1.381053, 2.685314", \
            "-0.313371, -0.1813544, 0.07469994, 0.5097671, 1.1996, 2.285025, 4.036227");
        }
        rise_transition ("del_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("0.0177329, 0.03440992, 0.08539503, 0.2413262, 0.7183095, 2.177348, 6.640743", \
            "0.01769447, 0.0344097, 0.08539701, 0.2413281, 0.7183082, 2.177363, 6.6407", \
            "0.02402191, 0.03646374, 0.08531155, 0.2413256, 0.7183023, 2.177362, 6.640711", \
            "0.04715644, 0.06255112, 0.09775235, 0.2411809, 0.7183179, 2.177366, 6.640808", \
            "0.09518742, 0.1235292, 0.1749146, 0.2813533, 0.717929, 2.177362, 6.64068", \
            "0.1858217, 0.2431079, 0.3431828, 0.5024181, 0.8272814, 2.175589, 6.640729", \
            "0.3602439, 0.4646444, 0.6646626, 0.9797319, 1.454235, 2.454719, 6.634877");
        }
        fall_transition ("del_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("0.00683759, 0.01332521, 0.03319075, 0.0939409, 0.2797679, 0.84828, 2.587038", \
            "0.00879556, 0.01394115, 0.03318913, 0.09393578, 0.2797609, 0.8482955, 2.587313", \
            "0.01688981, 0.02363213, 0.03854338, 0.09401119, 0.2798142, 0.8482693, 2.587465", \
            "0.03470503, 0.04613219, 0.06850892, 0.1133856, 0.2800837, 0.8483147, 2.587328", \
            "0.07382031, 0.09473131, 0.1328612, 0.2011482, 0.335716, 0.8488958, 2.587326", \
            "0.157464, 0.1984855, 0.2694556, 0.3860955, 0.5886602, 0.9958028, 2.588144", \
            "0.333274, 0.4134393, 0.5557202, 0.7755309, 1.121524, 1.718442, 2.961484");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("0.003904557, 0.004111166, 0.004289509, 0.004376276, 0.004408043, 0.004417651, 0.004415663", \
            "0.003737442, 0.003895866, 0.004122367, 0.004294608, 0.004375265, 0.004403587, 0.004408484", \
            "0.003646791, 0.003736057, 0.003907654, 0.004135802, 0.004300355, 0.004373948, 0.004396178", \
            "0.003644097, 0.003675871, 0.003759482, 0.003928132, 0.004147785, 0.004299541, 0.004362877", \
            "0.003804425, 0.003782232, 0.003771235, 0.003815421, 0.003959986, 0.004154039, 0.004273786", \
            "0.004456658, 0.004342941, 0.004188125, 0.004029784, 0.003949685, 0.00401583, 0.004126946", \
            "0.006681437, 0.006359822, 0.005883595, 0.005314485, 0.00472312, 0.004288002, 0.004126149");
        }
        fall_power ("pwr_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("-0.001327116, -0.00117582, -0.001078135, -0.001042555, -0.001031197, -0.001026824, -0.001025833", \
            "-0.001539871, -0.001350703, -0.001165026, -0.001073117, -0.001041396, -0.001030427, -0.001027342", \
            "-0.001723455, -0.001575121, -0.001335581, -0.001151652, -0.0010692, -0.001040419, -0.001030237", \
            "-0.001783222, -0.001718443, -0.00155201, -0.001307959, -0.001137963, -0.001064559, -0.00103856", \
            "-0.001634203, -0.001648155, -0.001623084, -0.001484917, -0.001266968, -0.001119709, -0.001057738", \
            "-0.0009379625, -0.001052784, -0.001218456, -0.00135203, -0.001331247, -0.001190226, -0.001088032", \
            "0.001396594, 0.00112264, 0.0006384667, -1.425563e-05, -0.0006258474, -0.0009507681, -0.001016075");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand3_1") {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__nand3";
    cell_leakage_power : 0.00329554;
    leakage_power () {
      when : "!A&!B&!C";
      value : 0.0006684043;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 0.001213983;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 0.001235458;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 0.00822954;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 0.001199106;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 0.006279992;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.006104642;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.001433193;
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
      capacitance : 0.00206307;
      rise_capacitance : 0.00206335;
      fall_capacitance : 0.002062791;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.0020192;
      rise_capacitance : 0.002033917;
      fall_capacitance : 0.002004483;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.002013685;
      rise_capacitance : 0.002029738;
      fall_capacitance : 0.001997632;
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
          values ("0.03460449, 0.04632391, 0.07595412, 0.1546365, 0.3695462, 0.9608843, 2.590123", \
            "0.04243573, 0.0542335, 0.08450294, 0.1639135, 0.3792468, 0.9707572, 2.600057", \
            "0.06781136, 0.07905883, 0.1092507, 0.1894226, 0.4055491, 0.9975087, 2.626967", \
            "0.125078, 0.1446859, 0.1825413, 0.2627117, 0.479607, 1.072383, 2.702272", \
            "0.2359352, 0.2737809, 0.3462939, 0.46842, 0.6904401, 1.283704, 2.914248", \
            "0.4569906, 0.5277177, 0.6661934, 0.9006563, 1.264355, 1.882448, 3.512591", \
            "0.9355708, 1.05801, 1.307086, 1.748, 2.445225, 3.487362, 5.204456");
        }
        cell_fall ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.03570458, 0.04753654, 0.07858778, 0.1624368, 0.3924849, 1.025984, 2.771609", \
            "0.04003781, 0.05223087, 0.08390311, 0.1682516, 0.3985264, 1.032131, 2.777788", \
            "0.05582676, 0.06853339, 0.1003723, 0.1854108, 0.4161759, 1.050035, 2.795789", \
            "0.08059282, 0.1021064, 0.1466652, 0.2353178, 0.4665917, 1.100779, 2.846682", \
            "0.1014336, 0.1392334, 0.2163087, 0.3574763, 0.6107544, 1.244653, 2.990241", \
            "0.07362259, 0.140414, 0.2764518, 0.5226556, 0.9400029, 1.654551, 3.39768", \
            "-0.1428606, -0.02863432, 0.2069838, 0.6384231, 1.366796, 2.557868, 4.556531");
        }
        rise_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.02643843, 0.04063651, 0.0797609, 0.1875991, 0.4847538, 1.303639, 3.560093", \
            "0.02643616, 0.0406385, 0.07975892, 0.1876093, 0.4847509, 1.303624, 3.560241", \
            "0.02970327, 0.04158551, 0.07966803, 0.1875989, 0.4847557, 1.303639, 3.560317", \
            "0.05599616, 0.06703261, 0.09288027, 0.1881881, 0.4847634, 1.303643, 3.560156", \
            "0.1126894, 0.1323172, 0.170455, 0.242995, 0.490445, 1.303677, 3.560203", \
            "0.2231455, 0.2628484, 0.3367651, 0.4584248, 0.6647085, 1.326878, 3.560054", \
            "0.433004, 0.5085505, 0.6568672, 0.900216, 1.262199, 1.841995, 3.638575");
        }
        fall_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.03234582, 0.04728455, 0.08814347, 0.2003609, 0.5093172, 1.360609, 3.706395", \
            "0.03205856, 0.04719008, 0.088141, 0.2003565, 0.5093262, 1.360553, 3.706437", \
            "0.03697568, 0.04943639, 0.08788219, 0.2003678, 0.5093313, 1.360515, 3.706479", \
            "0.05796246, 0.07390516, 0.1093867, 0.204618, 0.5093383, 1.360635, 3.70646", \
            "0.107992, 0.1318659, 0.1811467, 0.2809723, 0.5312309, 1.360622, 3.706239", \
            "0.210363, 0.2526157, 0.3351011, 0.4835053, 0.7609987, 1.436888, 3.706556", \
            "0.4145007, 0.4907068, 0.6401313, 0.8986475, 1.32819, 2.100138, 3.944442");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.04913221, 0.06004704, 0.08914264, 0.1677128, 0.382711, 0.9741149, 2.603293", \
            "0.05711946, 0.06830522, 0.09781402, 0.176804, 0.3920357, 0.9835396, 2.61269", \
            "0.0820071, 0.09320102, 0.1230417, 0.2026087, 0.4183819, 1.010176, 2.639486", \
            "0.1500671, 0.1648859, 0.1972624, 0.2766148, 0.4929373, 1.08525, 2.714864", \
            "0.2862728, 0.3144514, 0.3745228, 0.4855778, 0.7047054, 1.297301, 2.92724", \
            "0.5536653, 0.607155, 0.7222898, 0.9349632, 1.283557, 1.897338, 3.526747", \
            "1.106455, 1.201955, 1.412948, 1.815446, 2.483943, 3.508351, 5.220873");
        }
        cell_fall ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.04736619, 0.05896083, 0.08980426, 0.1735856, 0.4037129, 1.037534, 2.784051", \
            "0.05268324, 0.06461709, 0.09594518, 0.1801019, 0.4104055, 1.044301, 2.790857", \
            "0.06725848, 0.07969084, 0.1114817, 0.1962501, 0.4269821, 1.061077, 2.807718", \
            "0.09433868, 0.1119937, 0.1516048, 0.2402805, 0.4719579, 1.106653, 2.853536", \
            "0.1249924, 0.156762, 0.2226504, 0.3473773, 0.5977868, 1.234235, 2.982166", \
            "0.1107666, 0.171623, 0.2948515, 0.5152273, 0.8889421, 1.590782, 3.342526", \
            "-0.08433029, 0.02578763, 0.2512334, 0.6558645, 1.320688, 2.393836, 4.348902");
        }
        rise_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.03678047, 0.05111458, 0.09046784, 0.1986298, 0.4962581, 1.315653, 3.572877", \
            "0.036781, 0.05111616, 0.09046752, 0.1986369, 0.4962424, 1.315673, 3.573018", \
            "0.03719512, 0.05112191, 0.09044391, 0.1986271, 0.4962555, 1.315602, 3.573081", \
            "0.05866626, 0.0693721, 0.09908619, 0.1988613, 0.4962415, 1.31562, 3.572896", \
            "0.1161884, 0.134678, 0.1722309, 0.2469864, 0.5009097, 1.315684, 3.57298", \
            "0.2327193, 0.2690651, 0.3397154, 0.4600208, 0.667818, 1.337797, 3.573098", \
            "0.4478933, 0.5207053, 0.6649177, 0.9039999, 1.263754, 1.844293, 3.650034");
        }
        fall_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.03241015, 0.04727523, 0.08810075, 0.2003162, 0.509278, 1.360534, 3.706352", \
            "0.03243088, 0.04728264, 0.08810408, 0.2003146, 0.509288, 1.360567, 3.706428", \
            "0.03526527, 0.04888134, 0.08825126, 0.2003176, 0.5092956, 1.36053, 3.70623", \
            "0.05215881, 0.06631012, 0.1018744, 0.2038905, 0.5093062, 1.360566, 3.706228", \
            "0.09734268, 0.1158502, 0.1582789, 0.2559749, 0.5251013, 1.360598, 3.706341", \
            "0.2034188, 0.2321437, 0.2947132, 0.4205345, 0.6885934, 1.414265, 3.706379", \
            "0.4245119, 0.4746105, 0.5833954, 0.7872515, 1.153063, 1.894282, 3.87269");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.05751708, 0.06896753, 0.09901063, 0.1787659, 0.3948763, 0.9873664, 2.618013", \
            "0.06596038, 0.07751454, 0.1076864, 0.1875858, 0.4037784, 0.9963086, 2.626947", \
            "0.09134018, 0.103024, 0.1334645, 0.2136547, 0.4300988, 1.02275, 2.653473", \
            "0.1644796, 0.17756, 0.2079452, 0.2882647, 0.5049839, 1.097886, 2.728711", \
            "0.3177705, 0.3419472, 0.3956209, 0.4996983, 0.7172363, 1.310053, 2.940972", \
            "0.6186952, 0.6640243, 0.7658346, 0.9635332, 1.300615, 1.91012, 3.540044", \
            "1.230353, 1.311929, 1.499075, 1.872513, 2.516946, 3.527005, 5.232534");
        }
        cell_fall ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.05209567, 0.0636794, 0.09450844, 0.1782397, 0.4082341, 1.041705, 2.787274", \
            "0.05774732, 0.06967558, 0.1009921, 0.1850964, 0.4152793, 1.048815, 2.794418", \
            "0.07170378, 0.08381785, 0.115567, 0.2002973, 0.4308948, 1.064619, 2.81024", \
            "0.09739413, 0.112448, 0.1489679, 0.2363821, 0.4677969, 1.102032, 2.8479", \
            "0.1309383, 0.1555363, 0.2086766, 0.3197188, 0.5664336, 1.20229, 2.9491", \
            "0.12458, 0.1738796, 0.2750218, 0.4582651, 0.7885807, 1.480373, 3.230665", \
            "-0.08414623, 0.01589484, 0.2176736, 0.5713289, 1.140059, 2.089018, 4.015489");
        }
        rise_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.0466815, 0.06114927, 0.1005728, 0.2087645, 0.5065749, 1.326414, 3.584005", \
            "0.04668503, 0.06114875, 0.100576, 0.2087664, 0.5065657, 1.326418, 3.584189", \
            "0.04625899, 0.06089012, 0.1005801, 0.2087637, 0.5065783, 1.326312, 3.584073", \
            "0.06249025, 0.07324448, 0.1059239, 0.2085898, 0.5065732, 1.326355, 3.584228", \
            "0.1203589, 0.1379309, 0.1746987, 0.2507341, 0.5099789, 1.326392, 3.584306", \
            "0.2406501, 0.2742921, 0.3422065, 0.4617405, 0.6697762, 1.346117, 3.58399", \
            "0.4667621, 0.5339365, 0.6710666, 0.905897, 1.266021, 1.84695, 3.656945");
        }
        fall_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.03244668, 0.0473097, 0.08814021, 0.2003534, 0.5093144, 1.360574, 3.706276", \
            "0.03246329, 0.04731871, 0.08813856, 0.2003509, 0.5093071, 1.360516, 3.706449", \
            "0.03372419, 0.04788393, 0.08819268, 0.2003626, 0.5093305, 1.360601, 3.706254", \
            "0.04511329, 0.05945181, 0.09705418, 0.2028961, 0.5093199, 1.360615, 3.706538", \
            "0.08046459, 0.09654243, 0.1369499, 0.2403811, 0.523007, 1.360529, 3.706329", \
            "0.1773885, 0.2001942, 0.2519723, 0.3653581, 0.6434253, 1.40961, 3.706568", \
            "0.4201639, 0.4531031, 0.5319978, 0.6921369, 1.009997, 1.766311, 3.859868");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.004586957, 0.004748747, 0.004896517, 0.004980262, 0.005015989, 0.005028497, 0.005028244", \
            "0.004369001, 0.004547827, 0.00477962, 0.004951557, 0.005037267, 0.005071803, 0.005079576", \
            "0.004160507, 0.00428398, 0.004521646, 0.004793647, 0.004976745, 0.005061434, 0.005090149", \
            "0.004070932, 0.004120304, 0.004248244, 0.004504831, 0.004793184, 0.004978529, 0.005059331", \
            "0.004176377, 0.004170649, 0.004184693, 0.004274858, 0.004508866, 0.004780836, 0.00494943", \
            "0.004746562, 0.004673742, 0.004563774, 0.004448898, 0.004415396, 0.004555536, 0.0047449", \
            "0.006768798, 0.006555997, 0.006204068, 0.005742761, 0.005240788, 0.004847944, 0.004711229");
        }
        fall_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("-0.0002189359, -0.0001423909, -7.431793e-05, -4.024532e-05, -2.565262e-05, -2.006178e-05, -1.802273e-05", \
            "-0.0004235791, -0.000304325, -0.0001681741, -8.026231e-05, -4.075548e-05, -2.593905e-05, -1.969927e-05", \
            "-0.0006455445, -0.0005328566, -0.0003494301, -0.0001774498, -8.154825e-05, -4.169054e-05, -2.581423e-05", \
            "-0.0007595357, -0.000702621, -0.0005702725, -0.0003612861, -0.0001796754, -8.242217e-05, -4.146413e-05", \
            "-0.0006697353, -0.0006697139, -0.0006432317, -0.0005384096, -0.0003445585, -0.0001708628, -7.849439e-05", \
            "-8.902223e-05, -0.0001593308, -0.0002691449, -0.0003757134, -0.000389613, -0.0002734279, -0.0001404709", \
            "0.002003848, 0.00181416, 0.00146692, 0.0009693149, 0.0004387377, 6.5799e-05, -5.347454e-05");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.006659892, 0.006688689, 0.006725677, 0.006762141, 0.006798378, 0.006835921, 0.006866968", \
            "0.006469845, 0.006534352, 0.00662432, 0.006710397, 0.006774931, 0.006824581, 0.00685964", \
            "0.006215307, 0.006288219, 0.006422657, 0.006584055, 0.006714393, 0.006797062, 0.006846674", \
            "0.006052337, 0.006092239, 0.006189031, 0.006372293, 0.006580389, 0.006730241, 0.0068144", \
            "0.006075977, 0.006082619, 0.006110365, 0.00619735, 0.006383562, 0.006590537, 0.006728614", \
            "0.00651098, 0.006478247, 0.006420772, 0.00635775, 0.006349012, 0.006457607, 0.006586498", \
            "0.008216709, 0.008115264, 0.00790853, 0.007575266, 0.007164431, 0.006813533, 0.006648539");
        }
        fall_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("-0.0001565851, -0.000104499, -5.929228e-05, -3.393797e-05, -2.332528e-05, -1.928711e-05, -1.782435e-05", \
            "-0.0003201798, -0.0002299443, -0.0001303755, -6.553899e-05, -3.51734e-05, -2.39054e-05, -1.949534e-05", \
            "-0.0005189654, -0.0004233971, -0.0002762474, -0.0001428589, -6.813743e-05, -3.632366e-05, -2.383583e-05", \
            "-0.0006667726, -0.0006028795, -0.0004770867, -0.0002983399, -0.0001491671, -6.9834e-05, -3.699673e-05", \
            "-0.0007158142, -0.0006841384, -0.0006157843, -0.0004858625, -0.0003018416, -0.0001488713, -6.9355e-05", \
            "-0.0004674957, -0.0004876516, -0.0005071129, -0.0004964261, -0.0004180714, -0.0002679886, -0.0001348448", \
            "0.001095422, 0.0009459439, 0.0006817504, 0.0003422168, 4.152022e-05, -0.0001200187, -0.0001235529");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.008283741, 0.008297799, 0.008326591, 0.008376826, 0.008448679, 0.008533398, 0.008614237", \
            "0.008153236, 0.008180526, 0.008226301, 0.008295024, 0.008377497, 0.008466891, 0.00854998", \
            "0.007976443, 0.008017177, 0.008095671, 0.008202609, 0.008317845, 0.008424152, 0.008514252", \
            "0.007830797, 0.007863359, 0.007939611, 0.00807393, 0.008233822, 0.008372665, 0.008481508", \
            "0.007822139, 0.007835272, 0.007873452, 0.007966221, 0.008127126, 0.00828844, 0.008417095", \
            "0.008197327, 0.008179802, 0.008150387, 0.008127468, 0.008153261, 0.0082496, 0.008334219", \
            "0.00983094, 0.009756227, 0.009594042, 0.009317089, 0.008968449, 0.008664721, 0.008489741");
        }
        fall_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("-0.0001568802, -0.0001053364, -5.864162e-05, -3.398369e-05, -2.278871e-05, -1.773762e-05, -1.68849e-05", \
            "-0.0003199406, -0.0002305697, -0.0001306364, -6.529195e-05, -3.519876e-05, -2.360533e-05, -1.936593e-05", \
            "-0.0005192613, -0.0004237744, -0.000277242, -0.0001429765, -6.755916e-05, -3.667341e-05, -2.375575e-05", \
            "-0.0006696137, -0.0006051357, -0.0004785628, -0.0002993352, -0.0001494738, -7.024959e-05, -3.627412e-05", \
            "-0.0007389433, -0.0007033618, -0.0006296061, -0.0004943467, -0.0003056321, -0.0001501539, -6.969018e-05", \
            "-0.000595343, -0.0005972569, -0.000590067, -0.0005506644, -0.0004472061, -0.0002814254, -0.000138889", \
            "0.000657716, 0.0005458695, 0.0003529331, 0.0001118489, -9.400802e-05, -0.0001853676, -0.0001484764");
        }
      }
    }
  }
}
