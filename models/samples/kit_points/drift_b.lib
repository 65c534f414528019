library ("icon_drift_tt_025C_1v80_pm040_n050_lm008") {
  /*
    Written by icon-drift corners --surrogate build/sample/surrogate.npz -o models/samples/kit_points from build/sample/surrogate.npz, which icon-drift train --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 --fit-set models/surrogate.npz --grid kit -o build/sample/surrogate.npz --processes 1 made, fitted on the fit shifts and time steps of icon-drift library --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__nor2_4 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__o22ai_1 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__xor2_1 -o models/surrogate.npz, without check shifts. Shift dVthp -40 mV, dVthn +50 mV, dL -8 nm. Predicted by the per-point sensitivity field, not simulated at this shift.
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
          values ("0.01633546, 0.02308372, 0.03992478, 0.08301646, 0.1965731, 0.4990371, 1.306378", \
            "0.02159928, 0.02800042, 0.04470658, 0.0880138, 0.2018224, 0.5044219, 1.311822", \
            "0.03136416, 0.04016896, 0.05685865, 0.1000163, 0.2140581, 0.5168787, 1.324391", \
            "0.04541897, 0.05915834, 0.08417055, 0.128882, 0.2427074, 0.5457357, 1.353441", \
            "0.06568212, 0.08727328, 0.1267497, 0.1929765, 0.3100882, 0.6127044, 1.420503", \
            "0.09646441, 0.1284915, 0.1896697, 0.2941137, 0.4623802, 0.7687966, 1.575696", \
            "0.149373, 0.1937227, 0.2829456, 0.4440979, 0.7092136, 1.128383, 1.93608");
        }
        cell_fall ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01046177, 0.01364333, 0.02145924, 0.04151599, 0.0945543, 0.2359615, 0.6134619", \
            "0.01443015, 0.01842234, 0.02637563, 0.04651945, 0.09963706, 0.2410662, 0.6185846", \
            "0.01965864, 0.02591866, 0.03737729, 0.05829125, 0.1113983, 0.2528873, 0.6304157", \
            "0.02589904, 0.03574462, 0.05375099, 0.0841662, 0.1389149, 0.2801802, 0.657688", \
            "0.03105451, 0.04668041, 0.07514887, 0.1229593, 0.2005107, 0.3438798, 0.7207023", \
            "0.02904586, 0.05357475, 0.09858912, 0.1742014, 0.2958339, 0.4899646, 0.8675942", \
            "0.00532502, 0.04250359, 0.112363, 0.2315553, 0.4236932, 0.7273342, 1.209738");
        }
        rise_transition ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01092195, 0.01941438, 0.04206375, 0.1025173, 0.2639082, 0.6948763, 1.845728", \
            "0.01166124, 0.01941976, 0.04206302, 0.1025158, 0.2639165, 0.6948799, 1.845707", \
            "0.01893216, 0.02441327, 0.04303183, 0.1025175, 0.263905, 0.6948808, 1.845733", \
            "0.03024139, 0.03932858, 0.05616862, 0.1053381, 0.2639039, 0.694864, 1.845713", \
            "0.05044918, 0.0647725, 0.09031122, 0.1348563, 0.2689007, 0.6948959, 1.845707", \
            "0.08427768, 0.1070004, 0.1483401, 0.2156113, 0.3316644, 0.7013374, 1.845698", \
            "0.1480686, 0.1793685, 0.2434759, 0.35289, 0.5233254, 0.8294782, 1.851448");
        }
        fall_transition ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.004669024, 0.008328125, 0.01819065, 0.04453696, 0.1148866, 0.3027914, 0.8044611", \
            "0.007010566, 0.009700852, 0.01837391, 0.04454251, 0.1148977, 0.3027689, 0.8044337", \
            "0.01176357, 0.01573353, 0.02330763, 0.04544642, 0.1148945, 0.3027478, 0.8043737", \
            "0.02052164, 0.02659526, 0.03775089, 0.05772912, 0.1168678, 0.302747, 0.8044672", \
            "0.03661068, 0.04612489, 0.06317826, 0.09239545, 0.1439754, 0.3056585, 0.804477", \
            "0.06732025, 0.081959, 0.1084476, 0.1529484, 0.2270103, 0.3618771, 0.8071494", \
            "0.1292296, 0.1504725, 0.1910855, 0.2601114, 0.372614, 0.5580631, 0.9179895");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.004651912, 0.004848064, 0.005077095, 0.005235448, 0.005310458, 0.005340097, 0.005346771", \
            "0.004532235, 0.004662337, 0.004878079, 0.005106354, 0.005248856, 0.005313388, 0.005334067", \
            "0.004488571, 0.004553991, 0.004693491, 0.004915849, 0.005131835, 0.005258835, 0.005310474", \
            "0.004547698, 0.004559468, 0.004610028, 0.004742447, 0.004958983, 0.005160568, 0.005266055", \
            "0.004813902, 0.004766305, 0.00471928, 0.004715373, 0.004813069, 0.005007055, 0.005181549", \
            "0.005637599, 0.005474718, 0.005271119, 0.005061297, 0.004917978, 0.00492518, 0.005056633", \
            "0.007928103, 0.007527136, 0.006983754, 0.006384523, 0.005785808, 0.005317677, 0.005114645");
        }
        fall_power ("pwr_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("-0.001746188, -0.001551958, -0.001375129, -0.001278597, -0.001239471, -0.001225281, -0.001219211", \
            "-0.001979727, -0.001781892, -0.001534099, -0.0013564, -0.001270318, -0.001237275, -0.001223025", \
            "-0.002147178, -0.002009721, -0.001761089, -0.001498808, -0.001337144, -0.001262712, -0.001232553", \
            "-0.002187511, -0.002128697, -0.001973677, -0.001709314, -0.001459795, -0.001318387, -0.001256325", \
            "-0.001994878, -0.002033094, -0.002021024, -0.001885572, -0.001637237, -0.001416832, -0.001299756", \
            "-0.001205055, -0.0014069, -0.00163855, -0.001776259, -0.001727461, -0.001535923, -0.001363616", \
            "0.001100224, 0.0006432624, -4.616751e-05, -0.0007737017, -0.001269707, -0.001433125, -0.001372962");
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
          values ("0.02091044, 0.02734955, 0.04274652, 0.08065065, 0.1769899, 0.4245374, 1.062203", \
            "0.02581159, 0.03210854, 0.04762053, 0.08585, 0.1824331, 0.430118, 1.067824", \
            "0.03716191, 0.04424366, 0.05949903, 0.09786909, 0.1947887, 0.4426864, 1.08052", \
            "0.05401039, 0.06527947, 0.08695754, 0.1264185, 0.2234378, 0.4716315, 1.109657", \
            "0.07854384, 0.09629599, 0.1303305, 0.1892167, 0.2905806, 0.5386643, 1.176828", \
            "0.1139076, 0.141008, 0.1942101, 0.2871329, 0.437875, 0.6947371, 1.332309", \
            "0.1682259, 0.20739, 0.2868066, 0.4310428, 0.6689879, 1.04301, 1.693179");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02327024, 0.03033511, 0.04750056, 0.09031245, 0.1996128, 0.4807868, 1.205201", \
            "0.0266382, 0.03376268, 0.05121482, 0.09438415, 0.2039036, 0.4851888, 1.209649", \
            "0.03565555, 0.04338563, 0.06071547, 0.1041611, 0.2140334, 0.4955029, 1.220062", \
            "0.04845973, 0.05993973, 0.0829622, 0.1277159, 0.2377044, 0.5194259, 1.244119", \
            "0.06332388, 0.08075598, 0.1154655, 0.1785493, 0.2935678, 0.5749689, 1.299787", \
            "0.07589798, 0.1021548, 0.1547499, 0.2501564, 0.4129324, 0.7051387, 1.428669", \
            "0.07607464, 0.1144688, 0.1923991, 0.3360725, 0.5820048, 0.9888808, 1.729636");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01610906, 0.02411969, 0.04474975, 0.09790911, 0.2349305, 0.5879669, 1.497844", \
            "0.01616371, 0.02411742, 0.04475865, 0.09791011, 0.2349094, 0.5879542, 1.497983", \
            "0.02195697, 0.02748914, 0.04522138, 0.0979166, 0.2349305, 0.5880283, 1.497931", \
            "0.03607871, 0.04336527, 0.05750718, 0.1008157, 0.2349294, 0.5880044, 1.497867", \
            "0.06039767, 0.07146357, 0.09279357, 0.1313231, 0.2421023, 0.5879907, 1.497953", \
            "0.101432, 0.1193328, 0.1535392, 0.2119454, 0.3112491, 0.6016637, 1.498044", \
            "0.1745131, 0.2009065, 0.2549489, 0.3495854, 0.4997886, 0.7519438, 1.519541");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01967446, 0.02831297, 0.05041121, 0.1071868, 0.2533777, 0.6300486, 1.600794", \
            "0.01944414, 0.02819754, 0.05040684, 0.1071867, 0.2533868, 0.6300643, 1.60091", \
            "0.02364506, 0.03061358, 0.05069825, 0.1071835, 0.2533671, 0.630092, 1.600804", \
            "0.0339366, 0.04283938, 0.06146192, 0.1098092, 0.2533937, 0.6300296, 1.600851", \
            "0.05452127, 0.06646655, 0.09065222, 0.1386108, 0.2606837, 0.6300339, 1.60084", \
            "0.09136993, 0.1092253, 0.1441675, 0.2079858, 0.3279512, 0.644847, 1.600739", \
            "0.1596054, 0.1854656, 0.2374321, 0.3314273, 0.4935686, 0.7938616, 1.62611");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02893123, 0.03499878, 0.0500373, 0.08781333, 0.184193, 0.4318908, 1.069783", \
            "0.03368003, 0.03982168, 0.0550321, 0.09302458, 0.1895591, 0.4373261, 1.075283", \
            "0.0457978, 0.05184749, 0.06705282, 0.10522, 0.2019763, 0.4498997, 1.087931", \
            "0.06844913, 0.07734639, 0.09576275, 0.1340078, 0.230854, 0.4789453, 1.117102", \
            "0.1020391, 0.1159901, 0.1449889, 0.1990276, 0.2982915, 0.5462334, 1.184391", \
            "0.1506361, 0.1723224, 0.2179301, 0.3031304, 0.4478751, 0.7026427, 1.340155", \
            "0.2224919, 0.2547147, 0.3238935, 0.4567633, 0.6852737, 1.052791, 1.701401");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03019218, 0.03709095, 0.05405286, 0.09672179, 0.2059317, 0.4870088, 1.211202", \
            "0.03402611, 0.04104863, 0.05828262, 0.1012256, 0.2106007, 0.4917538, 1.215983", \
            "0.0428315, 0.05028413, 0.06764882, 0.1109402, 0.220609, 0.5019215, 1.226244", \
            "0.05743506, 0.06732576, 0.08835384, 0.1332204, 0.243484, 0.5251526, 1.249617", \
            "0.07652826, 0.09189963, 0.1227864, 0.1804657, 0.2957216, 0.5784869, 1.303411", \
            "0.09443696, 0.1190101, 0.1678426, 0.2554987, 0.4062098, 0.6999747, 1.427041", \
            "0.1004806, 0.1386393, 0.21483, 0.3518716, 0.5810021, 0.960932, 1.708384");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02184665, 0.02988651, 0.05058049, 0.10386, 0.2409845, 0.5941033, 1.504122", \
            "0.02184665, 0.02989441, 0.0505884, 0.1038487, 0.2409949, 0.5941882, 1.504188", \
            "0.02437544, 0.03124209, 0.0507046, 0.1038493, 0.2409812, 0.5941665, 1.50415", \
            "0.03821433, 0.04512493, 0.06004878, 0.1058095, 0.2409796, 0.5941628, 1.504166", \
            "0.06307196, 0.07360371, 0.09453329, 0.1334425, 0.2472217, 0.5941823, 1.504144", \
            "0.1053301, 0.1225421, 0.1558382, 0.2137114, 0.3135527, 0.6069388, 1.504013", \
            "0.1753125, 0.2030183, 0.2576052, 0.3518235, 0.5017054, 0.7545433, 1.525411");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01976572, 0.02834821, 0.05042845, 0.107215, 0.2534507, 0.6302251, 1.601111", \
            "0.01980317, 0.02836062, 0.05043013, 0.1072097, 0.2534409, 0.6302948, 1.601357", \
            "0.02202118, 0.02972224, 0.05064325, 0.1072114, 0.2534388, 0.6302446, 1.601264", \
            "0.03074188, 0.03860546, 0.0572504, 0.1089817, 0.253454, 0.6302798, 1.601244", \
            "0.04950534, 0.05905931, 0.08023388, 0.1279144, 0.2580923, 0.6302559, 1.601307", \
            "0.08592479, 0.09910004, 0.1271321, 0.183286, 0.3037663, 0.6395144, 1.601282", \
            "0.1551507, 0.1732006, 0.2129583, 0.2904237, 0.4350371, 0.7410573, 1.616914");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03360378, 0.03991207, 0.05536395, 0.09366748, 0.1905662, 0.4387338, 1.07715", \
            "0.03857551, 0.04493509, 0.06047514, 0.09887149, 0.1958329, 0.4440293, 1.08251", \
            "0.0508061, 0.05714823, 0.07273591, 0.1112426, 0.2083082, 0.4565668, 1.095037", \
            "0.07716388, 0.08517148, 0.101944, 0.1402871, 0.2373751, 0.4857018, 1.124203", \
            "0.1172648, 0.129578, 0.1559465, 0.2068116, 0.3050628, 0.5531536, 1.191584", \
            "0.1761281, 0.1952035, 0.2364654, 0.3163781, 0.4564178, 0.7097904, 1.347443", \
            "0.2626684, 0.2912577, 0.3541758, 0.4788127, 0.6994479, 1.061235, 1.708814");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03310203, 0.03999991, 0.05695982, 0.09962236, 0.2088204, 0.4898479, 1.213942", \
            "0.03687141, 0.0438969, 0.06113489, 0.1040777, 0.2134374, 0.4945544, 1.218687", \
            "0.04501542, 0.05213917, 0.06947808, 0.1127512, 0.2224087, 0.5036824, 1.227866", \
            "0.05879454, 0.06729103, 0.08669491, 0.1309672, 0.2410694, 0.5226521, 1.247015", \
            "0.07852373, 0.09088775, 0.1165419, 0.1688291, 0.2828801, 0.5652245, 1.289935", \
            "0.09782118, 0.1180621, 0.1586819, 0.2327964, 0.3700695, 0.6620722, 1.388203", \
            "0.1010056, 0.1346362, 0.2011719, 0.3194412, 0.5166819, 0.8669182, 1.612291");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02760231, 0.03566648, 0.05632793, 0.1095075, 0.246615, 0.599789, 1.509568", \
            "0.02758051, 0.03566432, 0.05632317, 0.1095106, 0.2466067, 0.5998318, 1.509659", \
            "0.02845642, 0.03598241, 0.05628199, 0.1095122, 0.2466297, 0.5998476, 1.509707", \
            "0.0410329, 0.04729333, 0.06336424, 0.1107953, 0.2466258, 0.5998065, 1.509712", \
            "0.06622527, 0.0762006, 0.09659989, 0.1358042, 0.2519971, 0.5998369, 1.509709", \
            "0.110007, 0.1261166, 0.158116, 0.2152771, 0.3157211, 0.6119336, 1.509677", \
            "0.1815705, 0.207931, 0.2607433, 0.3534962, 0.5029532, 0.7571483, 1.530267");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01977483, 0.02835487, 0.05043023, 0.1072154, 0.2534427, 0.630247, 1.601332", \
            "0.01979452, 0.02835872, 0.05043198, 0.1072125, 0.2534627, 0.6302197, 1.601294", \
            "0.02089998, 0.02899908, 0.05049554, 0.1072263, 0.2534694, 0.6302153, 1.601301", \
            "0.02674487, 0.03468668, 0.05469156, 0.1084592, 0.2534563, 0.6302831, 1.601304", \
            "0.04190351, 0.05032344, 0.07069083, 0.1213671, 0.2573804, 0.6302273, 1.60134", \
            "0.07510026, 0.08583758, 0.1097093, 0.1621387, 0.2898209, 0.6390037, 1.601192", \
            "0.1444984, 0.1581174, 0.1895039, 0.2541164, 0.3881607, 0.7131982, 1.617994");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.005488836, 0.005685705, 0.005902338, 0.006046204, 0.00611649, 0.006143522, 0.006141789", \
            "0.00528945, 0.005466194, 0.005730891, 0.005966905, 0.006103005, 0.006161073, 0.006173384", \
            "0.005130479, 0.005244236, 0.005473804, 0.005778701, 0.006011197, 0.006129533, 0.006171772", \
            "0.005094939, 0.005136586, 0.005256159, 0.005509616, 0.005824695, 0.006040461, 0.006137121", \
            "0.005279166, 0.005259295, 0.005256927, 0.00533879, 0.005577829, 0.005869609, 0.006055667", \
            "0.005962703, 0.005856838, 0.005708881, 0.005565436, 0.005527245, 0.005689257, 0.005919564", \
            "0.007928203, 0.007663302, 0.007251397, 0.00674644, 0.00624807, 0.005912956, 0.005873287");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0004553542, -0.000328152, -0.0001966195, -0.0001115946, -7.259192e-05, -5.407261e-05, -4.75702e-05", \
            "-0.0007011075, -0.0005516196, -0.0003534429, -0.0001926088, -0.0001065357, -6.920725e-05, -5.391996e-05", \
            "-0.0009162092, -0.0007962798, -0.0005837904, -0.0003447737, -0.0001817548, -0.0001004539, -6.599378e-05", \
            "-0.001016816, -0.0009539223, -0.0008095607, -0.0005658621, -0.00032121, -0.0001674554, -9.338016e-05", \
            "-0.0009310471, -0.0009301816, -0.0008910064, -0.0007581454, -0.0005169602, -0.0002869721, -0.0001501903", \
            "-0.0003981407, -0.0005029764, -0.000623382, -0.0006915444, -0.0006287237, -0.0004321274, -0.000238941", \
            "0.001414037, 0.001095116, 0.0006155625, 0.0001168221, -0.0002400912, -0.0003664836, -0.00028438");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.007861127, 0.007913126, 0.007977406, 0.008030927, 0.008070984, 0.008100424, 0.008120035", \
            "0.007647389, 0.007725145, 0.007840058, 0.007953546, 0.008034301, 0.008083604, 0.008110874", \
            "0.007428117, 0.00750034, 0.007636367, 0.007812434, 0.007958109, 0.00804706, 0.00809518", \
            "0.007320908, 0.007357284, 0.007446283, 0.007619406, 0.007827505, 0.007979797, 0.00806348", \
            "0.007425466, 0.007421497, 0.007432948, 0.007499661, 0.007668532, 0.007869748, 0.008002665", \
            "0.00798154, 0.007924743, 0.007830129, 0.007726139, 0.007686818, 0.007781167, 0.007925114", \
            "0.009675221, 0.009532252, 0.009262441, 0.008863979, 0.008426515, 0.008090795, 0.007975379");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0003438886, -0.0002515325, -0.000156536, -9.592165e-05, -6.748504e-05, -5.443294e-05, -4.941174e-05", \
            "-0.0005529665, -0.0004315272, -0.0002784052, -0.0001579834, -9.380543e-05, -6.561159e-05, -5.438925e-05", \
            "-0.0007627493, -0.0006514086, -0.0004696901, -0.0002788185, -0.0001528189, -9.019692e-05, -6.387812e-05", \
            "-0.0009063431, -0.0008310299, -0.0006864028, -0.0004702858, -0.0002661711, -0.0001436232, -8.56952e-05", \
            "-0.0009557483, -0.0009169743, -0.0008322643, -0.0006734698, -0.0004458665, -0.000246326, -0.0001326837", \
            "-0.0007381162, -0.000769971, -0.0007841819, -0.0007399462, -0.0006048846, -0.0003951331, -0.0002173465", \
            "0.0005228115, 0.000297453, -2.470789e-05, -0.000312434, -0.0004538196, -0.0004331219, -0.0002971168");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.009759204, 0.009776478, 0.009803689, 0.009841467, 0.009893548, 0.009952907, 0.01000652", \
            "0.009617564, 0.009648574, 0.009699127, 0.009763539, 0.009832531, 0.009901491, 0.009959891", \
            "0.009455907, 0.009496034, 0.009568786, 0.009670019, 0.009772577, 0.009860963, 0.009928749", \
            "0.009360257, 0.009385079, 0.00944609, 0.009554561, 0.009695225, 0.009817062, 0.009899123", \
            "0.009434278, 0.009435539, 0.00944897, 0.009501598, 0.009615907, 0.009757032, 0.009863211", \
            "0.009922313, 0.009884696, 0.009818559, 0.009741846, 0.009703351, 0.009751563, 0.009835586", \
            "0.01150373, 0.01139833, 0.01118927, 0.01085665, 0.01046587, 0.01013659, 0.009970592");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0003446675, -0.000251926, -0.0001575431, -9.586971e-05, -6.6893e-05, -5.4589e-05, -4.879682e-05", \
            "-0.0005553054, -0.0004329038, -0.0002790722, -0.0001595833, -9.45913e-05, -6.583403e-05, -5.418349e-05", \
            "-0.0007638067, -0.0006517124, -0.0004718546, -0.0002796929, -0.0001527382, -8.996939e-05, -6.318074e-05", \
            "-0.0009113749, -0.0008350789, -0.0006889374, -0.0004722605, -0.0002669219, -0.0001438716, -8.599441e-05", \
            "-0.000986018, -0.0009409525, -0.0008486717, -0.0006838273, -0.0004508736, -0.0002485812, -0.0001331808", \
            "-0.0008610055, -0.0008702624, -0.0008567289, -0.000786278, -0.0006297923, -0.0004067691, -0.0002220241", \
            "0.0001842043, 1.189908e-05, -0.0002387427, -0.0004582068, -0.0005409957, -0.0004760415, -0.0003155325");
        }
      }
    }
  }
}
