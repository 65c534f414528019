library ("icon_drift_ss_100C_1v60_p000_n000_l000") {
  /*
    Written by icon-drift corners --base ss --surrogate build/sample_ssff/surrogate_ss.npz -o models/samples/kit_points_ssff from build/sample_ssff/surrogate_ss.npz, which icon-drift train --base ss --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 --fit-set models/surrogate_ss.npz --grid kit -o build/sample_ssff/surrogate_ss.npz made, fitted on the fit shifts and time steps of icon-drift merge build/parts/ss/sky130_fd_sc_hd__inv_1.npz build/parts/ss/sky130_fd_sc_hd__nand3_1.npz build/parts/ss/sky130_fd_sc_hd__nor2_4.npz build/parts/ss/sky130_fd_sc_hd__a21oi_2.npz build/parts/ss/sky130_fd_sc_hd__o22ai_1.npz build/parts/ss/sky130_fd_sc_hd__mux2i_1.npz build/parts/ss/sky130_fd_sc_hd__xor2_1.npz -o models/surrogate_ss.npz, without check shifts. Shift dVthp +0 mV, dVthn +0 mV, dL +0 nm from the devices of the kit's ss section at 100 C and 1.6 V. Predicted by the per-point sensitivity field, not simulated at this shift.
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
    cell_leakage_power : 0.002827855;
    leakage_power () {
      when : "!A";
      value : 0.004523038;
    }
    leakage_power () {
      when : "A";
      value : 0.001132672;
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
      capacitance : 0.002004944;
      rise_capacitance : 0.002005308;
      fall_capacitance : 0.002004581;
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
          values ("0.02333667, 0.03525594, 0.06851131, 0.1669196, 0.4662042, 1.381064, 4.179391", \
            "0.03149603, 0.04304033, 0.07657727, 0.1755145, 0.4751157, 1.390088, 4.188478", \
            "0.05436374, 0.06794298, 0.1009658, 0.2002396, 0.5003669, 1.415629, 4.214128", \
            "0.09660438, 0.1228154, 0.1714557, 0.2715226, 0.5719248, 1.487634, 4.286394", \
            "0.1724501, 0.2229199, 0.316372, 0.470921, 0.7753216, 1.69112, 4.490026", \
            "0.315785, 0.4064643, 0.582435, 0.8778976, 1.342265, 2.266639, 5.064949", \
            "0.6200308, 0.7692246, 1.076587, 1.627483, 2.512551, 3.878291, 6.688812");
        }
        cell_fall ("del_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("0.01429718, 0.0199695, 0.03581887, 0.08306142, 0.2270323, 0.6672671, 2.013895", \
            "0.02115189, 0.02719031, 0.04330147, 0.0907104, 0.2347637, 0.6750178, 2.021624", \
            "0.03280544, 0.04376714, 0.06481568, 0.1124941, 0.2565761, 0.6968873, 2.043526", \
            "0.04868668, 0.06886786, 0.1072723, 0.1739225, 0.3185969, 0.7585907, 2.10512", \
            "0.06106433, 0.09931683, 0.1709081, 0.2923573, 0.4933517, 0.9338145, 2.278803", \
            "0.03725116, 0.1088653, 0.2440657, 0.4706555, 0.8355915, 1.429531, 2.773172", \
            "-0.1231118, 0.003063534, 0.2507141, 0.6762306, 1.355821, 2.430606, 4.173113");
        }
        rise_transition ("del_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("0.01574507, 0.03045917, 0.0754396, 0.2129989, 0.6337758, 1.920909, 5.858298", \
            "0.01574508, 0.03045884, 0.07544098, 0.2129993, 0.6337675, 1.920946, 5.858394", \
            "0.02449285, 0.03430834, 0.0754425, 0.2130024, 0.6337733, 1.920945, 5.858394", \
            "0.04735836, 0.06249135, 0.09360765, 0.2135848, 0.6337753, 1.920912, 5.858413", \
            "0.09502531, 0.1234571, 0.1745012, 0.2694901, 0.6354222, 1.920947, 5.858396", \
            "0.1844932, 0.241124, 0.3417004, 0.5005513, 0.7881758, 1.923111, 5.858303", \
            "0.3631442, 0.4618856, 0.6577742, 0.9742104, 1.447841, 2.322265, 5.859222");
        }
        fall_transition ("del_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("0.007008367, 0.01371225, 0.03422552, 0.09696328, 0.2889047, 0.8760717, 2.672118", \
            "0.008771687, 0.01418656, 0.03422331, 0.09696539, 0.2889235, 0.8761297, 2.672411", \
            "0.01701901, 0.02372109, 0.03891318, 0.09696687, 0.2889331, 0.8761326, 2.67236", \
            "0.03492742, 0.0462986, 0.06855951, 0.1142152, 0.2889464, 0.8761362, 2.672229", \
            "0.07417844, 0.0949499, 0.1328791, 0.2009172, 0.3384592, 0.8761238, 2.672401", \
            "0.1582421, 0.1987004, 0.2692884, 0.385471, 0.5874922, 1.00585, 2.672411", \
            "0.338441, 0.4152513, 0.5551152, 0.7740014, 1.118887, 1.714589, 2.998215");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("0.003845393, 0.004037341, 0.004199174, 0.004276771, 0.004305242, 0.004313848, 0.004313345", \
            "0.003687621, 0.003836109, 0.004047442, 0.004203365, 0.004275429, 0.004300693, 0.004305909", \
            "0.00360464, 0.003686867, 0.00384739, 0.004059822, 0.004208267, 0.004274082, 0.00429527", \
            "0.003616012, 0.003640839, 0.003713966, 0.003869412, 0.004071888, 0.004204853, 0.004261737", \
            "0.003815404, 0.003783198, 0.003756525, 0.003781014, 0.003905585, 0.004077118, 0.004175371", \
            "0.00460382, 0.004464336, 0.004274122, 0.004073094, 0.003947221, 0.003974195, 0.004050704", \
            "0.007264254, 0.006885637, 0.006315187, 0.005635702, 0.00492538, 0.004372057, 0.004120654");
        }
        fall_power ("pwr_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("-0.001297423, -0.001136906, -0.001027896, -0.000987821, -0.0009745994, -0.0009692619, -0.0009685367", \
            "-0.001518856, -0.001326422, -0.001127157, -0.001024013, -0.000985956, -0.0009735228, -0.0009699775", \
            "-0.001696328, -0.001554593, -0.0013129, -0.001112245, -0.001018561, -0.0009845091, -0.0009730028", \
            "-0.001740404, -0.001683932, -0.001529889, -0.00128348, -0.001097113, -0.001013308, -0.0009829834", \
            "-0.00155177, -0.001577579, -0.001571196, -0.00145394, -0.001236629, -0.001075554, -0.001004649", \
            "-0.0007197128, -0.0008613275, -0.001068072, -0.00125037, -0.001273433, -0.001145772, -0.001037404", \
            "0.002044601, 0.001716569, 0.001136925, 0.0003567257, -0.0003873911, -0.0008193539, -0.0009361032");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand3_1") {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__nand3";
    cell_leakage_power : 0.002129025;
    leakage_power () {
      when : "!A&!B&!C";
      value : 0.000356859;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 0.0006288969;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 0.0006511236;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 0.004522982;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 0.0006377676;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 0.003462497;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.003374223;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.003397849;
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
      capacitance : 0.00200501;
      rise_capacitance : 0.002005403;
      fall_capacitance : 0.002004618;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.001960008;
      rise_capacitance : 0.001975561;
      fall_capacitance : 0.001944454;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.001954125;
      rise_capacitance : 0.001971011;
      fall_capacitance : 0.001937238;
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
          values ("0.03030251, 0.04036215, 0.06598642, 0.1342807, 0.3209932, 0.8348369, 2.250562", \
            "0.03813237, 0.04826789, 0.07439322, 0.1432497, 0.3302752, 0.8442574, 2.259994", \
            "0.06227221, 0.07248267, 0.09855681, 0.1680029, 0.3556459, 0.8699375, 2.285828", \
            "0.1109434, 0.1302825, 0.1675962, 0.238821, 0.4270189, 0.941913, 2.358143", \
            "0.199084, 0.2362435, 0.3076363, 0.4278917, 0.6299062, 1.145079, 2.561627", \
            "0.360563, 0.428892, 0.5638457, 0.7940946, 1.152088, 1.720365, 3.136329", \
            "0.6814527, 0.797807, 1.036488, 1.464161, 2.147807, 3.173344, 4.760977");
        }
        cell_fall ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.03688775, 0.04924194, 0.08159759, 0.1688404, 0.4080944, 1.066908, 2.882242", \
            "0.04126808, 0.05398409, 0.08701089, 0.1748246, 0.4143555, 1.073286, 2.888674", \
            "0.05802439, 0.07082417, 0.1040217, 0.1925764, 0.4326712, 1.091898, 2.907398", \
            "0.08745892, 0.1089228, 0.153519, 0.2444157, 0.4850537, 1.144679, 2.9604", \
            "0.1223532, 0.1598482, 0.2365173, 0.3774936, 0.6350986, 1.294394, 3.109781", \
            "0.1371323, 0.2026203, 0.3367422, 0.5809868, 0.9972719, 1.721335, 3.534036", \
            "0.04826208, 0.1586225, 0.3878615, 0.8114493, 1.532893, 2.720198, 4.741414");
        }
        rise_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.02343686, 0.03597493, 0.07051356, 0.1657099, 0.4280604, 1.15092, 3.143169", \
            "0.02343966, 0.03597423, 0.0705104, 0.1657137, 0.4280497, 1.150927, 3.14325", \
            "0.02882048, 0.03838029, 0.07051655, 0.1657263, 0.4280326, 1.150983, 3.14324", \
            "0.05605941, 0.06683708, 0.08959904, 0.1684815, 0.4280541, 1.150913, 3.143025", \
            "0.1126713, 0.1323103, 0.1701052, 0.2384068, 0.4425629, 1.151041, 3.143089", \
            "0.2218774, 0.2613938, 0.3356191, 0.4571097, 0.6556299, 1.202148, 3.14326", \
            "0.433614, 0.5062305, 0.6517919, 0.8953079, 1.25783, 1.820846, 3.304329");
        }
        fall_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.03274972, 0.04817199, 0.09038256, 0.2063482, 0.5256294, 1.405377, 3.829586", \
            "0.03250829, 0.04809945, 0.09038013, 0.2063382, 0.5256417, 1.405321, 3.829707", \
            "0.03687446, 0.04991024, 0.09007852, 0.206352, 0.5256401, 1.40532, 3.829701", \
            "0.05832138, 0.07426567, 0.1096428, 0.209478, 0.5256561, 1.405406, 3.829715", \
            "0.1084459, 0.1323603, 0.1817351, 0.2819357, 0.5431722, 1.405408, 3.829574", \
            "0.2105969, 0.2526703, 0.3352829, 0.4842564, 0.7630841, 1.467853, 3.829765", \
            "0.4168493, 0.4912491, 0.6389073, 0.8974622, 1.329102, 2.105202, 4.026576");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.04197648, 0.05148161, 0.07679177, 0.1451091, 0.3319957, 0.846004, 2.26187", \
            "0.04990973, 0.05963192, 0.08526198, 0.1539045, 0.3409675, 0.8550549, 2.270975", \
            "0.07412322, 0.08386364, 0.1097605, 0.1788537, 0.3663237, 0.88063, 2.29663", \
            "0.1343606, 0.1491681, 0.1807504, 0.250154, 0.4380187, 0.9526996, 2.368895", \
            "0.2460482, 0.274195, 0.3339466, 0.4438658, 0.6414774, 1.156221, 2.572529", \
            "0.4494728, 0.5022103, 0.6157734, 0.8258124, 1.169797, 1.732143, 3.147662", \
            "0.8367109, 0.9290971, 1.133693, 1.526123, 2.182834, 3.192134, 4.773027");
        }
        cell_fall ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.04854239, 0.06063434, 0.0927411, 0.179852, 0.4190607, 1.077853, 2.893186", \
            "0.05402169, 0.0664551, 0.09909317, 0.1866396, 0.4260553, 1.084943, 2.90031", \
            "0.06989014, 0.08252167, 0.1155588, 0.2037642, 0.4436719, 1.102792, 2.91826", \
            "0.1016796, 0.119455, 0.1596114, 0.2507364, 0.4916258, 1.151396, 2.967146", \
            "0.1465739, 0.1784056, 0.2444622, 0.370062, 0.6261346, 1.287652, 3.104467", \
            "0.1748002, 0.2353525, 0.3581125, 0.5782375, 0.9533676, 1.669091, 3.489534", \
            "0.1095209, 0.2173128, 0.4387485, 0.8387734, 1.500602, 2.576052, 4.566809");
        }
        rise_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.03176776, 0.04438802, 0.07908437, 0.1745345, 0.4372233, 1.160523, 3.153179", \
            "0.03177223, 0.04438678, 0.07908373, 0.1745339, 0.4372088, 1.160551, 3.153014", \
            "0.03338273, 0.0449065, 0.07909481, 0.1745396, 0.4372132, 1.160545, 3.152933", \
            "0.05782508, 0.06843653, 0.09306761, 0.1762463, 0.4372265, 1.160561, 3.153173", \
            "0.1149286, 0.1336345, 0.1711069, 0.2401149, 0.4499994, 1.160539, 3.153013", \
            "0.2283762, 0.2654409, 0.3372539, 0.4580295, 0.6572349, 1.209706, 3.153114", \
            "0.4381203, 0.5108553, 0.6554606, 0.8970886, 1.258995, 1.822683, 3.311798");
        }
        fall_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.03283401, 0.04819579, 0.09038488, 0.2063407, 0.5256337, 1.405354, 3.829676", \
            "0.03284892, 0.0482014, 0.0903859, 0.206345, 0.5256483, 1.405369, 3.829705", \
            "0.03519774, 0.04939139, 0.09044067, 0.2063533, 0.5256501, 1.405375, 3.829644", \
            "0.05157552, 0.06604326, 0.1023778, 0.2089522, 0.5256588, 1.405401, 3.829623", \
            "0.09603947, 0.1148658, 0.1578607, 0.2574623, 0.5380943, 1.405429, 3.829615", \
            "0.2004969, 0.2296778, 0.29298, 0.4199126, 0.6922738, 1.448638, 3.829668", \
            "0.4166842, 0.4672507, 0.5772015, 0.7829477, 1.15166, 1.9038, 3.965061");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.04835259, 0.05837789, 0.08456556, 0.1539158, 0.3416861, 0.8563558, 2.272684", \
            "0.05662942, 0.06673844, 0.09303357, 0.1624985, 0.3503338, 0.8650316, 2.281382", \
            "0.08126949, 0.0914568, 0.1179626, 0.1876593, 0.3756856, 0.890491, 2.306867", \
            "0.147891, 0.161009, 0.1898598, 0.2595077, 0.447718, 0.9626733, 2.379153", \
            "0.2757302, 0.3000411, 0.3536821, 0.4568746, 0.651793, 1.166558, 2.582965", \
            "0.5100622, 0.5554132, 0.6567157, 0.8527641, 1.185625, 1.74319, 3.158414", \
            "0.9497042, 1.029969, 1.213739, 1.580458, 2.214939, 3.209774, 4.784522");
        }
        cell_fall ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.05319653, 0.06528819, 0.09739819, 0.1845129, 0.4237197, 1.082522, 2.897863", \
            "0.05904855, 0.07148238, 0.1041355, 0.1916757, 0.4310994, 1.089988, 2.905365", \
            "0.07422776, 0.08670961, 0.1197406, 0.207963, 0.4478763, 1.106991, 2.922455", \
            "0.1045599, 0.1198746, 0.1571977, 0.247417, 0.4881911, 1.147867, 2.963592", \
            "0.1521495, 0.1768524, 0.2303994, 0.3433101, 0.5967583, 1.258065, 3.074731", \
            "0.1871167, 0.236523, 0.3377184, 0.521285, 0.8556915, 1.564707, 3.38443", \
            "0.1043314, 0.2030552, 0.4025712, 0.753511, 1.320729, 2.278803, 4.25069");
        }
        rise_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.04005749, 0.05274336, 0.08740492, 0.1827788, 0.4455448, 1.169178, 3.162182", \
            "0.04004346, 0.05273728, 0.08740933, 0.1827668, 0.4455255, 1.169182, 3.162149", \
            "0.03999489, 0.05241743, 0.08737744, 0.1827844, 0.4455504, 1.169111, 3.162198", \
            "0.06098491, 0.07108036, 0.09757712, 0.1837118, 0.4455643, 1.169173, 3.162121", \
            "0.1181256, 0.1358888, 0.1725466, 0.2420765, 0.4568298, 1.169124, 3.162228", \
            "0.2349614, 0.2694105, 0.3385171, 0.4583617, 0.6582445, 1.216357, 3.16218", \
            "0.4523431, 0.5204372, 0.6594845, 0.8973825, 1.258882, 1.823706, 3.319134");
        }
        fall_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.03283465, 0.04819675, 0.090385, 0.2063441, 0.525647, 1.405388, 3.829619", \
            "0.03284803, 0.04820082, 0.09038594, 0.2063485, 0.5256436, 1.405389, 3.829661", \
            "0.03384843, 0.0485847, 0.09040484, 0.2063527, 0.5256448, 1.405356, 3.829713", \
            "0.04463841, 0.05944553, 0.09821352, 0.2082529, 0.5256508, 1.405408, 3.829698", \
            "0.07871159, 0.09527359, 0.1367942, 0.2431437, 0.5368524, 1.405373, 3.829678", \
            "0.1738078, 0.1971673, 0.249774, 0.3650569, 0.6504091, 1.44629, 3.829609", \
            "0.4113784, 0.4454303, 0.5259947, 0.6877852, 1.009196, 1.784711, 3.958587");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.004508731, 0.004654583, 0.004786705, 0.004861817, 0.004893057, 0.004903518, 0.004901791", \
            "0.004307859, 0.00447313, 0.004683699, 0.004838624, 0.004914283, 0.004944106, 0.00494967", \
            "0.004113456, 0.004229108, 0.004449992, 0.004698426, 0.004862135, 0.004936454, 0.004960558", \
            "0.004038848, 0.004082334, 0.004199562, 0.004436749, 0.004697817, 0.004860893, 0.004930384", \
            "0.004178885, 0.004166169, 0.004167637, 0.004240062, 0.004448026, 0.004687172, 0.004827703", \
            "0.004867096, 0.004777725, 0.004641397, 0.004491692, 0.004418611, 0.00451286, 0.004654631", \
            "0.007273581, 0.007024864, 0.006607004, 0.006056446, 0.005453223, 0.004958651, 0.004720337");
        }
        fall_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("-0.0001824735, -0.0001008641, -2.495834e-05, 1.449543e-05, 3.071287e-05, 3.72323e-05, 3.978044e-05", \
            "-0.0004003789, -0.0002774672, -0.0001310893, -3.184945e-05, 1.358852e-05, 3.056537e-05, 3.798296e-05", \
            "-0.000622835, -0.0005133865, -0.0003274597, -0.0001425543, -3.422082e-05, 1.272425e-05, 3.095067e-05", \
            "-0.0007226328, -0.0006714706, -0.0005483912, -0.0003402768, -0.000144977, -3.487236e-05, 1.273659e-05", \
            "-0.0006020762, -0.0006088146, -0.0005944595, -0.0005065842, -0.0003194914, -0.0001341338, -3.032206e-05", \
            "8.616829e-05, -3.09504e-07, -0.0001362468, -0.0002768342, -0.0003280816, -0.0002336666, -9.748334e-05", \
            "0.0025435, 0.002316082, 0.001901584, 0.001312367, 0.0006815308, 0.000213255, 2.968806e-05");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.006450196, 0.006477031, 0.0065106, 0.00654456, 0.006579108, 0.006615553, 0.006644379", \
            "0.006275558, 0.006335914, 0.006419086, 0.006498293, 0.006557639, 0.006605167, 0.00663802", \
            "0.006039192, 0.00610892, 0.006235425, 0.006385567, 0.006503497, 0.006580493, 0.006626102", \
            "0.00589509, 0.005931841, 0.00602207, 0.006192886, 0.006383764, 0.006518683, 0.006594445", \
            "0.005953798, 0.005955579, 0.005973856, 0.006046924, 0.006213044, 0.006395115, 0.006511994", \
            "0.006497082, 0.006454427, 0.00637716, 0.006282786, 0.006238034, 0.006305596, 0.006394622", \
            "0.00854146, 0.008421599, 0.00817474, 0.007770373, 0.007261983, 0.00681127, 0.00654791");
        }
        fall_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("-0.0001153772, -5.86015e-05, -7.748517e-06, 2.170837e-05, 3.39602e-05, 3.86779e-05, 4.028815e-05", \
            "-0.0002908456, -0.0001967163, -8.812404e-05, -1.445501e-05, 2.003079e-05, 3.359817e-05, 3.856097e-05", \
            "-0.0004906325, -0.0003971907, -0.0002470347, -0.0001022008, -1.805967e-05, 1.882858e-05, 3.329873e-05", \
            "-0.000631091, -0.0005707542, -0.000450496, -0.0002705716, -0.0001096906, -2.032593e-05, 1.810044e-05", \
            "-0.0006660702, -0.0006382491, -0.0005763846, -0.0004554209, -0.0002728973, -0.0001089151, -1.904934e-05", \
            "-0.0003472963, -0.0003796668, -0.0004178248, -0.0004285438, -0.0003710731, -0.0002314126, -9.12186e-05", \
            "0.001524209, 0.001339536, 0.001012851, 0.0005910486, 0.0002104406, -1.586853e-05, -5.822062e-05");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.007978911, 0.00799204, 0.008019836, 0.008069191, 0.008139003, 0.008219681, 0.008298277", \
            "0.007856749, 0.007883191, 0.007927417, 0.007993063, 0.008072284, 0.008158156, 0.008238661", \
            "0.00769144, 0.007731189, 0.007806365, 0.007908047, 0.008017569, 0.008118346, 0.00820476", \
            "0.007562808, 0.007593245, 0.007664594, 0.007792524, 0.007940843, 0.008070126, 0.008171746", \
            "0.007588725, 0.00759801, 0.007627895, 0.007707938, 0.007851527, 0.007995491, 0.008106636", \
            "0.008067998, 0.008043059, 0.007996895, 0.007944533, 0.007933963, 0.007991149, 0.008041449", \
            "0.01003369, 0.009942826, 0.009746016, 0.009404253, 0.008960793, 0.00855537, 0.008282144");
        }
        fall_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("-0.000115782, -5.915925e-05, -7.198168e-06, 2.113583e-05, 3.37597e-05, 3.904072e-05, 4.073626e-05", \
            "-0.0002907126, -0.000196865, -8.85197e-05, -1.532742e-05, 1.945629e-05, 3.309643e-05, 3.804093e-05", \
            "-0.0004912868, -0.0003977768, -0.0002477316, -0.0001032468, -1.788132e-05, 1.869156e-05, 3.296967e-05", \
            "-0.0006347339, -0.0005735083, -0.0004528156, -0.0002711803, -0.0001098572, -2.037856e-05, 1.774762e-05", \
            "-0.0006939789, -0.0006611758, -0.0005926703, -0.0004653089, -0.0002772387, -0.0001109976, -2.072865e-05", \
            "-0.0004970689, -0.0005075422, -0.0005137585, -0.0004899676, -0.0004032836, -0.0002447571, -9.622062e-05", \
            "0.001051474, 0.0009065515, 0.0006551207, 0.0003387139, 6.28454e-05, -8.475312e-05, -8.231492e-05");
        }
      }
    }
  }
}
