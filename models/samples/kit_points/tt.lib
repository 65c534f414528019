library ("icon_drift_tt_025C_1v80_p000_n000_l000") {
  /*
    Written by icon-drift corners --surrogate models/surrogate.npz --kit-points --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 -o models/samples/kit_points from models/surrogate.npz, which icon-drift merge build/parts/inv_1_nand3_1.npz build/parts/mux2i_1.npz -o models/surrogate.npz made, fitted with its check shifts. Shift dVthp +0 mV, dVthn +0 mV, dL +0 nm. Predicted by the per-point sensitivity field, not simulated at this shift.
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
    cell_leakage_power : 0.00471318;
    leakage_power () {
      when : "!A";
      value : 0.003461756;
    }
    leakage_power () {
      when : "A";
      value : 0.005964604;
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
      capacitance : 0.002056404;
      rise_capacitance : 0.00205649;
      fall_capacitance : 0.002056318;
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
          values ("0.01722604, 0.02426653, 0.04176926, 0.08628983, 0.2032463, 0.5159832, 1.350392", \
            "0.02295808, 0.02965384, 0.04701923, 0.09187859, 0.2093319, 0.5206733, 1.355786", \
            "0.03495813, 0.04336785, 0.06038798, 0.105144, 0.2230394, 0.5352062, 1.367328", \
            "0.05410022, 0.06749399, 0.09163469, 0.1369583, 0.2548162, 0.5678491, 1.39992", \
            "0.08542089, 0.1069604, 0.1457438, 0.2098869, 0.3291827, 0.6422536, 1.476263", \
            "0.1401602, 0.1730225, 0.2345158, 0.3373746, 0.5004495, 0.8146965, 1.649066", \
            "0.244838, 0.292206, 0.3845454, 0.5468135, 0.8076988, 1.214479, 2.047686");
        }
        cell_fall ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01026646, 0.01333544, 0.02085295, 0.04008235, 0.09093964, 0.2275159, 0.5914901", \
            "0.01387201, 0.01786907, 0.02560335, 0.04501445, 0.09597523, 0.2320935, 0.5961341", \
            "0.0180307, 0.02434369, 0.03585295, 0.05636444, 0.1075505, 0.2433283, 0.6069236", \
            "0.02149282, 0.03151272, 0.04977086, 0.08041049, 0.1340687, 0.2701988, 0.6327816", \
            "0.01977993, 0.03578734, 0.06487, 0.1134457, 0.1916308, 0.3316643, 0.6947562", \
            "0.001124828, 0.02647371, 0.07275739, 0.1501222, 0.2737333, 0.4694188, 0.8366877", \
            "-0.06285797, -0.02369726, 0.0488866, 0.1716365, 0.3682356, 0.6765426, 1.162618");
        }
        rise_transition ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01129598, 0.02007266, 0.04348558, 0.1059648, 0.2727519, 0.7181637, 1.907439", \
            "0.01162275, 0.02007519, 0.04348081, 0.1059611, 0.2727875, 0.7181809, 1.907675", \
            "0.01791148, 0.02364717, 0.04390648, 0.105956, 0.2727807, 0.7182157, 1.907714", \
            "0.02873685, 0.03748622, 0.0542955, 0.1074552, 0.2727415, 0.7182133, 1.907607", \
            "0.04791679, 0.06176156, 0.08624945, 0.1311667, 0.2752472, 0.7182604, 1.907773", \
            "0.07902617, 0.1016893, 0.1417529, 0.2061907, 0.325206, 0.7208693, 1.907819", \
            "0.1340375, 0.167292, 0.2316395, 0.3376851, 0.5009226, 0.8201121, 1.908734");
        }
        fall_transition ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.004498399, 0.008025641, 0.01743972, 0.04265223, 0.1098272, 0.2894526, 0.7687724", \
            "0.006910008, 0.009542732, 0.01769991, 0.0426343, 0.1098802, 0.2895232, 0.7688543", \
            "0.01152694, 0.01550603, 0.02306034, 0.04379868, 0.1099342, 0.2895447, 0.7692071", \
            "0.02010076, 0.02619279, 0.03730874, 0.05711062, 0.1124707, 0.2893537, 0.7688496", \
            "0.03555508, 0.04526874, 0.06245829, 0.09156842, 0.1421931, 0.2938635, 0.769278", \
            "0.06408298, 0.07945336, 0.1066442, 0.1515249, 0.2253491, 0.3558095, 0.7745678", \
            "0.1185997, 0.1423864, 0.185445, 0.2563507, 0.3696292, 0.5541717, 0.8981426");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.004737487, 0.004946486, 0.005201481, 0.005426631, 0.006153887, 0.008191991, 0.01639988", \
            "0.004607191, 0.004745936, 0.004978131, 0.005254419, 0.005084042, 0.004752209, 0.003164672", \
            "0.004550034, 0.004624416, 0.004777323, 0.005008678, 0.005125741, 0.005053806, 0.004711685", \
            "0.004586653, 0.004607948, 0.00467284, 0.004816692, 0.004999513, 0.005145928, 0.005809051", \
            "0.004797691, 0.00476585, 0.004740842, 0.004772442, 0.004925661, 0.005195876, 0.005472848", \
            "0.005459097, 0.005338457, 0.005177541, 0.005035846, 0.004918684, 0.004962708, 0.005133702", \
            "0.007276556, 0.006994611, 0.006552854, 0.006107126, 0.005603374, 0.005293051, 0.005209402");
        }
        fall_power ("pwr_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("-0.00180448, -0.00160982, -0.001447233, -0.001299716, -0.0005244847, 0.003345629, 0.01106512", \
            "-0.002032209, -0.001832309, -0.001587692, -0.001403948, -0.001667127, -0.002094684, -0.004842016", \
            "-0.002203833, -0.002059733, -0.001798911, -0.001554847, -0.001545922, -0.001649235, -0.002237999", \
            "-0.002247686, -0.002184101, -0.002018304, -0.001758872, -0.001575962, -0.001244128, -0.001184237", \
            "-0.002087673, -0.00210415, -0.002078781, -0.001919433, -0.001648027, -0.001534317, -0.001327773", \
            "-0.001440621, -0.00157644, -0.001743482, -0.00184444, -0.001747252, -0.001546002, -0.001444895", \
            "0.0004407534, 0.0001139236, -0.0003781566, -0.000944504, -0.001319613, -0.001486899, -0.001404515");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand3_1") {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__nand3";
    cell_leakage_power : 0.007723235;
    leakage_power () {
      when : "!A&!B&!C";
      value : 0.003358139;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 0.003358476;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 0.003386504;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 0.003461781;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 0.008448317;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 0.008507882;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.01337118;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.0178936;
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
      capacitance : 0.002056378;
      rise_capacitance : 0.002056365;
      fall_capacitance : 0.002056392;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.002009494;
      rise_capacitance : 0.002021581;
      fall_capacitance : 0.001997406;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.002004292;
      rise_capacitance : 0.002017418;
      fall_capacitance : 0.001991167;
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
          values ("0.02208367, 0.02883302, 0.04487835, 0.08412781, 0.1835294, 0.4396407, 1.099462", \
            "0.02740366, 0.03401244, 0.05022083, 0.08991068, 0.1897298, 0.4452022, 1.105062", \
            "0.04045422, 0.04729505, 0.06321033, 0.1031409, 0.2035176, 0.4595371, 1.116936", \
            "0.06244875, 0.07338487, 0.09426979, 0.1344898, 0.235168, 0.491959, 1.150472", \
            "0.09831166, 0.1158845, 0.1492126, 0.2062173, 0.3090612, 0.5661702, 1.226039", \
            "0.1585387, 0.1859689, 0.2391365, 0.3305549, 0.4766498, 0.7382136, 1.39845", \
            "0.2673386, 0.3081485, 0.3893838, 0.5341485, 0.7684609, 1.130858, 1.796686");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02206978, 0.02867349, 0.04472957, 0.08478792, 0.1870327, 0.45068, 1.130249", \
            "0.02537174, 0.03203756, 0.04837664, 0.08879044, 0.1913161, 0.4544813, 1.134443", \
            "0.03354702, 0.04117689, 0.05751744, 0.0982385, 0.2011731, 0.464704, 1.144182", \
            "0.04353832, 0.05496543, 0.07777953, 0.120779, 0.2239294, 0.4879845, 1.166656", \
            "0.05146339, 0.06897486, 0.1036994, 0.1664004, 0.2773, 0.5413261, 1.220716", \
            "0.04725529, 0.0738592, 0.1269305, 0.2226212, 0.3845491, 0.6655868, 1.344394", \
            "0.006959884, 0.04644301, 0.125905, 0.2712387, 0.518084, 0.9227389, 1.631768");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01664139, 0.02491697, 0.04623882, 0.1011959, 0.2427581, 0.6076481, 1.548195", \
            "0.0166357, 0.02491907, 0.04623896, 0.1011936, 0.2427755, 0.6076619, 1.548063", \
            "0.02093679, 0.02714395, 0.04635235, 0.1011976, 0.2427765, 0.6077167, 1.548148", \
            "0.03429897, 0.04128333, 0.05586777, 0.1027317, 0.2427561, 0.6077181, 1.54816", \
            "0.0573602, 0.06801464, 0.08850402, 0.1272904, 0.246838, 0.6077157, 1.547928", \
            "0.09562576, 0.1132313, 0.1463487, 0.202386, 0.3027327, 0.6150279, 1.548174", \
            "0.1609345, 0.1879826, 0.2417284, 0.3335658, 0.4775397, 0.7353254, 1.558502");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01892821, 0.02707104, 0.0478996, 0.1013731, 0.2390414, 0.5937711, 1.507805", \
            "0.01870077, 0.02690984, 0.04788581, 0.1013582, 0.2390447, 0.5937499, 1.507843", \
            "0.02355772, 0.02987886, 0.04839497, 0.1013661, 0.2390355, 0.5937465, 1.507795", \
            "0.03322279, 0.04196226, 0.06050156, 0.1049436, 0.2390202, 0.5937855, 1.507722", \
            "0.05333953, 0.06522977, 0.08910824, 0.13621, 0.2488163, 0.5937896, 1.507782", \
            "0.08853223, 0.1066401, 0.1416818, 0.2048372, 0.3221573, 0.6139819, 1.507966", \
            "0.1510632, 0.1781668, 0.2314415, 0.3260398, 0.4864927, 0.778413, 1.544085");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03114008, 0.03742146, 0.05297282, 0.09196285, 0.1913582, 0.4474352, 1.107255", \
            "0.0363111, 0.04269155, 0.05846912, 0.09777761, 0.1974099, 0.4527999, 1.112646", \
            "0.04954217, 0.05584815, 0.07165679, 0.1112274, 0.2113026, 0.4671491, 1.124372", \
            "0.07733751, 0.0857997, 0.1034771, 0.1428922, 0.2432203, 0.4997037, 1.158068", \
            "0.1230292, 0.1364578, 0.1643761, 0.2162737, 0.3174899, 0.5742127, 1.233802", \
            "0.1981857, 0.2194783, 0.2641738, 0.3471087, 0.4868415, 0.7466624, 1.406506", \
            "0.3278496, 0.3602121, 0.4295064, 0.5614281, 0.7852517, 1.140785, 1.805132");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02891645, 0.03537568, 0.05126213, 0.09122896, 0.1934445, 0.4570848, 1.13664", \
            "0.03247608, 0.03906196, 0.05520361, 0.09546249, 0.1978916, 0.4615606, 1.14093", \
            "0.04002916, 0.04731759, 0.06371309, 0.1042845, 0.2071449, 0.4710225, 1.15136", \
            "0.05150846, 0.0611817, 0.08157346, 0.1244503, 0.2278023, 0.4919862, 1.171267", \
            "0.06294556, 0.07810127, 0.1085192, 0.1648946, 0.2750947, 0.540178, 1.220332", \
            "0.0628325, 0.08719918, 0.1355873, 0.2222179, 0.3699111, 0.6501928, 1.331872", \
            "0.02653561, 0.06461485, 0.1405697, 0.2768136, 0.5036238, 0.8759078, 1.586814");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02328937, 0.03161981, 0.05303043, 0.1081172, 0.2498813, 0.6150233, 1.555643", \
            "0.02329184, 0.03161345, 0.05303109, 0.1081162, 0.2498926, 0.6150032, 1.555663", \
            "0.02477288, 0.03226712, 0.0530335, 0.1081085, 0.249899, 0.614948, 1.555696", \
            "0.03704124, 0.0436449, 0.05971813, 0.1089822, 0.2498872, 0.6149757, 1.555565", \
            "0.06104799, 0.07094677, 0.09086008, 0.1306667, 0.2531537, 0.6150064, 1.555606", \
            "0.1019518, 0.1181827, 0.1496521, 0.2047593, 0.3062744, 0.621598, 1.55565", \
            "0.1681971, 0.1948185, 0.2471665, 0.3370126, 0.4800293, 0.7394845, 1.565398");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01904514, 0.02712091, 0.04790088, 0.1013738, 0.2390457, 0.5936805, 1.507898", \
            "0.01910862, 0.0271463, 0.04790776, 0.101358, 0.2390473, 0.5937284, 1.507929", \
            "0.02182065, 0.0289155, 0.0483982, 0.1013761, 0.2390009, 0.5937223, 1.507699", \
            "0.03069981, 0.03819827, 0.05603176, 0.1039202, 0.2390486, 0.5937584, 1.507736", \
            "0.0497017, 0.05892704, 0.07936324, 0.1250083, 0.245608, 0.5937909, 1.507775", \
            "0.08606405, 0.09895032, 0.1263315, 0.1809412, 0.2963669, 0.6071112, 1.507772", \
            "0.1532012, 0.1714117, 0.211057, 0.2875072, 0.4288385, 0.7215544, 1.532112");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03650627, 0.04299959, 0.05893399, 0.09841389, 0.1983159, 0.4547659, 1.114818", \
            "0.04197699, 0.04854195, 0.06460034, 0.1042614, 0.2042419, 0.4599407, 1.119979", \
            "0.0553913, 0.06197563, 0.07811922, 0.1179567, 0.2182433, 0.4742714, 1.131537", \
            "0.08625219, 0.09380685, 0.1101949, 0.1499868, 0.2504403, 0.5069716, 1.16544", \
            "0.1388991, 0.1506183, 0.1757964, 0.2245023, 0.3251081, 0.5817796, 1.241263", \
            "0.2254042, 0.2438575, 0.2838415, 0.3611255, 0.4959529, 0.7546174, 1.414261", \
            "0.3717502, 0.4000476, 0.4623173, 0.5851831, 0.8005474, 1.150132, 1.813316");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03186849, 0.03832408, 0.0542076, 0.09417057, 0.1963205, 0.4600092, 1.139561", \
            "0.0353101, 0.04190432, 0.05805477, 0.09832678, 0.2009964, 0.4645165, 1.143922", \
            "0.04228988, 0.04913073, 0.06544356, 0.1060219, 0.2089338, 0.4732008, 1.154833", \
            "0.0529644, 0.06114927, 0.07973161, 0.1217825, 0.2250281, 0.4892977, 1.169964", \
            "0.06505367, 0.07715454, 0.1021757, 0.1525323, 0.2610323, 0.5257938, 1.205992", \
            "0.06623277, 0.08617622, 0.1262091, 0.199007, 0.3316829, 0.6092834, 1.290306", \
            "0.02676827, 0.06013867, 0.1261923, 0.2433625, 0.4376643, 0.7763161, 1.483639");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02980997, 0.03819316, 0.05962141, 0.1146634, 0.2565033, 0.6217156, 1.562512", \
            "0.02980278, 0.03819469, 0.05962141, 0.1146612, 0.2565089, 0.6217402, 1.562678", \
            "0.03004532, 0.03813936, 0.059594, 0.1146773, 0.2565121, 0.6217951, 1.562646", \
            "0.04029316, 0.04654503, 0.06418884, 0.1151055, 0.2565103, 0.6217823, 1.562401", \
            "0.06471853, 0.07407267, 0.09342966, 0.134197, 0.2591412, 0.6217812, 1.562662", \
            "0.1077223, 0.1227327, 0.152729, 0.2069526, 0.3095671, 0.6277857, 1.562522", \
            "0.1773476, 0.2022472, 0.2521751, 0.3398912, 0.4820578, 0.7430592, 1.571943");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.0190414, 0.02711852, 0.04790018, 0.1013715, 0.2390148, 0.593723, 1.507966", \
            "0.01907821, 0.02712837, 0.04789875, 0.1013592, 0.239016, 0.5937659, 1.507948", \
            "0.02047138, 0.02800809, 0.04809267, 0.101358, 0.2390364, 0.5937536, 1.507774", \
            "0.02657743, 0.0340323, 0.05296776, 0.1031279, 0.2390048, 0.5937811, 1.507705", \
            "0.0423038, 0.05025495, 0.06948715, 0.1173863, 0.2443404, 0.5937673, 1.507875", \
            "0.07593734, 0.08622426, 0.1091845, 0.159338, 0.280072, 0.6057092, 1.507894", \
            "0.1445914, 0.1579552, 0.1886494, 0.2517108, 0.3808097, 0.6881089, 1.531678");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.005602741, 0.005822731, 0.006070407, 0.006218022, 0.006883138, 0.004311941, 0.01430221", \
            "0.005377903, 0.00557331, 0.005870591, 0.006133258, 0.006058291, 0.007072176, 0.004756295", \
            "0.005198945, 0.005324411, 0.005578271, 0.005929233, 0.006085391, 0.006672734, 0.005964007", \
            "0.005142625, 0.005193877, 0.005330024, 0.005618979, 0.006029241, 0.006097203, 0.00665458", \
            "0.005280814, 0.005272654, 0.005289089, 0.005398809, 0.005773258, 0.006097371, 0.006387837", \
            "0.005830832, 0.005751356, 0.005636422, 0.00553482, 0.00558123, 0.005763353, 0.006156869", \
            "0.007408373, 0.007223225, 0.006900776, 0.006476994, 0.006092479, 0.005881855, 0.006014831");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0005171585, -0.0003541421, -0.0001096497, -0.000400888, 0.0001617129, 0.001803841, 0.007571324", \
            "-0.0007496069, -0.0006012192, -0.000410641, -0.0002750885, -0.0004545738, -0.000951707, -0.002848491", \
            "-0.0009679523, -0.0008428274, -0.0006284144, -0.0003917406, -0.0003495368, -0.0004771064, -0.0008592351", \
            "-0.001071273, -0.001005319, -0.0008547469, -0.0006106884, -0.0004228741, -0.0003556279, -6.781255e-05", \
            "-0.0009946999, -0.000988317, -0.0009435748, -0.0008031321, -0.0005757871, -0.0002849608, -4.851497e-05", \
            "-0.0005229328, -0.0005953018, -0.0006923823, -0.0007488898, -0.0006857288, -0.0005044314, -0.0002706781", \
            "0.00100895, 0.0007657414, 0.0004402123, 4.359381e-05, -0.0002730671, -0.0003845853, -0.0003393814");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.008193897, 0.00825372, 0.008328513, 0.008379205, 0.008994991, 0.0064441, 0.01631378", \
            "0.007950001, 0.008037709, 0.00817039, 0.00829711, 0.008153728, 0.009140536, 0.006858139", \
            "0.007703685, 0.007782612, 0.007934056, 0.008142253, 0.008200443, 0.008741136, 0.008007909", \
            "0.007571904, 0.007613315, 0.007714001, 0.007912702, 0.008206838, 0.008202591, 0.008734343", \
            "0.00763344, 0.007636662, 0.007659929, 0.007747997, 0.00804245, 0.008270563, 0.008503212", \
            "0.008072167, 0.00803077, 0.007958979, 0.00788724, 0.007924043, 0.008033971, 0.008338407", \
            "0.009429621, 0.009340073, 0.009128936, 0.008790674, 0.008453904, 0.008236075, 0.008295876");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0004075985, -0.0003004385, -8.762095e-05, -0.0004218285, 0.0001267828, 0.002650921, 0.0098526", \
            "-0.0006187493, -0.0005220808, -0.0003616487, -0.0004516545, -0.0003445998, -0.001114498, -0.00338926", \
            "-0.0008225643, -0.0007085359, -0.0005235501, -0.0003370382, -0.0003212493, -0.0004616544, -0.0008638562", \
            "-0.0009702251, -0.0008955829, -0.0007427718, -0.0005254209, -0.0003788654, -0.0003511658, -5.430396e-05", \
            "-0.001024853, -0.0009852988, -0.000893966, -0.0007320336, -0.0005217998, -0.0002498404, -6.316877e-05", \
            "-0.0008361707, -0.0008471967, -0.0008512052, -0.0008052023, -0.0006741385, -0.0004797862, -0.000254752", \
            "0.0002340013, 6.06197e-05, -0.000142108, -0.000360772, -0.0004826567, -0.0004602103, -0.0003600908");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.0102658, 0.01028453, 0.01031418, 0.01033775, 0.01096904, 0.008454644, 0.01836119", \
            "0.01010573, 0.01014179, 0.01019942, 0.01026403, 0.01009615, 0.01109377, 0.008843644", \
            "0.009925998, 0.009968994, 0.01005035, 0.01016942, 0.01016976, 0.01069537, 0.009956602", \
            "0.009805178, 0.009834831, 0.009903471, 0.01003288, 0.01024309, 0.01019175, 0.01072008", \
            "0.009838356, 0.009846099, 0.009870551, 0.009940251, 0.01017492, 0.01032773, 0.01052096", \
            "0.01021725, 0.01019206, 0.01014402, 0.01009721, 0.01013561, 0.01018975, 0.01042203", \
            "0.01147757, 0.01142098, 0.01126041, 0.01097998, 0.01068852, 0.01047655, 0.01047962");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0003981597, -0.0002960771, -0.0001951636, -5.174793e-05, -9.619781e-05, 0.00245697, 0.009236632", \
            "-0.0006136536, -0.0004470912, -0.0004484532, -5.446428e-06, -0.0007800201, -0.0002670725, -0.001778641", \
            "-0.0008233942, -0.0007088408, -0.0005263399, -0.0003374185, -0.0003216165, -0.0004565983, -0.0008641713", \
            "-0.0009782395, -0.0009017644, -0.0007390758, -0.0005291628, -0.0003792297, -0.0003616933, -5.368076e-05", \
            "-0.00105334, -0.001007964, -0.0009095274, -0.0007448616, -0.0005257512, -0.0002620042, -7.235673e-05", \
            "-0.0009539304, -0.0009464226, -0.0009255225, -0.000851473, -0.0006989728, -0.0004872128, -0.000267547", \
            "-0.0001020203, -0.0002298103, -0.0003653967, -0.0005141397, -0.0005717245, -0.0005031769, -0.0003755353");
        }
      }
    }
  }
}
