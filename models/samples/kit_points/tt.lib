library ("icon_drift_tt_025C_1v80_p000_n000_l000") {
  /*
    Written by icon-drift corners --surrogate build/sample/surrogate.npz -o models/samples/kit_points from build/sample/surrogate.npz, which icon-drift train --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 --fit-set models/surrogate.npz --grid kit --processes 2 -o build/sample/surrogate.npz made, fitted on the fit shifts and time steps of icon-drift merge build/parts/tt/sky130_fd_sc_hd__inv_1.npz build/parts/tt/sky130_fd_sc_hd__nand3_1.npz build/parts/tt/sky130_fd_sc_hd__a21oi_2.npz build/parts/tt/sky130_fd_sc_hd__o22ai_1.npz build/parts/tt/sky130_fd_sc_hd__mux2i_1.npz build/parts/tt/sky130_fd_sc_hd__xor2_1.npz -o models/surrogate.npz, without check shifts. Shift dVthp +0 mV, dVthn +0 mV, dL +0 nm. Predicted by the per-point sensitivity field, not simulated at this shift.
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
    cell_leakage_power : 0.001473184;
    leakage_power () {
      when : "!A";
      value : 0.0002218101;
    }
    leakage_power () {
      when : "A";
      value : 0.002724558;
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
      capacitance : 0.002056355;
      rise_capacitance : 0.002056807;
      fall_capacitance : 0.002055902;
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
          values ("0.01722269, 0.02426338, 0.04177662, 0.08642163, 0.2038566, 0.5165132, 1.351023", \
            "0.02295772, 0.02965405, 0.04701843, 0.09190728, 0.2096466, 0.522476, 1.357061", \
            "0.03495926, 0.04336865, 0.06038672, 0.1051409, 0.2231626, 0.536275, 1.370988", \
            "0.05410251, 0.06749401, 0.09163433, 0.13695, 0.2548315, 0.5682265, 1.403202", \
            "0.08543134, 0.1069696, 0.1457562, 0.2098912, 0.3291659, 0.6423382, 1.477535", \
            "0.1401532, 0.1730208, 0.2345215, 0.3373937, 0.5004541, 0.8147025, 1.649419", \
            "0.244821, 0.2922059, 0.3845437, 0.5468233, 0.8077445, 1.214496, 2.04764");
        }
        cell_fall ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01026549, 0.01333326, 0.02085872, 0.04018694, 0.09134097, 0.2277452, 0.5919062", \
            "0.01387262, 0.01786971, 0.02560243, 0.04502136, 0.09624674, 0.232672, 0.5968275", \
            "0.01803168, 0.02434711, 0.03585657, 0.05635844, 0.1075918, 0.2440651, 0.6082377", \
            "0.02149534, 0.03151574, 0.04977096, 0.08041335, 0.1340667, 0.2703784, 0.6345275", \
            "0.01978437, 0.03578998, 0.06487603, 0.1134476, 0.191658, 0.3316589, 0.6952445", \
            "0.001122777, 0.02647899, 0.07276482, 0.1501325, 0.2737258, 0.4695005, 0.8365955", \
            "-0.06285508, -0.02368985, 0.04889847, 0.1716404, 0.3682554, 0.6765937, 1.162724");
        }
        rise_transition ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01129173, 0.02006445, 0.04347458, 0.1059509, 0.2727594, 0.7181671, 1.907561", \
            "0.01161607, 0.02006661, 0.04347387, 0.1059505, 0.2727581, 0.7181657, 1.907563", \
            "0.01790727, 0.0236341, 0.04388603, 0.1059513, 0.2727506, 0.7181781, 1.907599", \
            "0.02871585, 0.03747067, 0.05428482, 0.1074131, 0.2727563, 0.7181529, 1.907592", \
            "0.04789128, 0.06173282, 0.08623216, 0.1311285, 0.2752062, 0.7181814, 1.907541", \
            "0.07901457, 0.1016659, 0.1417433, 0.2061942, 0.3251022, 0.7206602, 1.907539", \
            "0.1340128, 0.1672486, 0.2316445, 0.3376614, 0.500866, 0.8200342, 1.908491");
        }
        fall_transition ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.004503106, 0.008007272, 0.01743059, 0.04259946, 0.1098189, 0.289336, 0.7686467", \
            "0.006890803, 0.009511916, 0.01766673, 0.04260904, 0.1098291, 0.2893211, 0.7686556", \
            "0.01152173, 0.01548007, 0.02303052, 0.04375286, 0.1098157, 0.2893373, 0.7685673", \
            "0.02009558, 0.02618708, 0.03730378, 0.05708289, 0.1123895, 0.2892741, 0.7685935", \
            "0.03554494, 0.04525672, 0.06244051, 0.09155578, 0.142064, 0.293324, 0.7686797", \
            "0.06407239, 0.07944882, 0.106644, 0.1515111, 0.2252415, 0.3555181, 0.7731416", \
            "0.1185853, 0.1423818, 0.1854352, 0.2563218, 0.3695854, 0.553955, 0.8976184");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.004734336, 0.004942646, 0.005195346, 0.005378754, 0.005468325, 0.005504413, 0.005514115", \
            "0.004605278, 0.004743885, 0.004974938, 0.00522682, 0.005392928, 0.005471097, 0.005499051", \
            "0.004548824, 0.004623091, 0.004773881, 0.00501322, 0.005256504, 0.005405684, 0.005469074", \
            "0.00458659, 0.004607623, 0.004672858, 0.004820742, 0.00505665, 0.005283728, 0.005412738", \
            "0.004798766, 0.004766721, 0.004741495, 0.004763563, 0.00488548, 0.005102704, 0.0053014", \
            "0.005457532, 0.005335599, 0.005180282, 0.005023866, 0.004933986, 0.004983087, 0.00514257", \
            "0.007287714, 0.006980815, 0.006564676, 0.006092555, 0.005619263, 0.005264748, 0.005137801");
        }
        fall_power ("pwr_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("-0.001807678, -0.001613595, -0.001441563, -0.001353183, -0.001318682, -0.001305162, -0.001299365", \
            "-0.002033871, -0.001835563, -0.001590475, -0.001423345, -0.00134642, -0.001315413, -0.001303178", \
            "-0.002204467, -0.002060013, -0.001807948, -0.001555437, -0.001405297, -0.001338725, -0.001312295", \
            "-0.002248832, -0.00218424, -0.002021008, -0.001753545, -0.001517347, -0.001388037, -0.001332449", \
            "-0.002087317, -0.002105907, -0.002077526, -0.001930115, -0.001680972, -0.001476255, -0.001369045", \
            "-0.001439385, -0.001578134, -0.001740852, -0.001836214, -0.001768734, -0.001579848, -0.001423824", \
            "0.000430784, 0.0001034751, -0.0003895474, -0.0009327611, -0.001335779, -0.001470916, -0.001416482");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand3_1") {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__nand3";
    cell_leakage_power : 0.001140727;
    leakage_power () {
      when : "!A&!B&!C";
      value : 5.585532e-05;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 5.869055e-05;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 7.755047e-05;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 0.0002217226;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 9.187651e-05;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 0.000208096;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.0002383593;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.008173662;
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
      capacitance : 0.002056521;
      rise_capacitance : 0.002056631;
      fall_capacitance : 0.002056412;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.002010119;
      rise_capacitance : 0.002022484;
      fall_capacitance : 0.001997754;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.002004753;
      rise_capacitance : 0.002018359;
      fall_capacitance : 0.001991146;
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
          values ("0.02207205, 0.02882932, 0.04489249, 0.08421357, 0.1839509, 0.4401156, 1.099944", \
            "0.02739792, 0.03400257, 0.05020136, 0.08991649, 0.189957, 0.4462925, 1.106182", \
            "0.04045387, 0.04729457, 0.06320229, 0.1031117, 0.2035814, 0.4601783, 1.120218", \
            "0.06244601, 0.07338384, 0.09426852, 0.1344702, 0.2351572, 0.4921806, 1.152481", \
            "0.09831053, 0.1158827, 0.149209, 0.2062078, 0.3090564, 0.5662051, 1.226796", \
            "0.158535, 0.1859643, 0.2391348, 0.3305459, 0.4766249, 0.7381761, 1.398659", \
            "0.2673392, 0.3081358, 0.3893666, 0.5341359, 0.7684438, 1.13081, 1.796591");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.022067, 0.02867618, 0.04474141, 0.08486904, 0.1873842, 0.4511395, 1.130697", \
            "0.02536791, 0.03202948, 0.04836241, 0.08880962, 0.1915129, 0.4553654, 1.134973", \
            "0.03354417, 0.04117423, 0.05750694, 0.09821542, 0.2012302, 0.465238, 1.144923", \
            "0.04353556, 0.05496321, 0.07777464, 0.1207634, 0.2238961, 0.4881267, 1.167929", \
            "0.05146279, 0.06897202, 0.1036946, 0.1663857, 0.2772696, 0.5412109, 1.221108", \
            "0.04725482, 0.073858, 0.1269238, 0.2226148, 0.3845253, 0.6654875, 1.344219", \
            "0.006967153, 0.04643998, 0.1259015, 0.2712393, 0.5180712, 0.9226621, 1.631496");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01664192, 0.02492319, 0.04624753, 0.1011889, 0.2428239, 0.6077581, 1.548244", \
            "0.01664169, 0.02492196, 0.04625471, 0.1011944, 0.2428034, 0.6077331, 1.548285", \
            "0.02094578, 0.02714946, 0.04635723, 0.1012078, 0.2428271, 0.6077928, 1.548378", \
            "0.03431047, 0.04130385, 0.05588461, 0.102741, 0.242828, 0.607772, 1.5482", \
            "0.0573691, 0.06803614, 0.0885372, 0.1273311, 0.2468843, 0.6077716, 1.54838", \
            "0.09563907, 0.1132539, 0.1463856, 0.2024466, 0.3028352, 0.6151091, 1.548397", \
            "0.1609661, 0.1880185, 0.2417662, 0.3336356, 0.4776952, 0.7356687, 1.558717");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01893506, 0.02708666, 0.04791025, 0.1013979, 0.2390912, 0.5938936, 1.50817", \
            "0.0187066, 0.02691993, 0.04790332, 0.1013894, 0.239104, 0.59391, 1.508265", \
            "0.02356654, 0.02989106, 0.0484169, 0.1013931, 0.2390956, 0.5939156, 1.508275", \
            "0.0332285, 0.04198318, 0.06052628, 0.1049767, 0.2391115, 0.5938692, 1.508309", \
            "0.05335493, 0.06524836, 0.08914092, 0.1363005, 0.2488956, 0.5938287, 1.508295", \
            "0.08855012, 0.106654, 0.1417162, 0.2048882, 0.3222711, 0.6142339, 1.508065", \
            "0.151094, 0.1781935, 0.2314631, 0.3260954, 0.4866323, 0.7788302, 1.544831");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03112903, 0.03741448, 0.0529862, 0.09206813, 0.191754, 0.4479564, 1.107802", \
            "0.03630269, 0.04267545, 0.05845248, 0.09780029, 0.1976773, 0.4539632, 1.113893", \
            "0.04953732, 0.0558432, 0.07164142, 0.111215, 0.2113814, 0.4678734, 1.127881", \
            "0.07734149, 0.08579202, 0.1034739, 0.142876, 0.2432325, 0.4999846, 1.160154", \
            "0.1230285, 0.136462, 0.1643672, 0.216274, 0.317484, 0.5742957, 1.234622", \
            "0.1981662, 0.2194742, 0.2641671, 0.3471074, 0.4868246, 0.7466348, 1.40672", \
            "0.3278443, 0.3602049, 0.4294934, 0.5614222, 0.7852354, 1.140754, 1.804998");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02891985, 0.03537914, 0.05126955, 0.09128792, 0.1937522, 0.4574996, 1.137053", \
            "0.03247857, 0.03906506, 0.05520911, 0.09546737, 0.1980779, 0.461885, 1.141474", \
            "0.04002996, 0.04732071, 0.0637182, 0.1043122, 0.2071766, 0.4711302, 1.1508", \
            "0.0515058, 0.06117881, 0.081576, 0.1244742, 0.2279257, 0.4922001, 1.171981", \
            "0.06294527, 0.07809779, 0.1085126, 0.1648976, 0.2751602, 0.5405274, 1.220744", \
            "0.06283324, 0.08719619, 0.1355795, 0.2222048, 0.3699139, 0.6503759, 1.332768", \
            "0.02653437, 0.06460266, 0.1405546, 0.2767947, 0.5035882, 0.8758972, 1.587167");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02329238, 0.03162169, 0.05303436, 0.1081371, 0.2499287, 0.6150195, 1.555863", \
            "0.02329558, 0.03162913, 0.05304259, 0.1081239, 0.2499362, 0.6150711, 1.555926", \
            "0.02478736, 0.03227892, 0.05304287, 0.1081207, 0.2499095, 0.6150501, 1.555862", \
            "0.0370685, 0.04366379, 0.05974171, 0.1090145, 0.2499053, 0.6150909, 1.555932", \
            "0.06106368, 0.0709722, 0.09090699, 0.1307239, 0.2532509, 0.6151116, 1.555825", \
            "0.1019916, 0.1182156, 0.1496889, 0.2048304, 0.306385, 0.6217899, 1.555692", \
            "0.1682448, 0.1948688, 0.2472208, 0.3370619, 0.4801874, 0.7395882, 1.565887");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01904244, 0.02712358, 0.04791683, 0.1013846, 0.2390979, 0.5938256, 1.50803", \
            "0.01910862, 0.02714632, 0.04791944, 0.1013832, 0.2390802, 0.5939146, 1.50831", \
            "0.0218289, 0.02892848, 0.04840442, 0.101379, 0.2390869, 0.593886, 1.508287", \
            "0.03071241, 0.03821489, 0.05607489, 0.1039611, 0.2390934, 0.593927, 1.508126", \
            "0.04971793, 0.05894456, 0.07939097, 0.1250769, 0.2456854, 0.5939371, 1.508276", \
            "0.08608528, 0.0989646, 0.1263732, 0.1810315, 0.296523, 0.6074776, 1.50828", \
            "0.1532512, 0.1714528, 0.2110935, 0.2876263, 0.4290129, 0.7218643, 1.53273");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03649478, 0.04299363, 0.058951, 0.09854244, 0.1987131, 0.4552757, 1.115379", \
            "0.04196774, 0.04852477, 0.06458562, 0.1042907, 0.2045391, 0.4611397, 1.121302", \
            "0.05538847, 0.06196767, 0.07810263, 0.1179532, 0.2183397, 0.4750267, 1.135204", \
            "0.08625693, 0.09380459, 0.1101973, 0.1499738, 0.2504673, 0.5072861, 1.167512", \
            "0.1389047, 0.1506283, 0.175787, 0.224513, 0.3250948, 0.5818606, 1.242122", \
            "0.2253949, 0.2438603, 0.2838494, 0.3611359, 0.4959479, 0.7546136, 1.414503", \
            "0.3717668, 0.4000436, 0.4623172, 0.5851727, 0.8005272, 1.150098, 1.813206");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03187295, 0.03833227, 0.0542238, 0.09424066, 0.1967101, 0.4604462, 1.140002", \
            "0.03531473, 0.04190362, 0.05805586, 0.09832107, 0.2009297, 0.464746, 1.14434", \
            "0.04229582, 0.04913935, 0.0654515, 0.1060293, 0.2089035, 0.4728557, 1.152474", \
            "0.05296579, 0.06115397, 0.07974339, 0.1218187, 0.225114, 0.489344, 1.169122", \
            "0.06505074, 0.07715178, 0.102175, 0.1525534, 0.2611501, 0.5261222, 1.206227", \
            "0.06622863, 0.0861688, 0.1262013, 0.1989968, 0.3317254, 0.6095865, 1.291109", \
            "0.02675399, 0.06013554, 0.1261755, 0.2433342, 0.4376339, 0.7764012, 1.484275");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02981916, 0.03820149, 0.05963083, 0.1146966, 0.2565219, 0.62181, 1.562702", \
            "0.02981294, 0.03820318, 0.0596249, 0.1146865, 0.2565267, 0.621886, 1.562891", \
            "0.03005797, 0.03815142, 0.05961143, 0.114696, 0.256551, 0.6218912, 1.562874", \
            "0.04031712, 0.04655913, 0.06423111, 0.1151286, 0.2565606, 0.6218261, 1.5629", \
            "0.06476184, 0.07412328, 0.09347001, 0.1342341, 0.2592059, 0.621882, 1.562913", \
            "0.1077582, 0.1227764, 0.1527775, 0.2070163, 0.3097086, 0.6279281, 1.562827", \
            "0.1774262, 0.2022869, 0.252203, 0.3399308, 0.4822095, 0.7433458, 1.572097");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01904892, 0.02712705, 0.04791255, 0.1013813, 0.2390708, 0.5938703, 1.508271", \
            "0.01907987, 0.02713614, 0.04791471, 0.1013792, 0.2391032, 0.5938107, 1.508209", \
            "0.02047195, 0.02801353, 0.04809851, 0.1013998, 0.2391041, 0.5938377, 1.508227", \
            "0.02659355, 0.0340492, 0.05299355, 0.1031611, 0.2390932, 0.5938969, 1.508227", \
            "0.0423236, 0.05027831, 0.06953825, 0.1174385, 0.244415, 0.5938866, 1.508314", \
            "0.07595911, 0.0862518, 0.1092304, 0.1593867, 0.2802015, 0.6060143, 1.508093", \
            "0.1446307, 0.1580083, 0.1887285, 0.2518039, 0.3809724, 0.6886814, 1.532201");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.005598801, 0.005818631, 0.006065465, 0.006233609, 0.006317047, 0.006348998, 0.006350882", \
            "0.005376205, 0.005569246, 0.005864252, 0.006135963, 0.006295396, 0.006365617, 0.006383977", \
            "0.005197856, 0.005322432, 0.005574086, 0.005914338, 0.006183309, 0.006324656, 0.006379208", \
            "0.005142527, 0.005192853, 0.005327034, 0.005607791, 0.005961755, 0.006213689, 0.006333485", \
            "0.005280637, 0.005272418, 0.005289452, 0.005397123, 0.005670794, 0.006005238, 0.00622559", \
            "0.005829269, 0.005749412, 0.005639489, 0.005544155, 0.005556772, 0.005767903, 0.006042734", \
            "0.007420542, 0.007210941, 0.006887577, 0.006491565, 0.006108909, 0.005878688, 0.005915371");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.000514747, -0.0003907513, -0.0002657818, -0.0001873421, -0.0001521655, -0.0001364464, -0.0001312762", \
            "-0.000753209, -0.0006041066, -0.0004107961, -0.0002611295, -0.0001836473, -0.0001492576, -0.0001362802", \
            "-0.0009688194, -0.0008449747, -0.0006306076, -0.0004008328, -0.0002504004, -0.0001776668, -0.0001469455", \
            "-0.001073076, -0.001006465, -0.0008553128, -0.0006101896, -0.0003774615, -0.0002367731, -0.0001714855", \
            "-0.0009942284, -0.0009881677, -0.0009424204, -0.0008005145, -0.0005593884, -0.0003432671, -0.0002204559", \
            "-0.0005219471, -0.0005970623, -0.0006895426, -0.0007412649, -0.000667316, -0.0004728307, -0.0002965635", \
            "0.0009990474, 0.0007758648, 0.0004290272, 3.077658e-05, -0.0002864384, -0.0003987829, -0.0003229187");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.008190601, 0.008249328, 0.00832361, 0.008385652, 0.008431472, 0.008465508, 0.008487426", \
            "0.007947681, 0.008033492, 0.008163361, 0.008293966, 0.008387566, 0.008445692, 0.008475765", \
            "0.007702962, 0.007780671, 0.007929176, 0.008127736, 0.008296171, 0.008401751, 0.008456789", \
            "0.007571948, 0.007612849, 0.00771099, 0.007902761, 0.008139532, 0.008319158, 0.008417985", \
            "0.007633342, 0.007636396, 0.007660483, 0.007746297, 0.007942381, 0.008179244, 0.008340253", \
            "0.008071104, 0.008029325, 0.007961541, 0.007895612, 0.007898975, 0.008038056, 0.008223333", \
            "0.009441374, 0.009328206, 0.009116228, 0.008805113, 0.008470268, 0.008231288, 0.008193248");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0004096076, -0.0003193754, -0.000229579, -0.0001734019, -0.0001468723, -0.0001348418, -0.0001302812", \
            "-0.0006130574, -0.0004921192, -0.0003435482, -0.0002298811, -0.0001708948, -0.0001448221, -0.0001347535", \
            "-0.0008244173, -0.0007100858, -0.000527985, -0.0003435974, -0.0002249631, -0.0001675034, -0.0001432498", \
            "-0.0009734747, -0.0008947673, -0.0007447165, -0.0005276141, -0.0003309254, -0.0002166808, -0.0001635222", \
            "-0.001024873, -0.0009837238, -0.0008947677, -0.0007297673, -0.0005023682, -0.0003119806, -0.0002057483", \
            "-0.0008352289, -0.0008502766, -0.0008493882, -0.0007975896, -0.0006570789, -0.0004500278, -0.0002829094", \
            "0.0002238863, 7.088296e-05, -0.0001528766, -0.0003723728, -0.0004964865, -0.0004745463, -0.0003476183");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01026132, 0.01027989, 0.01030983, 0.0103509, 0.01040654, 0.01046914, 0.01052878", \
            "0.01010329, 0.01013689, 0.01019259, 0.01026359, 0.01033874, 0.01041269, 0.01047783", \
            "0.009924571, 0.009967032, 0.01004582, 0.01015687, 0.01027027, 0.01036707, 0.01044372", \
            "0.009807247, 0.009836056, 0.009903079, 0.01002304, 0.01017909, 0.0103143, 0.01040983", \
            "0.009840257, 0.009847369, 0.009871481, 0.009941284, 0.0100757, 0.010237, 0.01036268", \
            "0.01021759, 0.0101917, 0.01014828, 0.01010714, 0.01011032, 0.01019466, 0.0103074", \
            "0.01149083, 0.01140936, 0.01124866, 0.0109951, 0.01070508, 0.01047196, 0.01037548");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0004091699, -0.0003202264, -0.0002303572, -0.0001726687, -0.0001462859, -0.0001353168, -0.0001298659", \
            "-0.000614304, -0.0004929209, -0.0003441384, -0.0002316159, -0.0001717344, -0.0001455475, -0.0001348517", \
            "-0.0008253618, -0.0007102036, -0.000529422, -0.0003438045, -0.0002256127, -0.0001671963, -0.0001429576", \
            "-0.0009784782, -0.0008983611, -0.0007464405, -0.000528871, -0.0003315065, -0.0002167022, -0.000163476", \
            "-0.00105517, -0.001007901, -0.0009117903, -0.0007402043, -0.0005067185, -0.0003134444, -0.0002067682", \
            "-0.0009508287, -0.0009474535, -0.0009219896, -0.0008445629, -0.0006824983, -0.0004617472, -0.0002872246", \
            "-0.0001121036, -0.0002195836, -0.0003775799, -0.0005258205, -0.0005868398, -0.0005182631, -0.0003656804");
        }
      }
    }
  }
}
