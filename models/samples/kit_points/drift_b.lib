library ("icon_drift_tt_025C_1v80_pm040_n050_lm008") {
  /*
    Written by icon-drift corners --surrogate build/sample/surrogate.npz -o models/samples/kit_points from build/sample/surrogate.npz, which icon-drift train --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 --fit-set models/surrogate.npz --grid kit --processes 2 -o build/sample/surrogate.npz made, fitted on the fit shifts and time steps of icon-drift merge build/parts/tt/sky130_fd_sc_hd__inv_1.npz build/parts/tt/sky130_fd_sc_hd__nand3_1.npz build/parts/tt/sky130_fd_sc_hd__a21oi_2.npz build/parts/tt/sky130_fd_sc_hd__o22ai_1.npz build/parts/tt/sky130_fd_sc_hd__mux2i_1.npz build/parts/tt/sky130_fd_sc_hd__xor2_1.npz -o models/surrogate.npz, without check shifts. Shift dVthp -40 mV, dVthn +50 mV, dL -8 nm. Predicted by the per-point sensitivity field, not simulated at this shift.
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
    cell_leakage_power : 0.001816274;
    leakage_power () {
      when : "!A";
      value : 9.041294e-05;
    }
    leakage_power () {
      when : "A";
      value : 0.003542136;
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
      capacitance : 0.001984659;
      rise_capacitance : 0.001985004;
      fall_capacitance : 0.001984314;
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
          values ("0.01634866, 0.02310429, 0.03996359, 0.0831021, 0.1967814, 0.4995717, 1.307792", \
            "0.02161425, 0.02802334, 0.04474703, 0.08810157, 0.2020344, 0.504961, 1.313235", \
            "0.03139579, 0.04020215, 0.05690571, 0.1001106, 0.2142748, 0.5174209, 1.325814", \
            "0.04548693, 0.0592284, 0.0842431, 0.1289917, 0.2429409, 0.5462956, 1.354873", \
            "0.06582191, 0.08742315, 0.1269083, 0.193143, 0.3103592, 0.6133031, 1.42198", \
            "0.0967329, 0.1287911, 0.1900062, 0.2944768, 0.462774, 0.769481, 1.577258", \
            "0.1498948, 0.194301, 0.2836211, 0.444874, 0.7100544, 1.129327, 1.937836");
        }
        cell_fall ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01046152, 0.01364293, 0.02145876, 0.0415157, 0.09455541, 0.2359676, 0.6134823", \
            "0.01442963, 0.01842177, 0.02637559, 0.04651926, 0.09963895, 0.2410725, 0.6185919", \
            "0.01965768, 0.0259182, 0.037377, 0.0582913, 0.1114, 0.2528942, 0.6304349", \
            "0.02589531, 0.03574266, 0.05375049, 0.08416609, 0.1389173, 0.2801874, 0.6577031", \
            "0.03103567, 0.0466686, 0.0751441, 0.1229586, 0.2005109, 0.343887, 0.720722", \
            "0.02897128, 0.05351838, 0.09855748, 0.1741907, 0.2958329, 0.4899663, 0.8676156", \
            "0.005087252, 0.04230463, 0.1122221, 0.2314828, 0.4236716, 0.7273339, 1.209743");
        }
        rise_transition ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.01093186, 0.01943263, 0.04210714, 0.1026248, 0.2641969, 0.695631, 1.847694", \
            "0.01166807, 0.01943919, 0.04210717, 0.1026222, 0.2642038, 0.6956273, 1.847689", \
            "0.01893309, 0.02441891, 0.04307036, 0.1026258, 0.2641875, 0.6956343, 1.847699", \
            "0.03024426, 0.03933314, 0.05618337, 0.1054308, 0.264193, 0.6956167, 1.847738", \
            "0.0504675, 0.06478836, 0.09032167, 0.1348957, 0.269155, 0.6956456, 1.847667", \
            "0.08432492, 0.1070546, 0.1483856, 0.2156426, 0.3318067, 0.70205, 1.847722", \
            "0.1481194, 0.1794594, 0.2436076, 0.3530005, 0.5234017, 0.8299052, 1.853353");
        }
        fall_transition ("del_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.004668507, 0.008326506, 0.01819161, 0.04453744, 0.1148763, 0.3027851, 0.8044203", \
            "0.00701036, 0.009702299, 0.01837094, 0.04454043, 0.1148986, 0.302784, 0.8044815", \
            "0.01176356, 0.01573282, 0.02330595, 0.04544419, 0.1148927, 0.3027473, 0.8043691", \
            "0.0205227, 0.02659546, 0.03775001, 0.05772747, 0.1168696, 0.3027507, 0.80448", \
            "0.03661566, 0.04612981, 0.06318023, 0.09239438, 0.1439751, 0.305662, 0.8044834", \
            "0.06732608, 0.08197036, 0.1084619, 0.1529551, 0.2270097, 0.3618791, 0.8071682", \
            "0.129221, 0.1504818, 0.1911152, 0.2601465, 0.3726308, 0.5580586, 0.9179966");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("0.00465052, 0.004846884, 0.005076219, 0.005234571, 0.005309476, 0.005339224, 0.005345884", \
            "0.004530847, 0.004661539, 0.004877051, 0.005105475, 0.005248105, 0.00531271, 0.005333164", \
            "0.004487175, 0.004552172, 0.004692088, 0.004914718, 0.005131546, 0.005258211, 0.005309564", \
            "0.004545829, 0.004557689, 0.004608258, 0.004740894, 0.004957772, 0.005159924, 0.005265827", \
            "0.00481048, 0.004763184, 0.004716629, 0.004713141, 0.004811404, 0.005006091, 0.005181182", \
            "0.005629872, 0.005468045, 0.005265559, 0.005056903, 0.004914798, 0.004923115, 0.005056442", \
            "0.007909391, 0.007510125, 0.006969771, 0.006373561, 0.005777638, 0.005312445, 0.005111641");
        }
        fall_power ("pwr_7x7_37921356") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
          values ("-0.001745692, -0.001550624, -0.001374095, -0.001278139, -0.001238081, -0.001225038, -0.001219095", \
            "-0.00197893, -0.001781511, -0.001533572, -0.001355855, -0.001270505, -0.001237058, -0.001222734", \
            "-0.002146569, -0.002009082, -0.001760758, -0.001498529, -0.001336957, -0.001262506, -0.001232262", \
            "-0.002187145, -0.00212817, -0.001973298, -0.00170899, -0.001459719, -0.001318077, -0.001255936", \
            "-0.001996064, -0.002033782, -0.002021134, -0.001885318, -0.00163721, -0.001416875, -0.001299701", \
            "-0.001210889, -0.001411742, -0.00164173, -0.001777747, -0.001727984, -0.001536299, -0.00136375", \
            "0.001083394, 0.0006276321, -5.894049e-05, -0.0007821944, -0.001274076, -0.001435067, -0.0013739");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand3_1") {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__nand3";
    cell_leakage_power : 0.001397095;
    leakage_power () {
      when : "!A&!B&!C";
      value : 4.249155e-05;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 4.258489e-05;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 5.364094e-05;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 9.019579e-05;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 7.578127e-05;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 0.0001062249;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.0001395185;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.01062632;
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
      capacitance : 0.00198495;
      rise_capacitance : 0.001985119;
      fall_capacitance : 0.001984782;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.001934817;
      rise_capacitance : 0.001947571;
      fall_capacitance : 0.001922064;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.001929164;
      rise_capacitance : 0.001942807;
      fall_capacitance : 0.001915521;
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
          values ("0.02092838, 0.02737403, 0.04278784, 0.08073429, 0.1771769, 0.4249927, 1.063359", \
            "0.0258317, 0.03213633, 0.04766478, 0.08593576, 0.1826226, 0.4305817, 1.068971", \
            "0.03719617, 0.04427993, 0.05954926, 0.09796188, 0.1949822, 0.4431468, 1.081674", \
            "0.05408272, 0.06535416, 0.08703784, 0.1265278, 0.2236513, 0.4721117, 1.11082", \
            "0.07869438, 0.09645315, 0.1304979, 0.1893954, 0.2908355, 0.5391898, 1.178045", \
            "0.1142066, 0.1413266, 0.1945599, 0.2875123, 0.4382824, 0.6953587, 1.333626", \
            "0.1688253, 0.2080262, 0.2875086, 0.4318365, 0.6698623, 1.043968, 1.694714");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02327501, 0.03034129, 0.04750954, 0.09032986, 0.1996515, 0.4808827, 1.205443", \
            "0.02664226, 0.03376837, 0.05122411, 0.09440153, 0.2039444, 0.4852791, 1.209884", \
            "0.03565723, 0.04338726, 0.06072483, 0.104178, 0.2140707, 0.4956014, 1.2203", \
            "0.04845913, 0.05994089, 0.08296662, 0.1277334, 0.2377431, 0.519519, 1.244354", \
            "0.06330848, 0.08074697, 0.1154649, 0.1785572, 0.2936049, 0.5750629, 1.300021", \
            "0.07581922, 0.1020926, 0.1547146, 0.2501505, 0.4129506, 0.7052316, 1.428912", \
            "0.07581083, 0.1142353, 0.1922212, 0.335978, 0.5819904, 0.9889259, 1.729869");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01612614, 0.02414503, 0.04480038, 0.09802444, 0.2352105, 0.5886494, 1.499642", \
            "0.01617605, 0.02414332, 0.04480779, 0.09802257, 0.2351856, 0.5886323, 1.499664", \
            "0.02195492, 0.02750338, 0.04526436, 0.09802825, 0.235201, 0.5887006, 1.499705", \
            "0.03608091, 0.04337146, 0.05752317, 0.1009169, 0.2352081, 0.5886934, 1.499612", \
            "0.06041367, 0.07147927, 0.09280873, 0.1313644, 0.2423288, 0.5886875, 1.499704", \
            "0.1014753, 0.1193789, 0.153579, 0.2119889, 0.3113478, 0.6022764, 1.499757", \
            "0.1745727, 0.2009863, 0.2550576, 0.3496814, 0.4998804, 0.752227, 1.521123");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01967715, 0.02831662, 0.050415, 0.1072021, 0.2534158, 0.6301494, 1.601036", \
            "0.01944966, 0.02820265, 0.05041356, 0.1072022, 0.2534298, 0.6301476, 1.601126", \
            "0.02364166, 0.03061949, 0.05070748, 0.107202, 0.2534098, 0.6301985, 1.601054", \
            "0.03393974, 0.04284453, 0.06146527, 0.1098291, 0.2534253, 0.6301499, 1.601053", \
            "0.05453165, 0.06647688, 0.09066233, 0.1386229, 0.2607261, 0.6301336, 1.601066", \
            "0.09138917, 0.1092525, 0.1441969, 0.2080134, 0.3279824, 0.6449567, 1.600958", \
            "0.1596241, 0.1854981, 0.2374924, 0.3315063, 0.4936383, 0.7939492, 1.626391");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02895895, 0.03503283, 0.0500868, 0.087902, 0.1843809, 0.4323352, 1.070901", \
            "0.03371013, 0.03985823, 0.05508419, 0.09311669, 0.189751, 0.4377777, 1.076411", \
            "0.04583398, 0.05188979, 0.06711139, 0.105319, 0.2021782, 0.4503608, 1.089067", \
            "0.06852218, 0.07742052, 0.09584395, 0.1341227, 0.2310717, 0.4794235, 1.118251", \
            "0.1021964, 0.1161514, 0.1451538, 0.1992018, 0.298549, 0.5467524, 1.185594", \
            "0.150959, 0.1726609, 0.2182876, 0.3035032, 0.448269, 0.7032522, 1.341441", \
            "0.2231343, 0.2553928, 0.3246215, 0.457563, 0.6861266, 1.0537, 1.702896");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03019079, 0.03708914, 0.05404998, 0.09671874, 0.2059269, 0.4870021, 1.211192", \
            "0.03402542, 0.04104783, 0.05828091, 0.1012232, 0.2105973, 0.4917494, 1.215979", \
            "0.04283164, 0.05028416, 0.06764843, 0.1109389, 0.2206061, 0.5019176, 1.226235", \
            "0.05743519, 0.06732588, 0.08835389, 0.1332199, 0.2434818, 0.5251449, 1.24961", \
            "0.07652516, 0.09189757, 0.1227853, 0.1804653, 0.2957215, 0.578483, 1.303406", \
            "0.09439761, 0.1189804, 0.1678254, 0.2554912, 0.4062074, 0.699973, 1.427032", \
            "0.1002784, 0.1384664, 0.2147081, 0.3518079, 0.580978, 0.9609249, 1.70838");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.02186878, 0.02991741, 0.05063402, 0.1039703, 0.2412448, 0.5947637, 1.505704", \
            "0.02186819, 0.02992509, 0.0506396, 0.103961, 0.2412437, 0.5948099, 1.505806", \
            "0.02438994, 0.03126543, 0.05075299, 0.1039572, 0.2412315, 0.594773, 1.50573", \
            "0.03821406, 0.04513181, 0.06007664, 0.1058977, 0.2412201, 0.5947991, 1.505751", \
            "0.06307923, 0.07360952, 0.09454164, 0.1334824, 0.2474369, 0.5948116, 1.505707", \
            "0.1053726, 0.1225794, 0.1558691, 0.2137326, 0.3136563, 0.6074963, 1.505596", \
            "0.1754074, 0.2031229, 0.2577183, 0.3519135, 0.5017624, 0.7548616, 1.526854");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01976508, 0.02834684, 0.05042836, 0.1072104, 0.2534527, 0.630201, 1.601137", \
            "0.01980096, 0.02835995, 0.05042918, 0.10721, 0.2534355, 0.6302811, 1.601328", \
            "0.02202057, 0.02972177, 0.05064173, 0.1072085, 0.2534337, 0.6302293, 1.601229", \
            "0.03074026, 0.03860385, 0.05724832, 0.1089809, 0.2534507, 0.6302648, 1.601215", \
            "0.04950443, 0.05905826, 0.08023189, 0.1279126, 0.2580823, 0.6302601, 1.601295", \
            "0.08593001, 0.09910746, 0.12714, 0.1832879, 0.303763, 0.6395032, 1.601283", \
            "0.1551588, 0.1732242, 0.2129934, 0.2904609, 0.4350523, 0.7410518, 1.616881");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03363783, 0.03995275, 0.05542069, 0.09376414, 0.1907651, 0.4391974, 1.078285", \
            "0.03861295, 0.04497898, 0.06053447, 0.09897097, 0.1960344, 0.4444922, 1.08365", \
            "0.05084996, 0.057199, 0.07280187, 0.1113491, 0.208517, 0.4570374, 1.096195", \
            "0.07723946, 0.08524855, 0.1020293, 0.1404101, 0.2376017, 0.4861929, 1.12538", \
            "0.1174259, 0.1297425, 0.1561166, 0.206993, 0.3053269, 0.5536793, 1.19279", \
            "0.1764673, 0.1955518, 0.236827, 0.3167524, 0.4568209, 0.7104085, 1.348742", \
            "0.2633469, 0.2919661, 0.3549259, 0.4796195, 0.7003097, 1.062169, 1.710316");
        }
        cell_fall ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.03310108, 0.03999772, 0.05695769, 0.09962059, 0.2088183, 0.4898462, 1.213947", \
            "0.03687107, 0.04389623, 0.06113394, 0.1040758, 0.2134368, 0.4945516, 1.218692", \
            "0.04501527, 0.05213914, 0.06947766, 0.1127503, 0.222408, 0.5036817, 1.227869", \
            "0.0587946, 0.06729118, 0.08669513, 0.1309675, 0.2410692, 0.522654, 1.247018", \
            "0.07852213, 0.0908863, 0.1165408, 0.1688289, 0.2828804, 0.5652265, 1.28994", \
            "0.09780198, 0.1180461, 0.1586707, 0.2327895, 0.370067, 0.662073, 1.38821", \
            "0.1008715, 0.1345214, 0.2010871, 0.3193909, 0.5166568, 0.8669094, 1.612293");
        }
        rise_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.0276297, 0.03570318, 0.05638554, 0.1096261, 0.2468719, 0.6004146, 1.511183", \
            "0.02760868, 0.03570062, 0.0563832, 0.1096263, 0.2468717, 0.6004901, 1.511318", \
            "0.02847887, 0.03601003, 0.05633796, 0.1096317, 0.2468896, 0.600498, 1.511346", \
            "0.0410419, 0.04730456, 0.06340123, 0.1108998, 0.2468807, 0.6004471, 1.511315", \
            "0.06623334, 0.07620584, 0.09661028, 0.1358579, 0.2522315, 0.6004847, 1.511368", \
            "0.1100408, 0.1261517, 0.1581479, 0.2153042, 0.3158372, 0.6125071, 1.511281", \
            "0.1816762, 0.2080389, 0.2608517, 0.3535769, 0.5030091, 0.7574623, 1.531731");
        }
        fall_transition ("del_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.01977346, 0.02835616, 0.05042886, 0.107215, 0.2534424, 0.6302114, 1.601251", \
            "0.01979415, 0.02835824, 0.05042882, 0.1072101, 0.2534618, 0.6301949, 1.601322", \
            "0.02090049, 0.02900005, 0.05049541, 0.107225, 0.253471, 0.6302102, 1.601295", \
            "0.02674383, 0.03468626, 0.05468981, 0.1084585, 0.2534516, 0.6302621, 1.601296", \
            "0.04190144, 0.05032165, 0.0706897, 0.1213673, 0.2573787, 0.6302131, 1.601331", \
            "0.07509784, 0.08583689, 0.1097104, 0.1621394, 0.2898206, 0.6389969, 1.601171", \
            "0.1444833, 0.1581141, 0.1895169, 0.2541341, 0.3881696, 0.7132005, 1.617971");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.005489655, 0.005686862, 0.005903174, 0.006047387, 0.006117788, 0.006144943, 0.0061435", \
            "0.005289552, 0.005466448, 0.00573128, 0.005967881, 0.006104239, 0.006162413, 0.006175104", \
            "0.005129694, 0.005243925, 0.005474189, 0.005779114, 0.006011745, 0.006130793, 0.006173287", \
            "0.005093863, 0.005135989, 0.005255923, 0.005509958, 0.005824586, 0.006040533, 0.006138029", \
            "0.005276798, 0.005257394, 0.005256032, 0.005338634, 0.005578038, 0.00586951, 0.006054704", \
            "0.005957061, 0.005851932, 0.005705254, 0.005563801, 0.005526868, 0.005688933, 0.005917323", \
            "0.007912322, 0.007649751, 0.007240277, 0.006738846, 0.006244727, 0.005913075, 0.00587192");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0004533262, -0.0003273917, -0.0001957379, -0.0001119362, -7.330862e-05, -5.521717e-05, -4.880874e-05", \
            "-0.0006993955, -0.0005500854, -0.0003519868, -0.0001921722, -0.000107238, -7.020645e-05, -5.488418e-05", \
            "-0.0009149706, -0.0007946588, -0.0005817178, -0.0003440927, -0.0001818254, -0.0001011856, -6.695483e-05", \
            "-0.001016096, -0.0009529249, -0.0008080374, -0.0005637118, -0.0003197184, -0.000167133, -9.408666e-05", \
            "-0.00093171, -0.0009303391, -0.0008903671, -0.0007563211, -0.0005143933, -0.0002856657, -0.0001500255", \
            "-0.0004017728, -0.0005060795, -0.0006251973, -0.0006915558, -0.0006270659, -0.0004296322, -0.0002376352", \
            "0.001400885, 0.001083609, 0.0006061876, 0.0001109733, -0.0002416546, -0.0003650656, -0.0002821027");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.007860169, 0.007911949, 0.007976256, 0.008029751, 0.008069706, 0.008099455, 0.008119103", \
            "0.007646014, 0.007723864, 0.007838928, 0.007952403, 0.008033048, 0.008082366, 0.008109504", \
            "0.00742648, 0.00749871, 0.007634948, 0.007811269, 0.007956906, 0.008045834, 0.008093921", \
            "0.007319034, 0.007355476, 0.007444429, 0.007617847, 0.007826264, 0.007978873, 0.008062548", \
            "0.007422844, 0.007418945, 0.007430592, 0.007497652, 0.007666851, 0.007868768, 0.008001895", \
            "0.007976143, 0.007919714, 0.007825718, 0.007722421, 0.007683957, 0.007779346, 0.007924696", \
            "0.009660407, 0.009518666, 0.009251011, 0.008855001, 0.008419754, 0.00808679, 0.007973277");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0003435078, -0.0002509973, -0.0001562713, -9.579243e-05, -6.674446e-05, -5.404957e-05, -4.905556e-05", \
            "-0.0005521544, -0.0004308308, -0.000277887, -0.0001575295, -9.332202e-05, -6.524069e-05, -5.420285e-05", \
            "-0.0007617668, -0.0006506611, -0.0004691447, -0.0002784819, -0.0001525277, -8.991267e-05, -6.345694e-05", \
            "-0.0009054217, -0.0008300693, -0.0006856646, -0.0004697989, -0.0002658896, -0.0001436538, -8.544349e-05", \
            "-0.0009550669, -0.0009162871, -0.0008315824, -0.0006728465, -0.00044554, -0.0002460971, -0.0001323951", \
            "-0.0007397671, -0.0007711472, -0.000784833, -0.0007402166, -0.0006048978, -0.0003951343, -0.0002172657", \
            "0.000512714, 0.0002885687, -3.121481e-05, -0.0003164779, -0.0004564959, -0.0004347051, -0.0002979724");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("0.009758349, 0.009775631, 0.009802497, 0.009840554, 0.009892594, 0.009951967, 0.01000524", \
            "0.009616743, 0.009647734, 0.00969823, 0.009762612, 0.009831607, 0.009900602, 0.009959155", \
            "0.009455048, 0.009494844, 0.009567823, 0.00966919, 0.00977157, 0.009860014, 0.009927787", \
            "0.009359397, 0.009384093, 0.009445036, 0.009553521, 0.009694294, 0.009816138, 0.009898358", \
            "0.009432097, 0.009433565, 0.00944713, 0.009500093, 0.009614685, 0.009755966, 0.009862271", \
            "0.009917051, 0.009879794, 0.009814259, 0.009738265, 0.00970097, 0.009749916, 0.009834468", \
            "0.01148994, 0.01138514, 0.01117719, 0.01084665, 0.01045837, 0.01013213, 0.009967888");
        }
        fall_power ("pwr_7x7_1bf23db5") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00128858, 0.00332088, 0.00855846, 0.0220565, 0.0568433, 0.146494");
          values ("-0.0003440895, -0.0002517943, -0.0001572268, -9.547113e-05, -6.68621e-05, -5.437041e-05, -4.859824e-05", \
            "-0.0005544845, -0.0004321992, -0.0002787524, -0.0001593363, -9.439187e-05, -6.580973e-05, -5.400558e-05", \
            "-0.0007628499, -0.0006508149, -0.0004710919, -0.0002791587, -0.0001524041, -8.97384e-05, -6.29908e-05", \
            "-0.0009103614, -0.0008340975, -0.0006878684, -0.0004715078, -0.0002664175, -0.0001435491, -8.577071e-05", \
            "-0.0009852164, -0.0009400965, -0.0008477544, -0.0006829362, -0.0004501368, -0.0002481144, -0.0001328587", \
            "-0.0008619348, -0.0008707543, -0.0008566835, -0.0007858007, -0.0006291268, -0.0004061839, -0.0002216334", \
            "0.0001752309, 4.050404e-06, -0.0002444554, -0.0004612397, -0.0005421379, -0.0004762355, -0.0003153869");
        }
      }
    }
  }
}
