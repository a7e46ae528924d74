library ("palsub_lpflow__ss_n40C_1v28__nominal") {
  technology ("cmos");
  comment : "palsub run of configuration ci, revision f52c90b, seeds 1001,1002";
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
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
  nom_voltage : 1.28;
  operating_conditions ("ss_n40C_1v28") {
    process : 1;
    temperature : -40;
    voltage : 1.28;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "ss_n40C_1v28";
  voltage_map ("VPWR", 1.28);
  voltage_map ("KAPWR", 1.28);
  voltage_map ("VGND", 0);
  voltage_map ("VPB", 1.28);
  voltage_map ("VNB", 0);
  lu_table_template ("del_1_8_7") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
    index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
  }
  lu_table_template ("del_2_8_9") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
    index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
  }
  lu_table_template ("driver_waveform_template") {
    variable_1 : "input_net_transition";
    variable_2 : "normalized_voltage";
    index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
    index_2 ("0, 0.5, 1");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
    index_2 ("0, 0.5, 1");
    values ("0, 0.008953624041, 0.01790724808", \
            "0, 0.02601728499, 0.05203456998", \
            "0, 0.07560057416, 0.1512011483", \
            "0, 0.2196788334, 0.4393576667", \
            "0, 0.6383389327, 1.276677865", \
            "0, 1.854874167, 3.709748334", \
            "0, 3.622367628, 7.244735256", \
            "0, 5.389861089, 10.77972218");
  }
  cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_2") {
    /* Leakage of the kit's plain netlist. It includes the device models' fixed junction current for diffusions given no area or perimeter, see the leakage floor report. */
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0;
      when : "!A";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 5.156763905e-05;
      when : "!A";
    }
    leakage_power () {
      related_pg_pin : "KAPWR";
      value : 1.280087147e-05;
      when : "!A";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 2.581934666e-05;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "KAPWR";
      value : 2.559619183e-05;
      when : "A";
    }
    always_on : "true";
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
    cell_leakage_power : 5.789202451e-05;
    driver_waveform_fall : "ramp";
    driver_waveform_rise : "ramp";
    pg_pin ("KAPWR") {
      pg_type : "backup_power";
      voltage_name : "KAPWR";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pin ("A") {
      capacitance : 0.001402046875;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.00140140625;
      max_transition : 6.467834;
      related_ground_pin : "VGND";
      related_power_pin : "KAPWR";
      rise_capacitance : 0.0014026875;
    }
    pin ("X") {
      direction : "output";
      function : "A";
      max_capacitance : 0.157176;
      max_transition : 6.467834;
      power_down_function : "(!KAPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "KAPWR";
      timing () {
        cell_rise ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.154184, 0.1764905, 0.2312056, 0.3679222, 0.7178195, 1.62683, 3.996261", \
                  "0.1660536, 0.1883568, 0.2430842, 0.3800381, 0.7301794, 1.639086, 4.008327", \
                  "0.200783, 0.2229425, 0.2773281, 0.4142007, 0.7649672, 1.674261, 4.043405", \
                  "0.3022069, 0.3240381, 0.3779748, 0.5145818, 0.8658502, 1.776251, 4.145929", \
                  "0.5744869, 0.5968433, 0.651119, 0.787139, 1.138217, 2.049215, 4.41994", \
                  "1.218263, 1.242462, 1.298096, 1.434657, 1.78554, 2.695345, 5.066183", \
                  "2.021967, 2.049109, 2.107715, 2.244957, 2.59469, 3.504485, 5.873793", \
                  "2.750953, 2.781852, 2.844675, 2.983525, 3.332383, 4.240634, 6.609511");
        }
        cell_fall ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.3048102, 0.3167501, 0.3398264, 0.3838617, 0.4770369, 0.7042136, 1.29362", \
                  "0.3176122, 0.3295946, 0.3527283, 0.396836, 0.4900328, 0.7171966, 1.306592", \
                  "0.3569533, 0.3689107, 0.3920282, 0.436184, 0.5294212, 0.7565646, 1.34593", \
                  "0.4763495, 0.4882816, 0.5113108, 0.5554401, 0.648755, 0.8759285, 1.465261", \
                  "0.827484, 0.8393312, 0.8622801, 0.9064624, 0.9999758, 1.22735, 1.816759", \
                  "1.853399, 1.865595, 1.888955, 1.933432, 2.027126, 2.254685, 2.844283", \
                  "3.25851, 3.275105, 3.305822, 3.358712, 3.457708, 3.685768, 4.274006", \
                  "4.577471, 4.598117, 4.635551, 4.69808, 4.805275, 5.035022, 5.622717");
        }
        rise_transition ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.05642016, 0.08285799, 0.1523695, 0.3344411, 0.8096868, 2.049103, 5.281005", \
                  "0.05644818, 0.08286321, 0.1523679, 0.3344386, 0.8096855, 2.0491, 5.28098", \
                  "0.05650909, 0.08285941, 0.1523467, 0.3344683, 0.8096857, 2.049098, 5.280985", \
                  "0.05650239, 0.08292988, 0.1523771, 0.3344657, 0.8096944, 2.049089, 5.281", \
                  "0.05993971, 0.08576514, 0.1539689, 0.3349025, 0.8098074, 2.049135, 5.280977", \
                  "0.0728348, 0.0971513, 0.1628278, 0.3409625, 0.8130798, 2.049574, 5.281006", \
                  "0.09463402, 0.116563, 0.1774373, 0.3493908, 0.8186088, 2.053021, 5.281373", \
                  "0.1202597, 0.1401825, 0.1958173, 0.3597013, 0.8235904, 2.057026, 5.283215");
        }
        fall_transition ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.04554774, 0.05225584, 0.06837263, 0.1082808, 0.2145303, 0.5082982, 1.291204", \
                  "0.0455442, 0.05223638, 0.0683107, 0.1082294, 0.2145194, 0.5083163, 1.291208", \
                  "0.04550758, 0.05217157, 0.06830047, 0.1082002, 0.2145045, 0.5083145, 1.29123", \
                  "0.0455767, 0.0522723, 0.06840376, 0.1082412, 0.2145149, 0.5082898, 1.291327", \
                  "0.04570341, 0.05251705, 0.06878423, 0.1084809, 0.2145767, 0.5083572, 1.291365", \
                  "0.04956896, 0.05582973, 0.07116684, 0.1098191, 0.2150245, 0.5084511, 1.291447", \
                  "0.07812307, 0.08497212, 0.100317, 0.1344382, 0.2293096, 0.5123452, 1.291551", \
                  "0.1054664, 0.1128931, 0.1294162, 0.1633859, 0.2495756, 0.5210471, 1.29386");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
  cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
    /* Leakage of the kit's plain netlist. It includes the device models' fixed junction current for diffusions given no area or perimeter, see the leakage floor report. */
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 2.560618384e-05;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 2.582378755e-05;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.284750084e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 3.852029806e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.28408395e-05;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.397815445e-05;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.284750084e-05;
      when : "A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.391154107e-05;
      when : "A&SLEEP";
    }
    area : 6.256;
    cell_footprint : "sky130_fd_sc_hd__inputiso1p";
    cell_leakage_power : 5.409395154e-05;
    driver_waveform_fall : "ramp";
    driver_waveform_rise : "ramp";
    is_isolation_cell : "true";
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pin ("A") {
      capacitance : 0.0009148828125;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0009148984375;
      isolation_cell_data_pin : "true";
      max_transition : 6.467834;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0009148671875;
    }
    pin ("SLEEP") {
      capacitance : 0.000895703125;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0008956015625;
      isolation_cell_enable_pin : "true";
      max_transition : 6.467834;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0008958046875;
    }
    pin ("X") {
      direction : "output";
      function : "A|SLEEP";
      max_capacitance : 0.0961404;
      max_transition : 6.467834;
      power_down_function : "(!VPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        cell_rise ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1491709, 0.1681916, 0.1868053, 0.2305622, 0.2734904, 0.474981, 0.9521402, 2.095053, 4.83973", \
                  "0.1612113, 0.1802057, 0.1987887, 0.2425046, 0.2854344, 0.4872993, 0.9648077, 2.107623, 4.852067", \
                  "0.195909, 0.214669, 0.233028, 0.2763698, 0.3190849, 0.5210155, 0.9996, 2.143181, 4.887667", \
                  "0.2965456, 0.3150728, 0.333226, 0.3762172, 0.4187242, 0.6203773, 1.099703, 2.244864, 4.990388", \
                  "0.5500327, 0.5687137, 0.5868534, 0.6298688, 0.672227, 0.8729588, 1.35197, 2.49782, 5.244878", \
                  "1.150807, 1.16986, 1.188255, 1.231177, 1.273434, 1.474054, 1.952529, 3.097262, 5.84471", \
                  "1.903004, 1.923205, 1.942181, 1.98555, 2.027757, 2.227497, 2.704682, 3.849314, 6.595568", \
                  "2.585298, 2.607285, 2.627384, 2.67193, 2.714379, 2.913414, 3.389374, 4.53277, 7.278509");
        }
        cell_fall ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.968538, 0.9850948, 0.9987955, 1.025342, 1.046509, 1.118098, 1.228439, 1.418838, 1.803906", \
                  "0.967393, 0.9839581, 0.9977829, 1.024415, 1.045635, 1.117386, 1.227828, 1.418279, 1.803375", \
                  "0.9884996, 1.004968, 1.018652, 1.045076, 1.066233, 1.137903, 1.248337, 1.438795, 1.823895", \
                  "1.088777, 1.105187, 1.11882, 1.145142, 1.166227, 1.237704, 1.348045, 1.538472, 1.923548", \
                  "1.415071, 1.431479, 1.445107, 1.471419, 1.492472, 1.563785, 1.674066, 1.864501, 2.249581", \
                  "2.382264, 2.398673, 2.412212, 2.438533, 2.459522, 2.530747, 2.641058, 2.831603, 3.216765", \
                  "3.797366, 3.813715, 3.827367, 3.853598, 3.874628, 3.945852, 4.056194, 4.246799, 4.632043", \
                  "5.197525, 5.215837, 5.23089, 5.259698, 5.28239, 5.35777, 5.470807, 5.662386, 6.047691");
        }
        rise_transition ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.0760526, 0.09936822, 0.1227475, 0.1788315, 0.2349803, 0.5049548, 1.153563, 2.711844, 6.455557", \
                  "0.07606384, 0.09941326, 0.1227472, 0.1788316, 0.2349769, 0.5049364, 1.153547, 2.711845, 6.455553", \
                  "0.07614237, 0.09939067, 0.1226989, 0.178809, 0.235042, 0.5049792, 1.153554, 2.711855, 6.455549", \
                  "0.07614012, 0.09940627, 0.1227529, 0.1788973, 0.2350699, 0.5049158, 1.153644, 2.711891, 6.45557", \
                  "0.07904995, 0.1020199, 0.1251579, 0.1805569, 0.2362092, 0.5054776, 1.153577, 2.711909, 6.455595", \
                  "0.08781411, 0.1096734, 0.131985, 0.1865089, 0.241679, 0.5099464, 1.155986, 2.711915, 6.4556", \
                  "0.1046098, 0.1245354, 0.1451785, 0.196744, 0.2500412, 0.5148297, 1.160194, 2.714659, 6.455607", \
                  "0.1266262, 0.1444593, 0.1630225, 0.2107992, 0.261411, 0.5206629, 1.163391, 2.717436, 6.457175");
        }
        fall_transition ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1297919, 0.1351368, 0.1400265, 0.1505216, 0.1597353, 0.1960458, 0.2700877, 0.444484, 0.8939128", \
                  "0.1297352, 0.135076, 0.1399948, 0.1504828, 0.1597013, 0.1960133, 0.2700939, 0.4444738, 0.8939093", \
                  "0.1296402, 0.135095, 0.1398964, 0.150391, 0.159551, 0.1959278, 0.270049, 0.4444958, 0.8939046", \
                  "0.1295299, 0.1348746, 0.1397993, 0.1503102, 0.1595386, 0.1959032, 0.2700249, 0.4444594, 0.8939152", \
                  "0.129735, 0.1350536, 0.1400126, 0.1504833, 0.1596965, 0.1960247, 0.2700995, 0.4445131, 0.8940398", \
                  "0.130061, 0.1354115, 0.1404895, 0.1509764, 0.1603247, 0.1966055, 0.2704072, 0.4446015, 0.8940499", \
                  "0.1306486, 0.1361001, 0.1409316, 0.1515433, 0.1606834, 0.197165, 0.2706416, 0.4446896, 0.8940606", \
                  "0.1530152, 0.1575727, 0.1616492, 0.1706038, 0.1788353, 0.2108858, 0.2789915, 0.4483132, 0.8950573");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1529638, 0.1719872, 0.1905941, 0.2343464, 0.2772804, 0.4790586, 0.9568976, 2.100533, 4.845801", \
                  "0.164871, 0.183891, 0.2024839, 0.2462101, 0.289167, 0.4911804, 0.9691947, 2.112747, 4.857871", \
                  "0.1995949, 0.2184176, 0.236847, 0.28025, 0.3230077, 0.5250204, 1.003783, 2.147893, 4.893058", \
                  "0.3003682, 0.3190442, 0.3372055, 0.3803184, 0.4228881, 0.6246745, 1.104074, 2.249412, 4.995418", \
                  "0.5571032, 0.5758291, 0.594054, 0.637159, 0.6795452, 0.880592, 1.359778, 2.505768, 5.253036", \
                  "1.165528, 1.184625, 1.203043, 1.246091, 1.288461, 1.489431, 1.968167, 3.11319, 5.860834", \
                  "1.927213, 1.947328, 1.966272, 2.009717, 2.052047, 2.252288, 2.730018, 3.874901, 6.621494", \
                  "2.618764, 2.640453, 2.660385, 2.704828, 2.747351, 2.946973, 3.42364, 4.567539, 7.313596");
        }
        cell_fall ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("1.002008, 1.018533, 1.032242, 1.058666, 1.079874, 1.151444, 1.261783, 1.45217, 1.837227", \
                  "1.006604, 1.023175, 1.036965, 1.063534, 1.084732, 1.156451, 1.26688, 1.457316, 1.842396", \
                  "1.035706, 1.052166, 1.065847, 1.092253, 1.113396, 1.185038, 1.295464, 1.485915, 1.871002", \
                  "1.146732, 1.163141, 1.176778, 1.203094, 1.224171, 1.295647, 1.405981, 1.596402, 1.981473", \
                  "1.487799, 1.504215, 1.51783, 1.544115, 1.565199, 1.636532, 1.746801, 1.937222, 2.322293", \
                  "2.459339, 2.475702, 2.489301, 2.515629, 2.536653, 2.607915, 2.718213, 2.908701, 3.293822", \
                  "3.863002, 3.879408, 3.893076, 3.919348, 3.940392, 4.011686, 4.122057, 4.312641, 4.69784", \
                  "5.251796, 5.269303, 5.283814, 5.311477, 5.333471, 5.407068, 5.518872, 5.710039, 6.095325");
        }
        rise_transition ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.07661596, 0.09998147, 0.1233784, 0.1795308, 0.235707, 0.5057305, 1.15434, 2.71261, 6.456257", \
                  "0.07661593, 0.09997868, 0.1233479, 0.179524, 0.2357002, 0.5057112, 1.154342, 2.712632, 6.456261", \
                  "0.07662795, 0.09996088, 0.1233205, 0.1794984, 0.2357641, 0.5057506, 1.154379, 2.712599, 6.456257", \
                  "0.07657559, 0.09993702, 0.1233205, 0.1795448, 0.2357347, 0.5056602, 1.15446, 2.712639, 6.456253", \
                  "0.07915271, 0.102195, 0.1253256, 0.1808754, 0.2367221, 0.5060976, 1.15434, 2.712632, 6.45628", \
                  "0.08738527, 0.1094315, 0.1318718, 0.1865944, 0.2419128, 0.5105022, 1.156488, 2.712687, 6.456303", \
                  "0.1027698, 0.1230107, 0.1439195, 0.1960819, 0.249755, 0.515279, 1.160605, 2.715251, 6.456367", \
                  "0.1228678, 0.1410467, 0.1600724, 0.2087692, 0.2599719, 0.5206294, 1.163999, 2.717956, 6.45781");
        }
        fall_transition ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1297877, 0.1351413, 0.1400497, 0.1505071, 0.1597211, 0.1961292, 0.2700657, 0.4444803, 0.8939142", \
                  "0.1297365, 0.1351829, 0.139955, 0.1504571, 0.1596952, 0.1960269, 0.2700754, 0.4444657, 0.893909", \
                  "0.1296071, 0.1350357, 0.1399646, 0.1503279, 0.1595629, 0.1959344, 0.2700388, 0.4444759, 0.8939066", \
                  "0.1295334, 0.1348763, 0.1397932, 0.150307, 0.1595321, 0.1958844, 0.2700306, 0.4444514, 0.8939166", \
                  "0.1296915, 0.1350366, 0.1400005, 0.1503687, 0.1596289, 0.1960653, 0.2700674, 0.4444887, 0.8940341", \
                  "0.1299654, 0.1353895, 0.1403812, 0.1509173, 0.1601638, 0.1962974, 0.2702738, 0.4445536, 0.8940442", \
                  "0.1303163, 0.1357623, 0.1406441, 0.1511707, 0.1603986, 0.19685, 0.2704658, 0.4446112, 0.8940494", \
                  "0.1422368, 0.1472175, 0.1516276, 0.1614425, 0.1700184, 0.2042123, 0.2748437, 0.4464988, 0.8945652");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
