library ("icon_drift_ss_100C_1v60_p040_nm025_l007d5") {
  /*
    Written by icon-drift corners --base ss --surrogate build/sample_ssff/surrogate_ss.npz -o models/samples/kit_points_ssff from build/sample_ssff/surrogate_ss.npz, which icon-drift train --base ss --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 --fit-set models/surrogate_ss.npz --grid kit -o build/sample_ssff/surrogate_ss.npz --processes 4 made, fitted on the fit shifts and time steps of icon-drift merge build/ss_parts/inv_1.npz build/ss_parts/nand3_1.npz build/ss_parts/nor2_4.npz build/ss_parts/a21oi_2.npz build/ss_parts/o22ai_1.npz build/ss_parts/mux2i_1.npz build/ss_parts/xor2_1.npz -o models/surrogate_ss.npz, without check shifts. Shift dVthp +40 mV, dVthn -25 mV, dL +7.5 nm from the devices of the kit's ss section at 100 C and 1.6 V. Predicted by the per-point sensitivity field, not simulated at this shift.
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
  nom_temperature : 100;
  nom_voltage : 1.6;
  operating_conditions ("ss_100C_1v60") {
    process : 1;
    temperature : 100;
    voltage : 1.6;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "ss_100C_1v60";
  voltage_map ("VPWR", 1.6);
  voltage_map ("VSS", 0);
  voltage_map ("KAPWR", 1.6);
  voltage_map ("LOWLVPWR", 1.6);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.6);
  voltage_map ("VPWRIN", 1.6);
  lu_table_template ("driver_waveform_template") {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template ("del_7x7_e95bc117") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
    index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
  }
  lu_table_template ("del_7x7_c96bfb54") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
    index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
  }
  power_lut_template ("pwr_7x7_e95bc117") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
    index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
  }
  power_lut_template ("pwr_7x7_c96bfb54") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
    index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("0.01, 0.0281727, 0.0793701, 0.2236068, 0.6299605, 1.774768, 2.5, 5");
    index_2 ("0, 0.5, 1");
    values ("0, 0.008333333, 0.01666667", \
      "0, 0.02347724, 0.04695448", \
      "0, 0.06614171, 0.1322834", \
      "0, 0.186339, 0.372678", \
      "0, 0.5249671, 1.049934", \
      "0, 1.478974, 2.957947", \
      "0, 2.083333, 4.166667", \
      "0, 4.166667, 8.333333");
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
    cell_footprint : "sky130_fd_sc_hd__inv";
    cell_leakage_power : 0.006933795;
    leakage_power () {
      when : "!A";
      value : 0.01078;
    }
    leakage_power () {
      when : "A";
      value : 0.003087585;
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
      capacitance : 0.002062127;
      rise_capacitance : 0.002062459;
      fall_capacitance : 0.002061794;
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
        cell_rise ("del_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("0.02626766, 0.0400461, 0.07827163, 0.1910412, 0.5337737, 1.581362, 4.785644", \
            "0.03455442, 0.04787261, 0.08642503, 0.1998705, 0.5430129, 1.59075, 4.7951", \
            "0.05974131, 0.07366824, 0.1115462, 0.2253992, 0.5692161, 1.617335, 4.82183", \
            "0.1102816, 0.1367757, 0.1860131, 0.299392, 0.6435886, 1.692322, 4.897172", \
            "0.2082152, 0.2596374, 0.3543553, 0.5109846, 0.855287, 1.904239, 5.109432", \
            "0.4088825, 0.5031631, 0.683623, 0.9836387, 1.454957, 2.503824, 5.708595", \
            "0.8648972, 1.023241, 1.344672, 1.910787, 2.809876, 4.200132, 7.400979");
        }
        cell_fall ("del_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("0.01402813, 0.01948894, 0.03478979, 0.08048786, 0.2198041, 0.6458299, 1.949004", \
            "0.02054869, 0.02653114, 0.04207832, 0.08791677, 0.2273031, 0.6533453, 1.956506", \
            "0.03068885, 0.04170715, 0.06278425, 0.1090623, 0.2484595, 0.6745429, 1.977703", \
            "0.04185459, 0.06224917, 0.1009587, 0.1678808, 0.3085859, 0.7343559, 2.03742", \
            "0.04008477, 0.07894688, 0.1514487, 0.2740076, 0.4760517, 0.9041684, 2.205807", \
            "-0.02627952, 0.04733563, 0.1852745, 0.4150465, 0.7834604, 1.380606, 2.684815", \
            "-0.3132025, -0.1813025, 0.07460317, 0.509476, 1.198797, 2.283798, 4.035132");
        }
        rise_transition ("del_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("0.01763293, 0.03421824, 0.08492139, 0.2399839, 0.7143069, 2.165244, 6.603723", \
            "0.01759796, 0.03421827, 0.0849217, 0.2399835, 0.7142979, 2.165271, 6.603778", \
            "0.0240587, 0.03631892, 0.08483836, 0.2399866, 0.714305, 2.165275, 6.603785", \
            "0.04703307, 0.06240128, 0.09741597, 0.239864, 0.7143049, 2.165233, 6.603814", \
            "0.09491011, 0.1231799, 0.1744797, 0.2803705, 0.7140181, 2.165278, 6.603779", \
            "0.1851981, 0.242345, 0.3421843, 0.5011444, 0.8242672, 2.16374, 6.603709", \
            "0.3593158, 0.4632362, 0.6626065, 0.9768377, 1.450543, 2.445418, 6.598856");
        }
        fall_transition ("del_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("0.006839262, 0.01333138, 0.0331954, 0.0939528, 0.2798069, 0.8483732, 2.587622", \
            "0.008803811, 0.01394362, 0.03319404, 0.09395181, 0.2798297, 0.8484187, 2.587775", \
            "0.01689665, 0.02364109, 0.03855429, 0.09402227, 0.2798439, 0.8484473, 2.587857", \
            "0.03471389, 0.04614092, 0.06851857, 0.1134266, 0.2801547, 0.8484587, 2.587734", \
            "0.07384492, 0.09474395, 0.1328543, 0.2011623, 0.335839, 0.8490335, 2.58781", \
            "0.157465, 0.1985151, 0.2694666, 0.3860399, 0.5886563, 0.9961586, 2.588449", \
            "0.3331302, 0.4133307, 0.5557358, 0.7755104, 1.121304, 1.718439, 2.962444");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("0.003903111, 0.004109668, 0.004288027, 0.004375246, 0.004406844, 0.004416571, 0.004415517", \
            "0.003736265, 0.003894369, 0.004121025, 0.004293449, 0.004374107, 0.00440259, 0.004407967", \
            "0.003645525, 0.003734819, 0.003906103, 0.004134435, 0.004299003, 0.004372742, 0.004395566", \
            "0.003642592, 0.003674392, 0.003758243, 0.00392694, 0.00414723, 0.004298241, 0.004362029", \
            "0.00380314, 0.003780758, 0.003769703, 0.003814222, 0.003958989, 0.004152921, 0.004272782", \
            "0.004455957, 0.004341708, 0.004186304, 0.004028007, 0.003948633, 0.004014847, 0.004126621", \
            "0.006683781, 0.006361119, 0.005882943, 0.005311868, 0.004720727, 0.004287339, 0.00412579");
        }
        fall_power ("pwr_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("-0.00132748, -0.001175878, -0.001077502, -0.001041816, -0.001030442, -0.001026146, -0.001025171", \
            "-0.001540157, -0.00135114, -0.001165141, -0.001073277, -0.001040387, -0.001029578, -0.001026719", \
            "-0.001723398, -0.001575322, -0.001336493, -0.001151207, -0.001068808, -0.001039327, -0.001029693", \
            "-0.001782398, -0.001718129, -0.001552465, -0.001308533, -0.001137894, -0.001064198, -0.00103782", \
            "-0.001631936, -0.001646339, -0.001622176, -0.001485106, -0.001267324, -0.001119559, -0.00105689", \
            "-0.000932743, -0.001047607, -0.001214103, -0.001349468, -0.001330542, -0.001190162, -0.001087647", \
            "0.001408507, 0.001135348, 0.0006517512, -2.799317e-06, -0.0006186609, -0.0009476689, -0.001014813");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand3_1") {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__nand3";
    cell_leakage_power : 0.008658173;
    leakage_power () {
      when : "!A&!B&!C";
      value : 0.003489299;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 0.003950969;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 0.004121937;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 0.01077988;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 0.008108121;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 0.01288709;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.01666533;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.009262759;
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
      capacitance : 0.002062635;
      rise_capacitance : 0.002063112;
      fall_capacitance : 0.002062159;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.002018562;
      rise_capacitance : 0.002033297;
      fall_capacitance : 0.002003827;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.002013026;
      rise_capacitance : 0.00202912;
      fall_capacitance : 0.001996932;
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
        cell_rise ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.0344515, 0.0461088, 0.07558096, 0.1538432, 0.3676042, 0.9558007, 2.576324", \
            "0.04229109, 0.05402434, 0.08413332, 0.1631214, 0.3773033, 0.9656648, 2.586235", \
            "0.06765741, 0.07885231, 0.1088897, 0.1886375, 0.4036204, 0.992401, 2.613186", \
            "0.1247975, 0.1443676, 0.182148, 0.2619381, 0.4776788, 1.067285, 2.688519", \
            "0.2354614, 0.273216, 0.3455606, 0.4674292, 0.6885219, 1.27864, 2.900449", \
            "0.456217, 0.526773, 0.6649134, 0.8988035, 1.261719, 1.877399, 3.498868", \
            "0.934176, 1.056384, 1.304927, 1.744791, 2.440289, 3.480125, 5.190728");
        }
        cell_fall ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.03568859, 0.04752415, 0.0785823, 0.1624458, 0.3925272, 1.026124, 2.771989", \
            "0.04001773, 0.05221297, 0.08389283, 0.1682571, 0.3985691, 1.032265, 2.778172", \
            "0.05579796, 0.06850686, 0.1003562, 0.1854103, 0.4162108, 1.050165, 2.796167", \
            "0.08055632, 0.102066, 0.1466211, 0.2353078, 0.4666232, 1.100903, 2.847076", \
            "0.1014141, 0.1392039, 0.2162592, 0.3574048, 0.6107727, 1.244763, 2.990591", \
            "0.07372089, 0.1404867, 0.2764756, 0.5226011, 0.9398641, 1.654642, 3.398021", \
            "-0.1422858, -0.02813131, 0.2073625, 0.6386258, 1.366743, 2.557551, 4.556819");
        }
        rise_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.02629193, 0.04041729, 0.07932678, 0.186579, 0.4821557, 1.296562, 3.541146", \
            "0.02629288, 0.04041497, 0.07932365, 0.1865872, 0.482145, 1.296587, 3.541217", \
            "0.0296022, 0.04139499, 0.07923439, 0.1865955, 0.482135, 1.296603, 3.541129", \
            "0.05584396, 0.0668604, 0.09257003, 0.1872197, 0.48215, 1.296557, 3.540861", \
            "0.1123492, 0.1319367, 0.1699984, 0.2422678, 0.488024, 1.296666, 3.541004", \
            "0.2224681, 0.262054, 0.3357716, 0.4571672, 0.6628224, 1.3205, 3.541193", \
            "0.4316335, 0.5069508, 0.6548845, 0.8975123, 1.258662, 1.836923, 3.620839");
        }
        fall_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.0323455, 0.0472865, 0.08815267, 0.2003872, 0.5093912, 1.360781, 3.706982", \
            "0.03205692, 0.04719123, 0.08814855, 0.2003822, 0.5093908, 1.36075, 3.706984", \
            "0.03699229, 0.04944914, 0.08789941, 0.2003918, 0.5093924, 1.360734, 3.70694", \
            "0.05797523, 0.07391517, 0.1094064, 0.2046733, 0.5094126, 1.360831, 3.706922", \
            "0.1079937, 0.1318688, 0.1811483, 0.2809719, 0.5313716, 1.360828, 3.706906", \
            "0.2102706, 0.2525387, 0.3350411, 0.4834561, 0.7609516, 1.437262, 3.707121", \
            "0.4139768, 0.4902561, 0.6397684, 0.8983785, 1.327978, 2.099963, 3.945447");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.04889594, 0.0597531, 0.08869412, 0.1668448, 0.3806917, 0.9689274, 2.589361", \
            "0.05688759, 0.0680161, 0.09736876, 0.1759378, 0.3900133, 0.9783516, 2.59884", \
            "0.08178519, 0.09291926, 0.122604, 0.2017475, 0.416365, 1.004982, 2.625605", \
            "0.1497427, 0.1645334, 0.1968217, 0.2757584, 0.4909242, 1.08008, 2.700939", \
            "0.2856788, 0.3138, 0.3737447, 0.4845851, 0.7026894, 1.29211, 2.913307", \
            "0.552642, 0.6059878, 0.7208497, 0.9330601, 1.280939, 1.892146, 3.512813", \
            "1.104806, 1.199971, 1.410488, 1.811989, 2.478925, 3.501249, 5.206892");
        }
        cell_fall ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.04735389, 0.05895042, 0.08979626, 0.173577, 0.403707, 1.037528, 2.784054", \
            "0.05266779, 0.06460231, 0.09593337, 0.1800931, 0.4104001, 1.044295, 2.790855", \
            "0.06724228, 0.07967301, 0.111464, 0.1962371, 0.4269723, 1.061069, 2.807715", \
            "0.09432159, 0.1119749, 0.1515839, 0.2402614, 0.4719428, 1.106643, 2.853533", \
            "0.1249722, 0.1567418, 0.2226309, 0.3473557, 0.5977652, 1.234218, 2.982156", \
            "0.1107913, 0.171638, 0.2948557, 0.5152212, 0.8889252, 1.590756, 3.342507", \
            "-0.0838295, 0.02621257, 0.2515376, 0.6560295, 1.320754, 2.393844, 4.34887");
        }
        rise_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.0365782, 0.05083361, 0.08997694, 0.1975649, 0.4935841, 1.308634, 3.553971", \
            "0.0365828, 0.05083479, 0.08997692, 0.1975652, 0.4935746, 1.308612, 3.553748", \
            "0.0370123, 0.05084725, 0.08995489, 0.1975661, 0.493584, 1.308633, 3.553699", \
            "0.0585179, 0.06919383, 0.09869845, 0.1978052, 0.4935899, 1.308654, 3.553914", \
            "0.1158635, 0.134327, 0.1718131, 0.2462569, 0.4984255, 1.308601, 3.553832", \
            "0.2319869, 0.2682389, 0.3387606, 0.4588863, 0.6660744, 1.331296, 3.553862", \
            "0.4465027, 0.5191051, 0.6628588, 0.9013702, 1.260511, 1.839599, 3.632526");
        }
        fall_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.03241133, 0.04727679, 0.08810307, 0.2003187, 0.5092879, 1.360568, 3.706439", \
            "0.03243229, 0.04728413, 0.08810522, 0.2003197, 0.509291, 1.360578, 3.706521", \
            "0.03527052, 0.04888532, 0.08825099, 0.2003247, 0.5093048, 1.360553, 3.706285", \
            "0.05216824, 0.06631947, 0.1018816, 0.2038957, 0.5093143, 1.360595, 3.706301", \
            "0.09735719, 0.115866, 0.1582961, 0.2559887, 0.5251127, 1.360617, 3.706441", \
            "0.2034006, 0.2321331, 0.2947122, 0.4205433, 0.6886042, 1.414281, 3.706435", \
            "0.4241097, 0.4742483, 0.5831331, 0.7870995, 1.153008, 1.894281, 3.872726");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.05715051, 0.06852875, 0.09838202, 0.1776375, 0.3924047, 0.9812324, 2.601796", \
            "0.06560382, 0.07708665, 0.1070714, 0.1864721, 0.4013258, 0.9901879, 2.61078", \
            "0.09100571, 0.1026219, 0.1328766, 0.2125702, 0.4276742, 1.01667, 2.637317", \
            "0.1640566, 0.1771064, 0.2076714, 0.2872504, 0.5026342, 1.091864, 2.712637", \
            "0.3170419, 0.3411663, 0.3947269, 0.498527, 0.7150815, 1.304241, 2.92507", \
            "0.6175174, 0.6628229, 0.7643935, 0.9616339, 1.297782, 1.904859, 3.524693", \
            "1.228897, 1.3104, 1.497235, 1.869762, 2.512409, 3.519623, 5.218766");
        }
        cell_fall ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.05207189, 0.06366616, 0.09451229, 0.1782913, 0.4084038, 1.042195, 2.78863", \
            "0.05771275, 0.06964853, 0.1009905, 0.1851379, 0.4154322, 1.049293, 2.795743", \
            "0.07167403, 0.08378755, 0.1155516, 0.2003313, 0.4310504, 1.065101, 2.811629", \
            "0.09735835, 0.1124111, 0.1489312, 0.2364154, 0.4679554, 1.102515, 2.849264", \
            "0.1309056, 0.1555055, 0.208671, 0.3197271, 0.5666565, 1.202833, 2.95053", \
            "0.124587, 0.1739157, 0.2750629, 0.4583225, 0.7887224, 1.480882, 3.232211", \
            "-0.0834376, 0.01656927, 0.2182931, 0.5717995, 1.140397, 2.089557, 4.01652");
        }
        rise_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.04646805, 0.06085829, 0.1000623, 0.2076684, 0.5038445, 1.319201, 3.56468", \
            "0.04647226, 0.06085868, 0.1000661, 0.2076622, 0.5038298, 1.319197, 3.564706", \
            "0.04608559, 0.06050711, 0.1000661, 0.2076696, 0.5038407, 1.319149, 3.56473", \
            "0.06227635, 0.07336784, 0.1055712, 0.2075293, 0.5038597, 1.31919, 3.564676", \
            "0.1200333, 0.1375615, 0.1741978, 0.2502356, 0.5075893, 1.31917, 3.564671", \
            "0.2397865, 0.2733262, 0.3411284, 0.4604003, 0.6689983, 1.339955, 3.564705", \
            "0.4650402, 0.5319416, 0.668593, 0.9027682, 1.26212, 1.842971, 3.640798");
        }
        fall_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.03243458, 0.04730224, 0.08813531, 0.2003735, 0.5094069, 1.360864, 3.707063", \
            "0.03245087, 0.04730787, 0.08813871, 0.2003761, 0.5094084, 1.360869, 3.7071", \
            "0.03373065, 0.04790141, 0.0881889, 0.200375, 0.509401, 1.360838, 3.707162", \
            "0.04512274, 0.05945464, 0.09714157, 0.202959, 0.5094069, 1.360867, 3.70723", \
            "0.08048186, 0.09657486, 0.1370017, 0.2403893, 0.5232145, 1.360825, 3.707201", \
            "0.1774617, 0.2002542, 0.2519765, 0.3653903, 0.6434397, 1.410102, 3.707353", \
            "0.4199211, 0.4530846, 0.5320459, 0.6919931, 1.009753, 1.766399, 3.860894");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.004585522, 0.004747041, 0.004894533, 0.004978162, 0.005013853, 0.005026414, 0.005026263", \
            "0.004367805, 0.004546338, 0.004778112, 0.004949852, 0.005035536, 0.005069647, 0.005077756", \
            "0.004159077, 0.004282555, 0.004520209, 0.004792264, 0.004975096, 0.005059574, 0.005088335", \
            "0.004069454, 0.004118781, 0.004246617, 0.004503135, 0.004791655, 0.004976383, 0.005057344", \
            "0.004174414, 0.004168828, 0.004182977, 0.004273049, 0.004507165, 0.004779233, 0.004947911", \
            "0.00474428, 0.004671371, 0.004561563, 0.004446967, 0.004413308, 0.00455345, 0.004743067", \
            "0.00676647, 0.006553504, 0.006200849, 0.005739451, 0.005238139, 0.004845141, 0.004708117");
        }
        fall_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("-0.00021888, -0.0001421548, -7.353266e-05, -3.922518e-05, -2.467897e-05, -1.907067e-05, -1.683802e-05", \
            "-0.0004236935, -0.0003045725, -0.0001678879, -7.948596e-05, -3.97449e-05, -2.477769e-05, -1.867719e-05", \
            "-0.0006457995, -0.0005333326, -0.0003498538, -0.0001774096, -8.109729e-05, -4.059945e-05, -2.481369e-05", \
            "-0.0007589051, -0.000702296, -0.0005706497, -0.0003618009, -0.0001795596, -8.182201e-05, -4.040701e-05", \
            "-0.0006682895, -0.000668307, -0.000642213, -0.0005383736, -0.000345031, -0.0001707059, -7.77961e-05", \
            "-8.590629e-05, -0.0001559973, -0.0002656205, -0.0003727164, -0.0003883178, -0.0002733428, -0.0001402026", \
            "0.002009363, 0.00182067, 0.001474884, 0.0009785959, 0.0004473342, 7.076104e-05, -5.171948e-05");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.006657983, 0.006686865, 0.006723964, 0.006760555, 0.006796726, 0.006834558, 0.006865489", \
            "0.006468108, 0.006532617, 0.006622525, 0.006708702, 0.006773076, 0.00682308, 0.006858622", \
            "0.006213572, 0.006286684, 0.006420911, 0.00658244, 0.00671273, 0.006795334, 0.006845466", \
            "0.006050713, 0.006090663, 0.00618752, 0.006370791, 0.006578514, 0.006728672, 0.006813124", \
            "0.006073789, 0.006080527, 0.0061084, 0.006195594, 0.006381891, 0.006588899, 0.006727363", \
            "0.006507808, 0.006475045, 0.006417628, 0.006354912, 0.006346693, 0.006455481, 0.006584727", \
            "0.008212295, 0.008110591, 0.007903287, 0.0075695, 0.007159156, 0.006809485, 0.006645285");
        }
        fall_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("-0.0001561993, -0.0001040196, -5.860921e-05, -3.316084e-05, -2.241798e-05, -1.836934e-05, -1.679256e-05", \
            "-0.0003201385, -0.000229825, -0.0001300177, -6.496233e-05, -3.448065e-05, -2.301023e-05, -1.862922e-05", \
            "-0.0005190073, -0.0004234022, -0.0002763088, -0.000142688, -6.754984e-05, -3.552127e-05, -2.298757e-05", \
            "-0.0006663971, -0.0006028043, -0.0004773641, -0.0002985789, -0.0001488678, -6.917296e-05, -3.613123e-05", \
            "-0.0007151324, -0.0006835255, -0.0006153819, -0.0004859821, -0.0003021007, -0.000148719, -6.873224e-05", \
            "-0.0004660293, -0.0004861276, -0.0005054477, -0.0004949108, -0.0004173187, -0.0002678097, -0.0001344228", \
            "0.001098307, 0.0009493827, 0.0006861857, 0.0003477534, 4.709499e-05, -0.0001162456, -0.0001216644");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.008282359, 0.008295789, 0.008324526, 0.008375198, 0.008447255, 0.008531378, 0.008613396", \
            "0.008151081, 0.008178598, 0.008224712, 0.008293107, 0.00837578, 0.008465313, 0.008548991", \
            "0.007974014, 0.008015304, 0.008093686, 0.008200815, 0.008316313, 0.008422422, 0.008513538", \
            "0.007828924, 0.007861536, 0.007937828, 0.00807202, 0.008232098, 0.008371422, 0.008479749", \
            "0.00782009, 0.007833154, 0.007871602, 0.007964694, 0.008125246, 0.008287036, 0.008415369", \
            "0.008194336, 0.008177079, 0.008147965, 0.00812541, 0.008151714, 0.008248248, 0.008332144", \
            "0.009824392, 0.009749967, 0.009588509, 0.009312706, 0.008965809, 0.008663194, 0.008487274");
        }
        fall_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("-0.000156145, -0.0001045662, -5.798455e-05, -3.293386e-05, -2.176232e-05, -1.745389e-05, -1.61641e-05", \
            "-0.0003201994, -0.0002302455, -0.0001303156, -6.492203e-05, -3.435009e-05, -2.277127e-05, -1.855814e-05", \
            "-0.000519384, -0.0004238994, -0.0002771691, -0.0001431047, -6.716829e-05, -3.533087e-05, -2.291349e-05", \
            "-0.0006689202, -0.0006046752, -0.0004787223, -0.0002992559, -0.0001492923, -6.953545e-05, -3.577221e-05", \
            "-0.0007386564, -0.0007029679, -0.0006292269, -0.0004943634, -0.000305622, -0.0001503594, -6.944522e-05", \
            "-0.0005958509, -0.000597669, -0.0005901026, -0.000550006, -0.0004466312, -0.00028078, -0.0001386306", \
            "0.0006609268, 0.0005493801, 0.0003558681, 0.0001138909, -9.117575e-05, -0.0001823145, -0.0001460935");
        }
      }
    }
  }
}
