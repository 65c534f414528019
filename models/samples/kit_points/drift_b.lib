library ("icon_drift_tt_025C_1v80_pm040_n050_lm008") {
  /*
    Written by icon-drift corners --surrogate models/surrogate.npz --kit-points --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 -o models/samples/kit_points from models/surrogate.npz, which icon-drift merge build/parts/inv_1_nand3_1.npz build/parts/mux2i_1.npz -o models/surrogate.npz made, fitted with its check shifts. Shift dVthp -40 mV, dVthn +50 mV, dL -8 nm. Predicted by the per-point sensitivity field, not simulated at this shift.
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
      capacitance : 0.00198503;
      rise_capacitance : 0.001985062;
      fall_capacitance : 0.001984999;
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
          values ("0.01634999, 0.02310151, 0.03993326, 0.08291647, 0.1960202, 0.4984679, 1.305537", \
            "0.02162491, 0.02803067, 0.04473926, 0.08801559, 0.20155, 0.502966, 1.310415", \
            "0.0313526, 0.04011454, 0.05692643, 0.1000874, 0.2140107, 0.5159357, 1.321883", \
            "0.04542071, 0.05916173, 0.08408857, 0.1290378, 0.2428406, 0.5455103, 1.350909", \
            "0.06562265, 0.08725438, 0.1267582, 0.1928118, 0.3104457, 0.61295, 1.419634", \
            "0.09650002, 0.1284854, 0.1896797, 0.2941442, 0.4620658, 0.769591, 1.576101", \
            "0.149318, 0.1938343, 0.2830249, 0.4441699, 0.7092499, 1.128796, 1.937886");
        }
        cell_fall ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01043009, 0.01360751, 0.0214055, 0.04134931, 0.09399626, 0.2355591, 0.6125539", \
            "0.01440505, 0.01839963, 0.02633405, 0.04644871, 0.0992552, 0.2402662, 0.6174437", \
            "0.01962509, 0.02588567, 0.03733662, 0.05822669, 0.1112587, 0.2518275, 0.6287603", \
            "0.02582897, 0.03567971, 0.05369051, 0.08408449, 0.1388092, 0.2798434, 0.6556275", \
            "0.03099316, 0.04658554, 0.07502688, 0.1228319, 0.2003933, 0.3436307, 0.7197271", \
            "0.02903601, 0.05356687, 0.09847434, 0.173964, 0.2955562, 0.4896816, 0.867039", \
            "0.005138108, 0.04252881, 0.1124512, 0.2313426, 0.4231705, 0.7267353, 1.208964");
        }
        rise_transition ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01091438, 0.01940581, 0.04204986, 0.1024889, 0.2638795, 0.6947427, 1.845127", \
            "0.01177564, 0.0194069, 0.04205067, 0.1024836, 0.263838, 0.6947875, 1.845136", \
            "0.01879783, 0.02445789, 0.04317577, 0.102483, 0.2638473, 0.694774, 1.845241", \
            "0.0303182, 0.03933308, 0.05627724, 0.1055364, 0.2638667, 0.6947385, 1.845471", \
            "0.05048332, 0.06489462, 0.09034479, 0.1350945, 0.2693597, 0.6947523, 1.845358", \
            "0.08418216, 0.1069628, 0.1485258, 0.215639, 0.3323028, 0.7024216, 1.845421", \
            "0.1482146, 0.1793662, 0.2433984, 0.3532867, 0.5232023, 0.8309978, 1.852442");
        }
        fall_transition ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.004679577, 0.008362448, 0.01823893, 0.04465152, 0.1151378, 0.3033405, 0.8060536", \
            "0.007052884, 0.009746203, 0.01842757, 0.04461993, 0.1152056, 0.3036661, 0.8060259", \
            "0.01182202, 0.0157973, 0.02338697, 0.04555134, 0.1152412, 0.3034813, 0.8062235", \
            "0.02058045, 0.02669569, 0.03788574, 0.05786372, 0.117295, 0.3033699, 0.8059634", \
            "0.03661247, 0.04616892, 0.06335284, 0.09271403, 0.1444737, 0.3066959, 0.8067072", \
            "0.06733282, 0.08196564, 0.1085037, 0.1533231, 0.2276148, 0.3627996, 0.8096279", \
            "0.1292882, 0.1506168, 0.1911811, 0.2602434, 0.3735176, 0.5596216, 0.9212008");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.004657666, 0.00485218, 0.005082148, 0.005287705, 0.00598592, 0.007808014, 0.0153215", \
            "0.004537261, 0.004666679, 0.004881991, 0.005133363, 0.0049339, 0.004622737, 0.003202356", \
            "0.004491713, 0.00455765, 0.004698189, 0.004909265, 0.004999473, 0.004917935, 0.004539579", \
            "0.004547871, 0.004560834, 0.004612018, 0.004739233, 0.004900234, 0.005024345, 0.00562791", \
            "0.004813621, 0.004766402, 0.004720077, 0.004727422, 0.004853857, 0.005090872, 0.005331374", \
            "0.005641357, 0.005478847, 0.005268645, 0.00507564, 0.004907893, 0.004906865, 0.005039153", \
            "0.007916019, 0.00754265, 0.006972939, 0.006397915, 0.005774614, 0.005348943, 0.005181402");
        }
        fall_power ("pwr_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("-0.001744664, -0.001549418, -0.001372795, -0.001185181, -0.0004228255, 0.002842981, 0.01021061", \
            "-0.001977561, -0.001778635, -0.001527233, -0.001331335, -0.00157064, -0.001935481, -0.004253312", \
            "-0.002147003, -0.002008695, -0.001760969, -0.001506015, -0.001473371, -0.001538634, -0.002016058", \
            "-0.002187822, -0.002128176, -0.001971197, -0.001709322, -0.001517803, -0.001178196, -0.001098732", \
            "-0.001995621, -0.002031672, -0.00202116, -0.001871015, -0.001598202, -0.001461784, -0.001249247", \
            "-0.001205298, -0.001404794, -0.001641452, -0.001780835, -0.001698913, -0.001500654, -0.001380817", \
            "0.001109645, 0.0006533816, -3.58271e-05, -0.0007847085, -0.0012463, -0.001433392, -0.001351091");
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
      capacitance : 0.00198503;
      rise_capacitance : 0.001985007;
      fall_capacitance : 0.001985053;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.001934704;
      rise_capacitance : 0.001947106;
      fall_capacitance : 0.001922301;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.001929072;
      rise_capacitance : 0.001942432;
      fall_capacitance : 0.001915713;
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
          values ("0.02092328, 0.02736049, 0.04274887, 0.08061641, 0.1767491, 0.424437, 1.062547", \
            "0.02582644, 0.03213431, 0.04766235, 0.08589614, 0.1823648, 0.4295014, 1.067632", \
            "0.03701853, 0.04427715, 0.05955592, 0.09796807, 0.1948818, 0.4424298, 1.078619", \
            "0.05395205, 0.06520058, 0.08676546, 0.1265662, 0.2236433, 0.4718199, 1.108701", \
            "0.07844913, 0.09622166, 0.1302438, 0.1889532, 0.290912, 0.5391497, 1.177175", \
            "0.1139092, 0.1409433, 0.1941061, 0.2870155, 0.437326, 0.6955659, 1.33338", \
            "0.168423, 0.2076412, 0.2868636, 0.4309028, 0.6687732, 1.041728, 1.695222");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02320757, 0.0302665, 0.04742575, 0.09021531, 0.1993491, 0.4807464, 1.206075", \
            "0.02660001, 0.03372512, 0.05118459, 0.09435667, 0.2038344, 0.4846335, 1.210554", \
            "0.03566886, 0.04342313, 0.06070175, 0.1041909, 0.2141046, 0.4954419, 1.220825", \
            "0.04847474, 0.05998008, 0.08303897, 0.1277493, 0.2378772, 0.5197625, 1.244333", \
            "0.06327582, 0.08075768, 0.1155615, 0.1787569, 0.2937383, 0.5755734, 1.300784", \
            "0.07588824, 0.1021522, 0.1547918, 0.2504071, 0.4134667, 0.7056955, 1.4302", \
            "0.07599313, 0.114551, 0.1925671, 0.3362584, 0.5826704, 0.9902063, 1.731277");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01607656, 0.02408581, 0.04471159, 0.09784563, 0.2348202, 0.5877965, 1.49717", \
            "0.01612666, 0.02408372, 0.04471234, 0.09785081, 0.2348324, 0.5877955, 1.497431", \
            "0.02200771, 0.02755859, 0.04532738, 0.09786003, 0.2348187, 0.5877359, 1.4973", \
            "0.03607889, 0.04319308, 0.05761829, 0.1009935, 0.2348098, 0.5876907, 1.497216", \
            "0.0604359, 0.07152309, 0.09273106, 0.1315083, 0.2424739, 0.5877491, 1.497444", \
            "0.101325, 0.119237, 0.1535885, 0.2118226, 0.3117106, 0.602549, 1.497338", \
            "0.1747597, 0.2009224, 0.254725, 0.3496329, 0.4994342, 0.752953, 1.521797");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01965826, 0.02829857, 0.05041946, 0.1072457, 0.253578, 0.6306429, 1.602519", \
            "0.01937027, 0.02818174, 0.05040983, 0.1072513, 0.2535827, 0.6306151, 1.602492", \
            "0.02372742, 0.03056888, 0.05064674, 0.1072476, 0.253602, 0.6306103, 1.60231", \
            "0.03402143, 0.04288465, 0.06151212, 0.1097865, 0.2535858, 0.6306812, 1.602394", \
            "0.05459957, 0.06661423, 0.09082131, 0.1386906, 0.2607177, 0.6306953, 1.602447", \
            "0.09131108, 0.1091733, 0.1443258, 0.208371, 0.3281127, 0.6450876, 1.60242", \
            "0.1596926, 0.185488, 0.2373163, 0.3316382, 0.4944367, 0.7939892, 1.626662");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02892455, 0.03498663, 0.05001323, 0.0877195, 0.1838774, 0.4315529, 1.06969", \
            "0.03367795, 0.03982571, 0.05504318, 0.09301956, 0.1893828, 0.4364356, 1.074577", \
            "0.04581717, 0.05186373, 0.06708068, 0.1052601, 0.2019817, 0.4494548, 1.085442", \
            "0.06827764, 0.07715673, 0.09574004, 0.1340966, 0.2309586, 0.4789476, 1.115753", \
            "0.1018602, 0.1158122, 0.1447796, 0.1986806, 0.2985199, 0.5465019, 1.184339", \
            "0.1504979, 0.1721853, 0.2177925, 0.3028841, 0.4472135, 0.7032459, 1.340803", \
            "0.2227711, 0.2549646, 0.3240308, 0.4567412, 0.6849225, 1.051431, 1.70292");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03011253, 0.03701349, 0.05399139, 0.09667747, 0.2057947, 0.4871916, 1.212501", \
            "0.03395584, 0.04098029, 0.05822124, 0.1012173, 0.2105747, 0.4918287, 1.217097", \
            "0.04278252, 0.05021314, 0.06760974, 0.1109344, 0.2207525, 0.5024434, 1.227875", \
            "0.05742242, 0.06732785, 0.08836601, 0.1332662, 0.2435857, 0.5255994, 1.250631", \
            "0.07649659, 0.09191766, 0.1228854, 0.1806319, 0.2959863, 0.578891, 1.304807", \
            "0.09441382, 0.119023, 0.1679572, 0.2558228, 0.4067347, 0.7007616, 1.428254", \
            "0.1004641, 0.1386975, 0.2149892, 0.3522381, 0.5818848, 0.962322, 1.710621");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02181795, 0.02986429, 0.05055585, 0.1038233, 0.240941, 0.5939956, 1.503699", \
            "0.0218237, 0.02986511, 0.05055665, 0.1038225, 0.2409399, 0.5939905, 1.503736", \
            "0.02446676, 0.03137343, 0.0506636, 0.1038069, 0.240934, 0.5940725, 1.503659", \
            "0.0380417, 0.04513979, 0.0601964, 0.1060422, 0.2409333, 0.5940735, 1.503798", \
            "0.06304771, 0.07354473, 0.09435558, 0.1336896, 0.2476339, 0.5940681, 1.50387", \
            "0.105224, 0.1224787, 0.1557992, 0.2134582, 0.31401, 0.6080152, 1.50381", \
            "0.1753519, 0.2029844, 0.2575229, 0.3517672, 0.5010787, 0.7556075, 1.527727");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01974192, 0.02832808, 0.0504218, 0.1072488, 0.2535819, 0.6306695, 1.602468", \
            "0.01978723, 0.02833937, 0.05042082, 0.1072466, 0.2535883, 0.6306987, 1.60244", \
            "0.02200673, 0.02971228, 0.05062817, 0.1072523, 0.2535799, 0.6306862, 1.602485", \
            "0.03076023, 0.03860534, 0.05723498, 0.1090111, 0.2535874, 0.6306595, 1.602466", \
            "0.04955119, 0.0591364, 0.08030088, 0.1279504, 0.2582287, 0.6307065, 1.602393", \
            "0.08587772, 0.09909375, 0.1272208, 0.1834316, 0.3038751, 0.6398276, 1.602211", \
            "0.1551886, 0.1732189, 0.2129622, 0.2905616, 0.4353574, 0.7409925, 1.617819");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03358017, 0.03987932, 0.05530544, 0.09349418, 0.1900968, 0.4381389, 1.076562", \
            "0.03856545, 0.04492693, 0.06045569, 0.09880741, 0.1955305, 0.442858, 1.0812", \
            "0.05082701, 0.05716394, 0.07274993, 0.1112359, 0.2082147, 0.455914, 1.091928", \
            "0.07697202, 0.08495505, 0.1020184, 0.1403568, 0.2374091, 0.485511, 1.122489", \
            "0.1170924, 0.1294024, 0.1557393, 0.2066721, 0.3052809, 0.5533018, 1.19116", \
            "0.1759764, 0.1950975, 0.2363864, 0.3162255, 0.4559721, 0.710353, 1.347846", \
            "0.2628515, 0.2914873, 0.3543944, 0.4790584, 0.6994781, 1.060446, 1.710263");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03299788, 0.03989626, 0.05686382, 0.0995544, 0.208582, 0.4900339, 1.215337", \
            "0.03677751, 0.04380769, 0.06106087, 0.104081, 0.2136104, 0.4949017, 1.219956", \
            "0.04493088, 0.05204513, 0.06941153, 0.1127429, 0.2226487, 0.5048987, 1.231086", \
            "0.05873851, 0.06724667, 0.08666752, 0.1309787, 0.2412019, 0.5232239, 1.250193", \
            "0.07848837, 0.09089766, 0.1166189, 0.1689756, 0.2830873, 0.5657021, 1.291701", \
            "0.09775494, 0.118067, 0.1588197, 0.2331478, 0.370642, 0.6628499, 1.389708", \
            "0.1009912, 0.1347078, 0.2013966, 0.3199549, 0.517727, 0.8685166, 1.614594");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.0275671, 0.03563318, 0.05630217, 0.1094875, 0.24664, 0.5999012, 1.509899", \
            "0.0275361, 0.03562626, 0.05629912, 0.1094921, 0.2466332, 0.5999211, 1.509609", \
            "0.02857618, 0.03605578, 0.05624279, 0.1094883, 0.2466355, 0.5998688, 1.509662", \
            "0.04091803, 0.0474309, 0.06350273, 0.1109844, 0.2466338, 0.5998418, 1.509982", \
            "0.06613316, 0.07607456, 0.09634169, 0.1360542, 0.2524357, 0.5998749, 1.509839", \
            "0.1099289, 0.1260855, 0.1580887, 0.2149876, 0.3161825, 0.613012, 1.509776", \
            "0.1814489, 0.2079118, 0.2608165, 0.3536172, 0.5023646, 0.7581812, 1.533063");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01974401, 0.02833172, 0.05042379, 0.1072554, 0.2535762, 0.6306942, 1.602374", \
            "0.01977016, 0.02833431, 0.05042566, 0.1072469, 0.2535771, 0.6306877, 1.602435", \
            "0.02088757, 0.02898473, 0.05050059, 0.107253, 0.2535952, 0.6306896, 1.602521", \
            "0.02674817, 0.03468639, 0.05466715, 0.1084901, 0.2535978, 0.6306865, 1.602427", \
            "0.04194395, 0.05037338, 0.07073774, 0.1213977, 0.2574768, 0.6307558, 1.602421", \
            "0.07504893, 0.08582946, 0.1097723, 0.162295, 0.2898821, 0.6394797, 1.602216", \
            "0.1445232, 0.1581108, 0.1895071, 0.2542209, 0.3884397, 0.7133543, 1.618888");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.005497293, 0.005693384, 0.005908031, 0.006029674, 0.006678554, 0.004277536, 0.01341695", \
            "0.005296653, 0.005474834, 0.005739152, 0.005962773, 0.005871414, 0.006833846, 0.00471174", \
            "0.005136141, 0.005251958, 0.005483616, 0.005795427, 0.005910859, 0.006449599, 0.005776093", \
            "0.0050985, 0.005142559, 0.005264884, 0.005526581, 0.005891645, 0.005927006, 0.006444496", \
            "0.005280954, 0.005261724, 0.005260865, 0.005347404, 0.005694319, 0.005954856, 0.006202093", \
            "0.005964654, 0.005858252, 0.005704965, 0.005559018, 0.00555804, 0.005687004, 0.006015942", \
            "0.007918473, 0.007675013, 0.007258637, 0.006725521, 0.006232933, 0.005924317, 0.005962173");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0004652815, -0.0002849471, -0.0001400646, -0.000252753, 0.0003356503, 0.001577825, 0.006359703", \
            "-0.0006956619, -0.0005463201, -0.0003518013, -0.0002101158, -0.0004052342, -0.0008242443, -0.0023198", \
            "-0.0009145004, -0.000793002, -0.0005794467, -0.0003355122, -0.0002808518, -0.0003761909, -0.0006626546", \
            "-0.001015566, -0.0009526172, -0.0008045449, -0.0005642326, -0.0003643297, -0.0002755688, -2.632221e-05", \
            "-0.0009320573, -0.0009307718, -0.0008914613, -0.0007582329, -0.0005315598, -0.0002263219, -1.969818e-05", \
            "-0.000399283, -0.0005008776, -0.0006253829, -0.0006965981, -0.0006407961, -0.0004521493, -0.0002122589", \
            "0.001424191, 0.001084663, 0.0006268427, 0.0001318583, -0.000220925, -0.0003456873, -0.0002918016");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.007866093, 0.007919232, 0.007984683, 0.008024848, 0.008620202, 0.00624146, 0.01520496", \
            "0.007650615, 0.007730336, 0.00784862, 0.007957625, 0.007809033, 0.008735672, 0.006662326", \
            "0.007429758, 0.007503068, 0.007641603, 0.007827751, 0.007863671, 0.008367017, 0.007666436", \
            "0.007320966, 0.007357843, 0.007449226, 0.007629429, 0.007894248, 0.00787247, 0.008371971", \
            "0.007424548, 0.007420515, 0.007430945, 0.007501656, 0.007775604, 0.00795653, 0.008159776", \
            "0.007980824, 0.007923514, 0.007823351, 0.007712952, 0.007705921, 0.007772978, 0.008028334", \
            "0.009666819, 0.009544356, 0.009270469, 0.008840032, 0.008399118, 0.008086073, 0.008060149");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0003403182, -0.0001847685, -8.360027e-05, -0.0002736278, 0.000183164, 0.002405854, 0.008854183", \
            "-0.0005528187, -0.0003928329, -0.0001595129, -0.0002426723, -0.0004924968, -0.0007602005, -0.002670245", \
            "-0.0007610442, -0.0006486492, -0.0004713474, -0.0002714081, -0.0002490967, -0.0003538734, -0.0006657767", \
            "-0.0009048483, -0.0008313875, -0.0006862925, -0.00047462, -0.000313468, -0.0002724971, -1.010792e-05", \
            "-0.0009550892, -0.0009158649, -0.0008338242, -0.000676364, -0.0004641647, -0.0001975204, -2.614845e-05", \
            "-0.0007378399, -0.0007671736, -0.0007856067, -0.0007463126, -0.0006193069, -0.0004200218, -0.000202975", \
            "0.0005332428, 0.0002861411, -1.317713e-05, -0.00029697, -0.0004357895, -0.0004187643, -0.0003076052");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.009765468, 0.009782346, 0.009809643, 0.009827859, 0.01042868, 0.00807962, 0.01707793", \
            "0.009621315, 0.00965452, 0.009707065, 0.0097644, 0.009597881, 0.01052288, 0.008475158", \
            "0.00945886, 0.009499022, 0.00957419, 0.009683447, 0.00967332, 0.01016869, 0.009455611", \
            "0.009358577, 0.009385014, 0.009446959, 0.009564962, 0.009758996, 0.009701947, 0.01020343", \
            "0.009430706, 0.009432018, 0.009445349, 0.009501617, 0.009722961, 0.009842319, 0.01001819", \
            "0.009918546, 0.009881428, 0.009809806, 0.009727557, 0.009724088, 0.009743499, 0.009941061", \
            "0.01149508, 0.01141129, 0.01119688, 0.01083275, 0.01043811, 0.01013227, 0.01005702");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0003361002, -0.0002606158, -6.732702e-05, -0.0001481882, 5.473274e-05, 0.002210415, 0.007180912", \
            "-0.0005538604, -0.0004792372, -0.0002622188, -8.213433e-05, -0.000608773, -0.0003119097, -0.001126989", \
            "-0.000761568, -0.0006490037, -0.0004706511, -0.0002702344, -0.0002518091, -0.0003513389, -0.0006643827", \
            "-0.0009085525, -0.0008358356, -0.00069354, -0.0004745775, -0.000321572, -0.0002689466, -1.125378e-05", \
            "-0.0009869979, -0.0009414537, -0.0008517663, -0.0006877461, -0.0004687586, -0.0001952727, -2.494959e-05", \
            "-0.0008631973, -0.0008665733, -0.0008589381, -0.0007922781, -0.0006464851, -0.0004298649, -0.0002058491", \
            "0.0001942797, 1.2219e-06, -0.0002279716, -0.0004450985, -0.0005251414, -0.0004606092, -0.0003236282");
        }
      }
    }
  }
}
