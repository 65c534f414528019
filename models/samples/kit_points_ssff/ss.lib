library ("icon_drift_ss_100C_1v60_p000_n000_l000") {
  /*
    Written by icon-drift corners --base ss --surrogate build/sample_ssff/surrogate_ss.npz -o models/samples/kit_points_ssff from build/sample_ssff/surrogate_ss.npz, which icon-drift train --base ss --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 --fit-set models/surrogate_ss.npz --grid kit -o build/sample_ssff/surrogate_ss.npz made, fitted on the fit shifts and time steps of icon-drift merge build/parts/ss/sky130_fd_sc_hd__inv_1.npz build/parts/ss/sky130_fd_sc_hd__nand3_1.npz build/parts/ss/sky130_fd_sc_hd__nor2_4.npz build/parts/ss/sky130_fd_sc_hd__a21oi_2.npz build/parts/ss/sky130_fd_sc_hd__o22ai_1.npz build/parts/ss/sky130_fd_sc_hd__mux2i_1.npz build/parts/ss/sky130_fd_sc_hd__xor2_1.npz -o models/surrogate_ss.npz, without check shifts. Shift dVthp +0 mV, dVthn +0 mV, dL +0 nm from the devices of the kit's ss section at 100 C and 1.6 V. Predicted by the per-point sensitivity field, not simulated at this shift.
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
    cell_leakage_power : 0.00281386;
    leakage_power () {
      when : "!A";
      value : 0.004523038;
    }
    leakage_power () {
      when : "A";
      value : 0.001104683;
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
      capacitance : 0.002004946;
      rise_capacitance : 0.00200551;
      fall_capacitance : 0.002004383;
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
          values ("0.02340462, 0.0353657, 0.06873741, 0.1674915, 0.4678255, 1.3859, 4.194074", \
            "0.03156769, 0.04315321, 0.07680741, 0.176092, 0.476743, 1.394932, 4.20313", \
            "0.05449345, 0.06807243, 0.1012131, 0.2008352, 0.5020177, 1.4205, 4.228817", \
            "0.09690121, 0.1231352, 0.1718097, 0.2721744, 0.5736322, 1.492565, 4.301157", \
            "0.1730998, 0.2236524, 0.3172184, 0.4718851, 0.7771976, 1.696209, 4.504948", \
            "0.3171481, 0.4080599, 0.5843791, 0.8802272, 1.344981, 2.272209, 5.080355", \
            "0.6230011, 0.77265, 1.080841, 1.632887, 2.519132, 3.885964, 6.705584");
        }
        cell_fall ("del_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("0.01429996, 0.01997158, 0.03581995, 0.08306218, 0.2270325, 0.6672679, 2.013895", \
            "0.02115607, 0.02719373, 0.04330376, 0.09071145, 0.2347641, 0.6750159, 2.021623", \
            "0.03281201, 0.04377321, 0.06482019, 0.1124964, 0.2565778, 0.6968887, 2.043522", \
            "0.04869145, 0.06887423, 0.1072792, 0.1739265, 0.3185989, 0.7585924, 2.105119", \
            "0.06103546, 0.09930259, 0.1709069, 0.292362, 0.4933549, 0.9338163, 2.278802", \
            "0.03701418, 0.1087002, 0.2439836, 0.4706298, 0.8355885, 1.429532, 2.773173", \
            "-0.1242152, 0.00217864, 0.2501478, 0.6759609, 1.35573, 2.430584, 4.173109");
        }
        rise_transition ("del_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("0.01579867, 0.03056108, 0.07569173, 0.2137088, 0.6358803, 1.927301, 5.877818", \
            "0.01579895, 0.03056091, 0.07569293, 0.2137086, 0.6358817, 1.927293, 5.877726", \
            "0.02448608, 0.0343663, 0.07569332, 0.2137033, 0.6358813, 1.92728, 5.877746", \
            "0.04739621, 0.06253535, 0.09372318, 0.2142569, 0.6358831, 1.927311, 5.87781", \
            "0.09515591, 0.1235844, 0.1746327, 0.2698229, 0.6374155, 1.927304, 5.877763", \
            "0.1848031, 0.2415057, 0.3421043, 0.5009469, 0.7892596, 1.929256, 5.877832", \
            "0.3636111, 0.4626319, 0.6588468, 0.9754189, 1.449019, 2.325699, 5.878348");
        }
        fall_transition ("del_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("0.007008442, 0.01371215, 0.03422557, 0.0969702, 0.2889053, 0.8760833, 2.672126", \
            "0.008769687, 0.01418509, 0.03422318, 0.09696398, 0.2889157, 0.8761256, 2.67241", \
            "0.01701288, 0.02371494, 0.03890904, 0.09696647, 0.2889329, 0.8761312, 2.672386", \
            "0.03492309, 0.04629231, 0.06855301, 0.1142108, 0.2889458, 0.8761341, 2.672231", \
            "0.07419499, 0.09496006, 0.1328792, 0.2009118, 0.3384564, 0.8761231, 2.672387", \
            "0.1583277, 0.1987928, 0.2693557, 0.3854964, 0.5874948, 1.00585, 2.672411", \
            "0.3386065, 0.4155094, 0.5554347, 0.7742333, 1.118982, 1.714611, 2.998217");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("0.003846081, 0.004037975, 0.004199737, 0.004277328, 0.004305766, 0.004314373, 0.004313864", \
            "0.003687748, 0.003836845, 0.004048045, 0.004203928, 0.004275955, 0.004301197, 0.004306336", \
            "0.00360534, 0.003687304, 0.003848602, 0.004060379, 0.004208827, 0.004274594, 0.004295767", \
            "0.003616098, 0.003641053, 0.003714408, 0.003869973, 0.004072436, 0.004205442, 0.004262577", \
            "0.003813992, 0.003782127, 0.003756005, 0.00378103, 0.003905962, 0.004077621, 0.004175998", \
            "0.004597305, 0.004458741, 0.004269851, 0.004070376, 0.003946018, 0.003974017, 0.004051017", \
            "0.007242077, 0.006865115, 0.006297916, 0.005622553, 0.004916721, 0.004367629, 0.004119132");
        }
        fall_power ("pwr_7x7_e95bc117") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00152952, 0.00467884, 0.0143127, 0.0437831, 0.133934, 0.409708");
          values ("-0.001297092, -0.001136811, -0.001028105, -0.0009881365, -0.0009750434, -0.000969727, -0.0009690074", \
            "-0.001518335, -0.001325904, -0.001126999, -0.001024205, -0.0009863453, -0.0009739802, -0.0009704424", \
            "-0.001696034, -0.001554007, -0.001312297, -0.001112107, -0.001018786, -0.0009848826, -0.000973464", \
            "-0.001740717, -0.001683928, -0.001529374, -0.001282919, -0.001097036, -0.00101358, -0.0009833811", \
            "-0.001553587, -0.001578988, -0.001571898, -0.001453777, -0.001236271, -0.001075583, -0.001004968", \
            "-0.0007263536, -0.0008671259, -0.001072516, -0.001253046, -0.001274324, -0.001145947, -0.001037666", \
            "0.002023056, 0.001696698, 0.001119993, 0.0003438905, -0.000395471, -0.0008231654, -0.000937657");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand3_1") {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__nand3";
    cell_leakage_power : 0.002118548;
    leakage_power () {
      when : "!A&!B&!C";
      value : 0.0003568923;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 0.000628908;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 0.0006511458;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 0.004522993;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 0.0006377787;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 0.003462497;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.003374234;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.003313938;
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
      capacitance : 0.002005168;
      rise_capacitance : 0.002005596;
      fall_capacitance : 0.00200474;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.001960206;
      rise_capacitance : 0.001975763;
      fall_capacitance : 0.001944649;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.001954325;
      rise_capacitance : 0.001971213;
      fall_capacitance : 0.001937438;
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
          values ("0.03039533, 0.0404897, 0.06620335, 0.1347381, 0.3221048, 0.8377496, 2.258465", \
            "0.03822627, 0.04839878, 0.07461607, 0.1437124, 0.3313995, 0.8471784, 2.267929", \
            "0.06240532, 0.07262821, 0.09879668, 0.1684825, 0.3567785, 0.872896, 2.293773", \
            "0.1112542, 0.1306066, 0.1679464, 0.2393576, 0.4282185, 0.944927, 2.366118", \
            "0.1997844, 0.2369976, 0.3084742, 0.4288324, 0.6312682, 1.148244, 2.56981", \
            "0.3620723, 0.4305646, 0.5657737, 0.7963441, 1.154671, 1.723997, 3.144927", \
            "0.6848007, 0.8014561, 1.040747, 1.469305, 2.153973, 3.180515, 4.770928");
        }
        cell_fall ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.03689439, 0.04924697, 0.08160041, 0.1688419, 0.4080951, 1.066908, 2.882246", \
            "0.04127793, 0.05399307, 0.0870175, 0.174828, 0.4143572, 1.073287, 2.888672", \
            "0.05803497, 0.07083414, 0.1040326, 0.1925842, 0.4326745, 1.091899, 2.907398", \
            "0.08746784, 0.1089334, 0.153531, 0.2444274, 0.4850611, 1.144683, 2.960402", \
            "0.1223316, 0.1598361, 0.2365168, 0.3775012, 0.6351083, 1.294401, 3.109785", \
            "0.1369066, 0.2024435, 0.3366358, 0.5809423, 0.9972636, 1.721339, 3.534041", \
            "0.04715715, 0.1576667, 0.3871572, 0.8110354, 1.532713, 2.720141, 4.7414");
        }
        rise_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.02351684, 0.03609286, 0.07074896, 0.1662635, 0.4294675, 1.154764, 3.153429", \
            "0.02351655, 0.03609607, 0.07074306, 0.1662729, 0.4294683, 1.154763, 3.153575", \
            "0.02884831, 0.03846497, 0.07075606, 0.1662701, 0.4294884, 1.154812, 3.153593", \
            "0.05609851, 0.06687522, 0.08968657, 0.1689747, 0.4294655, 1.154811, 3.15345", \
            "0.1128004, 0.1324363, 0.1702372, 0.2385785, 0.4437336, 1.154827, 3.15345", \
            "0.2222079, 0.2617643, 0.3360062, 0.457481, 0.6561384, 1.205239, 3.153492", \
            "0.4342369, 0.5070364, 0.6527937, 0.896486, 1.258973, 1.822139, 3.312849");
        }
        fall_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.03275033, 0.04817216, 0.09038073, 0.2063475, 0.5256264, 1.405374, 3.829547", \
            "0.03250883, 0.04810096, 0.09038033, 0.2063378, 0.5256406, 1.405325, 3.829698", \
            "0.03686709, 0.04990929, 0.09007982, 0.2063533, 0.5256423, 1.405315, 3.829696", \
            "0.05831526, 0.07425693, 0.1096346, 0.2094664, 0.5256557, 1.405406, 3.829717", \
            "0.1084605, 0.132369, 0.1817344, 0.2819272, 0.5431679, 1.405408, 3.82955", \
            "0.2106938, 0.2527687, 0.3353654, 0.4842953, 0.7630902, 1.467852, 3.829766", \
            "0.4171021, 0.4915375, 0.6392494, 0.8977662, 1.329266, 2.10525, 4.02658");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.04211403, 0.0516511, 0.07704948, 0.1456059, 0.3331487, 0.8489542, 2.26982", \
            "0.05005254, 0.05980696, 0.08552562, 0.1544076, 0.3421272, 0.8580287, 2.27885", \
            "0.07428035, 0.08405567, 0.1100415, 0.1793758, 0.3675038, 0.8836186, 2.304563", \
            "0.1346962, 0.1495125, 0.1811161, 0.2507314, 0.4392569, 0.9557328, 2.376927", \
            "0.2468183, 0.2749923, 0.3348065, 0.4448096, 0.6428873, 1.159447, 2.580772", \
            "0.4512013, 0.5040505, 0.6177957, 0.8280858, 1.172397, 1.735823, 3.156348", \
            "0.8403443, 0.9331429, 1.138198, 1.531396, 2.18906, 3.199312, 4.783028");
        }
        cell_fall ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.04854759, 0.06063823, 0.09274276, 0.1798542, 0.4190614, 1.077853, 2.893193", \
            "0.05402986, 0.06646259, 0.09909845, 0.1866423, 0.4260566, 1.084944, 2.90031", \
            "0.06989898, 0.08253119, 0.1155676, 0.2037703, 0.443675, 1.102793, 2.918261", \
            "0.1016902, 0.1194659, 0.1596224, 0.2507463, 0.4916322, 1.151399, 2.967147", \
            "0.1465823, 0.1784147, 0.2444723, 0.3700728, 0.6261443, 1.287657, 3.10447", \
            "0.1747024, 0.2352794, 0.358073, 0.5782257, 0.9533711, 1.669098, 3.48954", \
            "0.1086268, 0.2165534, 0.4382172, 0.8384919, 1.500492, 2.57602, 4.566803");
        }
        rise_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.03187628, 0.04454057, 0.07934837, 0.1751057, 0.4386728, 1.16439, 3.163495", \
            "0.03187823, 0.04453906, 0.0793515, 0.1751109, 0.4386568, 1.164391, 3.163615", \
            "0.03345707, 0.04503351, 0.07935938, 0.1751115, 0.4386736, 1.164365, 3.163581", \
            "0.05786518, 0.06848782, 0.09320455, 0.1767857, 0.4386704, 1.16435, 3.163449", \
            "0.1150459, 0.1337543, 0.171225, 0.2403031, 0.4512149, 1.164357, 3.163572", \
            "0.2287373, 0.2658261, 0.337631, 0.4584037, 0.6576496, 1.212849, 3.163679", \
            "0.4389012, 0.5117366, 0.6565184, 0.8982426, 1.260142, 1.823979, 3.320409");
        }
        fall_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.03283399, 0.04819576, 0.09038439, 0.2063397, 0.5256324, 1.40534, 3.829706", \
            "0.03284866, 0.04820153, 0.09038613, 0.206345, 0.5256485, 1.405369, 3.829703", \
            "0.03519613, 0.04938951, 0.09044146, 0.2063537, 0.5256499, 1.405377, 3.829643", \
            "0.05157027, 0.06603756, 0.1023733, 0.2089505, 0.5256588, 1.405401, 3.829621", \
            "0.09603309, 0.1148591, 0.1578515, 0.2574552, 0.5380919, 1.405427, 3.829569", \
            "0.2005203, 0.2297035, 0.2930005, 0.4199202, 0.6922763, 1.448635, 3.829676", \
            "0.4169494, 0.4675397, 0.5774672, 0.7831395, 1.151751, 1.903823, 3.965063");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.04852387, 0.05858273, 0.08485807, 0.1544485, 0.3428749, 0.8593589, 2.280668", \
            "0.05680749, 0.06694862, 0.09333218, 0.1630369, 0.3515284, 0.8680417, 2.289338", \
            "0.08146348, 0.09168531, 0.1182807, 0.1882178, 0.3769021, 0.8935099, 2.314881", \
            "0.1482385, 0.1613553, 0.1902286, 0.2601246, 0.4489912, 0.9657573, 2.387208", \
            "0.2765386, 0.3008873, 0.3545705, 0.4578323, 0.6532353, 1.169823, 2.591165", \
            "0.5119587, 0.5573338, 0.6588, 0.8550882, 1.188239, 1.746913, 3.167128", \
            "0.9536689, 1.034299, 1.218409, 1.585832, 2.221232, 3.217016, 4.794545");
        }
        cell_fall ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.05320167, 0.06529211, 0.0974006, 0.1845138, 0.4237204, 1.082523, 2.897863", \
            "0.05905682, 0.07148991, 0.1041409, 0.1916786, 0.4311008, 1.089989, 2.905365", \
            "0.07423608, 0.08671916, 0.1197496, 0.2079687, 0.447877, 1.106991, 2.922456", \
            "0.1045688, 0.1198841, 0.1572083, 0.2474271, 0.4881975, 1.14787, 2.963593", \
            "0.152159, 0.1768623, 0.2304094, 0.3433211, 0.5967678, 1.258072, 3.074734", \
            "0.1870828, 0.2364957, 0.3377035, 0.5212826, 0.8556967, 1.564715, 3.384435", \
            "0.1036813, 0.202514, 0.4021992, 0.7533159, 1.320652, 2.278779, 4.250685");
        }
        rise_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.04019124, 0.05291257, 0.08769492, 0.1833829, 0.4470367, 1.17302, 3.172525", \
            "0.04017647, 0.05290787, 0.08769251, 0.1833858, 0.4470288, 1.173033, 3.172671", \
            "0.04010796, 0.05258399, 0.08766874, 0.1833914, 0.4470077, 1.172995, 3.172425", \
            "0.06102037, 0.07111951, 0.09775022, 0.1842863, 0.4470166, 1.173064, 3.172452", \
            "0.118224, 0.1359823, 0.1726868, 0.2422988, 0.4581039, 1.173043, 3.172541", \
            "0.2352933, 0.2697662, 0.3388861, 0.4587341, 0.6586791, 1.219558, 3.172621", \
            "0.4531184, 0.5213898, 0.6605053, 0.8985053, 1.259986, 1.825059, 3.327524");
        }
        fall_transition ("del_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.03283476, 0.04819697, 0.09038389, 0.2063499, 0.525647, 1.405384, 3.829597", \
            "0.03284838, 0.04820099, 0.09038557, 0.2063489, 0.5256436, 1.40539, 3.829663", \
            "0.0338468, 0.04858442, 0.09040492, 0.2063532, 0.5256363, 1.405344, 3.829713", \
            "0.04463094, 0.05944108, 0.09821102, 0.2082518, 0.5256519, 1.405409, 3.829692", \
            "0.07870648, 0.09527, 0.1367883, 0.2431396, 0.5368535, 1.405372, 3.829677", \
            "0.1738017, 0.1971675, 0.2497763, 0.3650562, 0.6503997, 1.446288, 3.829606", \
            "0.411497, 0.4455832, 0.5261383, 0.6879019, 1.009253, 1.784723, 3.95861");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.00450938, 0.004655205, 0.00478752, 0.004862405, 0.004893657, 0.004904066, 0.004902361", \
            "0.004308318, 0.00447375, 0.0046844, 0.00483921, 0.004914402, 0.004944669, 0.004950213", \
            "0.004113904, 0.004229654, 0.004450724, 0.004698968, 0.004862482, 0.004936983, 0.004961145", \
            "0.004038955, 0.004082554, 0.004199858, 0.004437523, 0.004698371, 0.004861451, 0.004931052", \
            "0.004177762, 0.004165255, 0.004167122, 0.004239965, 0.004448326, 0.004687625, 0.004828323", \
            "0.004861622, 0.004772838, 0.004637446, 0.00448896, 0.004417116, 0.004512965, 0.004654853", \
            "0.007254238, 0.007006624, 0.006590974, 0.006043659, 0.005444138, 0.004953165, 0.004717842");
        }
        fall_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("-0.0001822876, -0.0001008566, -2.5166e-05, 1.407972e-05, 3.023916e-05, 3.674886e-05, 3.928293e-05", \
            "-0.000399839, -0.0002770362, -0.0001309104, -3.201641e-05, 1.322415e-05, 3.012196e-05, 3.75137e-05", \
            "-0.0006223857, -0.0005128229, -0.0003268445, -0.0001423141, -3.434903e-05, 1.236272e-05, 3.05023e-05", \
            "-0.0007226545, -0.0006713289, -0.0005478656, -0.0003395669, -0.0001447214, -3.501661e-05, 1.238013e-05", \
            "-0.0006034018, -0.0006098824, -0.000595062, -0.0005064915, -0.0003190275, -0.0001339458, -3.049879e-05", \
            "8.094613e-05, -5.037251e-06, -0.0001401265, -0.0002794748, -0.0003292331, -0.0002338024, -9.755753e-05", \
            "0.002525679, 0.002299371, 0.001886833, 0.001300435, 0.000673087, 0.0002085558, 2.776125e-05");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.006450756, 0.00647757, 0.006511115, 0.006545054, 0.006579585, 0.006616019, 0.006645359", \
            "0.00627617, 0.006336491, 0.006419631, 0.006498807, 0.006558102, 0.006605617, 0.00663807", \
            "0.006040345, 0.006109329, 0.006236178, 0.006386019, 0.006504013, 0.00658096, 0.00662659", \
            "0.005895401, 0.005932201, 0.006022589, 0.006193228, 0.006384317, 0.006519137, 0.006594949", \
            "0.005953027, 0.005954948, 0.005973486, 0.006046847, 0.00621326, 0.00639542, 0.006512366", \
            "0.006492443, 0.006450113, 0.006373504, 0.006280163, 0.006236535, 0.006305152, 0.006394731", \
            "0.008524614, 0.008405273, 0.008159698, 0.007757787, 0.007252867, 0.006805805, 0.006545434");
        }
        fall_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("-0.0001153603, -5.870047e-05, -7.980534e-06, 2.136376e-05, 3.346917e-05, 3.819532e-05, 3.979799e-05", \
            "-0.0002905093, -0.0001964587, -8.809764e-05, -1.468585e-05, 1.96525e-05, 3.315469e-05, 3.809165e-05", \
            "-0.0004903021, -0.0003967629, -0.0002466877, -0.0001020844, -1.82665e-05, 1.845849e-05, 3.28563e-05", \
            "-0.0006310113, -0.0005705351, -0.0004500565, -0.0002700834, -0.0001095604, -2.053536e-05, 1.772564e-05", \
            "-0.0006664758, -0.0006385158, -0.0005764204, -0.000455101, -0.0002724445, -0.0001088, -1.926994e-05", \
            "-0.0003503554, -0.0003823124, -0.0004198162, -0.0004297416, -0.0003714413, -0.0002312959, -9.123173e-05", \
            "0.001509631, 0.001325998, 0.001001314, 0.0005823772, 0.0002048391, -1.877608e-05, -5.935048e-05");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("0.007979394, 0.007992499, 0.008020261, 0.008069582, 0.008139374, 0.008220048, 0.008298661", \
            "0.007857345, 0.0078837, 0.007927848, 0.007993482, 0.008072678, 0.008158537, 0.008238822", \
            "0.007692392, 0.007732431, 0.007807048, 0.007908495, 0.00801794, 0.008118744, 0.008205165", \
            "0.007563372, 0.007593614, 0.007664999, 0.007792874, 0.00794123, 0.008070511, 0.008172075", \
            "0.007588251, 0.007597402, 0.007627714, 0.007707826, 0.007851666, 0.007995783, 0.008107025", \
            "0.008063852, 0.008038834, 0.007993268, 0.007941883, 0.007932402, 0.007990586, 0.008041446", \
            "0.01001712, 0.009926875, 0.009731065, 0.009391767, 0.008951554, 0.008549702, 0.008279569");
        }
        fall_power ("pwr_7x7_c96bfb54") {
          index_1 ("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
          index_2 ("0.0005, 0.00137787, 0.00379703, 0.0104636, 0.0288349, 0.0794611, 0.218974");
          values ("-0.0001157761, -5.929284e-05, -7.877878e-06, 2.05728e-05, 3.330521e-05, 3.85649e-05, 4.02513e-05", \
            "-0.0002903036, -0.0001965975, -8.838244e-05, -1.555676e-05, 1.907567e-05, 3.26517e-05, 3.75718e-05", \
            "-0.0004908765, -0.0003974399, -0.0002473249, -0.0001029793, -1.796904e-05, 1.829542e-05, 3.252548e-05", \
            "-0.0006346999, -0.0005733642, -0.0004523513, -0.0002706901, -0.0001097268, -2.057886e-05, 1.738635e-05", \
            "-0.0006942515, -0.0006613937, -0.0005926055, -0.0004649231, -0.0002767511, -0.0001108614, -2.093167e-05", \
            "-0.0004991993, -0.0005093948, -0.0005151499, -0.0004907655, -0.0004034172, -0.0002445462, -9.619887e-05", \
            "0.001038065, 0.0008942751, 0.0006448827, 0.0003311886, 5.803445e-05, -8.72611e-05, -8.330222e-05");
        }
      }
    }
  }
}
