library ("icon_drift_ff_n40C_1v95_pm022_n042_lm005") {
  /*
    Written by icon-drift corners --base ff --surrogate build/sample_ssff/surrogate_ff.npz -o models/samples/kit_points_ssff from build/sample_ssff/surrogate_ff.npz, which icon-drift train --base ff --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 --fit-set models/surrogate_ff.npz --grid kit -o build/sample_ssff/surrogate_ff.npz made, fitted on the fit shifts and time steps of icon-drift merge build/parts/ff/sky130_fd_sc_hd__inv_1.npz build/parts/ff/sky130_fd_sc_hd__nand3_1.npz build/parts/ff/sky130_fd_sc_hd__nor2_4.npz build/parts/ff/sky130_fd_sc_hd__a21oi_2.npz build/parts/ff/sky130_fd_sc_hd__o22ai_1.npz build/parts/ff/sky130_fd_sc_hd__mux2i_1.npz build/parts/ff/sky130_fd_sc_hd__xor2_1.npz -o models/surrogate_ff.npz, without check shifts. Shift dVthp -22 mV, dVthn +42 mV, dL -5 nm from the devices of the kit's ff section at -40 C and 1.95 V. Predicted by the per-point sensitivity field, not simulated at this shift.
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
    cell_leakage_power : 0.005358453;
    leakage_power () {
      when : "!A";
      value : 2.176848e-05;
    }
    leakage_power () {
      when : "A";
      value : 0.01069514;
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
      capacitance : 0.00204655;
      rise_capacitance : 0.002046973;
      fall_capacitance : 0.002046128;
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
          values ("0.01556827, 0.02296448, 0.04262891, 0.09531834, 0.2402103, 0.6435667, 1.769424", \
            "0.02038069, 0.02726836, 0.04652461, 0.09931588, 0.2445359, 0.6481012, 1.774048", \
            "0.02767484, 0.03747854, 0.05711306, 0.1094179, 0.2547639, 0.6586324, 1.784752", \
            "0.03855598, 0.05268813, 0.0805118, 0.1345096, 0.2791873, 0.6831383, 1.809492", \
            "0.05709087, 0.07634471, 0.1163158, 0.1907827, 0.337665, 0.7404943, 1.866767", \
            "0.09357914, 0.1180954, 0.1719763, 0.2790812, 0.4730262, 0.8757149, 1.999887", \
            "0.1711981, 0.2009599, 0.2697051, 0.4149401, 0.6951724, 1.195158, 2.311469");
        }
        cell_fall ("del_7x7_ac5e4944") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00139628, 0.00389921, 0.0108888, 0.0304076, 0.0849153, 0.237131");
          values ("0.007835665, 0.0102198, 0.01626704, 0.03258332, 0.07777945, 0.2038195, 0.5557353", \
            "0.009768819, 0.01351751, 0.02057567, 0.03690489, 0.0821158, 0.2081768, 0.5600832", \
            "0.01126934, 0.01700159, 0.02789837, 0.04712591, 0.09222235, 0.2182429, 0.5701588", \
            "0.01057189, 0.01920162, 0.03579351, 0.06514195, 0.1159885, 0.2416054, 0.593401", \
            "0.003013332, 0.01597951, 0.04090909, 0.08549027, 0.1617688, 0.2964333, 0.6472365", \
            "-0.02305632, -0.003699215, 0.03371542, 0.1007178, 0.2164518, 0.4118507, 0.7733653", \
            "-0.09392012, -0.06655456, -0.01115509, 0.08931938, 0.2634358, 0.5597333, 1.057515");
        }
        rise_transition ("del_7x7_ac5e4944") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00139628, 0.00389921, 0.0108888, 0.0304076, 0.0849153, 0.237131");
          values ("0.01082641, 0.02023656, 0.04648301, 0.119734, 0.3242658, 0.8954224, 2.490398", \
            "0.01250514, 0.02042873, 0.04648302, 0.1197346, 0.3242646, 0.895424, 2.490398", \
            "0.01959589, 0.02671603, 0.04812507, 0.1197348, 0.3242658, 0.8954187, 2.490413", \
            "0.0297722, 0.04075011, 0.0620699, 0.123004, 0.3242658, 0.8954248, 2.490395", \
            "0.04665638, 0.06264629, 0.09424793, 0.1522885, 0.3287584, 0.8954205, 2.490407", \
            "0.08021884, 0.09967786, 0.1449479, 0.2298767, 0.3876037, 0.8993217, 2.490413", \
            "0.1569538, 0.176658, 0.2308575, 0.3532487, 0.5737905, 1.011607, 2.491043");
        }
        fall_transition ("del_7x7_ac5e4944") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00139628, 0.00389921, 0.0108888, 0.0304076, 0.0849153, 0.237131");
          values ("0.003799326, 0.006097362, 0.01361276, 0.03507993, 0.0950267, 0.2624183, 0.7298818", \
            "0.006256099, 0.008851555, 0.0147702, 0.03508131, 0.09502657, 0.2624208, 0.7299027", \
            "0.01053455, 0.0143456, 0.02171866, 0.03812584, 0.09502213, 0.2624211, 0.7299281", \
            "0.01813167, 0.02389753, 0.03489133, 0.05463967, 0.1009523, 0.2624212, 0.7299212", \
            "0.03300576, 0.04114366, 0.05731363, 0.08677374, 0.13804, 0.2718114, 0.7299278", \
            "0.0647861, 0.0754131, 0.09788483, 0.1408892, 0.2173982, 0.3492752, 0.7416568", \
            "0.1376814, 0.1486692, 0.177924, 0.2378092, 0.3498789, 0.5460961, 0.8953254");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_ac5e4944") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00139628, 0.00389921, 0.0108888, 0.0304076, 0.0849153, 0.237131");
          values ("0.005349522, 0.005565604, 0.005883945, 0.006154106, 0.006296354, 0.006354591, 0.006373426", \
            "0.005276102, 0.005390681, 0.005624329, 0.005943144, 0.006187642, 0.006308853, 0.006355239", \
            "0.005333852, 0.005363705, 0.005466412, 0.00570107, 0.006005341, 0.006219268, 0.006318644", \
            "0.005640435, 0.005588801, 0.00554933, 0.00559542, 0.005799906, 0.006072937, 0.006250871", \
            "0.00659331, 0.006400526, 0.00615881, 0.005923196, 0.005818645, 0.005936171, 0.006148353", \
            "0.00925106, 0.008759486, 0.008106548, 0.007379604, 0.006673803, 0.006219184, 0.00613823", \
            "0.01604347, 0.01510894, 0.01360086, 0.01182739, 0.009960153, 0.008183459, 0.006961742");
        }
        fall_power ("pwr_7x7_ac5e4944") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00139628, 0.00389921, 0.0108888, 0.0304076, 0.0849153, 0.237131");
          values ("-0.002165006, -0.001945925, -0.001727062, -0.001606714, -0.001558074, -0.001540191, -0.001533459", \
            "-0.002430259, -0.002212886, -0.001917732, -0.001698457, -0.001593694, -0.00155353, -0.001538161", \
            "-0.002585862, -0.002451749, -0.002175256, -0.001863595, -0.001668574, -0.001582357, -0.001548906", \
            "-0.002458464, -0.002481623, -0.002371011, -0.002087346, -0.001801055, -0.001639208, -0.001570614", \
            "-0.001597588, -0.001895471, -0.002173732, -0.002185239, -0.001956857, -0.001728413, -0.001606135", \
            "0.001067796, 0.0003901636, -0.0006343646, -0.001537838, -0.001840764, -0.001760455, -0.001632353", \
            "0.007903325, 0.006819714, 0.004763491, 0.001954102, -0.0002897971, -0.001203625, -0.001438632");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand3_1") {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__nand3";
    cell_leakage_power : 0.004048615;
    leakage_power () {
      when : "!A&!B&!C";
      value : 2.132228e-05;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 2.132779e-05;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 2.137744e-05;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 2.149966e-05;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 5.964071e-05;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 5.985618e-05;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 9.884261e-05;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.03208506;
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
      capacitance : 0.002046759;
      rise_capacitance : 0.002047156;
      fall_capacitance : 0.002046361;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.001996107;
      rise_capacitance : 0.002006041;
      fall_capacitance : 0.001986173;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.001990752;
      rise_capacitance : 0.002001441;
      fall_capacitance : 0.001980062;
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
          values ("0.02001594, 0.02729386, 0.04563248, 0.09266192, 0.2175741, 0.5540212, 1.462941", \
            "0.02427745, 0.03119181, 0.04942154, 0.09679841, 0.2220667, 0.5587076, 1.467718", \
            "0.03322656, 0.04160857, 0.059468, 0.1067106, 0.2323527, 0.5693188, 1.478471", \
            "0.04606467, 0.05808112, 0.08272451, 0.1312067, 0.2565737, 0.5938483, 1.503258", \
            "0.06618392, 0.08304586, 0.1186058, 0.1858266, 0.3144709, 0.6510553, 1.560556", \
            "0.1016956, 0.1242166, 0.1732293, 0.2701959, 0.4452053, 0.785765, 1.693625", \
            "0.1699359, 0.1994617, 0.2648872, 0.3982679, 0.6514134, 1.097482, 2.004925");
        }
        cell_fall ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01506041, 0.01978553, 0.03184477, 0.0633838, 0.1478779, 0.3759022, 0.9921263", \
            "0.01853614, 0.02318173, 0.03534334, 0.06708332, 0.1517105, 0.3797939, 0.9960394", \
            "0.02350592, 0.03024506, 0.04419261, 0.07590991, 0.1606783, 0.3888598, 1.005147", \
            "0.02788711, 0.03787464, 0.0584398, 0.09713645, 0.1817049, 0.4098927, 1.026197", \
            "0.02779896, 0.04238731, 0.07280474, 0.1300009, 0.2317265, 0.4588741, 1.074907", \
            "0.01437053, 0.03529029, 0.07916399, 0.1633402, 0.3134216, 0.5747386, 1.188131", \
            "-0.03403815, -0.004580463, 0.05793561, 0.1788568, 0.3995444, 0.7827836, 1.454807");
        }
        rise_transition ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01587391, 0.02480721, 0.0489329, 0.1141499, 0.2904043, 0.7668198, 2.054595", \
            "0.01639276, 0.02480655, 0.04893407, 0.1141477, 0.2904022, 0.7668151, 2.054594", \
            "0.02380767, 0.02971463, 0.05008855, 0.114151, 0.2904008, 0.7668133, 2.054601", \
            "0.03630727, 0.04519444, 0.06356067, 0.1176456, 0.2904018, 0.7668314, 2.054572", \
            "0.05719637, 0.07029605, 0.09723336, 0.1482545, 0.2969841, 0.7668198, 2.054606", \
            "0.0955382, 0.1126273, 0.1516189, 0.2262726, 0.3623385, 0.776263, 2.054604", \
            "0.1774066, 0.196758, 0.2454471, 0.3523953, 0.5477387, 0.9101311, 2.0641");
        }
        fall_transition ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01207782, 0.01793905, 0.03359614, 0.0757584, 0.1896785, 0.4975404, 1.329762", \
            "0.01314589, 0.01827237, 0.03353993, 0.07576021, 0.189667, 0.4975507, 1.329706", \
            "0.01811172, 0.02398619, 0.03649203, 0.07578644, 0.1896665, 0.4975583, 1.32972", \
            "0.02768285, 0.0349385, 0.05056337, 0.08440792, 0.1898321, 0.4975383, 1.329685", \
            "0.04536239, 0.05564166, 0.07700852, 0.1185861, 0.2088389, 0.4976024, 1.329669", \
            "0.08014956, 0.09381941, 0.1234396, 0.1815886, 0.2895874, 0.5342637, 1.329742", \
            "0.1551253, 0.1718193, 0.2103638, 0.2902164, 0.4417871, 0.7191936, 1.393051");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.02900054, 0.03584205, 0.05359457, 0.1002386, 0.2250355, 0.5615613, 1.470785", \
            "0.03284525, 0.03967461, 0.05755514, 0.1044787, 0.2295114, 0.5661575, 1.47543", \
            "0.04348086, 0.05010444, 0.06770126, 0.1146487, 0.2399475, 0.5767986, 1.486183", \
            "0.0612251, 0.07091749, 0.09247835, 0.1393877, 0.2644628, 0.6014821, 1.51101", \
            "0.08811094, 0.1020153, 0.1331951, 0.1959069, 0.3226743, 0.6589747, 1.568431", \
            "0.1319599, 0.1509565, 0.1947131, 0.2854505, 0.455123, 0.794048, 1.701748", \
            "0.2120708, 0.2372841, 0.2958557, 0.4213423, 0.6667515, 1.107096, 2.013413");
        }
        cell_fall ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01945522, 0.02411808, 0.0360639, 0.06752802, 0.1520176, 0.3801241, 0.9965872", \
            "0.02289073, 0.02765369, 0.03977257, 0.071424, 0.1560213, 0.3841821, 1.000665", \
            "0.02854303, 0.03462233, 0.04819401, 0.08018948, 0.1650602, 0.3933338, 1.009875", \
            "0.03479839, 0.04378426, 0.06254571, 0.09983051, 0.1855652, 0.4142879, 1.030978", \
            "0.03683121, 0.05059467, 0.07915861, 0.1326407, 0.2316446, 0.4619801, 1.079486", \
            "0.02517281, 0.04579315, 0.08871298, 0.1695965, 0.3115874, 0.5695087, 1.189974", \
            "-0.02056194, 0.009240806, 0.07195708, 0.1914957, 0.4046644, 0.7685065, 1.439453");
        }
        rise_transition ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.02244771, 0.03143807, 0.05566921, 0.1210266, 0.2974709, 0.7740954, 2.062081", \
            "0.02244783, 0.03143879, 0.05566869, 0.1210306, 0.2974625, 0.7740903, 2.062133", \
            "0.02656558, 0.03400485, 0.05606639, 0.1210297, 0.2974607, 0.7740992, 2.062075", \
            "0.04023155, 0.04861945, 0.06708561, 0.1236089, 0.2974677, 0.7740771, 2.06208", \
            "0.06253718, 0.07492103, 0.1007961, 0.1517679, 0.303238, 0.774075, 2.062118", \
            "0.09924418, 0.1174196, 0.1563117, 0.2298016, 0.3662541, 0.7829463, 2.06214", \
            "0.1691145, 0.1935335, 0.2474428, 0.3562565, 0.5509097, 0.9145809, 2.071318");
        }
        fall_transition ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01222638, 0.01799445, 0.03360829, 0.07578389, 0.1897371, 0.4977132, 1.330167", \
            "0.01284029, 0.01821068, 0.03362536, 0.07578425, 0.1897388, 0.4977315, 1.330151", \
            "0.01719496, 0.02221001, 0.0355301, 0.07583889, 0.189737, 0.4977169, 1.330168", \
            "0.02636601, 0.03222086, 0.04616165, 0.08149373, 0.189879, 0.4977222, 1.330208", \
            "0.04405413, 0.05187101, 0.06953947, 0.1075296, 0.2024392, 0.4977802, 1.330203", \
            "0.07866347, 0.08845715, 0.1121116, 0.1619405, 0.2631213, 0.5217459, 1.330171", \
            "0.1490354, 0.1604458, 0.1906397, 0.2583243, 0.3918703, 0.6580956, 1.370541");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.03520512, 0.04210901, 0.05999436, 0.1068745, 0.2319465, 0.5687392, 1.478271", \
            "0.03926827, 0.04621934, 0.06420769, 0.1112269, 0.2364058, 0.5732523, 1.4828", \
            "0.04989891, 0.05673645, 0.07463903, 0.1216933, 0.246999, 0.583938, 1.493531", \
            "0.07156032, 0.08026616, 0.1001926, 0.1467485, 0.2718263, 0.6087889, 1.518403", \
            "0.1040564, 0.116498, 0.1451336, 0.2047263, 0.3303966, 0.6665806, 1.575999", \
            "0.155158, 0.1723752, 0.2128863, 0.2990553, 0.464346, 0.8020542, 1.70959", \
            "0.2455294, 0.2683071, 0.3226247, 0.4422849, 0.6811597, 1.116322, 2.021733");
        }
        cell_fall ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.02138329, 0.02605323, 0.03800261, 0.06947596, 0.1539857, 0.3821434, 0.9987434", \
            "0.02438035, 0.02911932, 0.04124617, 0.07291139, 0.15753, 0.3857379, 1.002356", \
            "0.02957552, 0.03498869, 0.04786999, 0.07978062, 0.1646243, 0.3929409, 1.00961", \
            "0.03587375, 0.04336697, 0.05953057, 0.09466827, 0.1801758, 0.4088113, 1.025595", \
            "0.0381245, 0.04971742, 0.07399762, 0.1204732, 0.2148235, 0.4447647, 1.062055", \
            "0.02499662, 0.04309651, 0.08063619, 0.1510275, 0.276098, 0.525766, 1.14526", \
            "-0.02755782, -7.17269e-05, 0.05709761, 0.1640492, 0.3515963, 0.6755188, 1.333355");
        }
        rise_transition ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.0287367, 0.03779317, 0.06206511, 0.1274614, 0.3040172, 0.7808053, 2.069004", \
            "0.02873117, 0.03779296, 0.06206664, 0.1274636, 0.3040199, 0.7808209, 2.069018", \
            "0.03086951, 0.03903616, 0.06209008, 0.1274653, 0.3040225, 0.7808097, 2.069002", \
            "0.04411158, 0.05209032, 0.07101951, 0.1293419, 0.3040182, 0.7808094, 2.068994", \
            "0.06773343, 0.0793187, 0.1041969, 0.1552359, 0.3090822, 0.7808264, 2.068954", \
            "0.1055291, 0.1230375, 0.1607781, 0.232994, 0.3698723, 0.7891369, 2.068978", \
            "0.1717554, 0.1964317, 0.25091, 0.359705, 0.5536951, 0.9186551, 2.077852");
        }
        fall_transition ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01223285, 0.01800255, 0.03362462, 0.07581224, 0.1897897, 0.4978715, 1.330506", \
            "0.01247102, 0.0180874, 0.03362781, 0.07581329, 0.1897985, 0.4978357, 1.330571", \
            "0.01533998, 0.02044921, 0.03470897, 0.07585827, 0.1897987, 0.4978732, 1.33053", \
            "0.02317551, 0.02832759, 0.04192532, 0.07947144, 0.1900193, 0.4978604, 1.330586", \
            "0.03970102, 0.04612153, 0.06139927, 0.09807687, 0.1985187, 0.498097, 1.330566", \
            "0.07347493, 0.08118784, 0.1005658, 0.1437412, 0.2424289, 0.5152862, 1.330531", \
            "0.1464732, 0.1538194, 0.1765771, 0.2320868, 0.3490605, 0.6135241, 1.361712");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.006335392, 0.006608377, 0.006966994, 0.007228739, 0.007358201, 0.007408515, 0.00742226", \
            "0.006126908, 0.006323064, 0.006679185, 0.007061668, 0.007299772, 0.007407152, 0.007444363", \
            "0.006047088, 0.006135388, 0.006366572, 0.006765372, 0.00713553, 0.007343728, 0.007428816", \
            "0.006229478, 0.006220231, 0.006265271, 0.006481286, 0.00687058, 0.007203344, 0.007372562", \
            "0.006991281, 0.006865773, 0.006699916, 0.00658639, 0.006696169, 0.007010992, 0.007273763", \
            "0.009224761, 0.008892228, 0.008383306, 0.007778433, 0.007257591, 0.007078974, 0.007213406", \
            "0.01508254, 0.01442804, 0.01327984, 0.01175801, 0.01009372, 0.008624326, 0.00778452");
        }
        fall_power ("pwr_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("-0.0007984666, -0.0006415606, -0.0004697783, -0.0003590738, -0.0003092797, -0.0002897465, -0.000282383", \
            "-0.001083007, -0.0009065105, -0.00065876, -0.0004565085, -0.0003501241, -0.0003050897, -0.0002882328", \
            "-0.001303922, -0.001174713, -0.0009261927, -0.0006343439, -0.0004346079, -0.0003396047, -0.000301166", \
            "-0.00133432, -0.00129263, -0.001154264, -0.0008781657, -0.0005874434, -0.0004095326, -0.0003291181", \
            "-0.0008864263, -0.001015163, -0.001100202, -0.001027596, -0.0007804889, -0.0005256812, -0.0003817213", \
            "0.001049967, 0.0005527934, -0.0001259807, -0.0006224172, -0.000755475, -0.0006187715, -0.0004428513", \
            "0.006736421, 0.005758678, 0.003981475, 0.001823578, 0.0003782725, -0.0002257799, -0.0003451122");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("pwr_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.009265177, 0.009367865, 0.0095056, 0.009619406, 0.00969257, 0.009739655, 0.009768475", \
            "0.008973363, 0.009085377, 0.009276946, 0.009483068, 0.009629275, 0.00971275, 0.009756375", \
            "0.008792362, 0.00885947, 0.009015101, 0.009268046, 0.009507893, 0.009657775, 0.009733759", \
            "0.008879604, 0.008882343, 0.008921415, 0.009070592, 0.009333062, 0.009563447, 0.009693401", \
            "0.009516869, 0.009442892, 0.009323201, 0.009218082, 0.009261696, 0.009458636, 0.009637937", \
            "0.01152252, 0.01132158, 0.01094632, 0.01041677, 0.009898242, 0.009640612, 0.009660017", \
            "0.01691641, 0.01652583, 0.015724, 0.01442217, 0.01281162, 0.01130013, 0.01035167");
        }
        fall_power ("pwr_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("-0.0006816733, -0.0005529443, -0.0004223292, -0.0003403079, -0.0003026088, -0.0002881966, -0.0002822049", \
            "-0.0009411913, -0.0007829986, -0.0005772296, -0.0004180417, -0.0003353445, -0.0003005011, -0.0002869543", \
            "-0.001170547, -0.001040826, -0.0008141405, -0.0005662114, -0.0004037982, -0.0003276577, -0.000296727", \
            "-0.001290548, -0.001215798, -0.001054392, -0.0007922899, -0.0005380074, -0.0003872833, -0.0003202484", \
            "-0.00113263, -0.00116227, -0.001134031, -0.0009875837, -0.0007304242, -0.0004972387, -0.0003680744", \
            "0.0002422707, -0.0001077706, -0.0005596342, -0.0008188493, -0.0008005884, -0.0006152878, -0.0004385161", \
            "0.005173541, 0.004317531, 0.00277775, 0.0009843568, -5.879976e-05, -0.00039781, -0.0004076561");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power ("pwr_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01168166, 0.01171659, 0.01176834, 0.0118274, 0.01189128, 0.01196163, 0.01202652", \
            "0.01147595, 0.01152884, 0.01161785, 0.01172351, 0.01182209, 0.01190918, 0.0119815", \
            "0.0113248, 0.01136478, 0.01145331, 0.01159517, 0.01174486, 0.01186573, 0.01195301", \
            "0.01138565, 0.01138846, 0.0114142, 0.01150216, 0.01165875, 0.0118165, 0.01192654", \
            "0.0119603, 0.01190557, 0.01180937, 0.01170941, 0.01169886, 0.0117969, 0.01191112", \
            "0.01385726, 0.01370516, 0.01339933, 0.01292468, 0.01241551, 0.01209493, 0.01201352", \
            "0.01915628, 0.01883865, 0.01815777, 0.01697864, 0.01541225, 0.01386932, 0.01282581");
        }
        fall_power ("pwr_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("-0.0006827875, -0.0005529063, -0.0004223747, -0.0003406787, -0.000303632, -0.0002883882, -0.0002827543", \
            "-0.0009420506, -0.0007832773, -0.0005784792, -0.000418812, -0.0003356669, -0.0003012065, -0.0002872707", \
            "-0.001177216, -0.001044333, -0.0008147258, -0.0005672441, -0.0004041201, -0.0003279251, -0.0002968782", \
            "-0.001316077, -0.001234679, -0.00106591, -0.0007974758, -0.000540516, -0.0003884152, -0.0003205267", \
            "-0.00122959, -0.001234454, -0.00118167, -0.001014987, -0.0007425438, -0.0005022089, -0.0003704225", \
            "-2.093523e-05, -0.0002990527, -0.0006776918, -0.0008971468, -0.0008433601, -0.0006333507, -0.0004448576", \
            "0.004792489, 0.004039508, 0.002652692, 0.000934844, -0.0001262613, -0.0004343572, -0.0004193428");
        }
      }
    }
  }
}
