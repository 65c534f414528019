library ("icon_drift_tt_025C_1v80_p045_nm035_l007") {
  /*
    Written by icon-drift corners --surrogate models/surrogate.npz --kit-points --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 -o models/samples/kit_points from models/surrogate.npz, which icon-drift merge build/parts/inv_1_nand3_1.npz build/parts/mux2i_1.npz -o models/surrogate.npz made, fitted with its check shifts. Shift dVthp +45 mV, dVthn -35 mV, dL +7 nm. Predicted by the per-point sensitivity field, not simulated at this shift.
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
      capacitance : 0.002113076;
      rise_capacitance : 0.002113124;
      fall_capacitance : 0.002113027;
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
          values ("0.01884018, 0.026681, 0.0461134, 0.09538716, 0.2246835, 0.5702088, 1.492114", \
            "0.0248254, 0.03229074, 0.05155596, 0.1012153, 0.2310588, 0.5750008, 1.497789", \
            "0.03858075, 0.04686306, 0.06561282, 0.1151627, 0.2455337, 0.5905454, 1.508021", \
            "0.06189899, 0.07536342, 0.09962634, 0.1487718, 0.2791185, 0.6250535, 1.544184", \
            "0.1023898, 0.1242448, 0.1633658, 0.2278962, 0.3578374, 0.7039148, 1.625475", \
            "0.1767995, 0.2108206, 0.2735898, 0.3775075, 0.5417131, 0.8866617, 1.808741", \
            "0.3242078, 0.3743231, 0.470461, 0.6363424, 0.8999354, 1.311313, 2.231437");
        }
        cell_fall ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01007507, 0.01303931, 0.02030865, 0.03893445, 0.08827718, 0.2206193, 0.5735125", \
            "0.01333723, 0.01733655, 0.02490251, 0.04369824, 0.09309448, 0.2250559, 0.5779392", \
            "0.01654844, 0.02290167, 0.03443347, 0.05465057, 0.104252, 0.2359283, 0.5882669", \
            "0.01761181, 0.02775789, 0.04617693, 0.07695713, 0.1298053, 0.2617739, 0.6131266", \
            "0.009982779, 0.02629918, 0.05584219, 0.104921, 0.1835428, 0.3209959, 0.6729453", \
            "-0.02308297, 0.002985309, 0.05033351, 0.1290131, 0.253911, 0.450751, 0.8096825", \
            "-0.1216558, -0.08097347, -0.006077741, 0.1196453, 0.3195675, 0.6310428, 1.119594");
        }
        rise_transition ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01227218, 0.0218466, 0.04739202, 0.115584, 0.2976202, 0.7837526, 2.081607", \
            "0.0122656, 0.02184934, 0.04739525, 0.1155832, 0.2976161, 0.7837889, 2.081732", \
            "0.01728921, 0.02410564, 0.04738436, 0.1155856, 0.2976541, 0.7837244, 2.081829", \
            "0.02825004, 0.0370861, 0.05509444, 0.1158922, 0.2976308, 0.7838091, 2.08195", \
            "0.04718657, 0.06089254, 0.08538797, 0.1338433, 0.2980222, 0.7837653, 2.081857", \
            "0.07792893, 0.1005789, 0.140155, 0.2044453, 0.3348881, 0.7836504, 2.081918", \
            "0.1301925, 0.1648385, 0.2295957, 0.3343186, 0.4971717, 0.8532295, 2.081471");
        }
        fall_transition ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.004438066, 0.007790667, 0.01691345, 0.0412642, 0.1063057, 0.2799388, 0.7436941", \
            "0.006854967, 0.00946613, 0.01723007, 0.04127523, 0.1062426, 0.2797801, 0.7436928", \
            "0.01142603, 0.01538873, 0.02299718, 0.04273322, 0.1062494, 0.2798989, 0.7435938", \
            "0.01997879, 0.02606902, 0.0371994, 0.05703817, 0.1095621, 0.2799723, 0.7437041", \
            "0.03541466, 0.04519705, 0.06237752, 0.09145757, 0.1415836, 0.2852109, 0.743315", \
            "0.063563, 0.07931076, 0.1067808, 0.1516424, 0.2251681, 0.3534086, 0.7501658", \
            "0.115964, 0.1410568, 0.1853944, 0.256996, 0.3701759, 0.5539313, 0.8879106");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.0047962, 0.005018169, 0.005292886, 0.005535368, 0.006297855, 0.00850515, 0.01733821", \
            "0.004657698, 0.004805587, 0.005051884, 0.005347377, 0.005200183, 0.004844199, 0.003105096", \
            "0.004590655, 0.004673169, 0.004837458, 0.005085239, 0.005221897, 0.005167668, 0.004800768", \
            "0.004608629, 0.004638414, 0.004716522, 0.004875685, 0.005076006, 0.005240052, 0.005934357", \
            "0.004775993, 0.004755858, 0.004748652, 0.004803415, 0.004979303, 0.005274794, 0.005576034", \
            "0.005315558, 0.005219127, 0.005091888, 0.004991045, 0.004917968, 0.005002071, 0.005203185", \
            "0.006815933, 0.006582638, 0.006212678, 0.005853228, 0.005444122, 0.005231374, 0.005221184");
        }
        fall_power ("pwr_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("-0.001840801, -0.001654167, -0.001528867, -0.001392518, -0.0006331844, 0.003810931, 0.01144759", \
            "-0.002061588, -0.001863549, -0.001628137, -0.001461293, -0.001740161, -0.002234577, -0.005294598", \
            "-0.002235619, -0.002085871, -0.001835622, -0.001599224, -0.001590014, -0.001744631, -0.002423211", \
            "-0.002290917, -0.002220926, -0.002045788, -0.001788094, -0.001627501, -0.001296122, -0.001261841", \
            "-0.002156863, -0.002161743, -0.002122337, -0.001951322, -0.001677796, -0.00159752, -0.001389946", \
            "-0.001604135, -0.001706975, -0.001835758, -0.001906379, -0.001787879, -0.001589124, -0.001500347", \
            "-4.602856e-06, -0.0002575441, -0.0006447757, -0.001112648, -0.00142159, -0.00155385, -0.00145715");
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
      capacitance : 0.002113071;
      rise_capacitance : 0.002113067;
      fall_capacitance : 0.002113075;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.002068507;
      rise_capacitance : 0.002080412;
      fall_capacitance : 0.002056603;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.002063574;
      rise_capacitance : 0.002076535;
      fall_capacitance : 0.002050612;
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
          values ("0.02431409, 0.0318623, 0.04970691, 0.09314321, 0.2030016, 0.4858997, 1.214693", \
            "0.02981043, 0.03719356, 0.0552292, 0.09920723, 0.2095504, 0.4918044, 1.220687", \
            "0.04406876, 0.05108942, 0.06880873, 0.1130856, 0.2241049, 0.5069879, 1.233153", \
            "0.07029503, 0.08129478, 0.1022712, 0.146096, 0.2575322, 0.5413236, 1.268888", \
            "0.1155272, 0.1332975, 0.1668829, 0.2242305, 0.3356472, 0.6199332, 1.348956", \
            "0.1961502, 0.2243091, 0.2784075, 0.3707078, 0.5177365, 0.80213, 1.531811", \
            "0.3494331, 0.3920628, 0.4760796, 0.6238251, 0.8605726, 1.225378, 1.953893");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02137888, 0.02770435, 0.04310071, 0.08156668, 0.1798291, 0.4332204, 1.086308", \
            "0.02457678, 0.03095987, 0.04662637, 0.0854184, 0.1839129, 0.4369069, 1.090262", \
            "0.03194395, 0.03954428, 0.05539672, 0.09448553, 0.1933612, 0.4465957, 1.099537", \
            "0.03954193, 0.0509946, 0.07379127, 0.1160412, 0.2151305, 0.4688443, 1.120922", \
            "0.04159843, 0.05925113, 0.09415535, 0.1569103, 0.266109, 0.5197999, 1.172678", \
            "0.02298443, 0.05004612, 0.1037938, 0.200177, 0.362339, 0.6384453, 1.2908", \
            "-0.05224118, -0.01165699, 0.0696187, 0.2171807, 0.4659418, 0.8711267, 1.565122");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01809715, 0.02712542, 0.05039018, 0.1103562, 0.2648532, 0.6630475, 1.689204", \
            "0.0180975, 0.02712667, 0.05039304, 0.1103573, 0.2648567, 0.662997, 1.6892", \
            "0.02095636, 0.0282731, 0.05036301, 0.1103486, 0.2648407, 0.6630346, 1.689162", \
            "0.03385047, 0.0409002, 0.0570312, 0.1106799, 0.2648607, 0.6630349, 1.689136", \
            "0.05645205, 0.0670506, 0.08761091, 0.1294016, 0.266027, 0.663027, 1.689197", \
            "0.0942263, 0.1117392, 0.1445104, 0.2004452, 0.3088837, 0.6647428, 1.68913", \
            "0.1572312, 0.184952, 0.2388663, 0.3297548, 0.473365, 0.755345, 1.690132");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01864847, 0.02652607, 0.04665057, 0.09830638, 0.2312707, 0.5738606, 1.456799", \
            "0.01848273, 0.02631034, 0.04662794, 0.09829426, 0.23127, 0.5738497, 1.4568", \
            "0.02365266, 0.02974374, 0.04739529, 0.09828951, 0.2312712, 0.5738444, 1.456696", \
            "0.03297815, 0.0416885, 0.06040446, 0.1027541, 0.2312575, 0.573839, 1.456758", \
            "0.05310121, 0.06495443, 0.08871105, 0.13542, 0.2432502, 0.5738341, 1.456846", \
            "0.08826747, 0.1064981, 0.1415122, 0.204306, 0.3204889, 0.599042, 1.456929", \
            "0.1494829, 0.1773875, 0.2314696, 0.3261666, 0.4855405, 0.7746951, 1.503441");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03503984, 0.0419741, 0.05914785, 0.1022069, 0.2120048, 0.4948628, 1.22366", \
            "0.04037396, 0.04742687, 0.06487577, 0.1083186, 0.2183793, 0.5005728, 1.229384", \
            "0.05422479, 0.06121213, 0.07870848, 0.122479, 0.2330674, 0.5156761, 1.241728", \
            "0.08599048, 0.09438583, 0.112291, 0.1558953, 0.266832, 0.5502147, 1.277521", \
            "0.1416636, 0.1550244, 0.1828776, 0.2348581, 0.3454263, 0.629182, 1.357851", \
            "0.2386008, 0.260015, 0.3049065, 0.3881669, 0.5284762, 0.8118702, 1.541067", \
            "0.4152276, 0.4483006, 0.5189622, 0.652667, 0.8781902, 1.23586, 1.963613");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02825112, 0.03443941, 0.04967725, 0.08806164, 0.1862904, 0.4396559, 1.09275", \
            "0.03158038, 0.03790184, 0.05338296, 0.09203953, 0.1904741, 0.443974, 1.096821", \
            "0.03816868, 0.04534638, 0.06123099, 0.1001866, 0.1989947, 0.4525709, 1.106946", \
            "0.04720469, 0.05679001, 0.07688334, 0.1187242, 0.2180101, 0.4718828, 1.124639", \
            "0.05267629, 0.06776542, 0.09802692, 0.1538649, 0.2614578, 0.5161985, 1.169757", \
            "0.03829053, 0.06266095, 0.1110405, 0.1974688, 0.3440243, 0.6172694, 1.272412", \
            "-0.03258759, 0.005854223, 0.08239143, 0.2191827, 0.4458451, 0.8152884, 1.506614");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02601016, 0.03511273, 0.05849724, 0.1186176, 0.2733549, 0.6717695, 1.698105", \
            "0.02600613, 0.03511297, 0.05849881, 0.1186175, 0.2733489, 0.6717373, 1.698138", \
            "0.02656604, 0.03517443, 0.05849264, 0.1186311, 0.2733468, 0.6717419, 1.698162", \
            "0.03727966, 0.04381898, 0.06255364, 0.1186681, 0.2733537, 0.6717569, 1.698116", \
            "0.06103239, 0.07078338, 0.09066191, 0.1344185, 0.2740701, 0.6717659, 1.69814", \
            "0.1021119, 0.1178911, 0.1487095, 0.2035246, 0.3140584, 0.6731175, 1.698076", \
            "0.1685766, 0.1947053, 0.2460223, 0.334205, 0.4765161, 0.7609975, 1.699086");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01878705, 0.02658766, 0.04665716, 0.09829829, 0.2312706, 0.5738578, 1.456804", \
            "0.01887858, 0.02662105, 0.04665941, 0.09830392, 0.231264, 0.5738813, 1.456766", \
            "0.02198267, 0.02871807, 0.04737962, 0.09830366, 0.2312684, 0.5738961, 1.45679", \
            "0.03100179, 0.03831881, 0.05588324, 0.1014826, 0.2312835, 0.5738204, 1.456821", \
            "0.05035562, 0.05939163, 0.07944915, 0.1240544, 0.2393323, 0.5738836, 1.45687", \
            "0.08731765, 0.09996708, 0.1269436, 0.1808135, 0.2938038, 0.5907391, 1.456835", \
            "0.1547984, 0.1730066, 0.2124097, 0.2882578, 0.4279853, 0.7142937, 1.487987");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.04158516, 0.04870401, 0.06624026, 0.1097954, 0.2201407, 0.5033727, 1.232424", \
            "0.04730616, 0.05450858, 0.07218819, 0.1159482, 0.2263445, 0.5088555, 1.23788", \
            "0.06142446, 0.06865825, 0.08644661, 0.130421, 0.241168, 0.5239297, 1.250028", \
            "0.09536163, 0.1028128, 0.1202993, 0.1643031, 0.2752832, 0.5586242, 1.285959", \
            "0.1583859, 0.1699535, 0.1949436, 0.2437077, 0.3543758, 0.6379839, 1.366455", \
            "0.2675407, 0.2859041, 0.3257709, 0.403026, 0.5381736, 0.8211875, 1.550037", \
            "0.4626354, 0.4911617, 0.5540389, 0.6779016, 0.894419, 1.245794, 1.97313");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03124873, 0.03743679, 0.052672, 0.09104468, 0.1892332, 0.4426569, 1.095759", \
            "0.03443732, 0.04076772, 0.05626183, 0.09494365, 0.193569, 0.4469109, 1.099943", \
            "0.04051226, 0.04721079, 0.06292342, 0.1018817, 0.2007451, 0.4545939, 1.110632", \
            "0.04880966, 0.05684402, 0.07498213, 0.1158124, 0.2149858, 0.468991, 1.122706", \
            "0.05501252, 0.06700282, 0.09175074, 0.1411154, 0.2466233, 0.5010338, 1.154595", \
            "0.04209084, 0.06194431, 0.1018086, 0.1741409, 0.3045478, 0.5743591, 1.228793", \
            "-0.03125947, 0.002169259, 0.06839265, 0.1856307, 0.3791976, 0.7122031, 1.398624");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03359334, 0.04279857, 0.0662485, 0.1264063, 0.2812376, 0.6798525, 1.706476", \
            "0.0335911, 0.04279768, 0.06624997, 0.1264112, 0.2812183, 0.6798583, 1.706531", \
            "0.03338447, 0.04265928, 0.06625368, 0.1264119, 0.2812117, 0.6798674, 1.706484", \
            "0.04075776, 0.04812178, 0.06858612, 0.1263335, 0.2812178, 0.6798109, 1.706465", \
            "0.06528524, 0.07449077, 0.09374322, 0.1394757, 0.2816952, 0.6798102, 1.706552", \
            "0.1086408, 0.1231595, 0.1524541, 0.2063243, 0.3189086, 0.6808078, 1.706522", \
            "0.1795713, 0.2036628, 0.2521602, 0.3378957, 0.4791793, 0.7661088, 1.707257");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01878842, 0.02658684, 0.04666162, 0.09828934, 0.2312569, 0.5738824, 1.456747", \
            "0.01882614, 0.02659897, 0.04666397, 0.09830679, 0.2312602, 0.5738711, 1.456723", \
            "0.02043889, 0.02764844, 0.04696746, 0.09830746, 0.2312822, 0.5739051, 1.456814", \
            "0.02680445, 0.03398012, 0.05236861, 0.1004587, 0.2312633, 0.5737951, 1.456811", \
            "0.04307983, 0.05075987, 0.06939609, 0.1157269, 0.2376549, 0.5738027, 1.456639", \
            "0.07752155, 0.08750242, 0.1099143, 0.1588738, 0.275821, 0.5885139, 1.456902", \
            "0.1470032, 0.1601599, 0.1903804, 0.2524944, 0.3791301, 0.6770102, 1.485918");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.005680362, 0.005920102, 0.006193725, 0.00636028, 0.00705377, 0.00432382, 0.01504453", \
            "0.005437146, 0.005647229, 0.005970669, 0.006263258, 0.006200463, 0.007264474, 0.004776899", \
            "0.005243248, 0.005377794, 0.005650341, 0.006032003, 0.00621884, 0.006840607, 0.006093007", \
            "0.00516917, 0.005227683, 0.005377196, 0.005689663, 0.006135668, 0.006229621, 0.006801382", \
            "0.005268736, 0.005269608, 0.005301578, 0.005432212, 0.005831607, 0.00620507, 0.006527125", \
            "0.005713886, 0.005651501, 0.00556427, 0.005499695, 0.005589851, 0.005817167, 0.006260591", \
            "0.007016581, 0.006863874, 0.006597103, 0.006247817, 0.005950057, 0.005826699, 0.006041607");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.000547451, -0.0004231962, -0.0002989787, -0.0005505511, -6.166733e-05, 0.002120773, 0.008697134", \
            "-0.0007792829, -0.000633629, -0.0004543263, -0.0003291589, -0.0004881761, -0.001056717, -0.003304554", \
            "-0.0009969168, -0.0008688297, -0.0006539002, -0.0004335185, -0.000403638, -0.0005663732, -0.00103324", \
            "-0.001109236, -0.001038915, -0.0008805311, -0.0006404719, -0.0004707927, -0.0004315999, -8.73199e-05", \
            "-0.001048074, -0.001036539, -0.0009828178, -0.0008323382, -0.0006075422, -0.0003210529, -6.786426e-05", \
            "-0.0006334324, -0.0006898333, -0.0007664214, -0.0008029915, -0.0007241309, -0.000540443, -0.0003199246", \
            "0.0006939066, 0.0004997722, 0.0002422712, -9.137386e-05, -0.0003615041, -0.0004376825, -0.0003912622");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.00845249, 0.008516822, 0.008597999, 0.008654467, 0.009295905, 0.006586657, 0.01724609", \
            "0.008187092, 0.008280495, 0.008423568, 0.008562708, 0.008423149, 0.00946605, 0.006998514", \
            "0.007920043, 0.008003468, 0.008164762, 0.008389327, 0.008463383, 0.009032315, 0.008261782", \
            "0.007766787, 0.007812476, 0.007921467, 0.008135215, 0.008451721, 0.008462389, 0.009001053", \
            "0.007789747, 0.007799216, 0.007834024, 0.007937984, 0.008249671, 0.008514491, 0.008767725", \
            "0.008130135, 0.008100267, 0.008050253, 0.008010778, 0.008086748, 0.008234211, 0.008576358", \
            "0.009228006, 0.00916025, 0.008991604, 0.008719961, 0.008466665, 0.008333517, 0.008467408");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0004566914, -0.0003449924, -0.0003369279, -0.0004885607, 8.538555e-05, 0.002768782, 0.01039381", \
            "-0.0006536175, -0.0005590688, -0.0004724581, -0.0004112682, -0.0006273636, -0.001228572, -0.003581306", \
            "-0.0008593104, -0.0007426928, -0.0005618769, -0.0003843212, -0.000379808, -0.000556611, -0.001038667", \
            "-0.001015445, -0.0009341008, -0.0007779713, -0.0005644951, -0.0004307185, -0.0004173441, -7.561662e-05", \
            "-0.001078617, -0.001032486, -0.0009386406, -0.0007692183, -0.000558166, -0.000291184, -8.105035e-05", \
            "-0.0009275651, -0.0009286832, -0.0009203813, -0.0008578696, -0.0007192336, -0.0005212364, -0.0002998263", \
            "-3.009673e-05, -0.0001641901, -0.000310923, -0.000476937, -0.0005645469, -0.0005141369, -0.0004126925");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01065937, 0.01067901, 0.01071026, 0.01073756, 0.01139952, 0.008728748, 0.01942603", \
            "0.01048737, 0.01052513, 0.010586, 0.01065522, 0.01048805, 0.01154953, 0.009118751", \
            "0.01029408, 0.01033894, 0.01042454, 0.01055057, 0.01055786, 0.01110951, 0.01034026", \
            "0.01015477, 0.01018724, 0.01026157, 0.01039971, 0.01062222, 0.01057683, 0.01110563", \
            "0.01015165, 0.01016381, 0.01019785, 0.01028133, 0.0105269, 0.01070614, 0.01091131", \
            "0.01043584, 0.01042008, 0.01039115, 0.0103742, 0.01044969, 0.01053606, 0.01079503", \
            "0.01144181, 0.01140389, 0.01128061, 0.01106212, 0.01085323, 0.01072671, 0.01079619");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.000465822, -0.0003695701, -0.0002777073, -0.0001014459, -0.0002014817, 0.002707536, 0.007763292", \
            "-0.0006515301, -0.0005273565, -0.0003441806, -0.0003539042, -0.0006291078, -0.0006227513, -0.002505642", \
            "-0.0008598892, -0.0007436974, -0.0005635414, -0.0003838522, -0.0003780561, -0.0005497713, -0.001040414", \
            "-0.001017811, -0.0009386303, -0.0007759907, -0.0005681582, -0.0004284949, -0.0004273014, -7.493132e-05", \
            "-0.001106297, -0.001054717, -0.0009532475, -0.0007768228, -0.0005636108, -0.0002918783, -9.15033e-05", \
            "-0.001032478, -0.001020806, -0.0009849236, -0.0009020428, -0.0007398973, -0.0005375797, -0.0003040432", \
            "-0.0003495073, -0.000443851, -0.0005300699, -0.0006254048, -0.0006503236, -0.0005574845, -0.0004338617");
        }
      }
    }
  }
}
