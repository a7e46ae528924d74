library ("palsub_lpflow__ss_n40C_1v28__nominal") {
  technology ("cmos");
  comment : "palsub run of configuration ci, revision 7a41668, seeds 1001,1002";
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
    index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
    index_2 ("0.0005, 0.001303785186, 0.003399711625, 0.00886498731, 0.02311607827, 0.06027680082, 0.157176");
  }
  lu_table_template ("del_1_8_9") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
    index_2 ("0.0005, 0.001025999225, 0.00210534882, 0.004320172517, 0.00886498731, 0.01819094022, 0.03732778115, 0.07659654907, 0.157176");
  }
  lu_table_template ("driver_waveform_template") {
    variable_1 : "input_net_transition";
    variable_2 : "normalized_voltage";
    index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
    index_2 ("0, 0.5, 1");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
    index_2 ("0, 0.5, 1");
    values ("0, 0.008953624041, 0.01790724808", \
            "0, 0.02601663933, 0.05203327866", \
            "0, 0.0755968219, 0.1511936438", \
            "0, 0.2196624787, 0.4393249574", \
            "0, 0.6382755693, 1.276551139", \
            "0, 1.85464402, 3.709288039", \
            "0, 3.621851304, 7.243702609", \
            "0, 5.389058589, 10.77811718");
  }
  cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_2") {
    area : 5.0048;
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0;
      when : "!A";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 5.483613563e-05;
      when : "!A";
    }
    leakage_power () {
      related_pg_pin : "KAPWR";
      value : 1.443734021e-05;
      when : "!A";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 2.747135852e-05;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "KAPWR";
      value : 2.887579065e-05;
      when : "A";
    }
    cell_leakage_power : 6.281031251e-05;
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
      capacitance : 0.001401816406;
      direction : "input";
      fall_capacitance : 0.001400953125;
      max_transition : 6.466871;
      related_ground_pin : "VGND";
      related_power_pin : "KAPWR";
      rise_capacitance : 0.001402679688;
    }
    pin ("X") {
      direction : "output";
      function : "A";
      max_capacitance : 0.157176;
      max_transition : 6.466871;
      power_down_function : "(!KAPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "KAPWR";
      timing () {
        cell_rise ("del_1_8_7") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.1541842, 0.1764907, 0.2312058, 0.3679224, 0.7178185, 1.62683, 3.996261", \
                  "0.1660575, 0.1883616, 0.2430891, 0.3800416, 0.73018, 1.639087, 4.008329", \
                  "0.2007806, 0.2229402, 0.277326, 0.4141984, 0.7649668, 1.674259, 4.043403", \
                  "0.3021949, 0.3240262, 0.3779627, 0.5145689, 0.8658392, 1.776239, 4.145917", \
                  "0.5744524, 0.5968079, 0.6510832, 0.7871035, 1.138182, 2.049181, 4.419907", \
                  "1.218151, 1.242349, 1.297983, 1.434544, 1.785428, 2.695233, 5.066068", \
                  "2.021791, 2.048914, 2.107512, 2.244757, 2.594506, 3.504292, 5.873591", \
                  "2.750634, 2.781562, 2.844372, 2.983219, 3.332076, 4.240321, 6.609214");
        }
        cell_fall ("del_1_8_7") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.3047893, 0.3167343, 0.3398096, 0.3838473, 0.4770238, 0.7041996, 1.293609", \
                  "0.3176205, 0.3296052, 0.3527419, 0.3968505, 0.4900478, 0.7172119, 1.306609", \
                  "0.3569318, 0.3688892, 0.3920057, 0.4361593, 0.5293962, 0.7565391, 1.345906", \
                  "0.4763309, 0.4882613, 0.5112964, 0.5554258, 0.6487413, 0.8759149, 1.465246", \
                  "0.8274338, 0.8392672, 0.8622165, 0.9063969, 0.9999089, 1.227282, 1.81669", \
                  "1.853204, 1.865402, 1.888763, 1.93324, 2.026934, 2.254494, 2.84409", \
                  "3.258119, 3.274701, 3.305422, 3.358311, 3.457304, 3.685364, 4.273603", \
                  "4.576888, 4.597536, 4.634963, 4.697487, 4.804678, 5.034424, 5.622124");
        }
        rise_transition ("del_1_8_7") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.05642002, 0.08285781, 0.1523695, 0.3344408, 0.8096868, 2.049103, 5.281007", \
                  "0.05644809, 0.08286278, 0.1523682, 0.3344396, 0.8096853, 2.0491, 5.280996", \
                  "0.05650901, 0.08285925, 0.1523466, 0.3344707, 0.8096857, 2.049099, 5.280994", \
                  "0.05650482, 0.0829317, 0.1523907, 0.3344586, 0.8096963, 2.049089, 5.280989", \
                  "0.05993884, 0.0857649, 0.1539683, 0.3349004, 0.8098054, 2.049135, 5.28098", \
                  "0.07283218, 0.09714912, 0.1628258, 0.3409605, 0.8130825, 2.049572, 5.281006", \
                  "0.09463121, 0.1165699, 0.177374, 0.3494326, 0.8185655, 2.053023, 5.281356", \
                  "0.1202518, 0.1400833, 0.1956869, 0.3597039, 0.8236413, 2.057009, 5.283222");
        }
        fall_transition ("del_1_8_7") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.04555294, 0.05223169, 0.0683736, 0.1082784, 0.2145287, 0.5082993, 1.291203", \
                  "0.04554792, 0.05222988, 0.06831044, 0.1082295, 0.2145169, 0.508317, 1.291208", \
                  "0.04550936, 0.05216778, 0.0682996, 0.1081978, 0.2145041, 0.508316, 1.29123", \
                  "0.04558249, 0.05223963, 0.06842917, 0.1082459, 0.214499, 0.5082957, 1.291327", \
                  "0.04569303, 0.05248619, 0.0687599, 0.1084869, 0.2145768, 0.5083599, 1.291369", \
                  "0.04957487, 0.05585141, 0.07118416, 0.1098162, 0.2150209, 0.5084483, 1.29145", \
                  "0.07808611, 0.08500076, 0.100342, 0.134429, 0.2293071, 0.5123416, 1.29155", \
                  "0.1054529, 0.112875, 0.1293958, 0.1633716, 0.2495613, 0.5210476, 1.293833");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
  cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
    area : 6.256;
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 2.888023154e-05;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 2.748912209e-05;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.448063891e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.193978498e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.44750878e-05;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.560796185e-05;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.448174913e-05;
      when : "A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.560796185e-05;
      when : "A&SLEEP";
    }
    cell_leakage_power : 5.824063454e-05;
    driver_waveform_fall : "ramp";
    driver_waveform_rise : "ramp";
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
      capacitance : 0.0009149453125;
      direction : "input";
      fall_capacitance : 0.0009150078125;
      max_transition : 6.466871;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0009148828125;
    }
    pin ("SLEEP") {
      capacitance : 0.0008957734375;
      direction : "input";
      fall_capacitance : 0.0008957265625;
      max_transition : 6.466871;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0008958203125;
    }
    pin ("X") {
      direction : "output";
      function : "A|SLEEP";
      max_capacitance : 0.0961404;
      max_transition : 6.466871;
      power_down_function : "(!VPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        cell_rise ("del_1_8_9") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.149171, 0.1681916, 0.1868046, 0.2305694, 0.2734939, 0.4749811, 0.9521415, 2.095033, 4.83973", \
                  "0.1612096, 0.1802061, 0.1987865, 0.2425044, 0.2854314, 0.4872992, 0.9648061, 2.107622, 4.852067", \
                  "0.1958916, 0.2146692, 0.2330353, 0.2763614, 0.3190791, 0.5210111, 0.999595, 2.143199, 4.887662", \
                  "0.2965463, 0.3150629, 0.3332204, 0.3762092, 0.4187135, 0.62037, 1.099694, 2.244858, 4.990381", \
                  "0.5499334, 0.5686056, 0.5868281, 0.6298405, 0.672199, 0.8729487, 1.351949, 2.497796, 5.244852", \
                  "1.150673, 1.169765, 1.188133, 1.231054, 1.273311, 1.47393, 1.952419, 3.097138, 5.844587", \
                  "1.902816, 1.922994, 1.941973, 1.985351, 2.027562, 2.227312, 2.704527, 3.849118, 6.595373", \
                  "2.585002, 2.606987, 2.627086, 2.671632, 2.714081, 2.913114, 3.389074, 4.532471, 7.27821");
        }
        cell_fall ("del_1_8_9") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.9685493, 0.9850922, 0.9987757, 1.025312, 1.046499, 1.118081, 1.228418, 1.418816, 1.803885", \
                  "0.9673993, 0.9839802, 0.9977717, 1.024406, 1.045621, 1.117367, 1.2278, 1.418257, 1.803353", \
                  "0.9884754, 1.004938, 1.018619, 1.045035, 1.06619, 1.137854, 1.248288, 1.438748, 1.823848", \
                  "1.088784, 1.105193, 1.118821, 1.145148, 1.166233, 1.237714, 1.348054, 1.53848, 1.923556", \
                  "1.414999, 1.43141, 1.445032, 1.471327, 1.492398, 1.563717, 1.673999, 1.864431, 2.249514", \
                  "2.382067, 2.398429, 2.412089, 2.438318, 2.459341, 2.530555, 2.640864, 2.831407, 3.216568", \
                  "3.79697, 3.813329, 3.826941, 3.853189, 3.8742, 3.945431, 4.055772, 4.246373, 4.631622", \
                  "5.196956, 5.21518, 5.230248, 5.259011, 5.281773, 5.357145, 5.470174, 5.661755, 6.047059");
        }
        rise_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.0760561, 0.09935422, 0.1227342, 0.1788291, 0.2349813, 0.5049412, 1.153544, 2.711848, 6.455555", \
                  "0.07605554, 0.09942732, 0.1227397, 0.178828, 0.2349789, 0.5049399, 1.153571, 2.711839, 6.455556", \
                  "0.07608447, 0.09937522, 0.1226788, 0.1788137, 0.2350413, 0.5049561, 1.153607, 2.71185, 6.455557", \
                  "0.07613538, 0.09942001, 0.1227756, 0.1788999, 0.2350864, 0.504917, 1.153684, 2.711898, 6.455576", \
                  "0.07903587, 0.1020051, 0.1251458, 0.1805589, 0.2362965, 0.5053795, 1.153581, 2.711898, 6.455595", \
                  "0.08781417, 0.1096789, 0.1319817, 0.1865056, 0.2416737, 0.5099175, 1.155987, 2.711931, 6.455599", \
                  "0.1046173, 0.1244913, 0.1451398, 0.1966851, 0.2500046, 0.514802, 1.160238, 2.714669, 6.455606", \
                  "0.126613, 0.1444541, 0.1630214, 0.2107948, 0.2614033, 0.5206598, 1.163391, 2.717435, 6.457176");
        }
        fall_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1298009, 0.1351874, 0.1401018, 0.1505202, 0.1597404, 0.1961185, 0.2700861, 0.4444886, 0.8939112", \
                  "0.1297503, 0.1350724, 0.139991, 0.1504846, 0.1597074, 0.1960593, 0.2700953, 0.4444778, 0.8939104", \
                  "0.1296407, 0.1350768, 0.1399683, 0.1504149, 0.1595564, 0.1959386, 0.2700595, 0.4445017, 0.8939078", \
                  "0.1295284, 0.1348705, 0.1397992, 0.1503072, 0.1595364, 0.1958998, 0.2700286, 0.4444582, 0.8939117", \
                  "0.1296809, 0.134979, 0.1399756, 0.1503567, 0.1595887, 0.1960872, 0.2701009, 0.4445246, 0.8940256", \
                  "0.1300754, 0.1355192, 0.1403779, 0.1509993, 0.1601712, 0.1967815, 0.2704115, 0.4446093, 0.8940515", \
                  "0.1306396, 0.1360697, 0.1410001, 0.1514228, 0.1607589, 0.1971075, 0.2706472, 0.4446843, 0.8940609", \
                  "0.1528756, 0.1574945, 0.1617814, 0.1708628, 0.178866, 0.2110528, 0.2789765, 0.4483062, 0.8950585");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_1_8_9") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1529627, 0.1719851, 0.1905914, 0.2343431, 0.2772768, 0.4790554, 0.9568951, 2.100547, 4.845803", \
                  "0.164875, 0.1838962, 0.2024901, 0.2462173, 0.2891743, 0.4911861, 0.9691978, 2.112724, 4.857872", \
                  "0.1995894, 0.218413, 0.2368428, 0.2802468, 0.3230051, 0.5250179, 1.00378, 2.147881, 4.893054", \
                  "0.3003569, 0.3190329, 0.3371942, 0.3803071, 0.4228768, 0.6246632, 1.104061, 2.249413, 4.995407", \
                  "0.5570847, 0.5758151, 0.5940181, 0.6371212, 0.6795061, 0.8805343, 1.359706, 2.50573, 5.252999", \
                  "1.165423, 1.184501, 1.202945, 1.245993, 1.288364, 1.489322, 1.968035, 3.11309, 5.860735", \
                  "1.92701, 1.947123, 1.966067, 2.009514, 2.051845, 2.252086, 2.729816, 3.874695, 6.621283", \
                  "2.618472, 2.640156, 2.660087, 2.704527, 2.747051, 2.946672, 3.423334, 4.567239, 7.313298");
        }
        cell_fall ("del_1_8_9") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("1.002002, 1.018527, 1.032247, 1.058692, 1.079869, 1.151448, 1.261788, 1.452175, 1.83723", \
                  "1.006657, 1.023243, 1.037002, 1.063585, 1.084787, 1.156508, 1.266942, 1.457379, 1.842459", \
                  "1.0357, 1.052162, 1.06584, 1.09225, 1.1134, 1.185045, 1.295472, 1.485921, 1.87101", \
                  "1.146717, 1.163125, 1.176761, 1.203076, 1.224153, 1.29563, 1.405961, 1.596383, 1.981454", \
                  "1.487768, 1.504168, 1.517796, 1.544099, 1.565161, 1.636493, 1.74676, 1.93718, 2.322252", \
                  "2.459154, 2.475578, 2.48913, 2.515487, 2.536491, 2.607755, 2.718053, 2.908545, 3.293666", \
                  "3.862588, 3.878987, 3.892677, 3.918945, 3.939996, 4.011281, 4.121651, 4.312231, 4.697431", \
                  "5.251183, 5.268704, 5.283133, 5.310873, 5.332843, 5.406434, 5.518241, 5.70941, 6.094696");
        }
        rise_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.07661598, 0.09998133, 0.1233785, 0.1795308, 0.235707, 0.5057307, 1.15435, 2.712589, 6.456255", \
                  "0.07661541, 0.09997832, 0.123348, 0.179524, 0.2357001, 0.5057109, 1.154361, 2.712629, 6.45626", \
                  "0.07662815, 0.09996047, 0.1233207, 0.1794985, 0.235764, 0.5057503, 1.154393, 2.712615, 6.456252", \
                  "0.07657561, 0.09993703, 0.1233205, 0.1795448, 0.2357347, 0.5056598, 1.154444, 2.712656, 6.456249", \
                  "0.07916905, 0.1021719, 0.1253607, 0.1809002, 0.2367055, 0.5058606, 1.154341, 2.712585, 6.456272", \
                  "0.08738579, 0.1094028, 0.1318559, 0.1865892, 0.241886, 0.5103516, 1.156588, 2.712692, 6.456301", \
                  "0.1027716, 0.1230071, 0.143912, 0.1960759, 0.2497511, 0.5152792, 1.160629, 2.715265, 6.456367", \
                  "0.1228473, 0.14099, 0.1600524, 0.2087458, 0.2599841, 0.5206412, 1.163945, 2.717952, 6.457815");
        }
        fall_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1297817, 0.1351325, 0.1400674, 0.1505125, 0.1597275, 0.1961151, 0.2700671, 0.4444814, 0.8939166", \
                  "0.1297081, 0.1350879, 0.1399687, 0.1504648, 0.1596959, 0.1960409, 0.2700712, 0.4444678, 0.8939107", \
                  "0.1296157, 0.1350747, 0.1398775, 0.1503234, 0.159564, 0.1959292, 0.270038, 0.444479, 0.8939109", \
                  "0.1295331, 0.1348765, 0.1397919, 0.1503073, 0.1595348, 0.1958908, 0.270029, 0.44445, 0.8939158", \
                  "0.1297103, 0.1350394, 0.1400286, 0.1504534, 0.159687, 0.1960185, 0.2700764, 0.4444994, 0.8940346", \
                  "0.129986, 0.1353183, 0.140386, 0.1508256, 0.1601575, 0.1963848, 0.2702683, 0.4445523, 0.8940439", \
                  "0.1303414, 0.1357892, 0.1406066, 0.1512226, 0.1603563, 0.1969038, 0.2704639, 0.4446268, 0.894053", \
                  "0.1422838, 0.1472429, 0.1517806, 0.1613875, 0.1701755, 0.2041507, 0.2748463, 0.446499, 0.8945669");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
