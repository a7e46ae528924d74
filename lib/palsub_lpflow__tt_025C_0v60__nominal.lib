library ("palsub_lpflow__tt_025C_0v60__nominal") {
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
  nom_temperature : 25;
  nom_voltage : 0.6;
  operating_conditions ("tt_025C_0v60") {
    process : 1;
    temperature : 25;
    voltage : 0.6;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_025C_0v60";
  voltage_map ("VPWR", 0.6);
  voltage_map ("KAPWR", 0.6);
  voltage_map ("VGND", 0);
  voltage_map ("VPB", 0.6);
  voltage_map ("VNB", 0);
  lu_table_template ("del_1_12_11") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
    index_2 ("0.0005, 0.0008886108815, 0.001579258598, 0.002806692749, 0.004988115436, 0.00886498731, 0.01575504838, 0.02800021485, 0.04976259121, 0.08843916008, 0.157176");
  }
  lu_table_template ("del_1_12_13") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
    index_2 ("0.0005, 0.0008073986582, 0.001303785186, 0.00210534882, 0.003399711625, 0.005489845208, 0.00886498731, 0.01431515772, 0.02311607827, 0.03732778115, 0.06027680082, 0.09733481621, 0.157176");
  }
  lu_table_template ("driver_waveform_template") {
    variable_1 : "input_net_transition";
    variable_2 : "normalized_voltage";
    index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
    index_2 ("0, 0.5, 1");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
    index_2 ("0, 0.5, 1");
    values ("0, 3.000136345, 6.00027269", \
            "0, 9.340090065, 18.68018013", \
            "0, 29.07777261, 58.15554521", \
            "0, 90.52555744, 181.0511149", \
            "0, 281.8261447, 563.6522894", \
            "0, 579.6067301, 1159.21346", \
            "0, 728.4970228, 1456.994046", \
            "0, 877.3873155, 1754.774631", \
            "0, 1109.151573, 2218.303146", \
            "0, 1340.91583, 2681.83166", \
            "0, 1804.444345, 3608.888689", \
            "0, 2731.501374, 5463.002748");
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
      value : 1.272315586e-05;
      when : "!A";
    }
    leakage_power () {
      related_pg_pin : "KAPWR";
      value : 1.234169017e-05;
      when : "!A";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 6.371986272e-06;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "KAPWR";
      value : 2.233057489e-05;
      when : "A";
    }
    cell_leakage_power : 2.68837036e-05;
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
      capacitance : 0.0011628775;
      direction : "input";
      fall_capacitance : 0.001162311667;
      max_transition : 3277.802;
      related_ground_pin : "VGND";
      related_power_pin : "KAPWR";
      rise_capacitance : 0.001163443333;
    }
    pin ("X") {
      direction : "output";
      function : "A";
      max_capacitance : 0.157176;
      max_transition : 3277.802;
      power_down_function : "(!KAPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "KAPWR";
      timing () {
        cell_rise ("del_1_12_11") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
          values ("51.74348, 54.1773, 56.58445, 61.34304, 85.55436, 147.4288, 227.5445, 307.5412, 516.0397, 724.5486, 1812.062", \
                  "57.19999, 59.63067, 62.02707, 66.77589, 90.97316, 152.8684, 233.0567, 313.1057, 521.6508, 730.1606, 1817.616", \
                  "74.17124, 76.57926, 78.96167, 83.6981, 107.8015, 169.6654, 249.9016, 330.0037, 538.6765, 747.2807, 1834.775", \
                  "127.0036, 129.3555, 131.7784, 136.4574, 160.4787, 222.3497, 302.6236, 382.7418, 591.5057, 800.1654, 1887.891", \
                  "288.9302, 291.3262, 293.6483, 298.3442, 322.2659, 384.0949, 464.3617, 544.4996, 753.2609, 961.9587, 2049.847", \
                  "516.4967, 518.9375, 521.3313, 526.0079, 549.6819, 610.7523, 690.5774, 770.541, 979.1566, 1187.779, 2275.616", \
                  "622.1127, 624.6444, 627.1245, 631.9148, 655.7059, 716.6765, 796.1559, 875.9511, 1084.407, 1292.908, 2380.633", \
                  "723.6165, 726.302, 728.8747, 733.8187, 757.858, 818.7755, 898.126, 977.6551, 1185.807, 1394.247, 2481.831", \
                  "875.1017, 878.064, 880.8642, 886.1431, 910.8028, 971.7657, 1050.953, 1130.257, 1337.907, 1546.132, 2633.382", \
                  "1020.008, 1023.303, 1026.372, 1032.074, 1057.665, 1118.819, 1197.891, 1277.113, 1484.24, 1692.18, 2779.034", \
                  "1294.296, 1298.299, 1301.997, 1308.705, 1336.873, 1398.948, 1477.95, 1556.981, 1763.559, 1970.844, 3056.565", \
                  "1797.089, 1802.731, 1807.751, 1816.824, 1851.775, 1918.027, 1997.43, 2076.302, 2282.128, 2488.653, 3571.604");
        }
        cell_fall ("del_1_12_11") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
          values ("142.7456, 144.2285, 145.5792, 147.9788, 157.0399, 172.1561, 187.7185, 202.1444, 238.5107, 274.4419, 460.9097", \
                  "147.8163, 149.3034, 150.6521, 153.0481, 162.0662, 177.1813, 192.7458, 207.1713, 243.5351, 279.4636, 465.9265", \
                  "163.771, 165.2504, 166.5964, 168.9857, 178.0205, 193.1654, 208.7409, 223.1706, 259.5357, 295.4625, 481.9231", \
                  "214.9239, 216.3974, 217.738, 220.1162, 229.1184, 244.263, 259.8527, 274.2928, 310.6694, 346.6001, 533.0598", \
                  "374.3784, 375.8632, 377.2072, 379.606, 388.6812, 403.8713, 419.4836, 433.9364, 470.3369, 506.2825, 692.7593", \
                  "623.4199, 624.9211, 626.2891, 628.7189, 637.8798, 653.1306, 668.7602, 683.2212, 719.6352, 755.5883, 942.0901", \
                  "747.7063, 749.2398, 750.635, 753.1042, 762.3648, 777.6833, 793.33, 807.7956, 844.2092, 880.1644, 1066.674", \
                  "870.4728, 872.1839, 873.7137, 876.4118, 886.1778, 901.7476, 917.4175, 931.871, 968.2568, 1004.198, 1190.692", \
                  "1054.305, 1056.413, 1058.309, 1061.618, 1073.402, 1090.937, 1107.206, 1121.691, 1157.813, 1193.586, 1379.814", \
                  "1230.551, 1233.068, 1235.301, 1239.213, 1253.042, 1272.893, 1290.321, 1305.331, 1341.754, 1377.24, 1562.752", \
                  "1565.628, 1568.888, 1571.842, 1576.979, 1594.879, 1619.542, 1639.608, 1655.865, 1693.49, 1729.346, 1913.677", \
                  "2185.808, 2190.744, 2195.028, 2202.591, 2228.594, 2263.198, 2289.273, 2308.701, 2349.883, 2386.942, 2572.064");
        }
        rise_transition ("del_1_12_11") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
          values ("27.02421, 30.3992, 33.78196, 40.55557, 75.98513, 168.5099, 289.173, 409.8453, 724.5283, 1039.207, 2680.352", \
                  "27.02256, 30.39881, 33.7822, 40.55538, 75.98259, 168.5089, 289.1915, 409.8451, 724.5252, 1039.207, 2680.349", \
                  "27.03696, 30.39211, 33.75365, 40.53473, 75.97294, 168.5093, 289.1736, 409.8454, 724.5409, 1039.207, 2680.346", \
                  "27.04912, 30.40031, 33.69996, 40.49486, 75.94849, 168.4914, 289.1553, 409.8394, 724.5121, 1039.206, 2680.339", \
                  "27.3224, 30.51166, 33.8348, 40.57866, 75.96125, 168.5804, 289.1134, 409.8017, 724.5121, 1039.199, 2680.351", \
                  "32.08276, 34.93566, 37.94082, 44.07574, 77.64576, 168.8738, 289.2297, 409.852, 724.5308, 1039.217, 2680.341", \
                  "35.36136, 38.07505, 40.8746, 46.72747, 79.44008, 169.5876, 289.5257, 409.9859, 724.5231, 1039.232, 2680.339", \
                  "38.95044, 41.51874, 44.20343, 49.80027, 81.51318, 170.7651, 289.985, 410.2075, 724.5342, 1039.198, 2680.333", \
                  "45.1442, 47.52723, 49.96539, 55.18621, 85.33768, 172.8711, 291.1987, 410.9413, 724.7931, 1039.201, 2680.337", \
                  "51.81486, 54.01952, 56.33168, 61.12612, 89.78623, 175.4802, 292.8538, 412.0287, 725.1743, 1039.411, 2680.346", \
                  "65.86307, 67.95952, 70.03756, 74.31639, 100.2487, 181.6954, 297.0178, 415.0902, 726.6765, 1040.165, 2680.33", \
                  "95.35425, 97.3374, 99.31502, 103.2266, 125.2375, 198.2115, 307.9779, 423.5752, 731.8426, 1043.437, 2680.714");
        }
        fall_transition ("del_1_12_11") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
          values ("28.42557, 29.07012, 29.68676, 30.83247, 35.9629, 49.01794, 67.5409, 87.18748, 140.6374, 195.2313, 482.732", \
                  "28.39997, 29.05513, 29.65028, 30.80988, 35.92004, 48.94983, 67.53002, 87.20354, 140.6409, 195.2339, 482.7324", \
                  "28.33967, 28.99792, 29.61484, 30.76415, 35.89997, 48.93455, 67.51206, 87.19471, 140.6376, 195.2313, 482.7325", \
                  "28.33024, 28.99358, 29.60445, 30.7639, 35.93425, 48.95389, 67.51666, 87.19783, 140.6329, 195.2356, 482.7377", \
                  "28.54318, 29.22072, 29.80997, 31.00814, 36.11449, 49.07554, 67.55706, 87.2078, 140.638, 195.2306, 482.7289", \
                  "28.7985, 29.43307, 30.04806, 31.21353, 36.27454, 49.17522, 67.61421, 87.22108, 140.6418, 195.2305, 482.7297", \
                  "29.47011, 30.11451, 30.66489, 31.75117, 36.57958, 49.30384, 67.6711, 87.26894, 140.6556, 195.2368, 482.7293", \
                  "33.03962, 33.52115, 33.92551, 34.72233, 38.63516, 50.18548, 68.08881, 87.49932, 140.7177, 195.2716, 482.7288", \
                  "41.0251, 41.44662, 41.90202, 42.69017, 46.10093, 55.70784, 71.62354, 89.77195, 141.5392, 195.5547, 482.7306", \
                  "48.82793, 49.35122, 49.8353, 50.67348, 54.09201, 62.97237, 77.6106, 94.54363, 144.0835, 197.0285, 482.7732", \
                  "64.75533, 65.33726, 65.98258, 66.92457, 70.37151, 78.24502, 90.93798, 106.2456, 152.5992, 203.0395, 484.2169", \
                  "96.42972, 97.02173, 97.5188, 98.95908, 102.716, 109.4914, 119.5992, 132.1597, 173.0644, 220.0902, 491.808");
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
      value : 2.232901364e-05;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 6.365741267e-06;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 2.413928432e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 1.884326029e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 2.423920439e-05;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 6.369904604e-06;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 2.366050064e-05;
      when : "A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 6.902811656e-06;
      when : "A&SLEEP";
    }
    cell_leakage_power : 3.32124302e-05;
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
      capacitance : 0.0007693666667;
      direction : "input";
      fall_capacitance : 0.0007674;
      max_transition : 3277.802;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0007713333333;
    }
    pin ("SLEEP") {
      capacitance : 0.000753165;
      direction : "input";
      fall_capacitance : 0.0007510966667;
      max_transition : 3277.802;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0007552333333;
    }
    pin ("X") {
      direction : "output";
      function : "A|SLEEP";
      max_capacitance : 0.0961404;
      max_transition : 3277.802;
      power_down_function : "(!VPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        cell_rise ("del_1_12_13") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("53.94077, 58.1406, 62.2971, 70.51244, 89.97679, 109.2275, 155.1004, 200.7359, 310.0379, 419.2088, 681.3409, 943.4809, 2203.167", \
                  "59.37234, 63.56323, 67.70959, 75.91244, 95.33235, 114.5644, 160.4267, 206.1005, 315.5046, 424.7531, 686.9956, 949.1656, 2208.796", \
                  "76.21257, 80.3732, 84.48615, 92.62847, 111.9815, 131.1655, 177.0175, 222.6786, 332.1492, 441.4715, 703.8902, 966.1672, 2226.011", \
                  "128.8456, 132.9296, 137.0837, 145.2043, 164.4576, 183.6419, 229.4924, 275.1899, 384.6745, 494.0452, 756.5594, 1018.908, 2279.045", \
                  "284.9041, 288.9984, 293.0652, 301.1248, 320.2657, 339.3957, 385.1756, 430.8486, 540.3331, 649.6811, 912.1945, 1174.598, 2434.895", \
                  "498.993, 503.0832, 507.1283, 515.1984, 534.1068, 553.0409, 598.3801, 643.7421, 752.8964, 862.1204, 1124.5, 1386.84, 2647.071", \
                  "598.0479, 602.2194, 606.3121, 614.3687, 633.3261, 652.2241, 697.5076, 742.7458, 851.6167, 960.6994, 1222.931, 1485.211, 2745.369", \
                  "693.2161, 697.4329, 701.6011, 709.7235, 728.7365, 747.6221, 792.8329, 838.021, 946.651, 1055.559, 1317.611, 1579.812, 2839.854", \
                  "835.0272, 839.4805, 843.7598, 852.0667, 871.2693, 890.1624, 935.3236, 980.4293, 1088.855, 1197.477, 1459.186, 1721.204, 2981.006", \
                  "970.4752, 975.1971, 979.6984, 988.2764, 1007.779, 1026.757, 1071.918, 1116.947, 1225.246, 1333.678, 1594.936, 1856.778, 3116.264", \
                  "1226.18, 1231.627, 1236.681, 1246.079, 1266.598, 1285.908, 1331.226, 1376.23, 1484.278, 1592.476, 1853.099, 2114.403, 3373.059", \
                  "1692.495, 1699.586, 1706.13, 1717.74, 1741.523, 1762.446, 1809.03, 1854.245, 1962.125, 2069.995, 2329.733, 2590.206, 3846.66");
        }
        cell_fall ("del_1_12_13") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("291.4541, 294.4039, 297.0088, 301.4668, 309.6768, 315.929, 327.0848, 335.5978, 351.59, 364.7715, 392.1765, 417.2726, 531.6194", \
                  "294.1336, 297.0851, 299.7054, 304.1672, 312.3967, 318.632, 329.784, 338.3014, 354.2996, 367.4847, 394.8932, 419.9902, 534.3398", \
                  "306.5744, 309.5233, 312.1238, 316.5779, 324.7821, 331.0114, 342.1679, 350.6887, 366.6916, 379.8781, 407.2877, 432.3851, 546.7346", \
                  "350.7188, 353.6669, 356.2684, 360.7201, 368.9166, 375.1381, 386.2853, 394.8013, 410.8017, 423.9884, 451.4001, 476.4972, 590.8476", \
                  "494.6491, 497.5922, 500.1907, 504.6335, 512.8206, 519.0421, 530.1923, 538.7023, 554.702, 567.8917, 595.3105, 620.4124, 734.7654", \
                  "720.3768, 723.3391, 725.9273, 730.3975, 738.583, 744.8092, 755.9356, 764.4548, 780.4597, 793.6541, 821.0794, 846.1866, 960.546", \
                  "833.8742, 836.8159, 839.411, 843.8639, 852.0614, 858.2891, 869.4552, 877.9733, 893.9822, 907.1764, 934.6021, 959.7104, 1074.08", \
                  "947.8454, 950.791, 953.3707, 957.848, 966.0533, 972.2835, 983.456, 991.9769, 1007.989, 1021.184, 1048.611, 1073.72, 1188.091", \
                  "1125.365, 1128.407, 1131.055, 1135.613, 1143.928, 1150.246, 1161.463, 1170.009, 1186.046, 1199.252, 1226.685, 1251.794, 1366.159", \
                  "1298.888, 1302.343, 1305.379, 1310.461, 1319.695, 1326.518, 1338.443, 1347.312, 1363.639, 1376.935, 1404.415, 1429.517, 1543.83", \
                  "1628.153, 1632.462, 1636.292, 1642.618, 1654.13, 1662.552, 1676.966, 1687.372, 1705.78, 1720.178, 1748.924, 1774.538, 1888.789", \
                  "2234.51, 2240.534, 2245.904, 2254.834, 2270.903, 2282.592, 2302.281, 2316.149, 2339.521, 2356.685, 2388.816, 2416.012, 2532.363");
        }
        rise_transition ("del_1_12_13") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("38.0498, 43.98071, 49.91263, 61.77454, 90.28859, 118.8045, 187.3463, 255.9008, 420.5607, 585.2729, 980.8945, 1376.543, 3277.598", \
                  "38.06275, 43.99436, 49.91662, 61.77262, 90.28044, 118.8039, 187.3474, 255.8822, 420.5621, 585.266, 980.8921, 1376.544, 3277.597", \
                  "38.03066, 43.93096, 49.87561, 61.73197, 90.26209, 118.8326, 187.3437, 255.9188, 420.5635, 585.2518, 980.893, 1376.547, 3277.595", \
                  "37.88554, 43.8947, 49.74674, 61.67161, 90.24043, 118.7622, 187.3392, 255.8663, 420.5737, 585.2602, 980.8861, 1376.545, 3277.588", \
                  "38.50962, 44.17151, 50.00427, 61.80991, 90.2832, 118.7768, 187.3113, 255.883, 420.5321, 585.2331, 980.8845, 1376.532, 3277.591", \
                  "42.03336, 47.47563, 53.04228, 64.33663, 91.96505, 119.9629, 187.8114, 256.1342, 420.5929, 585.2582, 980.9013, 1376.571, 3277.592", \
                  "44.54458, 49.79265, 55.19902, 66.24627, 93.47707, 121.193, 188.5408, 256.6053, 420.8102, 585.2982, 980.9074, 1376.542, 3277.589", \
                  "47.5627, 52.53655, 57.7169, 68.45393, 95.21036, 122.6239, 189.6052, 257.2751, 421.1116, 585.4626, 980.9176, 1376.55, 3277.595", \
                  "52.67079, 57.37867, 62.27281, 72.52996, 98.38372, 125.2754, 191.5381, 258.7517, 421.8901, 585.9651, 981.0132, 1376.535, 3277.591", \
                  "58.35921, 62.83636, 67.48829, 77.20294, 102.1186, 128.3544, 193.7445, 260.6179, 422.9687, 586.605, 981.3197, 1376.636, 3277.591", \
                  "71.08294, 75.15064, 79.29838, 88.07459, 111.0913, 135.9273, 199.2473, 264.8687, 425.9523, 588.7257, 982.2576, 1377.136, 3277.574", \
                  "99.22846, 102.8027, 106.3602, 113.8025, 133.6042, 155.592, 213.8538, 276.5269, 433.8706, 594.9294, 985.894, 1379.366, 3277.83");
        }
        fall_transition ("del_1_12_13") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("47.04604, 47.85369, 48.59806, 49.94215, 52.46535, 54.66444, 59.589, 64.44748, 76.40333, 88.83853, 120.5079, 153.7781, 322.216", \
                  "47.03881, 47.82041, 48.52764, 49.82042, 52.41308, 54.64262, 59.58307, 64.39079, 76.34848, 88.83944, 120.5065, 153.7774, 322.2123", \
                  "46.90378, 47.699, 48.45204, 49.72523, 52.34229, 54.57301, 59.50951, 64.35635, 76.3233, 88.81129, 120.4903, 153.7682, 322.2118", \
                  "46.80411, 47.62913, 48.37627, 49.68609, 52.28906, 54.52582, 59.4702, 64.32553, 76.29847, 88.79056, 120.4765, 153.7598, 322.2092", \
                  "46.88871, 47.68621, 48.47102, 49.78798, 52.41307, 54.64519, 59.59303, 64.45002, 76.37827, 88.83346, 120.4977, 153.7808, 322.2273", \
                  "47.31547, 48.12078, 48.8097, 50.20768, 52.80217, 54.96972, 59.89566, 64.67378, 76.52151, 88.94291, 120.561, 153.8093, 322.218", \
                  "47.10752, 47.94273, 48.69914, 50.00218, 52.60558, 54.82349, 59.71543, 64.52946, 76.41755, 88.86262, 120.5087, 153.7819, 322.2128", \
                  "47.28233, 48.11359, 48.86025, 50.14263, 52.7134, 54.91144, 59.77535, 64.57151, 76.44378, 88.87817, 120.5191, 153.7779, 322.2166", \
                  "49.43818, 49.98298, 50.62501, 51.658, 53.80504, 55.79141, 60.43072, 65.07489, 76.75636, 89.08036, 120.6218, 153.8423, 322.2177", \
                  "56.27656, 56.78298, 57.17993, 57.93856, 59.41525, 60.91676, 64.38871, 68.32891, 78.89594, 90.57817, 121.3697, 154.2728, 322.2661", \
                  "71.45805, 71.95197, 72.3917, 73.14653, 74.52745, 75.71534, 78.40302, 81.54983, 90.27403, 100.5666, 128.9582, 159.9977, 324.0988", \
                  "102.495, 103.2579, 103.6705, 103.9748, 105.4892, 106.4899, 108.3612, 110.3327, 116.4991, 124.4743, 148.7903, 177.1907, 334.4102");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_1_12_13") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("54.74607, 58.95434, 63.11548, 71.34636, 90.83218, 110.0975, 155.9811, 201.6374, 310.9881, 420.1985, 682.4292, 944.6359, 2204.498", \
                  "60.1639, 64.3657, 68.51959, 76.73828, 96.18422, 115.438, 161.3282, 207.0259, 316.4613, 425.7265, 688.0278, 950.2407, 2210.051", \
                  "77.00225, 81.17538, 85.29949, 93.46703, 112.859, 132.072, 177.952, 223.6474, 333.1683, 442.5006, 704.9502, 967.2586, 2227.202", \
                  "129.5607, 133.7833, 137.8269, 145.9641, 165.3161, 184.5367, 230.4254, 276.1259, 385.6713, 495.0691, 757.6292, 1020.009, 2280.224", \
                  "286.5336, 290.622, 294.7147, 302.8179, 321.985, 341.1484, 386.9768, 432.653, 542.182, 651.5617, 914.1496, 1176.585, 2436.964", \
                  "502.4988, 506.6109, 510.6434, 518.7348, 537.6869, 556.6484, 602.0331, 647.4512, 756.6797, 865.9397, 1128.384, 1390.764, 2651.091", \
                  "602.5856, 606.7183, 610.8213, 618.9053, 637.9022, 656.8376, 702.1748, 747.4495, 856.4055, 965.5364, 1227.847, 1490.169, 2750.427", \
                  "698.7346, 702.9686, 707.0762, 715.184, 734.2925, 753.2235, 798.5141, 843.7356, 952.4621, 1061.42, 1323.559, 1585.809, 2845.965", \
                  "842.192, 846.6167, 850.8929, 859.1869, 878.3944, 897.3395, 942.599, 987.7487, 1096.279, 1204.97, 1466.787, 1728.873, 2988.79", \
                  "979.3666, 984.0363, 988.4799, 997.0161, 1016.519, 1035.52, 1080.784, 1125.906, 1234.326, 1342.822, 1604.206, 1866.123, 3125.755", \
                  "1238.706, 1244.026, 1248.989, 1258.255, 1278.641, 1297.94, 1343.356, 1388.464, 1496.673, 1605.005, 1865.774, 2127.169, 3386.038", \
                  "1712.759, 1719.669, 1725.975, 1737.302, 1760.618, 1781.336, 1827.855, 1873.15, 1981.279, 2089.365, 2349.373, 2610.001, 3866.771");
        }
        cell_fall ("del_1_12_13") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("303.2696, 306.2185, 308.8204, 313.274, 321.4846, 327.7188, 338.8746, 347.3873, 363.3806, 376.5622, 403.9654, 429.0593, 543.4045", \
                  "307.5783, 310.533, 313.1336, 317.5839, 325.8222, 332.0503, 343.2018, 351.7192, 367.7175, 380.9023, 408.3084, 433.4043, 547.7509", \
                  "322.3167, 325.2647, 327.8672, 332.3225, 340.5141, 346.7529, 357.9083, 366.4288, 382.4312, 395.6176, 423.0264, 448.1225, 562.4713", \
                  "371.228, 374.1769, 376.7767, 381.229, 389.428, 395.6527, 406.7989, 415.3152, 431.315, 444.5011, 471.9112, 497.0085, 611.3544", \
                  "523.8941, 526.8406, 529.4357, 533.8846, 542.0726, 548.3016, 559.4466, 567.9538, 583.9484, 597.1348, 624.5489, 649.65, 763.9971", \
                  "758.2812, 761.2494, 763.8348, 768.3076, 776.4874, 782.7106, 793.8374, 802.3549, 818.3592, 831.5529, 858.9757, 884.0832, 998.4349", \
                  "875.0574, 878.0012, 880.5983, 885.05, 893.2512, 899.4767, 910.6435, 919.1623, 935.171, 948.3656, 975.7914, 1000.897, 1115.262", \
                  "991.7048, 994.651, 997.2514, 1001.706, 1009.914, 1016.145, 1027.317, 1035.839, 1051.852, 1065.049, 1092.477, 1117.587, 1231.955", \
                  "1172.747, 1175.69, 1178.307, 1182.77, 1191, 1197.244, 1208.394, 1216.916, 1232.934, 1246.135, 1273.567, 1298.678, 1413.045", \
                  "1352.287, 1355.348, 1358.02, 1362.611, 1370.99, 1377.325, 1388.576, 1397.14, 1413.197, 1426.412, 1453.857, 1478.97, 1593.341", \
                  "1698.236, 1701.865, 1705.104, 1710.491, 1720.32, 1727.607, 1740.364, 1749.852, 1767.166, 1781.035, 1809.133, 1834.369, 1948.565", \
                  "2341.219, 2346.117, 2350.426, 2357.702, 2370.728, 2380.343, 2396.85, 2408.855, 2430.035, 2446.299, 2477.675, 2504.627, 2620.729");
        }
        rise_transition ("del_1_12_13") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("38.20474, 44.14669, 50.0767, 61.94359, 90.47083, 119.0034, 187.5565, 256.1227, 420.7765, 585.4704, 981.1058, 1376.757, 3277.811", \
                  "38.21422, 44.14908, 50.07855, 61.95727, 90.4697, 119.0033, 187.5485, 256.1186, 420.7802, 585.4726, 981.1052, 1376.754, 3277.806", \
                  "38.16669, 44.11134, 50.04092, 61.90418, 90.45584, 119.0198, 187.5666, 256.1175, 420.7798, 585.4727, 981.1016, 1376.757, 3277.808", \
                  "38.17176, 43.98156, 49.94006, 61.82137, 90.4117, 118.9709, 187.5472, 256.0754, 420.7797, 585.4514, 981.0905, 1376.754, 3277.801", \
                  "38.46363, 44.1872, 50.06493, 61.90557, 90.4245, 118.958, 187.5421, 256.1009, 420.7159, 585.4195, 981.081, 1376.739, 3277.799", \
                  "41.86244, 47.31347, 52.91094, 64.24733, 91.94419, 119.9817, 187.9076, 256.2568, 420.755, 585.4413, 981.0942, 1376.767, 3277.8", \
                  "44.26486, 49.50843, 54.9413, 66.04624, 93.38937, 121.1514, 188.6084, 256.7025, 420.9648, 585.4608, 981.0914, 1376.737, 3277.8", \
                  "46.95176, 52.03553, 57.29733, 68.13448, 95.01656, 122.5549, 189.6236, 257.3409, 421.2246, 585.6077, 981.09, 1376.739, 3277.79", \
                  "51.75999, 56.56147, 61.50741, 71.91032, 98.00834, 125.0352, 191.4891, 258.7544, 421.9843, 586.0938, 981.1712, 1376.731, 3277.797", \
                  "57.10488, 61.6618, 66.33317, 76.26299, 101.504, 127.9572, 193.6188, 260.5714, 423.0815, 586.7078, 981.434, 1376.809, 3277.787", \
                  "68.89342, 73.04123, 77.33257, 86.33143, 109.8064, 134.9918, 198.7209, 264.7316, 426.0378, 588.8086, 982.389, 1377.27, 3277.779", \
                  "95.1877, 98.75377, 102.5234, 110.2475, 130.4839, 153.0015, 212.3709, 275.5406, 433.6291, 594.8556, 985.9592, 1379.475, 3278.008");
        }
        fall_transition ("del_1_12_13") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("46.98819, 47.82336, 48.57289, 49.84112, 52.41327, 54.63162, 59.56995, 64.42599, 76.39286, 88.83051, 120.5028, 153.7749, 322.2123", \
                  "46.99753, 47.8165, 48.48327, 49.82527, 52.38869, 54.61622, 59.59031, 64.4345, 76.34288, 88.82649, 120.4997, 153.7744, 322.2134", \
                  "46.89328, 47.66655, 48.434, 49.73539, 52.33391, 54.56816, 59.50159, 64.34633, 76.31139, 88.79897, 120.4846, 153.7648, 322.21", \
                  "46.80515, 47.62886, 48.37034, 49.68524, 52.28891, 54.52198, 59.46219, 64.31439, 76.29612, 88.78469, 120.4742, 153.7535, 322.2091", \
                  "46.87363, 47.67214, 48.44117, 49.75805, 52.36811, 54.59818, 59.56711, 64.38059, 76.38064, 88.82027, 120.4919, 153.776, 322.2271", \
                  "47.24312, 48.07604, 48.73212, 50.14587, 52.73922, 54.88373, 59.83224, 64.61686, 76.48103, 88.92408, 120.5516, 153.802, 322.2183", \
                  "46.97602, 47.83562, 48.58283, 49.90998, 52.51124, 54.74903, 59.66679, 64.48908, 76.39623, 88.84483, 120.5, 153.7729, 322.2113", \
                  "47.04123, 47.89302, 48.63989, 49.96208, 52.55478, 54.7862, 59.69309, 64.51254, 76.40503, 88.8457, 120.5031, 153.7753, 322.2145", \
                  "47.51498, 48.21907, 48.98921, 50.30399, 52.8832, 55.06635, 59.94717, 64.73362, 76.56898, 88.94432, 120.5607, 153.8121, 322.2216", \
                  "49.40288, 50.10849, 50.64905, 51.78262, 53.8417, 55.83384, 60.48603, 65.11136, 76.76878, 89.08951, 120.627, 153.8474, 322.2258", \
                  "59.508, 60.2163, 60.72055, 61.57921, 63.28721, 65.10615, 68.81227, 72.74169, 83.05181, 94.23713, 123.9444, 156.0719, 322.5905", \
                  "81.88726, 82.69095, 83.22105, 83.69607, 85.4425, 86.64399, 89.94524, 93.40254, 102.6379, 112.8337, 140.1603, 170.0805, 329.5195");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
