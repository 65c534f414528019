library ("icon_drift_tt_025C_1v80_p045_nm035_l007") {
  /*
    Written by icon-drift corners --surrogate models/surrogate.npz --kit-points --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 -o models/samples/kit_points from models/surrogate.npz, which icon-drift merge build/parts/inv_1_nand3_1.npz models/surrogate.npz --replace -o models/surrogate.npz made, fitted with its check shifts. Shift dVthp +45 mV, dVthn -35 mV, dL +7 nm. Predicted by the per-point sensitivity field, not simulated at this shift.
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
          values ("0.01883886, 0.02668091, 0.04612365, 0.09553459, 0.2253187, 0.5707476, 1.492656", \
            "0.02482331, 0.03228739, 0.05155425, 0.1012495, 0.2314139, 0.5770541, 1.499058", \
            "0.0385818, 0.046862, 0.06561008, 0.1151619, 0.2456585, 0.5916503, 1.513846", \
            "0.0618998, 0.07536543, 0.09962474, 0.1487636, 0.2791363, 0.6254884, 1.548019", \
            "0.1024028, 0.1242564, 0.1633764, 0.2279043, 0.3578332, 0.7040214, 1.626861", \
            "0.1767892, 0.21082, 0.2735963, 0.3775243, 0.5417129, 0.8866763, 1.809155", \
            "0.3241933, 0.3743258, 0.4704595, 0.6363516, 0.8999743, 1.311313, 2.231418");
        }
        cell_fall ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01007124, 0.01303768, 0.02031462, 0.03903862, 0.08862127, 0.2208548, 0.5738969", \
            "0.01333782, 0.0173362, 0.02490123, 0.0437068, 0.09335066, 0.2256121, 0.5786662", \
            "0.01654864, 0.02290229, 0.0344417, 0.05464214, 0.1042893, 0.2365913, 0.5896507", \
            "0.01761481, 0.02776104, 0.04618218, 0.07696738, 0.1298051, 0.2619541, 0.6150014", \
            "0.009987506, 0.02630483, 0.05584616, 0.1049253, 0.183575, 0.3209686, 0.6735811", \
            "-0.02307749, 0.002991301, 0.05034258, 0.1290196, 0.2539335, 0.4508071, 0.8096051", \
            "-0.1216484, -0.08096273, -0.006067486, 0.1196499, 0.3195728, 0.6310666, 1.119734");
        }
        rise_transition ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01226606, 0.02184204, 0.04738751, 0.115571, 0.2976148, 0.7837157, 2.081807", \
            "0.01225658, 0.02184468, 0.04738714, 0.1155723, 0.2976177, 0.7837216, 2.081789", \
            "0.01728047, 0.02408719, 0.04737144, 0.1155732, 0.2976176, 0.7837113, 2.081772", \
            "0.02824012, 0.03707379, 0.05508016, 0.115868, 0.2976169, 0.7837319, 2.081782", \
            "0.04716535, 0.0608665, 0.0853698, 0.1338122, 0.2979674, 0.7837232, 2.081789", \
            "0.07791619, 0.1005583, 0.1401463, 0.20441, 0.3348307, 0.7835551, 2.081773", \
            "0.1301809, 0.1647974, 0.2295965, 0.3342898, 0.4971131, 0.8531246, 2.081229");
        }
        fall_transition ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.004424487, 0.007777198, 0.01689543, 0.04122371, 0.1062025, 0.2797037, 0.7430489", \
            "0.006838344, 0.009446202, 0.01721415, 0.0412352, 0.1062029, 0.2797419, 0.7430012", \
            "0.01141056, 0.01537788, 0.022996, 0.04266834, 0.1062231, 0.2797012, 0.7430195", \
            "0.01997003, 0.02605782, 0.03717072, 0.05700204, 0.1094489, 0.2797221, 0.7430409", \
            "0.03540756, 0.04518491, 0.06236831, 0.09141694, 0.1415583, 0.2850616, 0.7430991", \
            "0.06355496, 0.07930523, 0.1067683, 0.1516238, 0.2250795, 0.3529973, 0.749888", \
            "0.1159626, 0.14106, 0.1853802, 0.2569828, 0.3700982, 0.5537382, 0.8874176");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.004793217, 0.005014488, 0.005287251, 0.00548913, 0.005589871, 0.005630629, 0.005641547", \
            "0.004655713, 0.004803283, 0.005048252, 0.005321248, 0.005505918, 0.00559352, 0.005624705", \
            "0.004589521, 0.00467223, 0.00483424, 0.00508916, 0.005353176, 0.005519332, 0.005591471", \
            "0.004608665, 0.004638344, 0.004716335, 0.004879078, 0.005133241, 0.00538307, 0.005527746", \
            "0.004777295, 0.004756646, 0.004749245, 0.004793862, 0.004938057, 0.005179274, 0.005402197", \
            "0.005313969, 0.005216419, 0.005094498, 0.004979593, 0.004934752, 0.005023015, 0.005214036", \
            "0.006827448, 0.006568646, 0.006224682, 0.00583845, 0.005461379, 0.005202274, 0.005148427");
        }
        fall_power ("pwr_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("-0.001842957, -0.001656516, -0.001495743, -0.001415561, -0.001384503, -0.00137277, -0.001367987", \
            "-0.002063146, -0.001866064, -0.001631946, -0.001477716, -0.001408916, -0.00138224, -0.001371708", \
            "-0.002237047, -0.002087933, -0.001836848, -0.00159808, -0.001462066, -0.001402897, -0.001379192", \
            "-0.002291285, -0.002220453, -0.002048593, -0.001783748, -0.001562668, -0.001446639, -0.001396675", \
            "-0.00215632, -0.002163335, -0.002121361, -0.001961314, -0.001715245, -0.001525054, -0.001430047", \
            "-0.001602935, -0.001708294, -0.001833391, -0.001898685, -0.001810166, -0.001621978, -0.001477859", \
            "-1.444349e-05, -0.0002679183, -0.0006564153, -0.001100413, -0.001438727, -0.001535676, -0.001473212");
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
          values ("0.02430308, 0.031858, 0.04972343, 0.09323961, 0.2034509, 0.4864185, 1.215186", \
            "0.02980361, 0.03718031, 0.05521095, 0.09921675, 0.2098029, 0.4929612, 1.221847", \
            "0.04406818, 0.05108445, 0.06879141, 0.1130481, 0.224171, 0.5077062, 1.236769", \
            "0.07029294, 0.08129215, 0.1022696, 0.1460737, 0.2575136, 0.5415793, 1.270957", \
            "0.1155247, 0.1332956, 0.1668789, 0.2242218, 0.3356203, 0.6199723, 1.349842", \
            "0.1961482, 0.2243065, 0.2784005, 0.3707053, 0.5177234, 0.8020592, 1.532022", \
            "0.3494307, 0.3920467, 0.4760665, 0.6238203, 0.8605506, 1.225322, 1.953774");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02137646, 0.02770376, 0.04311224, 0.08164997, 0.1801572, 0.4336482, 1.086754", \
            "0.02457319, 0.03095426, 0.04661677, 0.08543802, 0.1841128, 0.4376807, 1.090809", \
            "0.03194271, 0.03954287, 0.05538818, 0.09446631, 0.1934159, 0.4471105, 1.100322", \
            "0.03954054, 0.05099131, 0.07378664, 0.116028, 0.215101, 0.4689981, 1.12228", \
            "0.04159567, 0.05924756, 0.09414973, 0.156901, 0.2660778, 0.5197375, 1.173084", \
            "0.02298047, 0.05004217, 0.103792, 0.2001642, 0.3623123, 0.6383477, 1.290665", \
            "-0.0522426, -0.01166138, 0.06961134, 0.217176, 0.4659193, 0.8710648, 1.564859");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01809974, 0.02712831, 0.05040343, 0.1103539, 0.2648861, 0.6630958, 1.689272", \
            "0.01810454, 0.02713183, 0.05040501, 0.1103529, 0.2648767, 0.6630865, 1.6894", \
            "0.02096653, 0.02828976, 0.05037288, 0.1103554, 0.2648835, 0.6631297, 1.689427", \
            "0.03386789, 0.04092093, 0.05704936, 0.1106997, 0.2648906, 0.6631243, 1.689398", \
            "0.05646981, 0.06706789, 0.08764683, 0.1294408, 0.2660674, 0.6630887, 1.689338", \
            "0.09423541, 0.111761, 0.1445442, 0.2005195, 0.3089824, 0.6648615, 1.689414", \
            "0.157264, 0.1849784, 0.2388953, 0.3298443, 0.4735047, 0.7555411, 1.690408");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01865148, 0.02654099, 0.04667163, 0.0983179, 0.2313195, 0.5739683, 1.457071", \
            "0.01848258, 0.02632251, 0.04664893, 0.09832921, 0.2313158, 0.573955, 1.457206", \
            "0.02366882, 0.02975254, 0.04741412, 0.09831242, 0.2313285, 0.5739953, 1.457207", \
            "0.03299346, 0.04170661, 0.06043327, 0.1027842, 0.2313133, 0.5740113, 1.457163", \
            "0.05311224, 0.06497225, 0.08874743, 0.135499, 0.2433232, 0.5740648, 1.457066", \
            "0.08828336, 0.1065123, 0.1415421, 0.2043437, 0.3206443, 0.5993756, 1.457179", \
            "0.1494982, 0.177418, 0.231502, 0.3262089, 0.485736, 0.7750504, 1.504092");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03503034, 0.04196891, 0.05916552, 0.1023264, 0.2124144, 0.4953856, 1.224205", \
            "0.04036605, 0.047411, 0.06485897, 0.1083468, 0.2186739, 0.5017641, 1.230653", \
            "0.05422133, 0.0612044, 0.07869047, 0.1224592, 0.2331479, 0.5164877, 1.245492", \
            "0.08598825, 0.09438659, 0.1122849, 0.1558741, 0.2668359, 0.5505145, 1.279753", \
            "0.1416602, 0.1550203, 0.1828707, 0.2348435, 0.3454011, 0.62926, 1.358759", \
            "0.2385898, 0.2600053, 0.3049008, 0.3881468, 0.528464, 0.8118251, 1.541257", \
            "0.4152223, 0.4483005, 0.5189611, 0.6526551, 0.8781664, 1.235819, 1.963534");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02825246, 0.03444047, 0.04968734, 0.08812472, 0.1865904, 0.4400587, 1.093163", \
            "0.0315823, 0.03790766, 0.05339001, 0.09204449, 0.1906317, 0.4441574, 1.097304", \
            "0.0381694, 0.04534835, 0.06123927, 0.1002171, 0.1990405, 0.4526921, 1.105881", \
            "0.04720235, 0.05678746, 0.0768857, 0.1187482, 0.2181407, 0.472089, 1.12541", \
            "0.05267916, 0.06776206, 0.09801988, 0.1538679, 0.2615276, 0.5165595, 1.170267", \
            "0.03829188, 0.06266105, 0.1110303, 0.1974546, 0.3440248, 0.6174403, 1.273336", \
            "-0.03259889, 0.005846678, 0.08237725, 0.2191678, 0.4457958, 0.8152923, 1.506991");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02601393, 0.03511818, 0.05850909, 0.1186404, 0.2733604, 0.6718772, 1.69834", \
            "0.02601605, 0.03512169, 0.05850867, 0.1186522, 0.2733887, 0.6718603, 1.698448", \
            "0.02657657, 0.03518495, 0.05850417, 0.1186489, 0.2733907, 0.671891, 1.698322", \
            "0.03729521, 0.04383732, 0.06258046, 0.1186856, 0.2733765, 0.6718546, 1.698335", \
            "0.0610603, 0.07081607, 0.09069537, 0.1344624, 0.2741407, 0.6718494, 1.698542", \
            "0.1021465, 0.1179105, 0.148757, 0.2036015, 0.31416, 0.6733003, 1.698263", \
            "0.1686213, 0.1947462, 0.2460589, 0.3342762, 0.47668, 0.7611912, 1.699262");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01878625, 0.02659007, 0.04667184, 0.09832172, 0.2313026, 0.5740183, 1.457118", \
            "0.01888013, 0.02662698, 0.04667565, 0.098322, 0.2313197, 0.5740142, 1.457067", \
            "0.02199135, 0.02872746, 0.04740122, 0.09832799, 0.2313116, 0.5740502, 1.457126", \
            "0.03101852, 0.03833497, 0.05591311, 0.1015195, 0.2313246, 0.5739917, 1.457032", \
            "0.0503714, 0.05941284, 0.07949022, 0.1241013, 0.239489, 0.5740468, 1.457086", \
            "0.087324, 0.09998724, 0.1269885, 0.1809068, 0.2939174, 0.591005, 1.457143", \
            "0.1548403, 0.1730368, 0.2124478, 0.2883485, 0.4281576, 0.7146997, 1.488762");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.04157316, 0.04869791, 0.0662571, 0.1099274, 0.2205114, 0.5038484, 1.232924", \
            "0.04729597, 0.05448968, 0.07217001, 0.1159811, 0.2266631, 0.5100453, 1.239146", \
            "0.06141751, 0.06864941, 0.08642618, 0.1304128, 0.2412762, 0.5247684, 1.253897", \
            "0.09536685, 0.1028201, 0.1202964, 0.1642846, 0.2753051, 0.558964, 1.288192", \
            "0.1583898, 0.1699604, 0.1949416, 0.2437027, 0.3543508, 0.6380446, 1.3674", \
            "0.267555, 0.2859023, 0.3257695, 0.4030065, 0.5381621, 0.8211431, 1.550258", \
            "0.4626586, 0.4911613, 0.5540442, 0.6778985, 0.8944014, 1.245768, 1.973011");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03125288, 0.03744403, 0.05268905, 0.09112649, 0.1895901, 0.4430596, 1.09617", \
            "0.03444241, 0.04076899, 0.05625843, 0.09492086, 0.1935082, 0.4470432, 1.100164", \
            "0.04051816, 0.04721924, 0.06293318, 0.1018971, 0.2007224, 0.4543638, 1.10755", \
            "0.0488115, 0.05684742, 0.07499264, 0.1158445, 0.215081, 0.4689798, 1.122272", \
            "0.05501062, 0.06700149, 0.09175056, 0.1411381, 0.2467443, 0.5013723, 1.154978", \
            "0.04209237, 0.06194411, 0.1018044, 0.1741337, 0.3045907, 0.5746525, 1.229663", \
            "-0.03122911, 0.002179769, 0.06837754, 0.1856073, 0.3791651, 0.7122839, 1.399245");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03360059, 0.04280456, 0.06626591, 0.126433, 0.2812761, 0.6799778, 1.706786", \
            "0.03360501, 0.04280976, 0.06626122, 0.1264265, 0.281295, 0.6799508, 1.706785", \
            "0.03339967, 0.04266928, 0.0662677, 0.126444, 0.2812893, 0.6799157, 1.706535", \
            "0.04077702, 0.04814242, 0.0686162, 0.1263632, 0.2812728, 0.6799791, 1.706686", \
            "0.065318, 0.07452403, 0.09380349, 0.1395246, 0.2817274, 0.679987, 1.706803", \
            "0.1086876, 0.1232056, 0.1525112, 0.2063874, 0.3189774, 0.6809925, 1.706741", \
            "0.1796566, 0.2037065, 0.252191, 0.3379831, 0.4793359, 0.7663676, 1.707421");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01878875, 0.02658868, 0.04667839, 0.09832685, 0.2313138, 0.5739867, 1.456988", \
            "0.01883084, 0.02660372, 0.04666895, 0.09831812, 0.2312962, 0.5739584, 1.457042", \
            "0.02044556, 0.02765574, 0.0469787, 0.09832902, 0.2313269, 0.5740574, 1.457055", \
            "0.02681852, 0.03399327, 0.05238952, 0.1004979, 0.2313034, 0.574042, 1.45712", \
            "0.04309784, 0.05078355, 0.0694199, 0.1157871, 0.237752, 0.5740338, 1.457063", \
            "0.07754461, 0.08753199, 0.1099735, 0.1589616, 0.2759911, 0.5886796, 1.457112", \
            "0.1470339, 0.1602052, 0.1904289, 0.2526323, 0.3793188, 0.6774668, 1.486656");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.005677085, 0.005916143, 0.006189103, 0.006377751, 0.006472011, 0.00650907, 0.006514741", \
            "0.0054349, 0.005643213, 0.005964899, 0.006266882, 0.006444658, 0.00652514, 0.00654908", \
            "0.00524199, 0.005375963, 0.005646296, 0.006017878, 0.006317469, 0.006478054, 0.006541543", \
            "0.00516904, 0.005226621, 0.005374419, 0.005678046, 0.006066678, 0.006351088, 0.006490116", \
            "0.005268597, 0.005269368, 0.005301829, 0.005431557, 0.005737071, 0.006111292, 0.006366048", \
            "0.005712409, 0.00564972, 0.005567023, 0.005508674, 0.005563202, 0.005821924, 0.00614529", \
            "0.007028805, 0.006851443, 0.006583579, 0.006262779, 0.005967495, 0.005824606, 0.005940195");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0005543586, -0.0004371763, -0.0003206707, -0.0002501689, -0.0002182322, -0.000204769, -0.0001993648", \
            "-0.0007824526, -0.0006358089, -0.0004528728, -0.000315235, -0.0002455687, -0.0002163017, -0.0002043294", \
            "-0.0009979661, -0.0008704223, -0.0006588046, -0.0004416751, -0.0003051496, -0.0002405052, -0.0002143092", \
            "-0.001110388, -0.001039045, -0.000881235, -0.0006390317, -0.0004189894, -0.0002928272, -0.0002349217", \
            "-0.001047699, -0.00103635, -0.0009818288, -0.0008294719, -0.0005895653, -0.000389199, -0.0002785638", \
            "-0.0006327795, -0.0006913668, -0.0007642683, -0.000796091, -0.0007044334, -0.0005097622, -0.0003460303", \
            "0.000683978, 0.0005098955, 0.0002309166, -0.0001044966, -0.0003754531, -0.0004545276, -0.0003711419");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.008448622, 0.008512118, 0.008593282, 0.008662182, 0.008711464, 0.008753883, 0.008776564", \
            "0.00818486, 0.008276366, 0.008416996, 0.008560322, 0.008662591, 0.008730293, 0.008765111", \
            "0.00791911, 0.008001735, 0.0081601, 0.008374128, 0.008560222, 0.008682099, 0.008742346", \
            "0.007766704, 0.007811509, 0.007918379, 0.008124747, 0.008384196, 0.008586327, 0.008698479", \
            "0.007789647, 0.007799054, 0.007833967, 0.00793739, 0.00815662, 0.008422384, 0.008609044", \
            "0.008129104, 0.008098936, 0.008052734, 0.008018865, 0.008059185, 0.008239123, 0.008461053", \
            "0.009239842, 0.009148205, 0.008978699, 0.008734709, 0.008484302, 0.008329823, 0.008365328");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0004551418, -0.0003701195, -0.0002874447, -0.0002371571, -0.0002132304, -0.0002030976, -0.0001984138", \
            "-0.0006501755, -0.000531964, -0.0003908728, -0.0002876868, -0.0002350298, -0.0002115674, -0.0002024496", \
            "-0.000861212, -0.0007446115, -0.0005652777, -0.0003906231, -0.0002826821, -0.0002319514, -0.0002105892", \
            "-0.001016435, -0.000934217, -0.0007785971, -0.0005638543, -0.0003796443, -0.0002751728, -0.0002280723", \
            "-0.001077637, -0.001033082, -0.0009386326, -0.0007658871, -0.0005401747, -0.0003612653, -0.0002662614", \
            "-0.0009271167, -0.0009310629, -0.0009171438, -0.0008516975, -0.0006987712, -0.0004925958, -0.0003357777", \
            "-4.034003e-05, -0.0001540142, -0.0003224918, -0.0004905429, -0.0005785703, -0.0005310575, -0.0003989966");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01065516, 0.0106748, 0.01070603, 0.01074938, 0.01080783, 0.01087398, 0.01094303", \
            "0.01048494, 0.01052044, 0.01057917, 0.01065489, 0.01073521, 0.0108132, 0.01088692", \
            "0.01029289, 0.0103367, 0.01041966, 0.01053786, 0.01066051, 0.01076435, 0.01085073", \
            "0.01015651, 0.01018872, 0.01026005, 0.0103903, 0.01055658, 0.01070504, 0.01081301", \
            "0.01015336, 0.01016514, 0.01019859, 0.01028343, 0.01043501, 0.01061454, 0.01075914", \
            "0.01043633, 0.01041983, 0.01039477, 0.01038324, 0.0104223, 0.01054181, 0.01068214", \
            "0.01145549, 0.01139233, 0.01126884, 0.01107801, 0.01087099, 0.01072201, 0.01069266");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0004555801, -0.0003715604, -0.0002886244, -0.0002372875, -0.0002132227, -0.0002029318, -0.0001994494", \
            "-0.0006512808, -0.0005333518, -0.0003932082, -0.000289133, -0.0002354519, -0.0002120337, -0.0002024972", \
            "-0.0008604707, -0.0007450377, -0.0005657253, -0.000391336, -0.0002829618, -0.0002318384, -0.0002100537", \
            "-0.00102071, -0.0009370477, -0.0007806553, -0.0005642276, -0.0003797216, -0.0002756458, -0.0002278406", \
            "-0.00110451, -0.001055094, -0.0009534268, -0.0007745578, -0.0005441707, -0.0003634983, -0.0002670394", \
            "-0.001032447, -0.001020806, -0.0009843059, -0.0008954297, -0.0007226238, -0.00050336, -0.0003397579", \
            "-0.0003596025, -0.0004334804, -0.0005413042, -0.0006399352, -0.0006659353, -0.0005743534, -0.0004157893");
        }
      }
    }
  }
}
