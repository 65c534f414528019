library ("icon_drift_ff_n40C_1v95_p000_n000_l000") {
  /*
    Written by icon-drift corners --base ff --surrogate build/sample_ssff/surrogate_ff.npz -o models/samples/kit_points_ssff from build/sample_ssff/surrogate_ff.npz, which icon-drift train --base ff --cells sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand3_1 --fit-set models/surrogate_ff.npz --grid kit -o build/sample_ssff/surrogate_ff.npz made, fitted on the fit shifts and time steps of icon-drift merge build/parts/ff/sky130_fd_sc_hd__inv_1.npz build/parts/ff/sky130_fd_sc_hd__nand3_1.npz build/parts/ff/sky130_fd_sc_hd__nor2_4.npz build/parts/ff/sky130_fd_sc_hd__a21oi_2.npz build/parts/ff/sky130_fd_sc_hd__o22ai_1.npz build/parts/ff/sky130_fd_sc_hd__mux2i_1.npz build/parts/ff/sky130_fd_sc_hd__xor2_1.npz -o models/surrogate_ff.npz, without check shifts. Shift dVthp +0 mV, dVthn +0 mV, dL +0 nm from the devices of the kit's ff section at -40 C and 1.95 V. Predicted by the per-point sensitivity field, not simulated at this shift.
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
    cell_leakage_power : 0.004744489;
    leakage_power () {
      when : "!A";
      value : 2.566801e-05;
    }
    leakage_power () {
      when : "A";
      value : 0.009463309;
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
      capacitance : 0.002096142;
      rise_capacitance : 0.002096558;
      fall_capacitance : 0.002095726;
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
          values ("0.01479796, 0.02142629, 0.03903623, 0.08615764, 0.2155844, 0.5757713, 1.581077", \
            "0.02013179, 0.02632812, 0.0435736, 0.09078346, 0.2205332, 0.5809296, 1.586328", \
            "0.02896512, 0.03782725, 0.05551482, 0.1023141, 0.2321942, 0.5928985, 1.598473", \
            "0.04336049, 0.05650554, 0.08190331, 0.130507, 0.2598673, 0.6207014, 1.626532", \
            "0.06910331, 0.08776358, 0.125339, 0.1934976, 0.3255135, 0.6855349, 1.691409", \
            "0.120567, 0.1454547, 0.1981364, 0.2989192, 0.4761628, 0.8373912, 1.841808", \
            "0.2301657, 0.26209, 0.3323387, 0.4741668, 0.7368641, 1.192362, 2.192044");
        }
        cell_fall ("del_7x7_ac5e4944") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00139628, 0.00389921, 0.0108888, 0.0304076, 0.0849153, 0.237131");
          values ("0.007732252, 0.01011282, 0.01606705, 0.03211388, 0.07655891, 0.2005072, 0.5465882", \
            "0.009390432, 0.01316172, 0.0202428, 0.03631239, 0.08077694, 0.2047491, 0.5508241", \
            "0.01013177, 0.01593121, 0.02692668, 0.04622724, 0.09060133, 0.2145416, 0.5606308", \
            "0.007411357, 0.01621403, 0.03309323, 0.06276521, 0.1136664, 0.237254, 0.583243", \
            "-0.005087267, 0.008158039, 0.0336726, 0.07911166, 0.1562402, 0.2904898, 0.635601", \
            "-0.0428601, -0.02304921, 0.01525532, 0.0839155, 0.2018475, 0.3992625, 0.7580952", \
            "-0.1415131, -0.1131103, -0.05625575, 0.04671915, 0.2251755, 0.5267401, 1.029076");
        }
        rise_transition ("del_7x7_ac5e4944") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00139628, 0.00389921, 0.0108888, 0.0304076, 0.0849153, 0.237131");
          values ("0.009814147, 0.01827118, 0.04185982, 0.1076917, 0.2915061, 0.8048088, 2.238214", \
            "0.01129407, 0.01846575, 0.04185984, 0.1076926, 0.2915047, 0.804812, 2.238218", \
            "0.01761697, 0.02407662, 0.04332876, 0.1076926, 0.2915058, 0.8048039, 2.238237", \
            "0.0271859, 0.03697004, 0.05609959, 0.1106692, 0.2915064, 0.8048097, 2.238215", \
            "0.0428967, 0.05758671, 0.08585643, 0.1377575, 0.2956708, 0.8048054, 2.238229", \
            "0.07252858, 0.09159431, 0.1335174, 0.2095151, 0.3503196, 0.8085349, 2.238239", \
            "0.137738, 0.1587875, 0.2122982, 0.3253819, 0.5224273, 0.912939, 2.239018");
        }
        fall_transition ("del_7x7_ac5e4944") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00139628, 0.00389921, 0.0108888, 0.0304076, 0.0849153, 0.237131");
          values ("0.003764355, 0.005977132, 0.01326692, 0.03414401, 0.09243424, 0.2552093, 0.7097767", \
            "0.006169979, 0.008756194, 0.01450278, 0.03414374, 0.09243851, 0.2552147, 0.7098094", \
            "0.01041061, 0.01419762, 0.02152964, 0.0374208, 0.09243162, 0.2552198, 0.7098231", \
            "0.01784097, 0.02368483, 0.03465262, 0.05425765, 0.09889266, 0.2552108, 0.7098317", \
            "0.03190273, 0.04039018, 0.05690532, 0.08632468, 0.1371693, 0.2656539, 0.7098382", \
            "0.06081994, 0.07252719, 0.09616025, 0.140099, 0.2163827, 0.3468235, 0.7233486", \
            "0.1243093, 0.1385594, 0.17122, 0.2341803, 0.3483103, 0.5435158, 0.8855467");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_ac5e4944") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00139628, 0.00389921, 0.0108888, 0.0304076, 0.0849153, 0.237131");
          values ("0.00542012, 0.00564235, 0.005975724, 0.006266752, 0.006423483, 0.006488222, 0.006510188", \
            "0.005331345, 0.005453545, 0.00569826, 0.00603634, 0.006302568, 0.006436942, 0.006489686", \
            "0.005361546, 0.005401852, 0.005519537, 0.005771401, 0.006100374, 0.006336783, 0.006447876", \
            "0.005601319, 0.005565516, 0.005551069, 0.005628144, 0.005862396, 0.006167887, 0.00637006", \
            "0.006373421, 0.006214451, 0.006020101, 0.005846288, 0.005808587, 0.005981844, 0.006239152", \
            "0.008570562, 0.008143723, 0.007591495, 0.006988394, 0.006430769, 0.006122306, 0.006148468", \
            "0.01428001, 0.01342438, 0.01209774, 0.01058606, 0.009022511, 0.007594173, 0.006689897");
        }
        fall_power ("pwr_7x7_ac5e4944") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00139628, 0.00389921, 0.0108888, 0.0304076, 0.0849153, 0.237131");
          values ("-0.002234662, -0.00200778, -0.001787076, -0.001668163, -0.001620627, -0.0016034, -0.001596723", \
            "-0.002489191, -0.002269971, -0.001973575, -0.00175753, -0.001655301, -0.001616338, -0.001601312", \
            "-0.0026355, -0.002500757, -0.00222516, -0.001917344, -0.001727663, -0.001644169, -0.001611651", \
            "-0.00253825, -0.002534164, -0.002412619, -0.00213192, -0.001853404, -0.001697645, -0.001632058", \
            "-0.001838832, -0.002055733, -0.002236988, -0.002215582, -0.001994127, -0.001778163, -0.001663793", \
            "0.0003787711, -0.0001681552, -0.000954485, -0.001607881, -0.001847098, -0.001783558, -0.001676306", \
            "0.006143803, 0.005215943, 0.003528773, 0.001347587, -0.0003400026, -0.001157451, -0.00143293");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand3_1") {
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__nand3";
    cell_leakage_power : 0.003589432;
    leakage_power () {
      when : "!A&!B&!C";
      value : 2.454495e-05;
    }
    leakage_power () {
      when : "!A&!B&C";
      value : 2.450436e-05;
    }
    leakage_power () {
      when : "!A&B&!C";
      value : 2.496441e-05;
    }
    leakage_power () {
      when : "!A&B&C";
      value : 2.565448e-05;
    }
    leakage_power () {
      when : "A&!B&!C";
      value : 6.207951e-05;
    }
    leakage_power () {
      when : "A&!B&C";
      value : 6.252603e-05;
    }
    leakage_power () {
      when : "A&B&!C";
      value : 0.000101346;
    }
    leakage_power () {
      when : "A&B&C";
      value : 0.02838983;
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
      capacitance : 0.002096354;
      rise_capacitance : 0.002096726;
      fall_capacitance : 0.002095983;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.002048364;
      rise_capacitance : 0.002057969;
      fall_capacitance : 0.002038759;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("C") {
      direction : input;
      capacitance : 0.002043419;
      rise_capacitance : 0.002054015;
      fall_capacitance : 0.002032822;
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
          values ("0.01883394, 0.02538159, 0.04184505, 0.083919, 0.1954913, 0.4958993, 1.307399", \
            "0.02366471, 0.02988572, 0.04625094, 0.08866935, 0.2006006, 0.5012021, 1.312793", \
            "0.03401914, 0.04157831, 0.05766854, 0.09998853, 0.2123092, 0.5132451, 1.324985", \
            "0.0504467, 0.06153513, 0.08396554, 0.1276112, 0.2397695, 0.541072, 1.353101", \
            "0.07822311, 0.094353, 0.1276356, 0.1891323, 0.3048638, 0.605751, 1.417995", \
            "0.1298881, 0.1522843, 0.1998597, 0.2910842, 0.4512311, 0.7571287, 1.568354", \
            "0.2329743, 0.2635594, 0.329421, 0.4593937, 0.6973114, 1.104637, 1.91833");
        }
        cell_fall ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01466391, 0.01923259, 0.03087571, 0.0613112, 0.1428501, 0.3629055, 0.957594", \
            "0.01796932, 0.02251665, 0.03425395, 0.06488428, 0.1465517, 0.3666629, 0.9613724", \
            "0.0221544, 0.02887203, 0.04274394, 0.07340504, 0.1552131, 0.3754169, 0.970163", \
            "0.02453197, 0.03454032, 0.05511356, 0.09364887, 0.1755013, 0.3957109, 0.9904796", \
            "0.01945047, 0.03415663, 0.06477888, 0.1221243, 0.2234643, 0.4429806, 1.037494", \
            "-0.005843115, 0.01528425, 0.05960414, 0.1445068, 0.2950575, 0.554624, 1.146743", \
            "-0.08230077, -0.05229359, 0.01103574, 0.1333185, 0.3559838, 0.740232, 1.40382");
        }
        rise_transition ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01435502, 0.02238258, 0.0440612, 0.1026622, 0.2610355, 0.689134, 1.846271", \
            "0.01483187, 0.02238202, 0.04406263, 0.1026606, 0.2610346, 0.6891203, 1.846281", \
            "0.02143228, 0.02675689, 0.04509208, 0.1026644, 0.2610331, 0.6891215, 1.846292", \
            "0.03295484, 0.04087129, 0.05737558, 0.10583, 0.2610376, 0.6891426, 1.846237", \
            "0.05241805, 0.06431368, 0.0883665, 0.1340445, 0.2670881, 0.6891271, 1.846302", \
            "0.0868499, 0.1032247, 0.1391444, 0.2059752, 0.3275964, 0.6979362, 1.846289", \
            "0.1569717, 0.1770728, 0.2247138, 0.3236732, 0.4984834, 0.8220808, 1.855332");
        }
        fall_transition ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01183226, 0.01749971, 0.03262303, 0.07332332, 0.1832765, 0.480435, 1.283672", \
            "0.01304377, 0.01792986, 0.0325497, 0.07332563, 0.1832641, 0.480441, 1.2836", \
            "0.0178881, 0.02371997, 0.03589858, 0.07342472, 0.1832615, 0.480434, 1.283611", \
            "0.02733134, 0.03456402, 0.05007074, 0.08301051, 0.1836154, 0.4804293, 1.283534", \
            "0.04437383, 0.05485904, 0.07631267, 0.1175721, 0.2048878, 0.4806258, 1.28354", \
            "0.07648332, 0.09087679, 0.1214956, 0.1801357, 0.2872151, 0.5224718, 1.283622", \
            "0.1425802, 0.1614519, 0.2028178, 0.2857651, 0.4385393, 0.7132145, 1.357808");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.02721375, 0.03333667, 0.04921041, 0.09086836, 0.2022635, 0.5026185, 1.314112", \
            "0.03167836, 0.03779726, 0.05379953, 0.09573399, 0.2073662, 0.5078434, 1.319389", \
            "0.04360645, 0.04956084, 0.06533743, 0.1073255, 0.2192388, 0.5199289, 1.331592", \
            "0.06493449, 0.07369923, 0.0931142, 0.1352072, 0.2470082, 0.5479218, 1.359753", \
            "0.09989627, 0.11284, 0.1415801, 0.1985879, 0.3124308, 0.6129141, 1.424804", \
            "0.1609497, 0.1792591, 0.2209424, 0.3056234, 0.4604683, 0.764673, 1.575445", \
            "0.2778339, 0.3029523, 0.3606878, 0.4817979, 0.711713, 1.113448, 1.92583");
        }
        cell_fall ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01903767, 0.02354349, 0.03506972, 0.06542084, 0.1469227, 0.3669666, 0.9616284", \
            "0.02217024, 0.02679308, 0.03849161, 0.06902486, 0.1506289, 0.370723, 0.9654095", \
            "0.02684425, 0.03281708, 0.04616237, 0.07707649, 0.1589496, 0.3791521, 0.9738971", \
            "0.03087074, 0.03974865, 0.05827546, 0.09487443, 0.1777913, 0.3984326, 0.9933125", \
            "0.02763637, 0.04127935, 0.06960937, 0.1225554, 0.2198159, 0.4422858, 1.037975", \
            "0.003820754, 0.02423631, 0.06686601, 0.1472434, 0.2879054, 0.540955, 1.139605", \
            "-0.07005675, -0.04049489, 0.02179496, 0.1407025, 0.3526512, 0.7129767, 1.368838");
        }
        rise_transition ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.02070996, 0.02878739, 0.05055892, 0.1092876, 0.2678321, 0.6960872, 1.853333", \
            "0.02070937, 0.02878848, 0.050559, 0.1092914, 0.2678253, 0.6960932, 1.8534", \
            "0.0243022, 0.03102107, 0.05091378, 0.1092901, 0.2678218, 0.6960952, 1.853322", \
            "0.03689393, 0.04432089, 0.06086566, 0.1116097, 0.2678297, 0.6960656, 1.85332", \
            "0.05807293, 0.06905427, 0.09196609, 0.1375064, 0.2731259, 0.6960702, 1.853411", \
            "0.0924391, 0.1090669, 0.1441785, 0.2096065, 0.3314463, 0.7043365, 1.853425", \
            "0.1546877, 0.178026, 0.2287043, 0.3281546, 0.5019035, 0.8264424, 1.862185");
        }
        fall_transition ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01199758, 0.01755996, 0.03262567, 0.07331951, 0.1832713, 0.4804451, 1.283621", \
            "0.01273218, 0.01785839, 0.03265119, 0.0733226, 0.183278, 0.4804439, 1.283638", \
            "0.01718078, 0.02214055, 0.03481896, 0.07345208, 0.1832654, 0.4804362, 1.283657", \
            "0.02647046, 0.03217147, 0.04574948, 0.07972115, 0.1836146, 0.4804457, 1.283648", \
            "0.0441132, 0.05183755, 0.06921773, 0.1064052, 0.1975575, 0.4806676, 1.28368", \
            "0.07737741, 0.08738278, 0.111212, 0.1607034, 0.2599753, 0.50787, 1.283638", \
            "0.1419328, 0.154522, 0.1861532, 0.2550734, 0.3882536, 0.6493385, 1.330981");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.03290057, 0.03908211, 0.05507875, 0.09694766, 0.2085713, 0.5091057, 1.32073", \
            "0.03760119, 0.0438312, 0.05992935, 0.1019361, 0.2136667, 0.5142539, 1.3259", \
            "0.04956321, 0.05571267, 0.0717632, 0.1138323, 0.2257043, 0.52639, 1.338083", \
            "0.07462086, 0.08243101, 0.1003041, 0.1420356, 0.2537883, 0.5545525, 1.366276", \
            "0.1153553, 0.1267735, 0.1529218, 0.206851, 0.3195659, 0.6198393, 1.431503", \
            "0.1843051, 0.2006107, 0.2387243, 0.3186175, 0.4690808, 0.7719735, 1.582409", \
            "0.3125904, 0.3348601, 0.3876962, 0.5022807, 0.7253458, 1.121932, 1.933185");
        }
        cell_fall ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.020984, 0.02549769, 0.03702406, 0.0673774, 0.1488808, 0.3689236, 0.9636009", \
            "0.02368559, 0.02827008, 0.03997107, 0.07051073, 0.1521192, 0.37221, 0.9669068", \
            "0.02794238, 0.03322306, 0.04578495, 0.07659103, 0.1584139, 0.3786087, 0.9733484", \
            "0.03197968, 0.03933847, 0.05518378, 0.08941665, 0.1720473, 0.3925452, 0.9873944", \
            "0.02884931, 0.04028425, 0.06424989, 0.1099868, 0.2019818, 0.4240444, 1.019379", \
            "0.00325747, 0.02112884, 0.05828451, 0.1279571, 0.2511691, 0.494537, 1.092309", \
            "-0.07767151, -0.0505826, 0.005949238, 0.1119168, 0.2976464, 0.616493, 1.256891");
        }
        rise_transition ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.02679432, 0.03494093, 0.0567522, 0.1155097, 0.2741585, 0.702586, 1.860108", \
            "0.02678758, 0.0349406, 0.05675478, 0.1155105, 0.2741623, 0.7026, 1.860122", \
            "0.02859411, 0.0359843, 0.05677555, 0.115514, 0.2741632, 0.7025864, 1.860114", \
            "0.04067522, 0.04778109, 0.0647599, 0.117186, 0.2741638, 0.7025814, 1.860112", \
            "0.06316844, 0.07337482, 0.09534883, 0.1409265, 0.2787907, 0.7026035, 1.860053", \
            "0.09932569, 0.1150761, 0.1487894, 0.2128436, 0.3349928, 0.7103505, 1.860058", \
            "0.1602822, 0.1832463, 0.2335357, 0.3321161, 0.5048651, 0.8304461, 1.868546");
        }
        fall_transition ("del_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01199513, 0.01755981, 0.03262816, 0.07332304, 0.1832603, 0.4804452, 1.28358", \
            "0.01228536, 0.01766846, 0.03263353, 0.0733255, 0.1832731, 0.4803957, 1.283674", \
            "0.01525037, 0.02020373, 0.03385672, 0.0734186, 0.1832784, 0.480444, 1.283586", \
            "0.0232882, 0.02822685, 0.04130745, 0.07740308, 0.1836585, 0.4804211, 1.283657", \
            "0.03997111, 0.04620975, 0.06105752, 0.09653806, 0.1930368, 0.4809388, 1.283665", \
            "0.07314584, 0.08081045, 0.09997107, 0.1424237, 0.2382676, 0.5001609, 1.283819", \
            "0.1420081, 0.1500688, 0.1735115, 0.2292361, 0.3450189, 0.6019959, 1.319689");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("pwr_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.006421072, 0.006708228, 0.007092942, 0.007381412, 0.007524852, 0.007580798, 0.007596676", \
            "0.006188269, 0.006395221, 0.0067751, 0.007192129, 0.007456167, 0.007576456, 0.007618167", \
            "0.006081263, 0.006178621, 0.006427654, 0.006859827, 0.007269301, 0.007502128, 0.007598618", \
            "0.006206869, 0.006210989, 0.006277876, 0.006525638, 0.00696168, 0.007338239, 0.007531933", \
            "0.006816843, 0.006716439, 0.006591771, 0.006533847, 0.006707201, 0.007090438, 0.00740519", \
            "0.008657323, 0.008371036, 0.00794271, 0.007452351, 0.007066854, 0.007019971, 0.007264554", \
            "0.01356637, 0.01297713, 0.01196783, 0.01066925, 0.00929465, 0.008142494, 0.007579147");
        }
        fall_power ("pwr_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("-0.0008656335, -0.0007037155, -0.0005302311, -0.0004203778, -0.0003720634, -0.0003530292, -0.0003457758", \
            "-0.00114296, -0.0009649366, -0.0007163695, -0.0005159485, -0.0004119427, -0.0003682844, -0.0003513058", \
            "-0.001353087, -0.001225194, -0.0009779473, -0.0006888712, -0.0004934759, -0.0004014736, -0.0003639533", \
            "-0.001373808, -0.001330464, -0.001194571, -0.000923135, -0.0006394533, -0.000468253, -0.0003908066", \
            "-0.0009823378, -0.001066898, -0.001123279, -0.001052019, -0.0008166166, -0.0005746104, -0.0004387746", \
            "0.0006292158, 0.0002608625, -0.0002269885, -0.0006134557, -0.0007483303, -0.0006380505, -0.0004847406", \
            "0.0053898, 0.004609316, 0.003242617, 0.001645841, 0.0004682961, -0.0001520017, -0.0003299649");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("pwr_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.009528109, 0.00963601, 0.009783221, 0.009908662, 0.009988503, 0.01003929, 0.01006787", \
            "0.009212684, 0.009330203, 0.009533804, 0.009756898, 0.009917645, 0.01000889, 0.01005438", \
            "0.009003918, 0.009076803, 0.009243799, 0.009517304, 0.009780306, 0.009946415, 0.01002861", \
            "0.009036633, 0.009049012, 0.009105419, 0.009279339, 0.009575303, 0.009835162, 0.009980613", \
            "0.009528854, 0.009472697, 0.009387435, 0.009333661, 0.009434811, 0.00968702, 0.009904021", \
            "0.01115268, 0.01098476, 0.01067525, 0.01025327, 0.009871111, 0.009741245, 0.009855614", \
            "0.01560892, 0.01526694, 0.01457345, 0.01347364, 0.01215411, 0.01097371, 0.01030179");
        }
        fall_power ("pwr_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("-0.0007476769, -0.0006155494, -0.00048378, -0.0004022219, -0.000365624, -0.0003513213, -0.000345667", \
            "-0.001006474, -0.000845782, -0.0006378428, -0.0004791631, -0.0003973914, -0.0003633131, -0.0003501724", \
            "-0.0012347, -0.001103808, -0.0008743601, -0.0006255415, -0.0004643857, -0.0003896988, -0.0003594965", \
            "-0.001352945, -0.001276944, -0.001113895, -0.0008497814, -0.0005964739, -0.0004481687, -0.0003825689", \
            "-0.00122624, -0.001231503, -0.00118755, -0.001038756, -0.0007828141, -0.000554234, -0.0004281215", \
            "-0.0001198229, -0.0003651956, -0.0006677474, -0.0008490137, -0.0008295824, -0.0006561849, -0.0004900204", \
            "0.003944693, 0.003277405, 0.002114382, 0.0008143549, -2.160843e-05, -0.0003758951, -0.0004228378");
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power ("pwr_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("0.01209171, 0.01212833, 0.01218356, 0.01224643, 0.0123142, 0.01238629, 0.01245316", \
            "0.01187413, 0.01192881, 0.01202216, 0.01213485, 0.01224003, 0.01233045, 0.01240489", \
            "0.01170321, 0.0117467, 0.01184158, 0.01199366, 0.01215486, 0.01228236, 0.01237418", \
            "0.0117136, 0.01172461, 0.01176491, 0.01187153, 0.01204999, 0.01222346, 0.01234372", \
            "0.01214687, 0.01210736, 0.01204248, 0.01199159, 0.01203343, 0.01217169, 0.01231212", \
            "0.01366322, 0.01353876, 0.0132923, 0.0129227, 0.01255111, 0.01235535, 0.01235439", \
            "0.01800576, 0.01773121, 0.01714956, 0.01616436, 0.01489572, 0.01369742, 0.01293187");
        }
        fall_power ("pwr_7x7_ffbb43ae") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00135151, 0.00365318, 0.00987465, 0.0266914, 0.0721477, 0.195017");
          values ("-0.0007501662, -0.0006163766, -0.0004840484, -0.0004027614, -0.0003661184, -0.0003508589, -0.0003464802", \
            "-0.001006059, -0.0008457193, -0.0006389998, -0.0004798213, -0.0003969158, -0.0003633431, -0.0003499447", \
            "-0.001241164, -0.001106637, -0.0008742472, -0.000625751, -0.0004644433, -0.0003894871, -0.0003593543", \
            "-0.001381175, -0.001298293, -0.001126974, -0.0008550265, -0.0005989462, -0.0004490692, -0.0003830593", \
            "-0.001329922, -0.001313979, -0.001244487, -0.001071623, -0.0007977217, -0.0005596692, -0.0004309761", \
            "-0.0004055605, -0.0005915423, -0.0008278782, -0.0009536972, -0.0008853456, -0.0006797544, -0.0004987646", \
            "0.003518571, 0.002931629, 0.001883689, 0.0006516491, -0.0001415925, -0.0004345571, -0.000443382");
        }
      }
    }
  }
}
