library ("icon_drift_tt_025C_1v80_p045_nm035_l007") {
  /*
    Written by icon-drift corners --surrogate build/sample/surrogate.npz -o models/samples/kit_points from build/sample/surrogate.npz, which icon-drift train --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 --fit-set models/surrogate.npz --grid kit -o build/sample/surrogate.npz --processes 1 made, fitted on the fit shifts and time steps of icon-drift library --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__nor2_4 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__o22ai_1 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__xor2_1 -o models/surrogate.npz, without check shifts. Shift dVthp +45 mV, dVthn -35 mV, dL +7 nm. Predicted by the per-point sensitivity field, not simulated at this shift.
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
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map ("VSS", 0);
  voltage_map ("KAPWR", 1.8);
  voltage_map ("LOWLVPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPWRIN", 1.8);
  lu_table_template ("driver_waveform_template") {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template ("del_7x7_37921356") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
  }
  lu_table_template ("del_7x7_1bf23db5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
  }
  power_lut_template ("pwr_7x7_37921356") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
  }
  power_lut_template ("pwr_7x7_1bf23db5") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
    index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
    index_2 ("0, 0.5, 1");
    values ("0, 0.008333333, 0.01666667", \
      "0, 0.01920882, 0.03841763", \
      "0, 0.04427744, 0.08855488", \
      "0, 0.1020621, 0.2041242", \
      "0, 0.235259, 0.470518", \
      "0, 0.4166667, 0.8333333", \
      "0, 0.5422857, 1.084571", \
      "0, 1.25, 2.5");
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
    cell_footprint : "sky130_fd_sc_hd__inv";
    cell_leakage_power : 0.004615966;
    leakage_power () {
      when : "!A";
      value : 0.003779328;
    }
    leakage_power () {
      when : "A";
      value : 0.005452604;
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
      capacitance : 0.002113057;
      rise_capacitance : 0.002113437;
      fall_capacitance : 0.002112677;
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
        cell_rise ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01883156, 0.026676, 0.04612623, 0.09554666, 0.2253612, 0.5708785, 1.492989", \
            "0.02482314, 0.03228847, 0.05155874, 0.1012678, 0.2314592, 0.5771826, 1.499402", \
            "0.03854634, 0.04684202, 0.06562725, 0.11519, 0.245722, 0.5917906, 1.514208", \
            "0.06189618, 0.07533686, 0.09950633, 0.1488225, 0.2792292, 0.6256617, 1.548395", \
            "0.1024224, 0.1242755, 0.1633455, 0.227714, 0.3579877, 0.7042685, 1.627305", \
            "0.1767832, 0.2108283, 0.2736357, 0.3774615, 0.5414512, 0.8870729, 1.809772", \
            "0.3242328, 0.3743056, 0.4704479, 0.636436, 0.8997911, 1.311965, 2.232398");
        }
        cell_fall ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01006623, 0.01303259, 0.02031195, 0.03904498, 0.08865482, 0.220971, 0.5741963", \
            "0.01332436, 0.01731351, 0.0249023, 0.04371449, 0.09339124, 0.2257191, 0.5789745", \
            "0.01654051, 0.02289451, 0.03443261, 0.05466016, 0.1043327, 0.236697, 0.5899864", \
            "0.0176228, 0.02777342, 0.0461946, 0.07697027, 0.129866, 0.2620734, 0.6153128", \
            "0.009988051, 0.02632576, 0.05589563, 0.1049762, 0.183604, 0.3211388, 0.6739", \
            "-0.02308721, 0.002979551, 0.05038349, 0.1291487, 0.2540771, 0.4508735, 0.8100458", \
            "-0.1215927, -0.08096627, -0.006104019, 0.1197527, 0.3198989, 0.6314297, 1.119971");
        }
        rise_transition ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01225104, 0.0218264, 0.04736207, 0.1155336, 0.2975308, 0.7835411, 2.081324", \
            "0.0123396, 0.02182462, 0.04736282, 0.115531, 0.2975434, 0.7835468, 2.081317", \
            "0.01727727, 0.02411414, 0.0474629, 0.1155374, 0.2975247, 0.7835291, 2.081248", \
            "0.02820303, 0.03700686, 0.05512448, 0.1159805, 0.2975229, 0.7835314, 2.081239", \
            "0.04718741, 0.06084479, 0.08525134, 0.1339169, 0.2982261, 0.7835419, 2.081303", \
            "0.0779282, 0.100605, 0.1401492, 0.2041474, 0.3350931, 0.7839475, 2.081258", \
            "0.130275, 0.164804, 0.2296788, 0.3342949, 0.4964467, 0.8538119, 2.080958");
        }
        fall_transition ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.004430463, 0.007774019, 0.01688384, 0.04120539, 0.1061442, 0.2795851, 0.7427473", \
            "0.006836292, 0.009455236, 0.01722162, 0.04120321, 0.1061621, 0.2796011, 0.7426475", \
            "0.01140396, 0.01536686, 0.02298771, 0.04266199, 0.1061429, 0.2795513, 0.7425629", \
            "0.01997047, 0.02604352, 0.03713951, 0.05696553, 0.109445, 0.2795544, 0.7427837", \
            "0.03540452, 0.04518609, 0.06234624, 0.09134318, 0.1414806, 0.285073, 0.7426841", \
            "0.06351084, 0.07926155, 0.1067558, 0.1515682, 0.2249021, 0.3528288, 0.7497084", \
            "0.1159922, 0.1409604, 0.1852322, 0.2569402, 0.3699508, 0.5533205, 0.8869668");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.00479186, 0.005013062, 0.005286159, 0.005488603, 0.005589572, 0.005630981, 0.005641304", \
            "0.004654317, 0.004802025, 0.005046669, 0.005320229, 0.005505435, 0.005593474, 0.00562381", \
            "0.0045885, 0.004670707, 0.004832246, 0.005087005, 0.005351611, 0.005519168, 0.005589957", \
            "0.004607815, 0.004637263, 0.004714695, 0.004876915, 0.005131035, 0.00538194, 0.005526106", \
            "0.004775961, 0.004755509, 0.004747831, 0.004791475, 0.004935038, 0.005176501, 0.005398477", \
            "0.005313478, 0.005215782, 0.005093649, 0.004977485, 0.004930893, 0.005018241, 0.005209824", \
            "0.006828075, 0.006568907, 0.006224735, 0.00583785, 0.005457721, 0.005195526, 0.005140289");
        }
        fall_power ("pwr_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("-0.001845328, -0.001657381, -0.001495594, -0.00141578, -0.001384896, -0.001373084, -0.001367748", \
            "-0.002065143, -0.001867725, -0.001632921, -0.001478556, -0.001409129, -0.001381759, -0.001371366", \
            "-0.002237263, -0.002088962, -0.001838046, -0.001599114, -0.001462097, -0.001402384, -0.001378914", \
            "-0.002291001, -0.002220533, -0.002049114, -0.001784548, -0.001563297, -0.001446457, -0.001396823", \
            "-0.002156404, -0.002163195, -0.002121392, -0.001961971, -0.001716349, -0.001525513, -0.00142995", \
            "-0.001603031, -0.001708417, -0.001833306, -0.001898427, -0.001810985, -0.001623289, -0.001478504", \
            "-1.448164e-05, -0.0002678356, -0.0006564947, -0.001100462, -0.001438184, -0.001536557, -0.001474642");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand3_1") {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__nand3";
    cell_leakage_power : 0.007707558;
    leakage_power () {
      when : "!A&!B&!C";
      value : 0.003425687;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 0.003429536;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 0.003491501;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 0.003779283;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 0.00860032;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 0.008811196;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.01376513;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.01635781;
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
      capacitance : 0.002113188;
      rise_capacitance : 0.002113379;
      fall_capacitance : 0.002112998;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.002068855;
      rise_capacitance : 0.002080942;
      fall_capacitance : 0.002056768;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.002063895;
      rise_capacitance : 0.00207708;
      fall_capacitance : 0.00205071;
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
        cell_rise ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02429565, 0.03185451, 0.04972683, 0.09325559, 0.2034749, 0.4864528, 1.215274", \
            "0.02979638, 0.03717446, 0.055209, 0.09922525, 0.2098222, 0.493002, 1.221923", \
            "0.04394689, 0.05109235, 0.06879445, 0.1130525, 0.2241927, 0.5077343, 1.236823", \
            "0.07023812, 0.08121415, 0.1021126, 0.1460928, 0.2575377, 0.5416218, 1.271024", \
            "0.115508, 0.1332441, 0.1667565, 0.2239735, 0.335675, 0.6200356, 1.349903", \
            "0.1961608, 0.2243052, 0.2783405, 0.3704539, 0.517154, 0.8022087, 1.532197", \
            "0.3495538, 0.3921067, 0.4760678, 0.6236944, 0.859979, 1.224064, 1.954128");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.0213864, 0.02772154, 0.04313493, 0.08169176, 0.1802517, 0.4338681, 1.087311", \
            "0.02459172, 0.03097385, 0.04664385, 0.08548507, 0.1842122, 0.4379063, 1.091379", \
            "0.031923, 0.03950169, 0.05542458, 0.09452017, 0.1935181, 0.4473515, 1.100896", \
            "0.03953755, 0.05098271, 0.07375779, 0.1161065, 0.215228, 0.469257, 1.122894", \
            "0.04163001, 0.05927868, 0.09416065, 0.1568619, 0.2662521, 0.5200262, 1.173731", \
            "0.02299789, 0.05008504, 0.1038596, 0.2002044, 0.3622377, 0.6387691, 1.291422", \
            "-0.05224694, -0.0116831, 0.06963326, 0.2173143, 0.4660278, 0.8708735, 1.565869");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01809224, 0.02712687, 0.05039451, 0.1103506, 0.2649106, 0.6631531, 1.689528", \
            "0.01808684, 0.02712629, 0.05040521, 0.1103516, 0.2649015, 0.6631043, 1.689565", \
            "0.02101149, 0.02833745, 0.05039319, 0.1103607, 0.2649194, 0.6631875, 1.689599", \
            "0.03382782, 0.04076139, 0.0571426, 0.1108498, 0.2649036, 0.6631891, 1.68947", \
            "0.05645683, 0.06702211, 0.08755722, 0.1296339, 0.2664084, 0.6631378, 1.689555", \
            "0.09426514, 0.1117807, 0.1444922, 0.2003222, 0.3094235, 0.665712, 1.689507", \
            "0.1572881, 0.1849887, 0.2389736, 0.3297448, 0.4730161, 0.7566067, 1.692322");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01863628, 0.02651921, 0.04664758, 0.09829827, 0.2312731, 0.5739366, 1.456912", \
            "0.01851219, 0.02632798, 0.04662425, 0.09829466, 0.2312826, 0.5739465, 1.456968", \
            "0.02362086, 0.02977236, 0.04744179, 0.09828172, 0.2312866, 0.5739335, 1.45692", \
            "0.03295575, 0.04167954, 0.06031786, 0.1028313, 0.231299, 0.5738682, 1.45701", \
            "0.05307801, 0.06490499, 0.08866189, 0.1354333, 0.243466, 0.5738804, 1.45695", \
            "0.08825515, 0.106479, 0.1414519, 0.2041589, 0.3204603, 0.5996567, 1.456894", \
            "0.1494257, 0.1773007, 0.2314178, 0.3260426, 0.4852246, 0.7744885, 1.504831");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03503382, 0.04196735, 0.05915666, 0.1022931, 0.2123236, 0.4951421, 1.223553", \
            "0.04036919, 0.04740964, 0.06484912, 0.1083172, 0.2185842, 0.5015071, 1.230005", \
            "0.05423457, 0.06121109, 0.07868796, 0.1224355, 0.233075, 0.5162577, 1.244851", \
            "0.0859048, 0.09427671, 0.1123265, 0.1558698, 0.2667747, 0.5503109, 1.279121", \
            "0.1415903, 0.154928, 0.1827135, 0.234607, 0.3453932, 0.6290942, 1.358184", \
            "0.2385799, 0.2599687, 0.3047953, 0.3878729, 0.5278715, 0.8117913, 1.540842", \
            "0.4153138, 0.4483613, 0.5189607, 0.6525036, 0.8775884, 1.234656, 1.963315");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02825104, 0.03444059, 0.04968849, 0.08813631, 0.1866277, 0.4401675, 1.093445", \
            "0.03158669, 0.03791225, 0.0533969, 0.09206008, 0.1906736, 0.4442638, 1.097573", \
            "0.03816538, 0.04534071, 0.06125559, 0.1002437, 0.1990903, 0.4528132, 1.106181", \
            "0.04719234, 0.05677298, 0.07688002, 0.1187791, 0.2181998, 0.4722176, 1.125695", \
            "0.05269923, 0.06775704, 0.09797944, 0.1538248, 0.2615901, 0.5167038, 1.170591", \
            "0.03835055, 0.06269495, 0.111006, 0.1973371, 0.343892, 0.6175888, 1.273683", \
            "-0.03258623, 0.005791732, 0.08229056, 0.2190112, 0.4454893, 0.8149696, 1.507355");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02603741, 0.03514319, 0.05852543, 0.1186501, 0.2733476, 0.6716713, 1.697928", \
            "0.02603867, 0.03514825, 0.058531, 0.1186433, 0.2733556, 0.6716805, 1.697947", \
            "0.02666866, 0.03532718, 0.05850697, 0.1186418, 0.2733332, 0.6716802, 1.697846", \
            "0.03715899, 0.04397298, 0.06271527, 0.1188639, 0.2733234, 0.6716921, 1.697932", \
            "0.06103227, 0.07075893, 0.0906079, 0.1346714, 0.2744437, 0.6717213, 1.697912", \
            "0.1021778, 0.1179154, 0.1486655, 0.2033873, 0.3145627, 0.6738473, 1.697863", \
            "0.168646, 0.1948002, 0.2461023, 0.3341497, 0.4761787, 0.7620586, 1.700532");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01877885, 0.02657824, 0.04666074, 0.09829773, 0.2312884, 0.5739153, 1.456871", \
            "0.01887655, 0.02661336, 0.04666525, 0.09829592, 0.2312903, 0.5739404, 1.45701", \
            "0.02200542, 0.02872899, 0.04740509, 0.09830513, 0.2312876, 0.5739467, 1.457029", \
            "0.03100157, 0.03832635, 0.05587276, 0.1015497, 0.2312805, 0.5739682, 1.456887", \
            "0.05031901, 0.05935777, 0.07943725, 0.1241085, 0.239516, 0.5739922, 1.456932", \
            "0.08727809, 0.0999293, 0.1269045, 0.1807777, 0.293896, 0.5911012, 1.457024", \
            "0.1547499, 0.1729641, 0.2124147, 0.288218, 0.4279282, 0.7146119, 1.488976");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.04155131, 0.04866772, 0.06621044, 0.1098389, 0.2203237, 0.5033959, 1.231807", \
            "0.04727882, 0.05446269, 0.07212731, 0.1158946, 0.2264749, 0.5095958, 1.238036", \
            "0.06141188, 0.06863672, 0.08639244, 0.130338, 0.2410971, 0.5243308, 1.252822", \
            "0.09526264, 0.1027073, 0.1203134, 0.1642361, 0.2751566, 0.5585614, 1.287151", \
            "0.1582889, 0.1698396, 0.1947643, 0.2436795, 0.3542603, 0.6377056, 1.366397", \
            "0.2675198, 0.2858488, 0.3256375, 0.4027321, 0.5377144, 0.8209325, 1.549405", \
            "0.462811, 0.4913048, 0.5541163, 0.6777612, 0.8938347, 1.24487, 1.972441");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03124889, 0.03744052, 0.0526907, 0.09114213, 0.1896444, 0.4432072, 1.096549", \
            "0.03444195, 0.0407689, 0.0562653, 0.09493609, 0.1935625, 0.4471879, 1.100555", \
            "0.04051167, 0.04720987, 0.06294937, 0.1019246, 0.2007846, 0.4545293, 1.107925", \
            "0.04880498, 0.05685139, 0.07501034, 0.1158928, 0.2151709, 0.4691667, 1.122706", \
            "0.05499615, 0.06697435, 0.09172889, 0.1411628, 0.2468194, 0.5015897, 1.155436", \
            "0.04213415, 0.06194585, 0.1017453, 0.1740418, 0.3046201, 0.5748838, 1.23018", \
            "-0.03120971, 0.002153929, 0.0682612, 0.1853948, 0.3789064, 0.7123355, 1.399885");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03364172, 0.04284477, 0.0663042, 0.1264699, 0.2812965, 0.6799264, 1.70666", \
            "0.03364346, 0.04284685, 0.06630323, 0.1264652, 0.2812873, 0.6799868, 1.706786", \
            "0.03356253, 0.04272789, 0.06630001, 0.1264755, 0.2813118, 0.6799895, 1.706731", \
            "0.04101433, 0.04829382, 0.06877225, 0.1264981, 0.2813169, 0.6799474, 1.706785", \
            "0.06530754, 0.07450802, 0.09366469, 0.1397572, 0.2820204, 0.6800083, 1.706724", \
            "0.1087032, 0.1232054, 0.1524638, 0.206249, 0.3194515, 0.6816587, 1.706756", \
            "0.1797325, 0.2037996, 0.2522467, 0.3378839, 0.4790026, 0.7673959, 1.708658");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01877357, 0.02657265, 0.04664761, 0.09828269, 0.2312445, 0.5738679, 1.456843", \
            "0.01881423, 0.02658778, 0.04664762, 0.09828331, 0.2312726, 0.573795, 1.456709", \
            "0.02044786, 0.02765098, 0.04697091, 0.09829809, 0.2312546, 0.5738038, 1.456747", \
            "0.02682784, 0.03400201, 0.05236052, 0.1004868, 0.2312778, 0.5738443, 1.456706", \
            "0.04306523, 0.05075223, 0.06943272, 0.1157898, 0.2377291, 0.5739494, 1.45677", \
            "0.07747886, 0.0874591, 0.1098797, 0.1589179, 0.2760141, 0.5887169, 1.456779", \
            "0.146938, 0.1601205, 0.1903625, 0.2524984, 0.3792239, 0.6775993, 1.48657");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.005675455, 0.005915579, 0.006189914, 0.006378906, 0.006473576, 0.006510869, 0.006515494", \
            "0.005432647, 0.005640743, 0.005963418, 0.006266206, 0.006445702, 0.006526697, 0.006550033", \
            "0.005239253, 0.005372578, 0.005642886, 0.006015443, 0.006317195, 0.006478249, 0.006542465", \
            "0.005166372, 0.005223785, 0.005370844, 0.005674204, 0.006064734, 0.006349959, 0.006489256", \
            "0.005266569, 0.005267796, 0.005300205, 0.00542842, 0.005732502, 0.006108542, 0.006363213", \
            "0.005712575, 0.005650477, 0.005568231, 0.00550894, 0.005561288, 0.005817346, 0.006140209", \
            "0.007026714, 0.006853307, 0.006589067, 0.006269587, 0.005972287, 0.005823975, 0.00593522");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0005569149, -0.000437173, -0.0003206125, -0.0002494862, -0.000218204, -0.0002041277, -0.0001998451", \
            "-0.0007841466, -0.0006375596, -0.0004532531, -0.0003161047, -0.0002459967, -0.0002157996, -0.0002042206", \
            "-0.0009983996, -0.0008715793, -0.000659792, -0.0004426367, -0.0003056333, -0.0002405734, -0.0002134219", \
            "-0.001109933, -0.001038688, -0.0008817901, -0.0006390075, -0.0004209123, -0.0002934469, -0.00023512", \
            "-0.001047348, -0.001035855, -0.0009815262, -0.0008296472, -0.0005906825, -0.0003890682, -0.0002784979", \
            "-0.0006324046, -0.0006914676, -0.0007642339, -0.0007960947, -0.0007047758, -0.0005102298, -0.0003467856", \
            "0.0006835766, 0.0005104143, 0.0002304481, -0.0001057979, -0.0003766443, -0.000456189, -0.0003722874");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.008448025, 0.008511337, 0.008592497, 0.008661004, 0.008710935, 0.008750206, 0.008773595", \
            "0.008183968, 0.008275302, 0.008415983, 0.008559156, 0.008661704, 0.008727962, 0.008760913", \
            "0.007919249, 0.008001111, 0.008158937, 0.008373618, 0.008559088, 0.008679236, 0.008739231", \
            "0.007767163, 0.007811981, 0.007918304, 0.008124265, 0.008382991, 0.008585117, 0.008695424", \
            "0.007790733, 0.007800059, 0.007835018, 0.007938011, 0.008156359, 0.008421866, 0.008605513", \
            "0.008130744, 0.008100764, 0.008054789, 0.008020866, 0.008061338, 0.008238832, 0.008459024", \
            "0.00923934, 0.009148865, 0.008980987, 0.008738678, 0.00848877, 0.008334026, 0.008364518");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0004557311, -0.0003699719, -0.000287473, -0.0002371513, -0.0002130837, -0.0002027032, -0.0001986422", \
            "-0.0006503943, -0.0005319767, -0.0003912036, -0.0002873448, -0.0002346458, -0.0002115424, -0.0002025634", \
            "-0.000860691, -0.0007444685, -0.0005650456, -0.0003910774, -0.0002825537, -0.0002316851, -0.0002099129", \
            "-0.001016364, -0.0009340922, -0.0007792236, -0.0005640354, -0.0003789628, -0.0002751727, -0.0002281224", \
            "-0.001077608, -0.001033361, -0.0009385837, -0.0007661341, -0.0005403852, -0.0003620995, -0.0002654787", \
            "-0.0009269546, -0.0009317943, -0.0009185106, -0.000853701, -0.0007002766, -0.000493093, -0.000335797", \
            "-4.080866e-05, -0.0001534958, -0.0003223825, -0.0004940337, -0.0005839713, -0.0005354822, -0.0004012863");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01065478, 0.0106744, 0.01070597, 0.0107494, 0.01080762, 0.01087352, 0.01094052", \
            "0.01048532, 0.01052044, 0.01057917, 0.01065477, 0.01073454, 0.01081286, 0.01088532", \
            "0.01029361, 0.01033743, 0.01041995, 0.01053773, 0.01065951, 0.01076338, 0.01084884", \
            "0.0101584, 0.01019031, 0.01026132, 0.01039041, 0.01055786, 0.01070386, 0.01081278", \
            "0.01015533, 0.01016741, 0.01020021, 0.01028497, 0.01043558, 0.01061372, 0.01075722", \
            "0.01043844, 0.01042202, 0.01039742, 0.01038564, 0.01042477, 0.0105416, 0.0106799", \
            "0.01145432, 0.0113918, 0.01126967, 0.01108048, 0.01087445, 0.01072627, 0.0106929");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0004550922, -0.0003713499, -0.0002886223, -0.00023652, -0.000213238, -0.000203507, -0.0001986435", \
            "-0.0006506714, -0.0005326888, -0.0003920453, -0.0002891266, -0.0002358509, -0.0002124366, -0.0002030468", \
            "-0.0008609722, -0.0007442962, -0.0005659067, -0.0003914623, -0.0002839657, -0.0002316587, -0.0002105927", \
            "-0.001019553, -0.0009358371, -0.0007795424, -0.0005648975, -0.0003800229, -0.0002758411, -0.000228427", \
            "-0.001104138, -0.001053821, -0.0009527197, -0.0007743474, -0.0005437973, -0.0003637215, -0.0002668137", \
            "-0.001032441, -0.00102078, -0.0009844755, -0.0008951686, -0.0007223883, -0.0005032836, -0.0003401023", \
            "-0.0003597135, -0.0004332545, -0.0005414578, -0.000641066, -0.0006669798, -0.0005744463, -0.0004168969");
        }
      }
    }
  }
}
