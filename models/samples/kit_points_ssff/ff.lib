library ("icon_drift_ff_n40C_1v95_p000_n000_l000") {
  /*
    Written by icon-drift corners --base ff --surrogate build/sample_ssff/surrogate_ff.npz -o models/samples/kit_points_ssff from build/sample_ssff/surrogate_ff.npz, which icon-drift train --base ff --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 --fit-set models/surrogate_ff.npz --grid kit -o build/sample_ssff/surrogate_ff.npz made, fitted on the fit shifts and time steps of icon-drift merge build/parts/ff/sky130_fd_sc_hd__inv_1.npz build/parts/ff/sky130_fd_sc_hd__nand3_1.npz build/parts/ff/sky130_fd_sc_hd__nor2_4.npz build/parts/ff/sky130_fd_sc_hd__a21oi_2.npz build/parts/ff/sky130_fd_sc_hd__o22ai_1.npz build/parts/ff/sky130_fd_sc_hd__mux2i_1.npz build/parts/ff/sky130_fd_sc_hd__xor2_1.npz -o models/surrogate_ff.npz, without check shifts. Shift dVthp +0 mV, dVthn +0 mV, dL +0 nm from the devices of the kit's ff section at -40 C and 1.95 V. Predicted by the per-point sensitivity field, not simulated at this shift.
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
  nom_temperature : -40;
  nom_voltage : 1.95;
  operating_conditions ("ff_n40C_1v95") {
    process : 1;
    temperature : -40;
    voltage : 1.95;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "ff_n40C_1v95";
  voltage_map ("KAPWR", 1.95);
  voltage_map ("LOWLVPWR", 1.95);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.95);
  voltage_map ("VPWR", 1.95);
  voltage_map ("VPWRIN", 1.95);
  lu_table_template ("driver_waveform_template") {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template ("del_7x7_ac5e4944") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00139628, 0.00389921, 0.0108888, 0.0304076, 0.0849153, 0.237131");
  }
  lu_table_template ("del_7x7_ffbb43ae") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
  }
  power_lut_template ("pwr_7x7_ac5e4944") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00139628, 0.00389921, 0.0108888, 0.0304076, 0.0849153, 0.237131");
  }
  power_lut_template ("pwr_7x7_ffbb43ae") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("0.01, 0.0230506, 0.0281727, 0.0531329, 0.07937, 0.122474, 0.1224745, 0.2236068, 0.223607, 0.2823108, 0.282311, 0.5, 0.6299605, 0.629961, 0.6507428, 0.650743, 1.5, 1.774768, 1.77477, 5");
    index_2 ("0, 0.5, 1");
    values ("0, 0.008333333, 0.01666667", \
      "0, 0.01920882, 0.03841763", \
      "0, 0.02347724, 0.04695448", \
      "0, 0.04427742, 0.08855483", \
      "0, 0.06614171, 0.1322834", \
      "0, 0.1020617, 0.2041233", \
      "0, 0.1020621, 0.2041242", \
      "0, 0.186339, 0.372678", \
      "0, 0.1863392, 0.3726783", \
      "0, 0.235259, 0.470518", \
      "0, 0.2352592, 0.4705183", \
      "0, 0.4166667, 0.8333333", \
      "0, 0.5249671, 1.049934", \
      "0, 0.5249675, 1.049935", \
      "0, 0.5422857, 1.084571", \
      "0, 0.5422858, 1.084572", \
      "0, 1.25, 2.5", \
      "0, 1.478973, 2.957947", \
      "0, 1.478975, 2.95795", \
      "0, 4.166667, 8.333333");
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
    cell_footprint : "sky130_fd_sc_hd__inv";
    cell_leakage_power : 0.004960786;
    leakage_power () {
      when : "!A";
      value : 2.566801e-05;
    }
    leakage_power () {
      when : "A";
      value : 0.009895904;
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
      capacitance : 0.002094027;
      rise_capacitance : 0.002094423;
      fall_capacitance : 0.00209363;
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
        cell_rise ("del_7x7_ac5e4944") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00139628, 0.00389921, 0.0108888, 0.0304076, 0.0849153, 0.237131");
          values ("0.01501719, 0.02183427, 0.03995124, 0.08843015, 0.2215853, 0.5921448, 1.626394", \
            "0.02028153, 0.02664824, 0.04438397, 0.09295127, 0.2264364, 0.597213, 1.631566", \
            "0.0290017, 0.03803476, 0.05613645, 0.104268, 0.2378825, 0.6089713, 1.643497", \
            "0.04314405, 0.05644131, 0.08226412, 0.1320377, 0.2650912, 0.6362996, 1.67109", \
            "0.06852036, 0.08722813, 0.1251509, 0.1944127, 0.3297658, 0.7000869, 1.734897", \
            "0.1194577, 0.1442127, 0.1969377, 0.2986347, 0.4788517, 0.849691, 1.882893", \
            "0.2282485, 0.2597543, 0.3295594, 0.4715411, 0.7368582, 1.200444, 2.227879");
        }
        cell_fall ("del_7x7_ac5e4944") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00139628, 0.00389921, 0.0108888, 0.0304076, 0.0849153, 0.237131");
          values ("0.007733158, 0.01011153, 0.0160631, 0.03210825, 0.07655252, 0.2005013, 0.5465884", \
            "0.009389601, 0.01316097, 0.0202409, 0.03630763, 0.08077262, 0.2047409, 0.5508189", \
            "0.01011896, 0.01592477, 0.02692364, 0.04622386, 0.09059622, 0.2145391, 0.560622", \
            "0.00737549, 0.01618856, 0.03308052, 0.06275948, 0.1136618, 0.237249, 0.5832413", \
            "-0.005156388, 0.00810008, 0.03362938, 0.07908942, 0.1562306, 0.2904835, 0.6355885", \
            "-0.04296583, -0.02315771, 0.01515626, 0.08383613, 0.2018066, 0.3992462, 0.7580861", \
            "-0.1415523, -0.1132556, -0.05645022, 0.04652558, 0.2250172, 0.5266631, 1.029047");
        }
        rise_transition ("del_7x7_ac5e4944") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00139628, 0.00389921, 0.0108888, 0.0304076, 0.0849153, 0.237131");
          values ("0.01005601, 0.01874815, 0.04299183, 0.1106509, 0.29957, 0.827131, 2.300346", \
            "0.0115355, 0.01891805, 0.04299191, 0.1106511, 0.2995712, 0.8271287, 2.300363", \
            "0.01799422, 0.02457602, 0.04443547, 0.1106507, 0.299571, 0.8271261, 2.300349", \
            "0.0276526, 0.03766989, 0.05724058, 0.1135637, 0.2995685, 0.8271216, 2.300363", \
            "0.04354393, 0.05847477, 0.0873937, 0.1406429, 0.3035839, 0.827124, 2.300344", \
            "0.0738388, 0.09296896, 0.1355041, 0.2132584, 0.3580585, 0.830576, 2.300366", \
            "0.1410155, 0.1618227, 0.2154454, 0.3302327, 0.5319714, 0.9343076, 2.300936");
        }
        fall_transition ("del_7x7_ac5e4944") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00139628, 0.00389921, 0.0108888, 0.0304076, 0.0849153, 0.237131");
          values ("0.003763764, 0.005977358, 0.0132671, 0.03414421, 0.09243538, 0.2552134, 0.7098172", \
            "0.006169202, 0.008756225, 0.01450682, 0.03414238, 0.09243766, 0.255213, 0.7098149", \
            "0.01041075, 0.0141984, 0.02153135, 0.037422, 0.09243175, 0.2552325, 0.7097959", \
            "0.01786366, 0.02369638, 0.03465848, 0.05426172, 0.09889615, 0.2552266, 0.7098326", \
            "0.03205706, 0.04048316, 0.05694417, 0.08634121, 0.1371773, 0.2656554, 0.7097833", \
            "0.06146772, 0.07298163, 0.09640466, 0.1401909, 0.2164188, 0.3468374, 0.7233566", \
            "0.1266074, 0.14027, 0.1723116, 0.2347121, 0.3485001, 0.543588, 0.8855676");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_ac5e4944") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00139628, 0.00389921, 0.0108888, 0.0304076, 0.0849153, 0.237131");
          values ("0.005411271, 0.005632228, 0.005966836, 0.006258863, 0.006415328, 0.006480225, 0.006502494", \
            "0.005325492, 0.00544634, 0.0056899, 0.006027984, 0.006294822, 0.00642883, 0.006481669", \
            "0.005362125, 0.005400002, 0.005514597, 0.005763922, 0.006091849, 0.006329803, 0.006439615", \
            "0.005617447, 0.005578053, 0.005557865, 0.005628165, 0.005858103, 0.006160915, 0.006362265", \
            "0.006430738, 0.006265155, 0.006060294, 0.005871667, 0.005818737, 0.005981927, 0.006235955", \
            "0.00872766, 0.008290814, 0.007719704, 0.007088956, 0.006495387, 0.006153, 0.006158251", \
            "0.01466193, 0.01380004, 0.01244714, 0.01088617, 0.009253465, 0.007740081, 0.006761232");
        }
        fall_power ("pwr_7x7_ac5e4944") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00139628, 0.00389921, 0.0108888, 0.0304076, 0.0849153, 0.237131");
          values ("-0.002225443, -0.00200072, -0.001782515, -0.001665167, -0.001617935, -0.001600788, -0.001594447", \
            "-0.002480459, -0.002261655, -0.001967365, -0.001753147, -0.001653376, -0.001614222, -0.001599057", \
            "-0.002630337, -0.0024946, -0.002218549, -0.001912244, -0.001724187, -0.001641266, -0.001609226", \
            "-0.002532743, -0.002531234, -0.002408928, -0.002127141, -0.001849437, -0.001694625, -0.001629535", \
            "-0.001808853, -0.00204292, -0.002237331, -0.002216164, -0.001992252, -0.001775807, -0.001661505", \
            "0.0004930363, -8.851498e-05, -0.0009285754, -0.001617171, -0.001856708, -0.001787159, -0.001676678", \
            "0.006470473, 0.005496013, 0.00370941, 0.001388156, -0.0003727579, -0.001186281, -0.001447201");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand3_1") {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__nand3";
    cell_leakage_power : 0.003751607;
    leakage_power () {
      when : "!A&!B&!C";
      value : 2.451789e-05;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 2.450436e-05;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 2.493734e-05;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 2.538386e-05;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 6.205245e-05;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 6.25125e-05;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.000101346;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.0296876;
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
      capacitance : 0.002094221;
      rise_capacitance : 0.002094574;
      fall_capacitance : 0.002093868;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.002046213;
      rise_capacitance : 0.002055801;
      fall_capacitance : 0.002036625;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.002041285;
      rise_capacitance : 0.002051876;
      fall_capacitance : 0.002030694;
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
        cell_rise ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.0191655, 0.02589812, 0.04283583, 0.08612359, 0.2009085, 0.509967, 1.344834", \
            "0.02391051, 0.03030435, 0.04713381, 0.09077037, 0.2059241, 0.515183, 1.350124", \
            "0.03414831, 0.04186324, 0.05834717, 0.1018718, 0.2174201, 0.5270135, 1.362142", \
            "0.0502946, 0.0615328, 0.08435797, 0.1290532, 0.24441, 0.5543739, 1.389781", \
            "0.07759499, 0.09381434, 0.1274413, 0.1899409, 0.3085155, 0.6179986, 1.453613", \
            "0.128503, 0.1508563, 0.1985456, 0.2906138, 0.4533794, 0.7671242, 1.601566", \
            "0.2302688, 0.2606067, 0.3262146, 0.4564017, 0.6965771, 1.110847, 1.9463");
        }
        cell_fall ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01466325, 0.01922871, 0.03086704, 0.06129918, 0.1428381, 0.3628966, 0.9575774", \
            "0.01797024, 0.02251687, 0.03424915, 0.06487599, 0.1465396, 0.3666517, 0.96135", \
            "0.02214619, 0.02886783, 0.04274074, 0.0733985, 0.1552027, 0.3754016, 0.97014", \
            "0.02449295, 0.03451332, 0.05510028, 0.09364237, 0.1754923, 0.3957029, 0.9904684", \
            "0.01935378, 0.03407193, 0.06471961, 0.1220964, 0.2234521, 0.442967, 1.037482", \
            "-0.006013241, 0.01511159, 0.05943838, 0.1443865, 0.2950021, 0.5546017, 1.146725", \
            "-0.08249226, -0.05254876, 0.01071589, 0.1329771, 0.3557364, 0.7401235, 1.403777");
        }
        rise_transition ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01472302, 0.02297154, 0.04525084, 0.1054826, 0.2682482, 0.7082434, 1.897526", \
            "0.01517757, 0.02297217, 0.0452524, 0.1054813, 0.268262, 0.7082424, 1.897535", \
            "0.02183793, 0.02735182, 0.04625536, 0.1054827, 0.2682585, 0.7082195, 1.897526", \
            "0.03356437, 0.04167579, 0.05857281, 0.10859, 0.2682507, 0.7082479, 1.897461", \
            "0.05326322, 0.06538329, 0.08999358, 0.1368229, 0.2741569, 0.7082161, 1.897526", \
            "0.088385, 0.1048825, 0.1413545, 0.209704, 0.3345822, 0.7166928, 1.897489", \
            "0.160587, 0.1805442, 0.2283619, 0.3287559, 0.507566, 0.8404321, 1.905999");
        }
        fall_transition ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01183199, 0.01749949, 0.03262128, 0.07332031, 0.1832753, 0.4804442, 1.283589", \
            "0.01304317, 0.01792836, 0.03255249, 0.07331965, 0.183262, 0.4804449, 1.283558", \
            "0.01788983, 0.02372007, 0.03590076, 0.07342328, 0.1832655, 0.4804443, 1.283569", \
            "0.02734676, 0.03457529, 0.05007776, 0.08301216, 0.1836168, 0.4804003, 1.283551", \
            "0.04447452, 0.05492654, 0.07635354, 0.1175909, 0.2048936, 0.4806217, 1.283537", \
            "0.07704104, 0.09128459, 0.1217087, 0.1802375, 0.2872574, 0.5224822, 1.283591", \
            "0.1447552, 0.1631967, 0.2039598, 0.2862957, 0.4387704, 0.7133032, 1.357826");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.02780054, 0.03409736, 0.05042491, 0.09328131, 0.2078802, 0.5168875, 1.351751", \
            "0.03216256, 0.038452, 0.05490936, 0.09804585, 0.2128925, 0.5220188, 1.356932", \
            "0.04394367, 0.05002496, 0.06624059, 0.1094249, 0.224552, 0.5339031, 1.368933", \
            "0.06499201, 0.0739033, 0.09369366, 0.136868, 0.2518599, 0.5614241, 1.396625", \
            "0.09941478, 0.1124813, 0.1415835, 0.1995813, 0.3162993, 0.6253648, 1.460609", \
            "0.1595657, 0.1779015, 0.2197923, 0.3053538, 0.4628039, 0.7748745, 1.608868", \
            "0.2749626, 0.2999668, 0.35758, 0.4790124, 0.7112053, 1.119836, 1.954009");
        }
        cell_fall ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.0190349, 0.02353727, 0.03505991, 0.06540853, 0.1469077, 0.3669466, 0.9616172", \
            "0.0221696, 0.0267909, 0.03848546, 0.06901411, 0.1506149, 0.3707055, 0.9654025", \
            "0.02684172, 0.03281543, 0.0461593, 0.07706814, 0.1589361, 0.3791394, 0.9738808", \
            "0.03085504, 0.03973766, 0.05826938, 0.09486933, 0.1777845, 0.3984196, 0.9933004", \
            "0.02757405, 0.04122765, 0.06957556, 0.1225368, 0.2198064, 0.4422727, 1.03795", \
            "0.003661065, 0.02408413, 0.06673411, 0.1471564, 0.2878665, 0.5409366, 1.139587", \
            "-0.07038935, -0.04084468, 0.02144395, 0.1403899, 0.3524505, 0.7128918, 1.368801");
        }
        rise_transition ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.02125958, 0.0295633, 0.05194343, 0.1123033, 0.2752481, 0.7153761, 1.904791", \
            "0.02125887, 0.02956277, 0.05194169, 0.1123076, 0.27525, 0.7154051, 1.90483", \
            "0.02485014, 0.03177951, 0.05226702, 0.1123082, 0.2752465, 0.7154056, 1.90476", \
            "0.03763426, 0.04523963, 0.06222785, 0.1145636, 0.2752504, 0.7153866, 1.904772", \
            "0.059029, 0.07025223, 0.09372587, 0.1404519, 0.2803896, 0.7154076, 1.904847", \
            "0.09382832, 0.1107115, 0.1464873, 0.2134483, 0.3386146, 0.7233153, 1.904845", \
            "0.1574684, 0.1809666, 0.2321563, 0.3332655, 0.5110869, 0.8449946, 1.912998");
        }
        fall_transition ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.0119991, 0.01755997, 0.03262884, 0.07332287, 0.1832755, 0.4804287, 1.283589", \
            "0.01273231, 0.01785857, 0.03265098, 0.07331798, 0.1832771, 0.4804254, 1.283528", \
            "0.01718114, 0.02214105, 0.03481738, 0.07345729, 0.1832715, 0.4804193, 1.283677", \
            "0.02647211, 0.03217355, 0.04575082, 0.07972539, 0.183611, 0.4804459, 1.283656", \
            "0.04415329, 0.05186441, 0.06923405, 0.1064024, 0.197563, 0.4806536, 1.283576", \
            "0.07775607, 0.08764447, 0.1113465, 0.1607677, 0.2600013, 0.5078734, 1.283701", \
            "0.1436433, 0.1558844, 0.1870321, 0.255471, 0.3884195, 0.6494007, 1.330995");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.03370328, 0.04005274, 0.05649585, 0.09955773, 0.2143846, 0.5235685, 1.358549", \
            "0.03830169, 0.04470017, 0.06124672, 0.1044493, 0.219386, 0.5286233, 1.363626", \
            "0.05007352, 0.05638684, 0.07287912, 0.1161385, 0.2312184, 0.5405554, 1.37561", \
            "0.07487351, 0.08282424, 0.101055, 0.1439076, 0.258847, 0.5682492, 1.403363", \
            "0.1150544, 0.1266038, 0.1531158, 0.2080245, 0.3236465, 0.6325078, 1.467507", \
            "0.1830207, 0.1993908, 0.2377579, 0.3185483, 0.4715939, 0.7823913, 1.616033", \
            "0.3097304, 0.3319461, 0.3847307, 0.4997226, 0.7250661, 1.128511, 1.961586");
        }
        cell_fall ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.0209808, 0.02549145, 0.03701461, 0.06736424, 0.148865, 0.368906, 0.9635811", \
            "0.02368504, 0.02826785, 0.03996476, 0.07049869, 0.1521045, 0.3721918, 0.9668936", \
            "0.02794081, 0.0332219, 0.04578221, 0.0765839, 0.1584047, 0.3785985, 0.9733367", \
            "0.03197149, 0.03933284, 0.05518041, 0.08941252, 0.1720392, 0.3925322, 0.9873781", \
            "0.02881231, 0.0402533, 0.06422931, 0.1099762, 0.201974, 0.42404, 1.019377", \
            "0.003149863, 0.0210273, 0.05819589, 0.1278952, 0.2511388, 0.49452, 1.0923", \
            "-0.07794208, -0.05085543, 0.005684112, 0.1116823, 0.2974873, 0.6164185, 1.256855");
        }
        rise_transition ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.02750498, 0.03588146, 0.0583079, 0.1187086, 0.2817667, 0.722104, 1.911754", \
            "0.02749899, 0.03588073, 0.05830769, 0.1187064, 0.2817597, 0.7221112, 1.91173", \
            "0.02928769, 0.03690355, 0.0583046, 0.11871, 0.2817672, 0.7220894, 1.911714", \
            "0.04152255, 0.04878838, 0.0662754, 0.1203207, 0.2817643, 0.7221156, 1.91168", \
            "0.0642678, 0.07470457, 0.09721547, 0.1440283, 0.2862497, 0.7221102, 1.911687", \
            "0.100774, 0.1168074, 0.1512083, 0.2168058, 0.3423268, 0.7295077, 1.91178", \
            "0.1627453, 0.1859536, 0.2368982, 0.3372711, 0.5141452, 0.8491629, 1.919599");
        }
        fall_transition ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01199514, 0.01755894, 0.03262811, 0.07332131, 0.1832762, 0.480416, 1.283537", \
            "0.01228543, 0.01766855, 0.03263361, 0.07331997, 0.1832777, 0.4804404, 1.283661", \
            "0.01524993, 0.02020375, 0.03385671, 0.07341508, 0.1832605, 0.4804057, 1.28367", \
            "0.0232871, 0.02822677, 0.041308, 0.07740367, 0.1836606, 0.4804339, 1.283687", \
            "0.03999071, 0.04622164, 0.06106342, 0.09653961, 0.193043, 0.4809633, 1.28361", \
            "0.07340823, 0.08099913, 0.1000691, 0.1424674, 0.2382839, 0.5001633, 1.283803", \
            "0.1434237, 0.1511928, 0.1742496, 0.2295834, 0.3451541, 0.6020394, 1.319682");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.006412949, 0.006699781, 0.007084513, 0.007372925, 0.00751605, 0.007573004, 0.007589156", \
            "0.006183849, 0.006388758, 0.006767613, 0.007183761, 0.007448049, 0.007568592, 0.007610623", \
            "0.006081437, 0.00617703, 0.006423723, 0.006853146, 0.007261962, 0.007494454, 0.007591204", \
            "0.006219739, 0.006221102, 0.006283219, 0.006525625, 0.006957886, 0.007332475, 0.007524649", \
            "0.006864027, 0.006758531, 0.006624983, 0.006554602, 0.006715516, 0.007090568, 0.007399581", \
            "0.008789936, 0.008495797, 0.008051844, 0.007536842, 0.007120469, 0.007046286, 0.007272793", \
            "0.01389605, 0.01329988, 0.01226947, 0.01092822, 0.009490661, 0.008265419, 0.007640924");
        }
        fall_power ("pwr_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("-0.0008574983, -0.0006971583, -0.0005258821, -0.0004172659, -0.0003695055, -0.0003508207, -0.0003435792", \
            "-0.001134061, -0.0009567549, -0.000709959, -0.000511654, -0.0004090062, -0.0003658981, -0.0003490772", \
            "-0.001346631, -0.001218225, -0.0009709804, -0.0006833271, -0.0004897024, -0.0003986227, -0.0003616435", \
            "-0.001371375, -0.001327331, -0.001189839, -0.0009175175, -0.0006348901, -0.000465014, -0.0003881514", \
            "-0.0009773459, -0.001067358, -0.001125255, -0.001051213, -0.0008133901, -0.0005713313, -0.0004360769", \
            "0.0006859341, 0.0002898029, -0.000229802, -0.0006261889, -0.0007555291, -0.0006393749, -0.0004837399", \
            "0.005621665, 0.004791909, 0.003330107, 0.001633535, 0.0004309676, -0.0001761066, -0.0003403082");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("pwr_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.009519267, 0.009627277, 0.009774676, 0.009900347, 0.009980246, 0.01003073, 0.01005953", \
            "0.00920496, 0.009322184, 0.009525696, 0.00974841, 0.009909766, 0.01000063, 0.01004641", \
            "0.009000427, 0.009072462, 0.009238269, 0.009509686, 0.009772189, 0.009938088, 0.01002051", \
            "0.009044854, 0.009055179, 0.009107918, 0.009277798, 0.009570497, 0.009827918, 0.009973645", \
            "0.009569958, 0.009510063, 0.009417255, 0.009352081, 0.009441635, 0.009685422, 0.009897576", \
            "0.01127919, 0.01110495, 0.01078203, 0.01033652, 0.009923588, 0.009766718, 0.009863527", \
            "0.01593921, 0.01558993, 0.01487757, 0.01373717, 0.01235367, 0.01109739, 0.01036354");
        }
        fall_power ("pwr_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("-0.0007409142, -0.00061002, -0.0004798252, -0.0003994471, -0.0003630892, -0.0003483334, -0.0003428416", \
            "-0.0009985562, -0.0008385211, -0.0006323337, -0.0004754574, -0.0003945114, -0.0003608145, -0.0003471526", \
            "-0.001227148, -0.001096152, -0.0008672697, -0.0006201639, -0.0004607165, -0.0003868771, -0.0003571104", \
            "-0.001347256, -0.001270941, -0.00110745, -0.0008435257, -0.0005917334, -0.0004448382, -0.0003799701", \
            "-0.001221126, -0.001228806, -0.001185276, -0.001034562, -0.0007783104, -0.0005505771, -0.0004261147", \
            "-7.537433e-05, -0.0003414421, -0.0006673887, -0.0008557172, -0.0008323254, -0.0006553125, -0.0004879794", \
            "0.004156507, 0.003444433, 0.002196509, 0.0008078381, -4.952904e-05, -0.0003928693, -0.000429426");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power ("pwr_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01208285, 0.01211987, 0.01217493, 0.0122378, 0.01230543, 0.01237828, 0.01244425", \
            "0.01186525, 0.01192, 0.0120134, 0.01212614, 0.01223122, 0.01232213, 0.01239631", \
            "0.01169729, 0.0117401, 0.01183465, 0.01198595, 0.01214633, 0.01227414, 0.01236518", \
            "0.01171845, 0.01172745, 0.01176475, 0.01186798, 0.01204346, 0.01221586, 0.01233587", \
            "0.01218363, 0.012141, 0.01206911, 0.01200765, 0.0120386, 0.01217006, 0.01230818", \
            "0.01378654, 0.01365646, 0.01339737, 0.01300469, 0.01260212, 0.0123787, 0.01236297", \
            "0.01834235, 0.01806028, 0.0174596, 0.01643402, 0.01509917, 0.01382175, 0.01299286");
        }
        fall_power ("pwr_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("-0.0007433546, -0.0006108391, -0.0004807715, -0.0004003827, -0.0003627655, -0.0003485287, -0.0003430134", \
            "-0.0009981262, -0.0008384896, -0.0006334751, -0.000475314, -0.00039413, -0.0003607263, -0.0003477367", \
            "-0.001233454, -0.00109885, -0.0008670948, -0.0006204837, -0.00046069, -0.0003867007, -0.0003569456", \
            "-0.001374537, -0.001291559, -0.001119852, -0.0008484523, -0.0005940949, -0.0004456262, -0.0003803747", \
            "-0.001323279, -0.00130918, -0.001240396, -0.00106674, -0.000792599, -0.0005555309, -0.0004281062", \
            "-0.0003593221, -0.0005627888, -0.0008215731, -0.0009571771, -0.000886643, -0.000678296, -0.0004973385", \
            "0.00373749, 0.003111449, 0.001986304, 0.0006614295, -0.0001650678, -0.0004506361, -0.0004499504");
        }
      }
    }
  }
}
