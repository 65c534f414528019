library ("icon_drift_tt_025C_1v80_p045_nm035_l007") {
  /*
    Written by icon-drift corners --surrogate build/sample/surrogate.npz -o models/samples/kit_points from build/sample/surrogate.npz, which icon-drift train --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 --fit-set models/surrogate.npz --grid kit --processes 2 -o build/sample/surrogate.npz made, fitted on the fit shifts and time steps of icon-drift merge build/parts/tt/sky130_fd_sc_hd__inv_1.npz build/parts/tt/sky130_fd_sc_hd__nand3_1.npz build/parts/tt/sky130_fd_sc_hd__a21oi_2.npz build/parts/tt/sky130_fd_sc_hd__o22ai_1.npz build/parts/tt/sky130_fd_sc_hd__mux2i_1.npz build/parts/tt/sky130_fd_sc_hd__xor2_1.npz -o models/surrogate.npz, without check shifts. Shift dVthp +45 mV, dVthn -35 mV, dL +7 nm. Predicted by the per-point sensitivity field, not simulated at this shift.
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
    cell_leakage_power : 0.001369054;
    leakage_power () {
      when : "!A";
      value : 0.0005424468;
    }
    leakage_power () {
      when : "A";
      value : 0.002195661;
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
      capacitance : 0.002113318;
      rise_capacitance : 0.00211369;
      fall_capacitance : 0.002112946;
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
          values ("0.01881481, 0.02665013, 0.0460778, 0.09544184, 0.2251022, 0.5702106, 1.491246", \
            "0.02480397, 0.03226137, 0.05150828, 0.1011593, 0.2312005, 0.5765172, 1.497648", \
            "0.03851643, 0.04680971, 0.06557353, 0.1150766, 0.2454553, 0.5911176, 1.512458", \
            "0.06183386, 0.07527191, 0.09943851, 0.1486968, 0.2789506, 0.6249744, 1.546623", \
            "0.1022916, 0.1241371, 0.1632001, 0.2275571, 0.3576819, 0.7035529, 1.625507", \
            "0.1765296, 0.2105471, 0.2733247, 0.3771285, 0.5410709, 0.8862853, 1.807892", \
            "0.3237483, 0.3737633, 0.469819, 0.6357251, 0.8990216, 1.311014, 2.230359");
        }
        cell_fall ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.0100668, 0.0130331, 0.02031283, 0.03904586, 0.08865549, 0.220977, 0.5742109", \
            "0.01332474, 0.01731385, 0.02490327, 0.04371515, 0.09339322, 0.225725, 0.5789605", \
            "0.01654156, 0.02289531, 0.03443352, 0.05466163, 0.1043334, 0.2367008, 0.5900012", \
            "0.01762592, 0.02777559, 0.04619626, 0.07697181, 0.1298685, 0.2620777, 0.6153268", \
            "0.01000221, 0.02633505, 0.055901, 0.1049799, 0.1836074, 0.3211443, 0.6739105", \
            "-0.0230294, 0.003022181, 0.05040804, 0.1291615, 0.2540854, 0.4508809, 0.8100606", \
            "-0.1213994, -0.08080883, -0.005995891, 0.1198104, 0.3199277, 0.631449, 1.119987");
        }
        rise_transition ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01223938, 0.02180352, 0.04730983, 0.1154067, 0.2972014, 0.7826746, 2.078962", \
            "0.01233043, 0.02180267, 0.04731193, 0.1154015, 0.2972161, 0.7826618, 2.078991", \
            "0.01727498, 0.02409584, 0.04741369, 0.1154081, 0.297198, 0.7826651, 2.078928", \
            "0.02820084, 0.03700526, 0.05509805, 0.1158517, 0.2971984, 0.7826655, 2.078993", \
            "0.0471709, 0.06083646, 0.08524156, 0.1338383, 0.2978864, 0.7826565, 2.078951", \
            "0.07788934, 0.1005624, 0.1401118, 0.204126, 0.3348879, 0.7830927, 2.078988", \
            "0.1302059, 0.16471, 0.2295633, 0.3342114, 0.4963792, 0.8531727, 2.078645");
        }
        fall_transition ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.00443157, 0.007774757, 0.01688353, 0.04120519, 0.1061366, 0.2795952, 0.7427034", \
            "0.006836469, 0.009456555, 0.01721698, 0.04120008, 0.1061714, 0.2796111, 0.7427982", \
            "0.01140423, 0.01536678, 0.02298673, 0.04266407, 0.1061607, 0.2795305, 0.7425012", \
            "0.01996923, 0.0260433, 0.03713939, 0.05696463, 0.1094474, 0.2795687, 0.7427316", \
            "0.03539773, 0.04518035, 0.06234347, 0.09134265, 0.1414811, 0.2850789, 0.7427117", \
            "0.06349431, 0.07924097, 0.1067374, 0.15156, 0.2249012, 0.3528325, 0.7497242", \
            "0.115967, 0.1409213, 0.1851813, 0.2568953, 0.3699315, 0.5533174, 0.8869821");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.00479253, 0.00501394, 0.005287207, 0.005489557, 0.005590347, 0.005631732, 0.005641913", \
            "0.004655115, 0.004802932, 0.005047587, 0.00532128, 0.005506493, 0.005594426, 0.005624494", \
            "0.004589336, 0.00467115, 0.004833028, 0.005088077, 0.005352928, 0.00552009, 0.005590711", \
            "0.004609022, 0.004638443, 0.004715693, 0.004878025, 0.005132204, 0.00538329, 0.005527553", \
            "0.004778132, 0.004757478, 0.00474958, 0.0047929, 0.004936369, 0.005177889, 0.00540018", \
            "0.005317967, 0.005220005, 0.005097343, 0.004980502, 0.004933157, 0.005020028, 0.005212219", \
            "0.006838945, 0.006578853, 0.006233624, 0.005845375, 0.005463489, 0.005199582, 0.005143126");
        }
        fall_power ("pwr_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("-0.001846158, -0.001657749, -0.001496371, -0.001416113, -0.001384383, -0.001373265, -0.001368367", \
            "-0.002065961, -0.001868593, -0.001633604, -0.001478921, -0.001409419, -0.001382167, -0.001371642", \
            "-0.002237934, -0.00208983, -0.001839104, -0.001600001, -0.001462757, -0.001402774, -0.001379233", \
            "-0.002291316, -0.002220991, -0.002049912, -0.001785502, -0.001564167, -0.001446928, -0.001397221", \
            "-0.002155785, -0.002162854, -0.002121432, -0.001962421, -0.001717258, -0.001526272, -0.001430571", \
            "-0.001599849, -0.00170573, -0.001831419, -0.00189754, -0.001811014, -0.001623954, -0.001479098", \
            "-4.547971e-06, -0.0002588139, -0.0006490491, -0.001095161, -0.001435329, -0.00153555, -0.001474673");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand3_1") {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__nand3";
    cell_leakage_power : 0.001054778;
    leakage_power () {
      when : "!A&!B&!C";
      value : 7.39707e-05;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 8.743587e-05;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 0.0001113238;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 0.0005424964;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 0.0001202684;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 0.0004462146;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.0004694929;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.006587024;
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
      capacitance : 0.002113444;
      rise_capacitance : 0.002113665;
      fall_capacitance : 0.002113223;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.00206912;
      rise_capacitance : 0.002081242;
      fall_capacitance : 0.002056999;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.002064316;
      rise_capacitance : 0.00207734;
      fall_capacitance : 0.002051291;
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
          values ("0.02427272, 0.03182249, 0.0496744, 0.0931517, 0.203242, 0.4858826, 1.213836", \
            "0.02977277, 0.03714204, 0.0551551, 0.09912009, 0.2095908, 0.4924331, 1.220497", \
            "0.04391748, 0.05105411, 0.0687364, 0.1129445, 0.2239527, 0.5071593, 1.235391", \
            "0.07017449, 0.08114768, 0.1020399, 0.1459688, 0.2572855, 0.541037, 1.269594", \
            "0.1153723, 0.133104, 0.1666109, 0.2238149, 0.3353944, 0.6194201, 1.348433", \
            "0.1958839, 0.2240119, 0.2780267, 0.3701195, 0.5167893, 0.8015294, 1.530647", \
            "0.3490058, 0.3915181, 0.4754222, 0.6229837, 0.8592077, 1.223199, 1.952414");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02138685, 0.02772279, 0.04313606, 0.08169256, 0.1802513, 0.4338596, 1.087296", \
            "0.02459108, 0.03097347, 0.04664399, 0.08548689, 0.1842121, 0.4379041, 1.091366", \
            "0.03192375, 0.03950246, 0.05542423, 0.09451972, 0.1935201, 0.4473483, 1.10088", \
            "0.03954106, 0.05098524, 0.07375954, 0.1161069, 0.2152276, 0.4692534, 1.122881", \
            "0.04164327, 0.05928883, 0.09416764, 0.1568666, 0.2662525, 0.5200291, 1.173715", \
            "0.02305493, 0.05013, 0.1038889, 0.2002219, 0.3622487, 0.6387693, 1.291413", \
            "-0.05204028, -0.01150818, 0.06976051, 0.2173891, 0.4660686, 0.8708988, 1.565869");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.018075, 0.02709937, 0.05033956, 0.1102277, 0.264615, 0.6623751, 1.687608", \
            "0.01806752, 0.02709745, 0.05035038, 0.1102299, 0.2645857, 0.6623516, 1.687623", \
            "0.02100188, 0.02831277, 0.05033543, 0.1102443, 0.264613, 0.6624366, 1.687678", \
            "0.03382366, 0.04075772, 0.05710989, 0.1107243, 0.2646064, 0.6624217, 1.687483", \
            "0.05644468, 0.0670135, 0.0875417, 0.1295657, 0.2661305, 0.6623975, 1.68767", \
            "0.09422602, 0.1117405, 0.1444632, 0.2002898, 0.3092369, 0.6649225, 1.687651", \
            "0.1572067, 0.1848956, 0.2388734, 0.3296607, 0.4729298, 0.7561128, 1.690473");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01863612, 0.02652039, 0.04664762, 0.09829758, 0.2312634, 0.5738711, 1.456889", \
            "0.01851126, 0.02632786, 0.04662457, 0.09829185, 0.2312666, 0.5739451, 1.456967", \
            "0.02362183, 0.02977153, 0.04744156, 0.09828239, 0.2312756, 0.5739398, 1.456878", \
            "0.03295565, 0.04167835, 0.06031776, 0.1028305, 0.2312985, 0.5738656, 1.457008", \
            "0.05307229, 0.06490148, 0.08865965, 0.1354317, 0.2434634, 0.5738643, 1.456928", \
            "0.08823269, 0.1064578, 0.1414355, 0.2041506, 0.3204553, 0.5996465, 1.456879", \
            "0.1493848, 0.1772456, 0.2313568, 0.325993, 0.4852026, 0.7744739, 1.504802");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03499763, 0.04192379, 0.05909305, 0.1021802, 0.2120832, 0.4945737, 1.222135", \
            "0.04033169, 0.04736447, 0.06478386, 0.1082016, 0.2183405, 0.5009435, 1.228581", \
            "0.05419348, 0.06116109, 0.0786181, 0.122315, 0.232826, 0.5156799, 1.243428", \
            "0.08583836, 0.09420722, 0.1122434, 0.1557377, 0.2665155, 0.5497187, 1.277682", \
            "0.1414478, 0.1547829, 0.1825644, 0.2344412, 0.3451014, 0.6284749, 1.356705", \
            "0.2382813, 0.2596621, 0.3044718, 0.3875351, 0.5275029, 0.8110979, 1.539307", \
            "0.4147074, 0.4477328, 0.5182952, 0.6517856, 0.8768185, 1.233785, 1.96161");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02825221, 0.03444204, 0.04969054, 0.08813892, 0.1866304, 0.4401715, 1.093447", \
            "0.03158698, 0.03791296, 0.05339817, 0.0920627, 0.1906767, 0.4442652, 1.097564", \
            "0.03816534, 0.04534088, 0.06125628, 0.1002451, 0.1990925, 0.4528159, 1.106186", \
            "0.04719283, 0.05677342, 0.07688091, 0.1187801, 0.218202, 0.4722212, 1.125698", \
            "0.05270219, 0.06775925, 0.09798168, 0.1538267, 0.2615918, 0.5167064, 1.170592", \
            "0.03837491, 0.06271387, 0.1110182, 0.1973449, 0.3438974, 0.6175928, 1.273688", \
            "-0.03243576, 0.005916317, 0.08237521, 0.2190567, 0.4455126, 0.8149836, 1.507365");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02600975, 0.03510545, 0.05846202, 0.1185136, 0.2730458, 0.6709167, 1.696071", \
            "0.02601061, 0.03511109, 0.05846569, 0.1185099, 0.2730563, 0.6709195, 1.696098", \
            "0.02664287, 0.03529496, 0.0584464, 0.1185123, 0.2730238, 0.6709466, 1.69598", \
            "0.03715577, 0.04395728, 0.06266934, 0.1187394, 0.2730385, 0.6709304, 1.696134", \
            "0.06102473, 0.07075273, 0.09059086, 0.1345915, 0.2741505, 0.6709797, 1.695971", \
            "0.1021435, 0.1178873, 0.1486437, 0.2033488, 0.3143838, 0.6731309, 1.695954", \
            "0.168566, 0.1947016, 0.2460187, 0.3340723, 0.4761164, 0.761526, 1.698704");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01877897, 0.02657851, 0.04666103, 0.09829683, 0.2312901, 0.5739113, 1.456871", \
            "0.01887684, 0.02661411, 0.04666588, 0.09830032, 0.2312919, 0.5739505, 1.457009", \
            "0.0220052, 0.02872839, 0.04740416, 0.09830466, 0.2312894, 0.5739499, 1.457037", \
            "0.03100245, 0.03832708, 0.05587518, 0.1015499, 0.2312845, 0.5739757, 1.456889", \
            "0.05032014, 0.05935861, 0.07943835, 0.1241086, 0.2395253, 0.5739897, 1.45693", \
            "0.08727195, 0.09992265, 0.1268999, 0.180777, 0.293896, 0.5911024, 1.457025", \
            "0.1547205, 0.17293, 0.2123781, 0.2881896, 0.4279187, 0.7146095, 1.488978");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.0415038, 0.04861278, 0.06613474, 0.1097136, 0.2200698, 0.5028097, 1.230375", \
            "0.04722918, 0.05440532, 0.07205014, 0.1157673, 0.22622, 0.5090092, 1.236605", \
            "0.06135799, 0.06857398, 0.08631086, 0.1302056, 0.2408353, 0.5237401, 1.251382", \
            "0.09519238, 0.1026312, 0.1202188, 0.1640912, 0.2748819, 0.5579531, 1.285693", \
            "0.1581429, 0.1696897, 0.1946095, 0.2435015, 0.3539566, 0.6370742, 1.364914", \
            "0.2672059, 0.2855288, 0.3253082, 0.4023888, 0.5373346, 0.8202302, 1.547836", \
            "0.4621777, 0.4906492, 0.553431, 0.677034, 0.8930551, 1.243989, 1.970717");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03124933, 0.03744185, 0.05269211, 0.0911417, 0.1896467, 0.4432015, 1.096544", \
            "0.03444201, 0.04076926, 0.05626611, 0.09493741, 0.1935634, 0.4471884, 1.10055", \
            "0.04051155, 0.04720983, 0.06294962, 0.1019255, 0.2007858, 0.4545292, 1.107921", \
            "0.04880522, 0.05685162, 0.07501057, 0.1158934, 0.2151716, 0.4691662, 1.122699", \
            "0.05499766, 0.06697582, 0.0917307, 0.1411646, 0.246821, 0.5015907, 1.155432", \
            "0.0421465, 0.06195617, 0.1017535, 0.1740486, 0.3046258, 0.5748879, 1.230181", \
            "-0.03111707, 0.002230489, 0.06831781, 0.1854298, 0.3789289, 0.7123512, 1.399895");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03360543, 0.04280032, 0.06623248, 0.1263323, 0.2809939, 0.6791988, 1.704802", \
            "0.03360839, 0.04280137, 0.06623114, 0.1263287, 0.2809977, 0.6792471, 1.704902", \
            "0.03352602, 0.04268221, 0.06623154, 0.1263358, 0.2809956, 0.6792511, 1.704844", \
            "0.04100001, 0.0482684, 0.06871325, 0.1263651, 0.2810176, 0.6791768, 1.704931", \
            "0.06529637, 0.07449998, 0.09365108, 0.1396613, 0.2817129, 0.6792576, 1.704899", \
            "0.1086825, 0.1231871, 0.1524367, 0.2062146, 0.3192549, 0.680923, 1.704902", \
            "0.1796464, 0.2037142, 0.2521655, 0.33782, 0.4789559, 0.7669197, 1.706839");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01877402, 0.02657244, 0.04664673, 0.09828689, 0.2312369, 0.5738471, 1.456851", \
            "0.01881399, 0.02658759, 0.0466481, 0.09828057, 0.2312716, 0.5737994, 1.4567", \
            "0.02044771, 0.02765068, 0.04697017, 0.09829685, 0.2312521, 0.5738024, 1.456745", \
            "0.0268279, 0.03400212, 0.0523616, 0.1004866, 0.2312775, 0.5738422, 1.456709", \
            "0.04306605, 0.05075338, 0.06943304, 0.1157899, 0.2377272, 0.5739506, 1.456777", \
            "0.07747739, 0.08745741, 0.1098794, 0.1589173, 0.276013, 0.5887147, 1.456768", \
            "0.1469338, 0.1601088, 0.1903444, 0.2524829, 0.3792187, 0.6775945, 1.486554");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.005676192, 0.005916381, 0.006190665, 0.006379265, 0.006473808, 0.006511311, 0.006515865", \
            "0.00543367, 0.005641734, 0.005964596, 0.006267026, 0.006446383, 0.006527162, 0.006550513", \
            "0.005240401, 0.005373845, 0.005644013, 0.006016909, 0.006318408, 0.006479073, 0.006543036", \
            "0.005167776, 0.005224979, 0.005372065, 0.005675443, 0.006066161, 0.006351352, 0.006490257", \
            "0.005268581, 0.00526972, 0.005301848, 0.005429754, 0.005734089, 0.006110463, 0.006365346", \
            "0.005716701, 0.005654301, 0.005571562, 0.005511507, 0.005563023, 0.005819283, 0.006143246", \
            "0.007036435, 0.006862333, 0.006597141, 0.006276211, 0.005976988, 0.005827518, 0.005938978");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0005577131, -0.0004380922, -0.0003215629, -0.0002501147, -0.0002187722, -0.0002044587, -0.000200129", \
            "-0.0007852434, -0.0006385571, -0.0004544121, -0.0003168986, -0.0002463851, -0.0002163831, -0.0002046717", \
            "-0.0009991419, -0.00087239, -0.0006609355, -0.000443742, -0.0003065035, -0.0002410179, -0.0002138214", \
            "-0.001110462, -0.001039217, -0.0008826524, -0.0006401315, -0.000421824, -0.0002942786, -0.0002355374", \
            "-0.001047189, -0.001035828, -0.0009817204, -0.0008302952, -0.0005917935, -0.0003906616, -0.0002792536", \
            "-0.000630259, -0.0006895672, -0.0007628619, -0.0007954661, -0.0007050187, -0.0005113012, -0.0003477686", \
            "0.0006914319, 0.000517558, 0.0002365344, -0.0001013161, -0.000374181, -0.0004555507, -0.0003728477");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.008448673, 0.008512204, 0.008593456, 0.008661808, 0.008711831, 0.008750854, 0.008774565", \
            "0.008184958, 0.008276212, 0.008416807, 0.008559992, 0.00866258, 0.008728739, 0.008761949", \
            "0.007920425, 0.008002276, 0.00815993, 0.008374449, 0.008559994, 0.008680027, 0.008740105", \
            "0.007768455, 0.007813202, 0.007919643, 0.008125343, 0.008383867, 0.008585736, 0.008696071", \
            "0.007792447, 0.007801734, 0.007836577, 0.007939326, 0.008157456, 0.008422421, 0.008606043", \
            "0.008134093, 0.008103873, 0.008057498, 0.008023163, 0.008063169, 0.008239923, 0.008459189", \
            "0.009248736, 0.00915736, 0.008987935, 0.008743988, 0.008492724, 0.008336301, 0.008365608");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0004560333, -0.0003703606, -0.0002877249, -0.0002372031, -0.0002137591, -0.0002029219, -0.0001988532", \
            "-0.0006510658, -0.000532533, -0.000391582, -0.0002879351, -0.0002349499, -0.000211749, -0.0002025555", \
            "-0.0008615358, -0.0007451254, -0.0005655087, -0.000391326, -0.000282727, -0.0002318294, -0.0002101483", \
            "-0.001017141, -0.0009349052, -0.0007798303, -0.000564447, -0.000379158, -0.0002752395, -0.0002282451", \
            "-0.0010782, -0.001033935, -0.0009391522, -0.0007666626, -0.0005406545, -0.0003622403, -0.0002656449", \
            "-0.0009261728, -0.0009311801, -0.0009180676, -0.0008534473, -0.0007002447, -0.0004930543, -0.0003357809", \
            "-3.492718e-05, -0.0001482212, -0.0003182307, -0.0004909192, -0.0005815873, -0.0005340141, -0.0004004585");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01065525, 0.01067486, 0.01070686, 0.01074999, 0.01080827, 0.01087412, 0.01094163", \
            "0.01048567, 0.01052082, 0.0105797, 0.01065535, 0.01073513, 0.01081337, 0.01088612", \
            "0.01029417, 0.01033837, 0.01042051, 0.01053826, 0.01066007, 0.01076387, 0.01084951", \
            "0.01015897, 0.0101909, 0.01026198, 0.01039095, 0.01055834, 0.01070424, 0.01081357", \
            "0.01015666, 0.01016872, 0.01020142, 0.01028594, 0.01043636, 0.01061412, 0.01075764", \
            "0.01044161, 0.01042501, 0.01039999, 0.01038785, 0.01042635, 0.01054238, 0.0106802", \
            "0.01146343, 0.0114003, 0.011277, 0.01108618, 0.01087882, 0.0107284, 0.01069398");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0004552778, -0.000371412, -0.0002887573, -0.0002368151, -0.0002132, -0.0002035575, -0.0001987257", \
            "-0.000651247, -0.0005330102, -0.0003922843, -0.000289189, -0.0002359419, -0.000212449, -0.0002031365", \
            "-0.0008616995, -0.0007449455, -0.0005663243, -0.0003916139, -0.0002840377, -0.000231741, -0.0002106737", \
            "-0.001020467, -0.0009366993, -0.0007802363, -0.0005652692, -0.0003801417, -0.0002758841, -0.0002284401", \
            "-0.001104898, -0.001054636, -0.0009535692, -0.0007750523, -0.0005441962, -0.0003637491, -0.0002669688", \
            "-0.001032169, -0.001020676, -0.0009846635, -0.0008956163, -0.000722881, -0.0005034731, -0.0003400849", \
            "-0.0003549829, -0.000428925, -0.0005381299, -0.0006392656, -0.00066624, -0.0005741513, -0.0004166268");
        }
      }
    }
  }
}
