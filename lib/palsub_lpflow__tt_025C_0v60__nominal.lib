library ("palsub_lpflow__tt_025C_0v60__nominal") {
  technology ("cmos");
  comment : "palsub run of configuration ci, revision 53b0df5, seeds 1001,1002";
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
    index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
    index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
  }
  lu_table_template ("del_2_12_13") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
    index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
  }
  lu_table_template ("driver_waveform_template") {
    variable_1 : "input_net_transition";
    variable_2 : "normalized_voltage";
    index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
    index_2 ("0, 0.5, 1");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
    index_2 ("0, 0.5, 1");
    values ("0, 3.000158845, 6.00031769", \
            "0, 9.340148438, 18.68029688", \
            "0, 29.07791799, 58.15583597", \
            "0, 90.52589689, 181.0517938", \
            "0, 281.8268492, 563.6536984", \
            "0, 579.6076307, 1159.215261", \
            "0, 728.4980214, 1456.996043", \
            "0, 877.3884122, 1754.776824", \
            "0, 1109.152532, 2218.305065", \
            "0, 1340.916653, 2681.833305", \
            "0, 1804.444893, 3608.889786", \
            "0, 2731.501374, 5463.002748");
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
      value : 1.202059285e-05;
      when : "!A";
    }
    leakage_power () {
      related_pg_pin : "KAPWR";
      value : 1.19852045e-05;
      when : "!A";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 6.030592692e-06;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "KAPWR";
      value : 2.161604229e-05;
      when : "A";
    }
    always_on : "true";
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
    cell_leakage_power : 2.582621617e-05;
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
      capacitance : 0.001162905833;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.001162366667;
      max_transition : 3277.802;
      related_ground_pin : "VGND";
      related_power_pin : "KAPWR";
      rise_capacitance : 0.001163445;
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
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
          values ("51.7435, 54.17732, 56.58445, 61.34305, 85.55439, 147.4289, 227.5445, 307.5412, 516.0397, 724.5489, 1812.053", \
                  "57.20005, 59.63072, 62.02712, 66.77594, 90.97321, 152.8685, 233.0568, 313.1058, 521.6509, 730.1603, 1817.618", \
                  "74.17167, 76.57966, 78.96206, 83.6986, 107.802, 169.666, 249.9022, 330.0043, 538.6771, 747.2815, 1834.775", \
                  "127.0038, 129.356, 131.7786, 136.4578, 160.4789, 222.3497, 302.6236, 382.742, 591.5058, 800.1657, 1887.891", \
                  "288.9334, 291.3291, 293.651, 298.3469, 322.2668, 384.0971, 464.3632, 544.498, 753.2614, 961.9593, 2049.848", \
                  "516.4976, 518.9389, 521.3323, 526.0083, 549.6832, 610.7487, 690.5755, 770.5424, 979.1572, 1187.782, 2275.611", \
                  "622.115, 624.6469, 627.1255, 631.9157, 655.7083, 716.672, 796.1587, 875.9518, 1084.385, 1292.909, 2380.637", \
                  "723.6169, 726.3064, 728.8727, 733.8096, 757.8606, 818.7912, 898.1098, 977.6359, 1185.811, 1394.251, 2481.83", \
                  "875.104, 878.0664, 880.8641, 886.1403, 910.8141, 971.7677, 1050.962, 1130.263, 1337.911, 1546.134, 2633.394", \
                  "1020.012, 1023.3, 1026.372, 1032.072, 1057.669, 1118.816, 1197.903, 1277.092, 1484.273, 1692.183, 2779.04", \
                  "1294.284, 1298.305, 1302.008, 1308.717, 1336.869, 1398.949, 1477.948, 1556.963, 1763.555, 1970.828, 3056.562", \
                  "1797.104, 1802.719, 1807.747, 1816.817, 1851.759, 1918.009, 1997.415, 2076.3, 2282.139, 2488.662, 3571.594");
        }
        cell_fall ("del_1_12_11") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
          values ("142.7226, 144.2054, 145.5578, 147.9534, 157.018, 172.1341, 187.6959, 202.1217, 238.4878, 274.4187, 460.8864", \
                  "147.8662, 149.3533, 150.7024, 153.0991, 162.1153, 177.2291, 192.7934, 207.2186, 243.5821, 279.5098, 465.9732", \
                  "163.7972, 165.2768, 166.6228, 169.0124, 178.048, 193.1935, 208.7688, 223.1989, 259.5631, 295.4872, 481.9506", \
                  "214.9168, 216.3912, 217.731, 220.1094, 229.1121, 244.2564, 259.8456, 274.285, 310.6632, 346.5936, 533.0533", \
                  "374.3789, 375.8637, 377.2077, 379.6065, 388.6817, 403.8719, 419.4842, 433.9369, 470.3374, 506.2831, 692.7598", \
                  "623.4204, 624.9215, 626.2882, 628.7195, 637.8792, 653.1268, 668.7579, 683.2203, 719.6323, 755.5866, 942.0883", \
                  "747.7029, 749.2464, 750.6382, 753.1111, 762.3625, 777.6829, 793.3286, 807.7924, 844.2075, 880.1643, 1066.673", \
                  "870.4759, 872.1934, 873.7204, 876.4176, 886.1775, 901.7464, 917.4159, 931.8693, 968.2548, 1004.195, 1190.69", \
                  "1054.305, 1056.414, 1058.31, 1061.621, 1073.402, 1090.938, 1107.207, 1121.692, 1157.814, 1193.587, 1379.815", \
                  "1230.551, 1233.07, 1235.301, 1239.212, 1253.042, 1272.893, 1290.322, 1305.332, 1341.755, 1377.241, 1562.753", \
                  "1565.621, 1568.881, 1571.835, 1576.972, 1594.871, 1619.535, 1639.601, 1655.858, 1693.483, 1729.339, 1913.67", \
                  "2185.799, 2190.766, 2195.04, 2202.572, 2228.6, 2263.196, 2289.272, 2308.699, 2349.881, 2386.94, 2572.062");
        }
        rise_transition ("del_1_12_11") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
          values ("27.02419, 30.39919, 33.78196, 40.55557, 75.98512, 168.5099, 289.1727, 409.8453, 724.5277, 1039.207, 2680.353", \
                  "27.02255, 30.39881, 33.78219, 40.5553, 75.9826, 168.5089, 289.1914, 409.8451, 724.5245, 1039.208, 2680.343", \
                  "27.03689, 30.39214, 33.75366, 40.53475, 75.97292, 168.5093, 289.1736, 409.8454, 724.5402, 1039.205, 2680.347", \
                  "27.04942, 30.40002, 33.70009, 40.49488, 75.94872, 168.4911, 289.1553, 409.8399, 724.5121, 1039.208, 2680.346", \
                  "27.32788, 30.51273, 33.83731, 40.57916, 75.96164, 168.585, 289.1159, 409.8018, 724.5155, 1039.184, 2680.346", \
                  "32.08014, 34.93394, 37.94023, 44.0754, 77.6386, 168.8739, 289.233, 409.8486, 724.529, 1039.215, 2680.339", \
                  "35.34022, 38.07375, 40.87507, 46.71616, 79.42736, 169.5819, 289.5286, 409.9767, 724.5225, 1039.211, 2680.34", \
                  "38.98133, 41.53834, 44.1915, 49.79579, 81.53573, 170.6716, 289.986, 410.2036, 724.536, 1039.207, 2680.333", \
                  "45.20898, 47.50951, 50.01681, 55.16332, 85.35306, 172.8267, 291.1975, 410.944, 724.7964, 1039.206, 2680.342", \
                  "51.8443, 54.02025, 56.35338, 61.15794, 89.80805, 175.4403, 292.8946, 411.9746, 725.1733, 1039.384, 2680.345", \
                  "65.89045, 67.92103, 70.03274, 74.36684, 100.2529, 181.6651, 296.9991, 415.1413, 726.6551, 1040.148, 2680.333", \
                  "95.31694, 97.3745, 99.31506, 103.2099, 125.2259, 198.1563, 308.0148, 423.5676, 731.8414, 1043.446, 2680.71");
        }
        fall_transition ("del_1_12_11") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
          values ("28.43234, 29.07259, 29.69386, 30.83666, 35.99616, 49.02823, 67.54322, 87.18617, 140.6378, 195.231, 482.732", \
                  "28.41753, 29.0607, 29.63744, 30.81025, 35.9052, 48.95223, 67.53056, 87.20534, 140.641, 195.2342, 482.7325", \
                  "28.34316, 28.99732, 29.61825, 30.76664, 35.90192, 48.93593, 67.51287, 87.19489, 140.6357, 195.2314, 482.7322", \
                  "28.32801, 28.99217, 29.60522, 30.75707, 35.92911, 48.945, 67.51488, 87.19323, 140.6328, 195.2354, 482.7379", \
                  "28.54327, 29.22068, 29.80988, 31.00822, 36.11436, 49.07564, 67.5571, 87.20784, 140.638, 195.2301, 482.7289", \
                  "28.78501, 29.43298, 30.03056, 31.20955, 36.25941, 49.17093, 67.60664, 87.22307, 140.6421, 195.2295, 482.7317", \
                  "29.47143, 30.0794, 30.6825, 31.71053, 36.62369, 49.28332, 67.67458, 87.26571, 140.6538, 195.2343, 482.7298", \
                  "33.00265, 33.51014, 33.94133, 34.68215, 38.60724, 50.18243, 68.09015, 87.49958, 140.7178, 195.2713, 482.7288", \
                  "41.01983, 41.43865, 41.90914, 42.69453, 46.10277, 55.71155, 71.62542, 89.77215, 141.5392, 195.5549, 482.7306", \
                  "48.8253, 49.3531, 49.83407, 50.67465, 54.08924, 62.97258, 77.61162, 94.5437, 144.0835, 197.0285, 482.7731", \
                  "64.74512, 65.32957, 65.9753, 66.91802, 70.36768, 78.24375, 90.93787, 106.2461, 152.5999, 203.04, 484.2154", \
                  "96.43487, 97.07335, 97.46373, 98.9362, 102.7669, 109.5521, 119.6237, 132.167, 173.0656, 220.0866, 491.8097");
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
      value : 2.16163025e-05;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 6.021225185e-06;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 2.378331906e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 1.801787886e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 2.388349935e-05;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 6.010816844e-06;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 2.33050558e-05;
      when : "A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 6.560377241e-06;
      when : "A&SLEEP";
    }
    area : 6.256;
    cell_footprint : "sky130_fd_sc_hd__inputiso1p";
    cell_leakage_power : 3.229961871e-05;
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
      capacitance : 0.0007709533333;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0007705666667;
      isolation_cell_data_pin : "true";
      max_transition : 3277.802;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.00077134;
    }
    pin ("SLEEP") {
      capacitance : 0.0007547625;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.000754285;
      isolation_cell_enable_pin : "true";
      max_transition : 3277.802;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.00075524;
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
        cell_rise ("del_2_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("53.94078, 58.14062, 62.29715, 70.51247, 89.97802, 109.2302, 155.1004, 200.736, 310.038, 419.2053, 681.3406, 943.4788, 2203.167", \
                  "59.37237, 63.56334, 67.70947, 75.91237, 95.32958, 114.5652, 160.4267, 206.1006, 315.5045, 424.7518, 686.9911, 949.1527, 2208.796", \
                  "76.20811, 80.36918, 84.48138, 92.62547, 111.9808, 131.1657, 177.0175, 222.6786, 332.1489, 441.4704, 703.8885, 966.1676, 2226.011", \
                  "128.8462, 132.9306, 137.0845, 145.205, 164.4584, 183.6427, 229.4931, 275.1903, 384.677, 494.0431, 756.5404, 1018.908, 2279.045", \
                  "284.9062, 289.0038, 293.0683, 301.1008, 320.2701, 339.3987, 385.1872, 430.8466, 540.3554, 649.6707, 912.1982, 1174.601, 2434.898", \
                  "499.0011, 503.0903, 507.1385, 515.2088, 534.1166, 553.0503, 598.3893, 643.7402, 752.912, 862.128, 1124.504, 1386.847, 2647.079", \
                  "598.0825, 602.2076, 606.3192, 614.3837, 633.3405, 652.2368, 697.5143, 742.7529, 851.6252, 960.709, 1222.939, 1485.218, 2745.367", \
                  "693.2161, 697.4313, 701.6001, 709.7219, 728.7396, 747.6276, 792.8402, 838.0222, 946.6475, 1055.558, 1317.61, 1579.812, 2839.845", \
                  "835.0307, 839.4837, 843.7613, 852.0679, 871.2722, 890.1645, 935.326, 980.4323, 1088.858, 1197.48, 1459.189, 1721.207, 2981.012", \
                  "970.4754, 975.1971, 979.6984, 988.2764, 1007.779, 1026.757, 1071.918, 1116.946, 1225.246, 1333.678, 1594.936, 1856.779, 3116.26", \
                  "1226.182, 1231.628, 1236.683, 1246.081, 1266.6, 1285.913, 1331.233, 1376.218, 1484.244, 1592.491, 1853.112, 2114.406, 3373.062", \
                  "1692.446, 1699.616, 1706.086, 1717.735, 1741.513, 1762.428, 1809.015, 1854.232, 1962.115, 2069.983, 2329.721, 2590.194, 3846.65");
        }
        cell_fall ("del_2_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("291.5036, 294.4537, 297.0522, 301.5056, 309.721, 315.9694, 327.1215, 335.6303, 351.6192, 364.7997, 392.2035, 417.2989, 531.6445", \
                  "294.1411, 297.0976, 299.6867, 304.1679, 312.4007, 318.635, 329.7794, 338.294, 354.2906, 367.4754, 394.8838, 419.9802, 534.3282", \
                  "306.7087, 309.6553, 312.2533, 316.7048, 324.9057, 331.1345, 342.2899, 350.812, 366.8155, 380.0021, 407.4118, 432.5089, 546.858", \
                  "350.6591, 353.6084, 356.211, 360.6635, 368.8603, 375.0851, 386.2294, 394.7454, 410.7458, 423.9323, 451.3432, 476.4411, 590.7923", \
                  "494.657, 497.5973, 500.1922, 504.638, 512.8082, 519.0479, 530.1937, 538.7029, 554.7022, 567.8919, 595.3104, 620.4138, 734.7662", \
                  "720.4032, 723.3592, 725.9443, 730.4092, 738.5902, 744.8144, 755.9501, 764.4559, 780.4593, 793.6538, 821.0793, 846.1856, 960.5433", \
                  "833.8741, 836.8158, 839.4108, 843.8637, 852.0612, 858.2888, 869.4549, 877.9731, 893.9819, 907.176, 934.6018, 959.7102, 1074.08", \
                  "947.8453, 950.791, 953.3706, 957.8479, 966.0532, 972.2835, 983.4558, 991.9769, 1007.989, 1021.184, 1048.611, 1073.72, 1188.091", \
                  "1125.365, 1128.407, 1131.055, 1135.613, 1143.935, 1150.245, 1161.462, 1170.009, 1186.045, 1199.251, 1226.684, 1251.793, 1366.158", \
                  "1298.902, 1302.331, 1305.4, 1310.444, 1319.685, 1326.538, 1338.449, 1347.319, 1363.647, 1376.944, 1404.426, 1429.528, 1543.84", \
                  "1628.148, 1632.478, 1636.23, 1642.653, 1654.107, 1662.55, 1676.96, 1687.365, 1705.774, 1720.172, 1748.917, 1774.531, 1888.781", \
                  "2234.769, 2240.958, 2246.2, 2255.222, 2271.17, 2282.853, 2302.559, 2316.402, 2339.772, 2356.933, 2389.058, 2416.251, 2532.599");
        }
        rise_transition ("del_2_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("38.05029, 43.98008, 49.91138, 61.76956, 90.28615, 118.8045, 187.3461, 255.9008, 420.561, 585.2632, 980.8945, 1376.539, 3277.589", \
                  "38.06131, 43.99197, 49.91417, 61.77537, 90.28037, 118.8038, 187.3469, 255.8833, 420.5631, 585.2658, 980.8935, 1376.544, 3277.605", \
                  "38.02533, 43.93713, 49.87553, 61.73034, 90.26295, 118.8344, 187.3455, 255.9185, 420.5653, 585.2708, 980.8942, 1376.546, 3277.589", \
                  "37.88597, 43.89461, 49.74681, 61.67177, 90.24082, 118.7611, 187.3162, 255.8667, 420.5594, 585.2495, 980.8911, 1376.545, 3277.587", \
                  "38.49912, 44.16653, 50.00313, 61.82471, 90.30353, 118.7932, 187.3107, 255.9153, 420.532, 585.2308, 980.889, 1376.54, 3277.59", \
                  "42.02689, 47.47412, 53.04127, 64.33355, 91.96429, 119.9616, 187.8084, 256.1356, 420.5928, 585.2582, 980.9007, 1376.571, 3277.592", \
                  "44.63209, 49.82049, 55.20104, 66.23767, 93.47452, 121.1872, 188.5542, 256.6086, 420.8105, 585.2976, 980.9063, 1376.541, 3277.589", \
                  "47.60737, 52.5356, 57.70759, 68.45995, 95.20198, 122.5913, 189.603, 257.2688, 421.11, 585.4593, 980.9164, 1376.547, 3277.595", \
                  "52.6684, 57.37607, 62.27569, 72.52895, 98.38403, 125.2753, 191.5399, 258.7512, 421.8902, 585.965, 981.0158, 1376.535, 3277.59", \
                  "58.35901, 62.83603, 67.48826, 77.20282, 102.1187, 128.3545, 193.7446, 260.6179, 422.9688, 586.605, 981.2957, 1376.619, 3277.59", \
                  "71.08284, 75.16718, 79.31107, 88.09683, 111.103, 135.9446, 199.1872, 264.9362, 426.0263, 588.75, 982.2573, 1377.132, 3277.577", \
                  "99.20813, 102.7751, 106.3307, 113.7885, 133.585, 155.5445, 213.8075, 276.5105, 433.8719, 594.9302, 985.8923, 1379.364, 3277.83");
        }
        fall_transition ("del_2_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("47.04955, 47.85083, 48.65049, 49.93142, 52.55804, 54.67117, 59.60854, 64.44364, 76.44457, 88.85216, 120.5167, 153.784, 322.2154", \
                  "46.98151, 47.86232, 48.64315, 49.80575, 52.41813, 54.66316, 59.64324, 64.49192, 76.36057, 88.85423, 120.5167, 153.7835, 322.2147", \
                  "46.87841, 47.74953, 48.51058, 49.77322, 52.36019, 54.59486, 59.52939, 64.37432, 76.3356, 88.81997, 120.4951, 153.7707, 322.2129", \
                  "46.8067, 47.62841, 48.37491, 49.68541, 52.29109, 54.52821, 59.46979, 64.3233, 76.30127, 88.78723, 120.4783, 153.7629, 322.2092", \
                  "46.88085, 47.7302, 48.44406, 49.77821, 52.39634, 54.66375, 59.59208, 64.4307, 76.39789, 88.84008, 120.4951, 153.7706, 322.2269", \
                  "47.35255, 48.07113, 48.91173, 50.23443, 52.83543, 54.99133, 59.92754, 64.70881, 76.55515, 88.95535, 120.5725, 153.8157, 322.2191", \
                  "47.10753, 47.94275, 48.69913, 50.00218, 52.60556, 54.82346, 59.71541, 64.52943, 76.41752, 88.8626, 120.5087, 153.7819, 322.2119", \
                  "47.28243, 48.11347, 48.86028, 50.14252, 52.7134, 54.91149, 59.77536, 64.5717, 76.4434, 88.87834, 120.5184, 153.7913, 322.2165", \
                  "49.43868, 49.99828, 50.60902, 51.65256, 53.80064, 55.79242, 60.42771, 65.07253, 76.75451, 89.08015, 120.6213, 153.8436, 322.2289", \
                  "56.27722, 56.80837, 57.15725, 57.98238, 59.4824, 60.95913, 64.47605, 68.41599, 78.91305, 90.60238, 121.3797, 154.2904, 322.2691", \
                  "71.45257, 71.92172, 72.3628, 73.03132, 74.45072, 75.5302, 78.42957, 81.43315, 90.1845, 100.54, 128.9478, 159.9829, 324.0888", \
                  "102.3609, 102.8788, 103.5746, 104.2115, 105.5804, 106.081, 108.108, 110.0938, 116.3725, 124.4658, 148.7723, 177.1818, 334.4002");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_2_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("54.74609, 58.95443, 63.11573, 71.34639, 90.832, 110.0971, 155.9812, 201.6335, 310.9822, 420.2027, 682.4305, 944.6371, 2204.497", \
                  "60.16395, 64.36568, 68.51961, 76.73821, 96.18382, 115.438, 161.3284, 207.0186, 316.461, 425.7299, 688.0248, 950.243, 2210.051", \
                  "77.00311, 81.17652, 85.30056, 93.46566, 112.8592, 132.0719, 177.9652, 223.6482, 333.1639, 442.5001, 704.9485, 967.2561, 2227.202", \
                  "129.6434, 133.7103, 137.8916, 146.0344, 165.3138, 184.5311, 230.4149, 276.1419, 385.6758, 495.071, 757.6221, 1020.012, 2280.226", \
                  "286.5229, 290.6276, 294.7091, 302.8116, 321.9807, 341.1412, 386.974, 432.6481, 542.1798, 651.5659, 914.1508, 1176.583, 2436.956", \
                  "502.4782, 506.6204, 510.64, 518.6706, 537.6933, 556.6493, 602.0457, 647.4506, 756.6868, 865.9443, 1128.383, 1390.769, 2651.096", \
                  "602.5783, 606.725, 610.799, 618.8792, 637.8946, 656.8335, 702.1676, 747.4257, 856.3992, 965.5343, 1227.84, 1490.161, 2750.424", \
                  "698.7361, 702.9751, 707.1026, 715.222, 734.2972, 753.2287, 798.5139, 843.7477, 952.4721, 1061.428, 1323.57, 1585.816, 2845.966", \
                  "842.2078, 846.6301, 850.8952, 859.1868, 878.4033, 897.3482, 942.6029, 987.7688, 1096.284, 1204.979, 1466.796, 1728.874, 2988.804", \
                  "979.3673, 984.0376, 988.4837, 997.0213, 1016.521, 1035.521, 1080.773, 1125.914, 1234.327, 1342.824, 1604.207, 1866.125, 3125.759", \
                  "1238.714, 1244.022, 1248.993, 1258.262, 1278.65, 1297.951, 1343.365, 1388.455, 1496.666, 1605.014, 1865.742, 2127.168, 3386.041", \
                  "1712.777, 1719.662, 1725.965, 1737.282, 1760.621, 1781.341, 1827.854, 1873.15, 1981.279, 2089.366, 2349.374, 2610.004, 3866.773");
        }
        cell_fall ("del_2_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("303.2966, 306.2427, 308.8439, 313.2941, 321.4891, 327.7347, 338.8886, 347.4038, 363.3967, 376.5782, 403.9816, 429.0757, 543.4189", \
                  "307.6138, 310.5616, 313.166, 317.6131, 325.8528, 332.0782, 343.2277, 351.7445, 367.7365, 380.9257, 408.3345, 433.4292, 547.7756", \
                  "322.3276, 325.2323, 327.8749, 332.3303, 340.5328, 346.747, 357.9167, 366.4374, 382.4398, 395.6229, 423.0354, 448.1314, 562.4799", \
                  "371.2192, 374.1669, 376.7689, 381.2211, 389.4189, 395.6441, 406.7894, 415.306, 431.3058, 444.4915, 471.9012, 496.9955, 611.3447", \
                  "523.8932, 526.8393, 529.4331, 533.8821, 542.0756, 548.3002, 559.4529, 567.9595, 583.9543, 597.1411, 624.5551, 649.6558, 764.0031", \
                  "758.3164, 761.2523, 763.8643, 768.2992, 776.4984, 782.7217, 793.8595, 802.3649, 818.3669, 831.5604, 858.9833, 884.0895, 998.4408", \
                  "875.0587, 878.0013, 880.5982, 885.0494, 893.2494, 899.4794, 910.645, 919.1613, 935.1723, 948.3675, 975.7929, 1000.899, 1115.264", \
                  "991.706, 994.6523, 997.2527, 1001.707, 1009.915, 1016.146, 1027.319, 1035.84, 1051.853, 1065.05, 1092.478, 1117.588, 1231.956", \
                  "1172.762, 1175.709, 1178.318, 1182.783, 1191.003, 1197.248, 1208.394, 1216.916, 1232.933, 1246.134, 1273.567, 1298.677, 1413.043", \
                  "1352.294, 1355.337, 1358.027, 1362.602, 1370.999, 1377.318, 1388.572, 1397.134, 1413.192, 1426.407, 1453.85, 1478.964, 1593.333", \
                  "1698.198, 1701.909, 1705.078, 1710.528, 1720.307, 1727.603, 1740.365, 1749.852, 1767.168, 1781.036, 1809.136, 1834.372, 1948.567", \
                  "2341.176, 2346.171, 2350.419, 2357.716, 2370.718, 2380.336, 2396.857, 2408.862, 2430.041, 2446.305, 2477.679, 2504.632, 2620.734");
        }
        rise_transition ("del_2_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("38.20479, 44.14711, 50.0771, 61.94238, 90.47191, 119.0035, 187.5574, 256.1201, 420.7749, 585.465, 981.1087, 1376.755, 3277.8", \
                  "38.2146, 44.14978, 50.0793, 61.95677, 90.46978, 119.0036, 187.5552, 256.1099, 420.7791, 585.4661, 981.1059, 1376.751, 3277.811", \
                  "38.16832, 44.10983, 50.04118, 61.90393, 90.45554, 119.0357, 187.5522, 256.1264, 420.7781, 585.4713, 981.1027, 1376.754, 3277.797", \
                  "38.07607, 44.04501, 49.88481, 61.82063, 90.40627, 118.9876, 187.5533, 256.0716, 420.7772, 585.4497, 981.0922, 1376.753, 3277.797", \
                  "38.44106, 44.2068, 50.05373, 61.90833, 90.42343, 118.9479, 187.5471, 256.1085, 420.7171, 585.4222, 981.0806, 1376.743, 3277.799", \
                  "41.92936, 47.30857, 52.9015, 64.27221, 91.95787, 119.9803, 187.9238, 256.2592, 420.7574, 585.4414, 981.0935, 1376.773, 3277.804", \
                  "44.29415, 49.51328, 54.94366, 66.05063, 93.37288, 121.1691, 188.6153, 256.6984, 420.9321, 585.4579, 981.0931, 1376.738, 3277.799", \
                  "46.88194, 52.00541, 57.29173, 68.13928, 95.03523, 122.515, 189.5782, 257.3402, 421.2304, 585.6052, 981.1112, 1376.739, 3277.789", \
                  "51.74363, 56.54525, 61.52331, 71.91509, 98.0068, 125.0534, 191.4895, 258.7573, 421.9892, 586.0893, 981.1786, 1376.733, 3277.797", \
                  "57.11266, 61.66125, 66.32267, 76.25878, 101.5037, 127.9701, 193.6249, 260.5697, 423.0316, 586.7069, 981.4541, 1376.815, 3277.787", \
                  "68.95154, 73.10467, 77.31736, 86.40005, 109.8156, 134.9662, 198.7097, 264.731, 426.0266, 588.7426, 982.3888, 1377.27, 3277.772", \
                  "95.12574, 98.83854, 102.4811, 110.1756, 130.6391, 153.11, 212.3348, 275.5897, 433.629, 594.8481, 985.9592, 1379.475, 3278.007");
        }
        fall_transition ("del_2_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("47.02357, 47.80939, 48.59344, 49.90699, 52.48353, 54.67055, 59.57757, 64.41768, 76.3914, 88.83857, 120.5092, 153.7779, 322.2129", \
                  "47.0231, 47.77392, 48.55623, 49.87536, 52.40074, 54.63884, 59.5441, 64.41272, 76.34617, 88.83459, 120.5028, 153.7766, 322.2141", \
                  "46.84578, 47.73325, 48.41701, 49.73249, 52.34559, 54.57178, 59.50384, 64.34964, 76.31918, 88.80986, 120.4866, 153.7666, 322.2126", \
                  "46.8059, 47.62759, 48.37039, 49.68553, 52.28823, 54.51829, 59.46323, 64.31972, 76.29634, 88.78426, 120.4752, 153.7533, 322.2089", \
                  "46.86171, 47.70113, 48.44949, 49.76446, 52.37811, 54.60248, 59.56154, 64.41323, 76.36001, 88.81693, 120.4903, 153.7771, 322.2298", \
                  "47.21882, 48.04981, 48.84209, 50.0211, 52.66191, 54.98655, 59.86826, 64.69263, 76.52499, 88.92929, 120.5571, 153.8134, 322.2189", \
                  "46.99718, 47.83781, 48.58133, 49.90012, 52.51474, 54.74338, 59.64574, 64.4745, 76.42157, 88.84762, 120.4997, 153.7724, 322.2111", \
                  "47.04129, 47.89304, 48.6399, 49.96211, 52.55478, 54.78621, 59.69309, 64.51256, 76.40497, 88.84564, 120.5031, 153.7752, 322.2161", \
                  "47.47809, 48.22334, 49.03227, 50.27919, 52.90465, 55.07211, 59.95554, 64.73872, 76.5736, 88.95657, 120.5648, 153.8194, 322.2184", \
                  "49.43405, 50.07677, 50.61071, 51.79885, 53.84073, 55.85811, 60.48968, 65.1167, 76.77049, 89.08153, 120.6242, 153.8533, 322.2363", \
                  "59.68386, 60.17947, 60.63794, 61.66772, 63.48567, 64.8661, 68.7031, 72.63308, 82.99625, 94.24542, 123.9477, 156.0756, 322.605", \
                  "82.20884, 82.39278, 83.04941, 83.96752, 85.37278, 86.44598, 89.83851, 93.31555, 102.5605, 112.809, 140.1498, 170.0635, 329.5185");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
