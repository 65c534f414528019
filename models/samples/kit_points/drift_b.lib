library ("icon_drift_tt_025C_1v80_pm040_n050_lm008") {
  /*
    Written by icon-drift corners --surrogate models/surrogate.npz --kit-points --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 -o models/samples/kit_points from models/surrogate.npz, which icon-drift merge build/parts/inv_1_nand3_1.npz models/surrogate.npz --replace -o models/surrogate.npz made, fitted with its check shifts. Shift dVthp -40 mV, dVthn +50 mV, dL -8 nm. Predicted by the per-point sensitivity field, not simulated at this shift.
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
    cell_leakage_power : 0.005066631;
    leakage_power () {
      when : "!A";
      value : 0.003344928;
    }
    leakage_power () {
      when : "A";
      value : 0.006788334;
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
      capacitance : 0.001984944;
      rise_capacitance : 0.001985308;
      fall_capacitance : 0.00198458;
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
          values ("0.01634778, 0.02309884, 0.03993716, 0.0830226, 0.1965564, 0.4989644, 1.306163", \
            "0.02162233, 0.02802868, 0.04473655, 0.08803765, 0.2018262, 0.5043668, 1.31163", \
            "0.03135352, 0.04011576, 0.05692294, 0.1000832, 0.2141074, 0.5168762, 1.324253", \
            "0.04542147, 0.05916251, 0.08408696, 0.1290282, 0.2428583, 0.5458387, 1.353392", \
            "0.06563189, 0.0872617, 0.126768, 0.1928212, 0.3104266, 0.6130305, 1.42072", \
            "0.09648949, 0.1284866, 0.1896814, 0.2941618, 0.4620774, 0.7695717, 1.576433", \
            "0.1492986, 0.1938275, 0.2830264, 0.4441795, 0.70929, 1.128828, 1.937875");
        }
        cell_fall ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.0104274, 0.01360255, 0.02141208, 0.04145218, 0.09445508, 0.2357688, 0.6130402", \
            "0.01440463, 0.01840209, 0.02632792, 0.0464588, 0.09953706, 0.2408822, 0.6181793", \
            "0.01962796, 0.02588656, 0.03733871, 0.05822479, 0.1112969, 0.2526808, 0.6299805", \
            "0.02583159, 0.03568237, 0.05369199, 0.08410004, 0.1387939, 0.2799806, 0.6572388", \
            "0.03099613, 0.04659104, 0.07503258, 0.122843, 0.2003883, 0.3436251, 0.7202152", \
            "0.02903639, 0.05356951, 0.09847707, 0.1739729, 0.2955913, 0.489701, 0.8670261", \
            "0.00514786, 0.04253424, 0.112464, 0.2313572, 0.4231903, 0.7267899, 1.2091");
        }
        rise_transition ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01091, 0.0193981, 0.04204281, 0.1024789, 0.2638402, 0.6947012, 1.84526", \
            "0.01176598, 0.01939781, 0.04204384, 0.1024746, 0.263836, 0.6947186, 1.845256", \
            "0.01879199, 0.02445349, 0.0431599, 0.1024775, 0.2638313, 0.6947052, 1.845286", \
            "0.03029976, 0.03931773, 0.0562669, 0.1055026, 0.2638383, 0.6947151, 1.845244", \
            "0.05045996, 0.06487593, 0.09032959, 0.1350727, 0.2693115, 0.6947165, 1.845247", \
            "0.08416403, 0.1069426, 0.1485123, 0.2156193, 0.3322178, 0.702273, 1.84526", \
            "0.1481728, 0.1793385, 0.2434088, 0.3532757, 0.5231747, 0.8308194, 1.852232");
        }
        fall_transition ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.004657219, 0.008345614, 0.01822861, 0.04463227, 0.1151146, 0.3033557, 0.8060411", \
            "0.007039814, 0.009708183, 0.01838734, 0.0446277, 0.1151284, 0.3033339, 0.806002", \
            "0.01181347, 0.01578304, 0.02336171, 0.04551924, 0.1151063, 0.3033715, 0.8060811", \
            "0.02057283, 0.02668608, 0.0378709, 0.05783253, 0.1170979, 0.3033503, 0.8060329", \
            "0.03660592, 0.04615964, 0.06333847, 0.09266532, 0.1442883, 0.3062657, 0.8060383", \
            "0.06732644, 0.0819618, 0.1084892, 0.1532908, 0.2276157, 0.3626502, 0.8085665", \
            "0.1292555, 0.1505979, 0.1911607, 0.2602112, 0.3734557, 0.5595123, 0.9201559");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.004654611, 0.004848527, 0.005075272, 0.00523466, 0.00530959, 0.005339155, 0.005346258", \
            "0.004535725, 0.004664781, 0.004878501, 0.005103631, 0.005246798, 0.005311924, 0.005334108", \
            "0.004490509, 0.004556382, 0.004695101, 0.00491508, 0.005130008, 0.00525694, 0.00530965", \
            "0.004547943, 0.004560448, 0.004612251, 0.004743362, 0.00495778, 0.005155506, 0.005262688", \
            "0.004814591, 0.00476698, 0.004720953, 0.004717931, 0.004814372, 0.005004439, 0.005173587", \
            "0.005639541, 0.005475794, 0.005271603, 0.005063644, 0.004921616, 0.004926509, 0.005052399", \
            "0.007926902, 0.007529047, 0.006984373, 0.00638375, 0.005789141, 0.005323167, 0.005114871");
        }
        fall_power ("pwr_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("-0.001747536, -0.00155184, -0.001372968, -0.001278224, -0.001239475, -0.001224838, -0.001219143", \
            "-0.001979467, -0.0017815, -0.001531236, -0.001354431, -0.001270391, -0.00123617, -0.001223526", \
            "-0.002147971, -0.002009043, -0.001758663, -0.001496056, -0.001335529, -0.001262514, -0.001233448", \
            "-0.002188185, -0.002128918, -0.001972272, -0.00170554, -0.001457465, -0.001316437, -0.00125474", \
            "-0.001995023, -0.002033114, -0.002019753, -0.001882885, -0.00163245, -0.001414005, -0.001296742", \
            "-0.001204021, -0.001406777, -0.001638419, -0.001772554, -0.001720731, -0.001528555, -0.001359755", \
            "0.00110004, 0.0006431951, -4.650516e-05, -0.0007734573, -0.001260305, -0.001419642, -0.001361567");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand3_1") {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__nand3";
    cell_leakage_power : 0.007904362;
    leakage_power () {
      when : "!A&!B&!C";
      value : 0.003308064;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 0.003308584;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 0.003316424;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 0.003344859;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 0.008275432;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 0.008299031;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.01301761;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.02036489;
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
      capacitance : 0.001985286;
      rise_capacitance : 0.001985438;
      fall_capacitance : 0.001985133;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.001935122;
      rise_capacitance : 0.001947905;
      fall_capacitance : 0.001922339;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.001929531;
      rise_capacitance : 0.00194313;
      fall_capacitance : 0.001915931;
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
          values ("0.0209146, 0.02735493, 0.04275864, 0.08068828, 0.1770918, 0.4248084, 1.062958", \
            "0.02582263, 0.03212522, 0.04765029, 0.08589917, 0.1825461, 0.4304259, 1.068583", \
            "0.03701821, 0.04427725, 0.05954956, 0.09794657, 0.194937, 0.4430186, 1.08131", \
            "0.05395179, 0.06520011, 0.08676161, 0.126555, 0.2236488, 0.4720172, 1.110483", \
            "0.07844981, 0.09622066, 0.1302427, 0.1889445, 0.2909088, 0.5392034, 1.177857", \
            "0.1139085, 0.1409398, 0.1941035, 0.2870101, 0.437297, 0.6955624, 1.333621", \
            "0.1684264, 0.2076283, 0.2868564, 0.4308983, 0.6687587, 1.04169, 1.695177");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02320626, 0.03026947, 0.04743868, 0.09029262, 0.1997224, 0.4812554, 1.206582", \
            "0.02659355, 0.03371696, 0.05117267, 0.09437707, 0.2040245, 0.4856495, 1.210995", \
            "0.03566662, 0.04342081, 0.06069198, 0.1041721, 0.214154, 0.4959833, 1.221422", \
            "0.04847282, 0.05997798, 0.08303427, 0.1277384, 0.2378383, 0.5199129, 1.245516", \
            "0.0632755, 0.080755, 0.1155583, 0.1787475, 0.2937092, 0.5754785, 1.301141", \
            "0.07589099, 0.1021509, 0.1547894, 0.2503967, 0.4134443, 0.7056143, 1.430102", \
            "0.07599736, 0.1145525, 0.1925634, 0.3362492, 0.5826428, 0.9901469, 1.730999");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01608316, 0.02409175, 0.04471438, 0.0978705, 0.2348317, 0.5877913, 1.497626", \
            "0.01612782, 0.02409196, 0.04471805, 0.09787802, 0.2348552, 0.5878778, 1.497596", \
            "0.02201517, 0.02755751, 0.04533262, 0.09787249, 0.2348243, 0.5878163, 1.497641", \
            "0.0360885, 0.04321335, 0.05762972, 0.1010273, 0.2348446, 0.5878714, 1.497484", \
            "0.06044657, 0.07153944, 0.09276065, 0.1315852, 0.2425628, 0.5878206, 1.49751", \
            "0.1013408, 0.1192579, 0.1536153, 0.2118877, 0.3117828, 0.6026891, 1.497582", \
            "0.1747842, 0.20094, 0.2547565, 0.3496549, 0.4995384, 0.7531496, 1.522213");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.0196634, 0.02831266, 0.05042977, 0.1072776, 0.2536482, 0.6307971, 1.602843", \
            "0.01937338, 0.02818823, 0.0504273, 0.1072689, 0.2536436, 0.6308084, 1.602636", \
            "0.02374189, 0.03058025, 0.05066389, 0.1072775, 0.2536712, 0.6308407, 1.602772", \
            "0.03403783, 0.04290802, 0.06152284, 0.1098323, 0.2536617, 0.6307931, 1.602725", \
            "0.05460673, 0.06662963, 0.09085296, 0.1387511, 0.2607904, 0.6307753, 1.60282", \
            "0.09132228, 0.1091876, 0.1443441, 0.2084251, 0.3282547, 0.6452769, 1.602846", \
            "0.1597394, 0.1855146, 0.2373499, 0.331699, 0.4946148, 0.7943566, 1.627076");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02891555, 0.0349832, 0.0500256, 0.08781438, 0.1842398, 0.4320453, 1.070222", \
            "0.03367017, 0.0398151, 0.05502973, 0.09303713, 0.1896127, 0.4374875, 1.075731", \
            "0.04581541, 0.0518591, 0.06706945, 0.1052521, 0.2020576, 0.4500775, 1.088359", \
            "0.06827396, 0.07715552, 0.09573983, 0.1340846, 0.2309822, 0.479187, 1.117618", \
            "0.1018582, 0.1158097, 0.1447771, 0.1986709, 0.2985164, 0.5465852, 1.185088", \
            "0.1504998, 0.1721777, 0.2177873, 0.3028784, 0.4471988, 0.7032297, 1.341069", \
            "0.2227687, 0.2549706, 0.3240304, 0.4567302, 0.6849086, 1.051413, 1.702896");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.0301166, 0.03702015, 0.05399869, 0.09672561, 0.2061041, 0.4876068, 1.212909", \
            "0.03395799, 0.04098269, 0.05822992, 0.1012269, 0.2107656, 0.4923443, 1.217662", \
            "0.04278452, 0.0502201, 0.06761607, 0.1109579, 0.220783, 0.5025313, 1.227948", \
            "0.05741994, 0.06732601, 0.08837066, 0.1332913, 0.2436999, 0.5257784, 1.251351", \
            "0.07649349, 0.09191527, 0.1228789, 0.1806374, 0.2960523, 0.5792165, 1.305219", \
            "0.09440509, 0.1190163, 0.1679475, 0.2558126, 0.4067404, 0.700937, 1.429054", \
            "0.1004587, 0.1386843, 0.2149706, 0.3522112, 0.5818487, 0.9623263, 1.710963");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02183335, 0.02987422, 0.05056988, 0.1038267, 0.2409664, 0.5941281, 1.504168", \
            "0.02182765, 0.02987488, 0.05056629, 0.1038349, 0.2409753, 0.5941553, 1.50401", \
            "0.02447213, 0.03139034, 0.05068048, 0.1038404, 0.2409704, 0.5941252, 1.504078", \
            "0.0380632, 0.04515774, 0.06020897, 0.106063, 0.2409652, 0.594148, 1.504039", \
            "0.06306428, 0.07356405, 0.09439726, 0.1337342, 0.247698, 0.5941659, 1.504104", \
            "0.1052424, 0.1225062, 0.1558331, 0.213525, 0.3141137, 0.6080543, 1.503957", \
            "0.1753946, 0.203042, 0.2575543, 0.3518305, 0.5011904, 0.7559463, 1.527919");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01974895, 0.02833567, 0.0504346, 0.1072819, 0.2536252, 0.6307749, 1.602675", \
            "0.01978544, 0.0283448, 0.05043314, 0.1072716, 0.2536563, 0.6307553, 1.602742", \
            "0.02201743, 0.02971664, 0.05063892, 0.1072713, 0.2536294, 0.6307729, 1.602773", \
            "0.03076871, 0.0386185, 0.05725447, 0.1090346, 0.2536405, 0.6308349, 1.602666", \
            "0.04956813, 0.05915458, 0.08033225, 0.1280037, 0.2582972, 0.6308091, 1.602724", \
            "0.08589485, 0.0991177, 0.1272595, 0.1834979, 0.3040045, 0.6400277, 1.602644", \
            "0.155226, 0.1732652, 0.2130058, 0.2906113, 0.4355338, 0.7414422, 1.618266");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03356957, 0.03987503, 0.05531966, 0.09361472, 0.1905155, 0.4386992, 1.077179", \
            "0.03855814, 0.04491219, 0.06044667, 0.09883357, 0.1957911, 0.4440066, 1.082499", \
            "0.05082359, 0.05715969, 0.07273574, 0.111235, 0.2083006, 0.4565836, 1.095132", \
            "0.07697746, 0.08495708, 0.1020198, 0.1403471, 0.2374386, 0.4857843, 1.124367", \
            "0.1170974, 0.1294067, 0.1557504, 0.2066694, 0.3052776, 0.5533795, 1.191876", \
            "0.1759897, 0.1950991, 0.2363947, 0.3162366, 0.455938, 0.7103626, 1.348092", \
            "0.2628604, 0.2914783, 0.354399, 0.4790576, 0.6994729, 1.060421, 1.710272");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03300607, 0.03990706, 0.0568868, 0.0996158, 0.2089938, 0.4904941, 1.215796", \
            "0.036782, 0.04381175, 0.06106321, 0.1040659, 0.2136116, 0.4951833, 1.220526", \
            "0.04493502, 0.05205282, 0.06941817, 0.1127503, 0.2225821, 0.504315, 1.229723", \
            "0.05873917, 0.06725162, 0.08667897, 0.1310147, 0.2412866, 0.5233239, 1.24891", \
            "0.0784859, 0.0908928, 0.1166213, 0.1689989, 0.2832061, 0.5660203, 1.291946", \
            "0.09775152, 0.1180578, 0.1588092, 0.2331452, 0.3706884, 0.6631512, 1.390505", \
            "0.1009749, 0.1346853, 0.2013745, 0.3199299, 0.5177134, 0.8686034, 1.615243");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02757559, 0.03564695, 0.0563069, 0.1095183, 0.246665, 0.5999557, 1.510117", \
            "0.02754533, 0.035635, 0.05631543, 0.1095045, 0.2466548, 0.5999351, 1.509919", \
            "0.02858449, 0.03607046, 0.05624765, 0.1094983, 0.2466538, 0.6000161, 1.510047", \
            "0.04094071, 0.04745062, 0.06352838, 0.1110331, 0.2466806, 0.5999688, 1.509987", \
            "0.06616841, 0.07611397, 0.09636683, 0.136115, 0.252523, 0.5999733, 1.510055", \
            "0.1099618, 0.1261065, 0.158118, 0.2150492, 0.3162782, 0.6130768, 1.510078", \
            "0.1815068, 0.2079345, 0.2608328, 0.3536385, 0.5025109, 0.7584348, 1.53331");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01975084, 0.02833671, 0.05042818, 0.1072764, 0.2536267, 0.6308662, 1.60285", \
            "0.01976447, 0.02834265, 0.0504338, 0.1072715, 0.253643, 0.6307832, 1.602773", \
            "0.02089406, 0.02898492, 0.05051045, 0.1072743, 0.2536506, 0.6307595, 1.602817", \
            "0.0267587, 0.03469443, 0.05469527, 0.1085035, 0.2536747, 0.6307704, 1.602679", \
            "0.04196143, 0.05039841, 0.07077892, 0.1214642, 0.2575764, 0.6308083, 1.602701", \
            "0.07506426, 0.08585832, 0.1098064, 0.1623633, 0.2900596, 0.6396134, 1.602836", \
            "0.1445751, 0.158151, 0.1895592, 0.2543092, 0.3886195, 0.7136077, 1.61946");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.005494096, 0.005689413, 0.00590217, 0.006045713, 0.006114897, 0.006139959, 0.006138297", \
            "0.005294535, 0.005471043, 0.005733015, 0.005966215, 0.0061008, 0.006158361, 0.00617081", \
            "0.00513549, 0.005250136, 0.005479663, 0.005779567, 0.006010263, 0.006127592, 0.00616844", \
            "0.005098375, 0.005141566, 0.005262736, 0.005516349, 0.005825297, 0.006037733, 0.006133304", \
            "0.005280723, 0.005261449, 0.005261184, 0.005346841, 0.005583554, 0.005871041, 0.006047935", \
            "0.005963134, 0.005856197, 0.005708288, 0.005568433, 0.005536177, 0.005694872, 0.005915251", \
            "0.007930449, 0.00766298, 0.007245949, 0.006739606, 0.006248228, 0.005921545, 0.005876019");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0004538304, -0.0003273663, -0.0001962539, -0.0001119231, -7.274624e-05, -5.68344e-05, -5.057665e-05", \
            "-0.000700027, -0.0005500391, -0.0003514763, -0.0001925521, -0.000107916, -7.079917e-05, -5.579652e-05", \
            "-0.000916022, -0.0007949439, -0.0005804664, -0.0003427687, -0.00018144, -0.000102744, -6.820702e-05", \
            "-0.001017307, -0.0009535485, -0.0008079803, -0.0005625914, -0.0003185418, -0.0001676251, -9.537731e-05", \
            "-0.0009318434, -0.0009303957, -0.0008899077, -0.0007546382, -0.0005127247, -0.0002832345, -0.000150562", \
            "-0.0003980946, -0.0005029292, -0.0006223456, -0.0006885862, -0.0006240701, -0.0004269285, -0.0002362457", \
            "0.00141434, 0.001094685, 0.0006158843, 0.000119846, -0.000233267, -0.0003578167, -0.0002770468");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.007862776, 0.007915478, 0.007979261, 0.008033245, 0.008073295, 0.008103502, 0.008120989", \
            "0.007648816, 0.007726182, 0.007842319, 0.007955519, 0.00803577, 0.008085648, 0.008112587", \
            "0.007428588, 0.007500981, 0.007637809, 0.007813843, 0.007959743, 0.00805054, 0.008095398", \
            "0.00732096, 0.007357601, 0.007446172, 0.007619681, 0.0078291, 0.007983578, 0.008064874", \
            "0.007424462, 0.007420288, 0.007431308, 0.00749902, 0.007668803, 0.007871352, 0.008006051", \
            "0.007979698, 0.007921935, 0.007826142, 0.007721369, 0.007683614, 0.007780062, 0.007926895", \
            "0.009678423, 0.009532468, 0.009257861, 0.008853976, 0.008414219, 0.008082091, 0.007971669");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0003446049, -0.0002522867, -0.0001567445, -9.551467e-05, -6.645877e-05, -5.415387e-05, -4.933312e-05", \
            "-0.0005542519, -0.0004322739, -0.0002785923, -0.0001586775, -9.411361e-05, -6.535852e-05, -5.407255e-05", \
            "-0.0007628771, -0.000651855, -0.00047078, -0.0002805113, -0.0001529942, -9.062085e-05, -6.339504e-05", \
            "-0.0009060617, -0.0008308277, -0.0006866572, -0.0004707965, -0.0002671058, -0.0001437347, -8.599551e-05", \
            "-0.0009557642, -0.0009165731, -0.0008319291, -0.00067352, -0.0004463755, -0.0002467578, -0.0001332101", \
            "-0.0007381166, -0.0007696455, -0.000782889, -0.0007382603, -0.0006040588, -0.0003957784, -0.0002173905", \
            "0.0005233481, 0.0002967124, -2.457521e-05, -0.000309233, -0.0004497001, -0.0004315906, -0.0002977041");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.009760999, 0.009778876, 0.009804923, 0.009842692, 0.009894629, 0.00995454, 0.01000912", \
            "0.009619079, 0.009649964, 0.009701057, 0.009765448, 0.00983414, 0.009902218, 0.009961583", \
            "0.009457747, 0.009496931, 0.009569804, 0.009670998, 0.009773739, 0.009862403, 0.009930498", \
            "0.009359794, 0.00938528, 0.009446068, 0.009556114, 0.009696858, 0.009817554, 0.00990404", \
            "0.009432742, 0.009433988, 0.00944753, 0.009501066, 0.009616497, 0.009759057, 0.009867671", \
            "0.009918941, 0.00988078, 0.009814072, 0.009736894, 0.009701002, 0.009751678, 0.009837896", \
            "0.01150762, 0.01139941, 0.01118522, 0.010847, 0.01045441, 0.01012827, 0.009967732");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.00034514, -0.0002519148, -0.0001573566, -9.653926e-05, -6.676328e-05, -5.457078e-05, -4.866258e-05", \
            "-0.0005550325, -0.0004341629, -0.0002797685, -0.0001589287, -9.413695e-05, -6.524388e-05, -5.357468e-05", \
            "-0.0007632289, -0.0006519774, -0.0004715421, -0.0002807887, -0.000152996, -9.005047e-05, -6.366686e-05", \
            "-0.0009112437, -0.0008347846, -0.000688636, -0.0004724115, -0.0002680338, -0.0001442128, -8.621345e-05", \
            "-0.0009865096, -0.0009408674, -0.0008487307, -0.0006833922, -0.0004513874, -0.0002492104, -0.0001337489", \
            "-0.000861265, -0.0008700216, -0.0008562358, -0.0007849766, -0.0006292202, -0.0004069162, -0.000222015", \
            "0.0001844503, 1.145893e-05, -0.0002385089, -0.0004567889, -0.0005380757, -0.0004743327, -0.0003147787");
        }
      }
    }
  }
}
