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
    cell_leakage_power : 0.005658401;
    leakage_power () {
      when : "!A";
      value : 2.186147e-05;
    }
    leakage_power () {
      when : "A";
      value : 0.01129494;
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
      capacitance : 0.002043918;
      rise_capacitance : 0.002044322;
      fall_capacitance : 0.002043513;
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
          values ("0.01642875, 0.02451404, 0.04601431, 0.1036096, 0.2619709, 0.7028103, 1.933281", \
            "0.02102957, 0.02854813, 0.04958536, 0.1072849, 0.2660032, 0.7070733, 1.937649", \
            "0.02807077, 0.03847759, 0.05960701, 0.1167432, 0.275586, 0.7169801, 1.947738", \
            "0.03822808, 0.05296102, 0.08231686, 0.1405804, 0.2986335, 0.7400861, 1.971091", \
            "0.05581952, 0.07533019, 0.1167084, 0.1951502, 0.3542557, 0.7943588, 2.025219", \
            "0.09104763, 0.1153328, 0.1696674, 0.2804771, 0.4850023, 0.9229856, 2.151289", \
            "0.1666211, 0.1955515, 0.2635037, 0.41011, 0.7007741, 1.229642, 2.447525");
        }
        cell_fall ("del_7x7_ac5e4944") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00139628, 0.00389921, 0.0108888, 0.0304076, 0.0849153, 0.237131");
          values ("0.007840625, 0.01021516, 0.0162538, 0.03256324, 0.07774847, 0.2037585, 0.5555967", \
            "0.009766448, 0.01350925, 0.02056029, 0.03688401, 0.08208352, 0.2081129, 0.5599423", \
            "0.01123466, 0.01697775, 0.02787376, 0.04709771, 0.09218613, 0.2181779, 0.5700072", \
            "0.01053576, 0.01915244, 0.03574239, 0.06508694, 0.115942, 0.241526, 0.5932403", \
            "0.003074637, 0.01601652, 0.04086073, 0.08538785, 0.1616443, 0.2963302, 0.6470495", \
            "-0.02269272, -0.003381871, 0.03391961, 0.1006443, 0.2162256, 0.4115589, 0.7731166", \
            "-0.09254702, -0.06545155, -0.01026496, 0.08984036, 0.2632185, 0.5592064, 1.056829");
        }
        rise_transition ("del_7x7_ac5e4944") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00139628, 0.00389921, 0.0108888, 0.0304076, 0.0849153, 0.237131");
          values ("0.01172727, 0.02199025, 0.05061435, 0.1305035, 0.3535726, 0.9764987, 2.71604", \
            "0.01332853, 0.02209522, 0.05061447, 0.1305036, 0.3535742, 0.9764967, 2.716047", \
            "0.02087927, 0.02843289, 0.05211079, 0.1305038, 0.3535736, 0.9764954, 2.716034", \
            "0.03121346, 0.04305434, 0.0660221, 0.133465, 0.3535726, 0.9764958, 2.716051", \
            "0.04840046, 0.06528075, 0.09926557, 0.1623906, 0.3574388, 0.9764972, 2.716032", \
            "0.08366202, 0.1033661, 0.1508424, 0.2421294, 0.4149944, 0.9794846, 2.716051", \
            "0.1653585, 0.1846625, 0.2393581, 0.3678744, 0.605211, 1.087837, 2.71622");
        }
        fall_transition ("del_7x7_ac5e4944") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00139628, 0.00389921, 0.0108888, 0.0304076, 0.0849153, 0.237131");
          values ("0.003797401, 0.006100322, 0.01361827, 0.03509658, 0.09506784, 0.2625405, 0.7302458", \
            "0.0062525, 0.008852301, 0.01478469, 0.03509807, 0.09507028, 0.262534, 0.7302481", \
            "0.01052859, 0.01435033, 0.02172612, 0.03815431, 0.09506778, 0.2625414, 0.7302257", \
            "0.01818229, 0.02390026, 0.03490294, 0.05465904, 0.1010211, 0.2625471, 0.73023", \
            "0.03346822, 0.04140442, 0.05734598, 0.08679669, 0.1380778, 0.2719985, 0.7302071", \
            "0.06663877, 0.07675107, 0.09857332, 0.1409492, 0.2174501, 0.3494534, 0.7421034", \
            "0.1439446, 0.1534727, 0.1811255, 0.2392666, 0.3499348, 0.5462331, 0.8959978");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_ac5e4944") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00139628, 0.00389921, 0.0108888, 0.0304076, 0.0849153, 0.237131");
          values ("0.005327345, 0.005544687, 0.005867489, 0.006141662, 0.006285239, 0.006343955, 0.006363919", \
            "0.005262806, 0.005373537, 0.005606039, 0.005929225, 0.006176028, 0.006298343, 0.006345619", \
            "0.005343652, 0.005365892, 0.005457775, 0.005687259, 0.005991847, 0.006208858, 0.006308572", \
            "0.00570055, 0.005638715, 0.005579707, 0.005601991, 0.005793794, 0.006063131, 0.006240893", \
            "0.006791609, 0.006578616, 0.006303544, 0.006014613, 0.005855257, 0.005942948, 0.006146093", \
            "0.009788403, 0.009260726, 0.008548034, 0.007730489, 0.006891746, 0.006315179, 0.006171261", \
            "0.01735196, 0.01638946, 0.01478457, 0.0128542, 0.0107537, 0.008658496, 0.007173575");
        }
        fall_power ("pwr_7x7_ac5e4944") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00139628, 0.00389921, 0.0108888, 0.0304076, 0.0849153, 0.237131");
          values ("-0.002134085, -0.001926686, -0.001718303, -0.001602769, -0.001555239, -0.001537832, -0.001530908", \
            "-0.002406413, -0.002192035, -0.001904048, -0.001692402, -0.001590767, -0.001551476, -0.001536108", \
            "-0.002573409, -0.002435337, -0.002158787, -0.001853812, -0.001664321, -0.001578914, -0.001545696", \
            "-0.002434287, -0.002473682, -0.002358205, -0.002073708, -0.001792863, -0.001633983, -0.001567673", \
            "-0.001449774, -0.001815009, -0.002164925, -0.00217319, -0.001943324, -0.00172015, -0.001602331", \
            "0.001544842, 0.0007763225, -0.0004432711, -0.001533517, -0.001826482, -0.001744358, -0.001623499", \
            "0.009131501, 0.007958062, 0.005653432, 0.002326663, -0.0003037083, -0.001181272, -0.001416321");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand3_1") {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__nand3";
    cell_leakage_power : 0.00427362;
    leakage_power () {
      when : "!A&!B&!C";
      value : 2.14051e-05;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 2.136478e-05;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 2.148817e-05;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 2.160373e-05;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 5.972824e-05;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 5.988995e-05;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 9.890051e-05;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.03388458;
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
      capacitance : 0.002044133;
      rise_capacitance : 0.002044551;
      fall_capacitance : 0.002043714;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.001993434;
      rise_capacitance : 0.002003314;
      fall_capacitance : 0.001983554;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.001988163;
      rise_capacitance : 0.001998896;
      fall_capacitance : 0.001977431;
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
          values ("0.0212914, 0.02924752, 0.04930117, 0.1007169, 0.2372606, 0.6050333, 1.598571", \
            "0.02529091, 0.03284026, 0.05275933, 0.1045467, 0.2414791, 0.6094609, 1.603078", \
            "0.03395821, 0.04284514, 0.06218322, 0.1138002, 0.2511278, 0.6194576, 1.613256", \
            "0.04599722, 0.05859351, 0.08465167, 0.1369723, 0.2739524, 0.6426002, 1.636661", \
            "0.06479121, 0.08203794, 0.1189843, 0.1898438, 0.3289119, 0.6967004, 1.690816", \
            "0.09833522, 0.1208609, 0.1705021, 0.2708938, 0.4553651, 0.8247213, 1.816831", \
            "0.163021, 0.1920984, 0.2572309, 0.3920335, 0.6542957, 1.12515, 2.112673");
        }
        cell_fall ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01506193, 0.01977319, 0.03181731, 0.06334594, 0.1478267, 0.3758218, 0.991961", \
            "0.01854263, 0.02317665, 0.03532351, 0.06704975, 0.1516571, 0.3797145, 0.9958643", \
            "0.02348746, 0.03022914, 0.04416371, 0.07587849, 0.1606269, 0.3887737, 1.004973", \
            "0.02780187, 0.03781021, 0.05839442, 0.09709055, 0.1816525, 0.4098042, 1.02602", \
            "0.02778423, 0.04230721, 0.0726815, 0.1299034, 0.231605, 0.4587698, 1.074715", \
            "0.01478754, 0.03561268, 0.07921864, 0.1631184, 0.3132137, 0.5745501, 1.187901", \
            "-0.032435, -0.003169232, 0.05903155, 0.1791559, 0.3990786, 0.7823244, 1.454458");
        }
        rise_transition ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01722791, 0.02696771, 0.05327917, 0.1244016, 0.3166133, 0.836181, 2.240553", \
            "0.0176405, 0.02696817, 0.05327909, 0.1244006, 0.3166218, 0.8361771, 2.240579", \
            "0.02517003, 0.03178937, 0.05428864, 0.1244018, 0.3166203, 0.8361712, 2.240566", \
            "0.03829991, 0.0478963, 0.0677207, 0.1275852, 0.3166159, 0.8361815, 2.240527", \
            "0.05965293, 0.07360635, 0.102618, 0.1579326, 0.3224661, 0.836166, 2.240555", \
            "0.09975646, 0.1172687, 0.1583167, 0.2385496, 0.3868727, 0.8441541, 2.240551", \
            "0.1872228, 0.2063225, 0.2556449, 0.3678208, 0.5777907, 0.9750585, 2.247811");
        }
        fall_transition ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01208134, 0.01794329, 0.03360547, 0.07578553, 0.189746, 0.4977185, 1.330198", \
            "0.01314602, 0.01827402, 0.03355439, 0.07578498, 0.1897368, 0.49774, 1.330203", \
            "0.01811108, 0.02400888, 0.03650836, 0.0758117, 0.1897385, 0.4977451, 1.330184", \
            "0.02768542, 0.03495715, 0.05057693, 0.08444351, 0.1899109, 0.497711, 1.330199", \
            "0.0455687, 0.05568309, 0.07701856, 0.1186171, 0.2089294, 0.4978245, 1.330191", \
            "0.08182249, 0.09496442, 0.1237462, 0.1815819, 0.2896521, 0.5345209, 1.330237", \
            "0.1614544, 0.1769629, 0.2136938, 0.2910134, 0.4417627, 0.7193489, 1.3937");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.03116118, 0.03863294, 0.05803041, 0.1090073, 0.2454029, 0.6132085, 1.606956", \
            "0.0346867, 0.04213848, 0.06166909, 0.1129481, 0.2496044, 0.6175439, 1.611345", \
            "0.04485551, 0.05199164, 0.07119336, 0.1224818, 0.2594159, 0.6275772, 1.621497", \
            "0.06191609, 0.07214507, 0.09500384, 0.1459187, 0.282566, 0.650889, 1.644955", \
            "0.08730721, 0.1017206, 0.1343079, 0.2005461, 0.3378853, 0.7053201, 1.69927", \
            "0.1288062, 0.1480039, 0.1927004, 0.2869534, 0.4659242, 0.8337914, 1.825595", \
            "0.2051498, 0.2302399, 0.2888371, 0.4160982, 0.6706204, 1.135445, 2.121969");
        }
        cell_fall ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01944579, 0.02409977, 0.03603736, 0.06749693, 0.1519823, 0.380087, 0.9965532", \
            "0.02288118, 0.02764298, 0.03975356, 0.07139732, 0.1559907, 0.384144, 1.000636", \
            "0.02853646, 0.03461595, 0.04817378, 0.08017502, 0.1650391, 0.3933122, 1.009849", \
            "0.03475916, 0.04376192, 0.06253729, 0.09982489, 0.1855694, 0.414286, 1.030974", \
            "0.03676958, 0.05051163, 0.07909097, 0.1326232, 0.2316462, 0.4620216, 1.079513", \
            "0.02544204, 0.04597521, 0.08870288, 0.1694698, 0.3115644, 0.5695525, 1.190108", \
            "-0.0194574, 0.01021136, 0.0726755, 0.1916331, 0.4044146, 0.7684824, 1.439758");
        }
        rise_transition ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.02442422, 0.03423548, 0.06067145, 0.1319613, 0.3244046, 0.8442337, 2.249068", \
            "0.02442456, 0.03423534, 0.06067039, 0.1319646, 0.3244019, 0.8442606, 2.249075", \
            "0.02844675, 0.03667106, 0.06096753, 0.1319644, 0.3244045, 0.8442517, 2.249066", \
            "0.04266369, 0.05164067, 0.07183831, 0.1342539, 0.3244053, 0.8442422, 2.249059", \
            "0.06545907, 0.07873156, 0.1065916, 0.1620612, 0.3294878, 0.84426, 2.249091", \
            "0.1030696, 0.1221069, 0.163399, 0.2424403, 0.3914682, 0.8517041, 2.249099", \
            "0.1766442, 0.2014839, 0.2570232, 0.3718171, 0.5811725, 0.9803018, 2.256103");
        }
        fall_transition ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01223209, 0.01800006, 0.03362214, 0.0758169, 0.1898154, 0.4979305, 1.330726", \
            "0.0128458, 0.0182225, 0.03363881, 0.0758138, 0.1898173, 0.4979134, 1.330657", \
            "0.0172006, 0.02220016, 0.03554889, 0.07588847, 0.1898139, 0.4979248, 1.330782", \
            "0.02637763, 0.03224155, 0.0461833, 0.08154493, 0.1899777, 0.4979265, 1.330725", \
            "0.04411605, 0.05187981, 0.06957193, 0.107578, 0.2025601, 0.4980157, 1.330702", \
            "0.07978089, 0.08917571, 0.1122915, 0.1619925, 0.2632541, 0.522063, 1.330808", \
            "0.1537745, 0.1642869, 0.1930712, 0.2589456, 0.3920025, 0.6584035, 1.371328");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.03808161, 0.04559423, 0.06509408, 0.1162763, 0.2529063, 0.6208866, 1.614658", \
            "0.04183592, 0.04939743, 0.06900787, 0.1203435, 0.2570898, 0.6251292, 1.618922", \
            "0.05189837, 0.0593356, 0.07883814, 0.1301991, 0.2670782, 0.6352155, 1.629063", \
            "0.07290044, 0.08210528, 0.1032881, 0.1539813, 0.2905745, 0.658712, 1.652592", \
            "0.1039404, 0.1169007, 0.1469102, 0.2099225, 0.3462992, 0.7134998, 1.7071", \
            "0.1524754, 0.170006, 0.2116162, 0.3012991, 0.4757085, 0.842444, 1.833791", \
            "0.2390654, 0.2618315, 0.3163533, 0.438044, 0.6859362, 1.145248, 2.130786");
        }
        cell_fall ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.0213664, 0.02602681, 0.03796606, 0.06943023, 0.1539248, 0.3820503, 0.9985729", \
            "0.02436519, 0.02910019, 0.04121613, 0.0728687, 0.157472, 0.3856465, 1.002191", \
            "0.02955695, 0.03497134, 0.04784297, 0.07974937, 0.1645764, 0.3928585, 1.009455", \
            "0.03583361, 0.04333878, 0.05951446, 0.09465145, 0.1801521, 0.4087527, 1.025458", \
            "0.03804355, 0.04963235, 0.07393367, 0.1204572, 0.2148207, 0.4447604, 1.061984", \
            "0.0251516, 0.04320473, 0.08062723, 0.1509275, 0.2760933, 0.5257884, 1.145286", \
            "-0.0266202, 0.0007352524, 0.05770398, 0.1642451, 0.3514322, 0.6755645, 1.333505");
        }
        rise_transition ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.03125797, 0.0411471, 0.06764334, 0.1390024, 0.3315907, 0.851657, 2.256716", \
            "0.03125514, 0.04114713, 0.06764377, 0.1390026, 0.3315889, 0.8516592, 2.256708", \
            "0.03327258, 0.04226386, 0.06762712, 0.1390023, 0.3315937, 0.8516486, 2.25669", \
            "0.04687567, 0.05540711, 0.07632012, 0.1406202, 0.3315915, 0.851659, 2.256681", \
            "0.07116959, 0.08359058, 0.1103376, 0.1660909, 0.3360114, 0.851656, 2.256676", \
            "0.1095863, 0.1280752, 0.1682988, 0.2459799, 0.3956775, 0.8586249, 2.256726", \
            "0.1783426, 0.2037215, 0.2603074, 0.3754764, 0.5841779, 0.9850047, 2.263494");
        }
        fall_transition ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01223214, 0.01800451, 0.03362855, 0.07582651, 0.1898406, 0.4979611, 1.330849", \
            "0.01247371, 0.01809165, 0.03363281, 0.075826, 0.1898427, 0.4979747, 1.330862", \
            "0.01534701, 0.02044928, 0.03472183, 0.07587653, 0.1898315, 0.4979626, 1.330896", \
            "0.02319012, 0.02834916, 0.04194912, 0.07950958, 0.1900744, 0.4979776, 1.330914", \
            "0.03973756, 0.04613064, 0.06143082, 0.09813553, 0.1986154, 0.4982672, 1.330877", \
            "0.0743265, 0.08176521, 0.1007568, 0.1437879, 0.2425628, 0.5154842, 1.330945", \
            "0.1503589, 0.1570017, 0.1786845, 0.2328124, 0.3491752, 0.6138303, 1.362259");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.006314203, 0.006589911, 0.006952677, 0.007216941, 0.007347906, 0.007399666, 0.007416129", \
            "0.006116384, 0.006309946, 0.006665548, 0.007049724, 0.007289596, 0.00739801, 0.007437789", \
            "0.006054622, 0.006138575, 0.006361879, 0.006756571, 0.007125583, 0.007335584, 0.007423471", \
            "0.006280983, 0.006262776, 0.006291965, 0.006490416, 0.006869162, 0.007197218, 0.007366911", \
            "0.007157785, 0.007016843, 0.006822124, 0.006664757, 0.006732227, 0.007022058, 0.007273723", \
            "0.009679205, 0.009321283, 0.008763341, 0.008076504, 0.007444971, 0.007171875, 0.007252939", \
            "0.01621065, 0.01552835, 0.01430785, 0.01265103, 0.01077361, 0.009040973, 0.007992476");
        }
        fall_power ("pwr_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("-0.0007739246, -0.0006279113, -0.0004620807, -0.0003538336, -0.0003059955, -0.0002877706, -0.0002798417", \
            "-0.001062856, -0.000890129, -0.0006478567, -0.0004503947, -0.0003465757, -0.0003029364, -0.0002853192", \
            "-0.001291634, -0.001162004, -0.0009151213, -0.0006257811, -0.0004299408, -0.0003368645, -0.0002992125", \
            "-0.001330648, -0.001287081, -0.001146457, -0.0008696543, -0.0005815174, -0.0004069347, -0.0003270246", \
            "-0.0008491815, -0.001007963, -0.001101146, -0.001024126, -0.0007751834, -0.0005220307, -0.0003786392", \
            "0.001342491, 0.0007448611, -8.542902e-05, -0.0006336018, -0.0007588862, -0.0006178236, -0.0004412507", \
            "0.007701166, 0.006599166, 0.004525217, 0.001918738, 0.0003446099, -0.0002426316, -0.000351804");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("pwr_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.009250672, 0.009355089, 0.009496815, 0.009611758, 0.009686416, 0.009733721, 0.00976419", \
            "0.008958104, 0.009070332, 0.009264622, 0.009473496, 0.009622752, 0.00970695, 0.009752894", \
            "0.008789551, 0.00885399, 0.009006178, 0.009258172, 0.009501668, 0.009650806, 0.009730233", \
            "0.00891709, 0.008913334, 0.008939823, 0.009074567, 0.009331459, 0.009558063, 0.009689744", \
            "0.009666916, 0.009580018, 0.00943413, 0.009288261, 0.009293594, 0.009469259, 0.009639956", \
            "0.01196191, 0.01174065, 0.01132021, 0.01070823, 0.01007946, 0.009729182, 0.00969924", \
            "0.01803546, 0.01762436, 0.01676633, 0.01533134, 0.01349515, 0.01171295, 0.01055504");
        }
        fall_power ("pwr_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("-0.0006671459, -0.0005415356, -0.0004158821, -0.000334457, -0.0002977554, -0.000282588, -0.0002766805", \
            "-0.0009286705, -0.0007720373, -0.0005675079, -0.0004115596, -0.0003297866, -0.0002954074, -0.000281774", \
            "-0.001160011, -0.001030651, -0.0008043594, -0.0005582241, -0.0003975443, -0.0003218163, -0.0002918719", \
            "-0.001282237, -0.001206923, -0.001046072, -0.0007851555, -0.0005318996, -0.0003811725, -0.000314754", \
            "-0.001120342, -0.00116203, -0.00113147, -0.0009811488, -0.0007232864, -0.0004910703, -0.0003630948", \
            "0.0004736095, 3.357451e-05, -0.0005369285, -0.0008213967, -0.0007955873, -0.000609313, -0.0004326063", \
            "0.00608115, 0.00509229, 0.003258729, 0.001063186, -6.541951e-05, -0.000392651, -0.0004023829");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power ("pwr_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01166901, 0.0117052, 0.01175817, 0.01181636, 0.01188132, 0.01195441, 0.012021", \
            "0.01146094, 0.01151429, 0.01160533, 0.01171297, 0.01181132, 0.01190162, 0.01197505", \
            "0.01131648, 0.0113552, 0.01144208, 0.01158475, 0.01173402, 0.01185747, 0.01194637", \
            "0.01141164, 0.01140925, 0.0114256, 0.01150323, 0.01165327, 0.01180915, 0.01192123", \
            "0.01209634, 0.0120304, 0.01190994, 0.01177281, 0.01172768, 0.01180618, 0.01191037", \
            "0.01428618, 0.01411592, 0.013768, 0.01321246, 0.01259379, 0.01218151, 0.01205061", \
            "0.02029555, 0.01995614, 0.01921803, 0.01790728, 0.01610989, 0.01428718, 0.01303023");
        }
        fall_power ("pwr_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("-0.0006684673, -0.0005416733, -0.0004169795, -0.0003365294, -0.000298434, -0.0002844674, -0.0002797545", \
            "-0.0009285123, -0.0007721806, -0.0005693959, -0.0004126711, -0.0003313423, -0.0002976128, -0.0002836974", \
            "-0.001166268, -0.001033304, -0.000805322, -0.0005598024, -0.0003990862, -0.0003237655, -0.0002929714", \
            "-0.001307777, -0.001225305, -0.001055669, -0.0007888364, -0.0005339099, -0.000383332, -0.0003165258", \
            "-0.001220762, -0.001234391, -0.001178146, -0.001006031, -0.0007345659, -0.0004957293, -0.0003657356", \
            "0.0002020793, -0.0001520576, -0.0006425907, -0.0008981835, -0.0008325261, -0.0006224049, -0.0004375908", \
            "0.005725694, 0.004852655, 0.003199309, 0.001075727, -0.0001258396, -0.0004141525, -0.00040319");
        }
      }
    }
  }
}
