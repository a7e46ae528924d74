library ("palsub_lpflow__tt_025C_0v60__nominal") {
  technology ("cmos");
  comment : "palsub run of configuration ci, revision 31778b1, seeds 1001,1002";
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
  lu_table_template ("del_1_9_8") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
    index_2 ("0.0005, 0.001136956244, 0.002585339002, 0.005878834644, 0.01336795551, 0.03039756099, 0.06912139355, 0.157176");
  }
  lu_table_template ("del_1_9_11") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
    index_2 ("0.0005, 0.0008886108815, 0.001579258598, 0.002806692749, 0.004988115436, 0.00886498731, 0.01575504838, 0.02800021485, 0.04976259121, 0.08843916008, 0.157176");
  }
  lu_table_template ("driver_waveform_template") {
    variable_1 : "input_net_transition";
    variable_2 : "normalized_voltage";
    index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
    index_2 ("0, 0.5, 1");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
    index_2 ("0, 0.5, 1");
    values ("0, 22.56131425, 45.1226285", \
            "0, 50.1807598, 100.3615196", \
            "0, 111.6117894, 223.2235788", \
            "0, 248.2463713, 496.4927426", \
            "0, 552.1483098, 1104.29662", \
            "0, 721.1325943, 1442.265189", \
            "0, 890.1168788, 1780.233758", \
            "0, 1228.085448, 2456.170896", \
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
      capacitance : 0.0011619125;
      direction : "input";
      fall_capacitance : 0.001159766667;
      max_transition : 3277.802;
      related_ground_pin : "VGND";
      related_power_pin : "KAPWR";
      rise_capacitance : 0.001164058333;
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
        cell_rise ("del_1_9_11") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.00090189, 0.00130378, 0.002351745, 0.00339971, 0.00613234, 0.00886497, 0.015990485, 0.023116, 0.0602766, 0.157176");
          values ("68.53138, 73.35252, 78.08183, 90.21987, 102.2133, 133.2353, 164.0852, 244.3118, 324.4041, 741.6129, 1829.095", \
                  "92.25306, 97.05253, 101.7633, 113.8625, 125.8264, 156.8269, 187.6851, 267.9357, 348.0596, 765.4107, 1853.021", \
                  "145.1793, 149.9046, 154.6314, 166.681, 178.6583, 209.6623, 240.5393, 320.795, 400.9328, 818.3666, 1906.131", \
                  "261.4051, 266.1332, 270.8532, 282.8701, 294.8426, 325.8381, 356.7127, 436.9833, 517.1272, 934.5898, 2022.465", \
                  "496.5568, 501.3646, 506.0365, 517.911, 529.6813, 560.2382, 590.7877, 670.7009, 750.6756, 1167.954, 2255.803", \
                  "617.0007, 622.0042, 626.7848, 638.7865, 650.5711, 681.0854, 711.5278, 791.0395, 870.8367, 1287.843, 2375.552", \
                  "732.1366, 737.4221, 742.383, 754.619, 766.4446, 796.9561, 827.3625, 906.6885, 986.2166, 1402.764, 2490.324", \
                  "950.1989, 956.2572, 961.7415, 974.7379, 986.8539, 1017.511, 1047.887, 1127.005, 1206.269, 1621.73, 2708.772", \
                  "1797.109, 1807.782, 1816.811, 1836.01, 1851.79, 1886.494, 1918.035, 1997.439, 2076.283, 2488.682, 3571.619");
        }
        cell_fall ("del_1_9_11") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.00090189, 0.00130378, 0.002351745, 0.00339971, 0.00613234, 0.00886497, 0.015990485, 0.023116, 0.0602766, 0.157176");
          values ("158.4175, 161.258, 163.6531, 168.6907, 172.7177, 181.0028, 187.8499, 203.416, 217.8415, 290.1256, 476.5814", \
                  "181.036, 183.8604, 186.2478, 191.2646, 195.2762, 203.564, 210.4246, 226.008, 240.4411, 312.7394, 499.1992", \
                  "232.464, 235.2734, 237.6487, 242.6451, 246.6485, 254.9338, 261.7972, 277.3906, 291.8317, 364.1472, 550.6062", \
                  "346.371, 349.1892, 351.5784, 356.6094, 360.6396, 368.9484, 375.8241, 391.4342, 405.8864, 478.2267, 664.6971", \
                  "600.3907, 603.2612, 605.6781, 610.7671, 614.8313, 623.1861, 630.0759, 645.7053, 660.1657, 732.5294, 919.0293", \
                  "741.5899, 744.515, 746.9856, 752.1441, 756.2481, 764.6526, 771.5599, 787.205, 801.668, 874.0365, 1060.544", \
                  "880.7812, 884.1051, 886.8149, 892.3971, 896.698, 905.3324, 912.318, 927.9929, 942.444, 1014.758, 1201.242", \
                  "1145.576, 1150.014, 1153.601, 1160.922, 1166.474, 1177.092, 1185.152, 1202.002, 1216.752, 1288.499, 1474.399", \
                  "2185.713, 2194.958, 2202.493, 2217.468, 2228.529, 2248.841, 2263.13, 2289.212, 2308.64, 2386.884, 2572.003");
        }
        rise_transition ("del_1_9_11") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.00090189, 0.00130378, 0.002351745, 0.00339971, 0.00613234, 0.00886497, 0.015990485, 0.023116, 0.0602766, 0.157176");
          values ("27.02619, 33.77534, 40.54692, 58.25856, 75.98424, 122.2351, 168.5077, 289.1806, 409.8542, 1039.211, 2680.339", \
                  "26.99239, 33.74851, 40.52539, 58.23412, 75.96081, 122.2314, 168.5069, 289.1711, 409.8507, 1039.209, 2680.347", \
                  "27.06674, 33.70481, 40.49812, 58.21145, 75.93241, 122.2136, 168.4953, 289.168, 409.8529, 1039.212, 2680.339", \
                  "27.1358, 33.73431, 40.52017, 58.2271, 75.94194, 122.2369, 168.5186, 289.1915, 409.8177, 1039.208, 2680.346", \
                  "31.53898, 37.44074, 43.62698, 60.28886, 77.34526, 122.8219, 168.8074, 289.193, 409.8456, 1039.21, 2680.335", \
                  "35.17919, 40.70964, 46.58753, 62.6698, 79.33603, 123.9945, 169.5496, 289.5005, 409.947, 1039.236, 2680.327", \
                  "39.25381, 44.50507, 50.06841, 65.50033, 81.71871, 125.7177, 170.7418, 290.0803, 410.2216, 1039.204, 2680.337", \
                  "48.56551, 53.205, 58.15939, 72.32961, 87.56473, 129.9713, 174.0971, 291.9944, 411.4902, 1039.265, 2680.32", \
                  "95.37453, 99.34977, 103.2704, 113.7988, 125.2724, 159.5806, 198.206, 308.0287, 423.5805, 1043.442, 2680.711");
        }
        fall_transition ("del_1_9_11") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.00090189, 0.00130378, 0.002351745, 0.00339971, 0.00613234, 0.00886497, 0.015990485, 0.023116, 0.0602766, 0.157176");
          values ("28.46626, 29.74584, 30.86316, 33.49971, 36.00949, 42.35204, 49.0044, 67.54273, 87.18766, 195.2321, 482.7324", \
                  "28.35114, 29.62238, 30.77378, 33.44245, 35.91682, 42.29592, 48.94317, 67.51494, 87.19299, 195.2306, 482.7445", \
                  "28.33998, 29.62406, 30.78219, 33.46703, 35.94415, 42.31473, 48.96357, 67.51981, 87.19033, 195.2356, 482.7412", \
                  "28.53609, 29.82454, 30.98218, 33.67131, 36.12687, 42.49343, 49.09497, 67.57215, 87.20946, 195.2643, 482.7232", \
                  "28.74195, 30.05339, 31.16316, 33.83677, 36.29292, 42.58485, 49.16818, 67.60878, 87.22807, 195.2372, 482.7304", \
                  "29.47548, 30.60926, 31.73079, 34.24564, 36.57614, 42.80099, 49.31718, 67.68212, 87.26256, 195.2497, 482.7272", \
                  "33.57205, 34.42474, 35.16917, 37.03753, 39.04091, 44.41554, 50.46544, 68.21046, 87.56063, 195.2614, 482.7224", \
                  "45.2306, 46.14562, 46.92928, 48.64516, 50.39546, 54.69796, 59.5896, 74.63479, 92.03276, 196.1972, 482.7564", \
                  "96.44723, 97.48301, 98.95203, 100.9212, 102.7794, 106.1432, 109.5644, 119.6313, 132.1761, 220.085, 491.8109");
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
      capacitance : 0.0007713466667;
      direction : "input";
      fall_capacitance : 0.0007714583333;
      max_transition : 3277.802;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.000771235;
    }
    pin ("SLEEP") {
      capacitance : 0.0007552133333;
      direction : "input";
      fall_capacitance : 0.0007550866667;
      max_transition : 3277.802;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.00075534;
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
        cell_rise ("del_1_9_8") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("70.63745, 78.92636, 87.09132, 125.6553, 217.1581, 435.9191, 960.5508, 2220.328", \
                  "94.19957, 102.4361, 110.5914, 149.0879, 240.5988, 459.4374, 984.2357, 2244.235", \
                  "146.9282, 155.1766, 163.2951, 201.7577, 293.2768, 512.1454, 1037.034, 2297.215", \
                  "258.9176, 267.0939, 275.1624, 313.5221, 405.0468, 623.8631, 1148.794, 2409.081", \
                  "480.2149, 488.3796, 496.3309, 534.2776, 625.0951, 843.4749, 1368.255, 2628.48", \
                  "593.2882, 601.5156, 609.5774, 647.4288, 737.9675, 955.9231, 1480.446, 2740.602", \
                  "701.1927, 709.5834, 717.7054, 755.6369, 846.0655, 1063.545, 1587.752, 2847.782", \
                  "905.2283, 914.1829, 922.6121, 960.8874, 1051.102, 1267.98, 1791.392, 3051.024", \
                  "1692.41, 1706.084, 1717.734, 1762.42, 1854.216, 2069.973, 2590.206, 3846.644");
        }
        cell_fall ("del_1_9_8") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("302.1346, 307.681, 312.1245, 326.5609, 346.2411, 375.4258, 427.9299, 542.2764", \
                  "321.4084, 326.9533, 331.4071, 345.8376, 365.5131, 394.705, 447.2117, 561.5628", \
                  "366.3282, 371.8681, 376.3197, 390.7371, 410.3986, 439.5854, 492.0967, 606.4459", \
                  "469.3636, 474.9027, 479.3486, 493.752, 513.382, 542.5789, 595.0974, 709.4631", \
                  "699.5344, 705.0613, 709.5176, 723.9252, 743.5637, 772.7589, 825.2904, 939.65", \
                  "828.2854, 833.8208, 838.2521, 852.6417, 872.3123, 901.5183, 954.0505, 1068.427", \
                  "957.6843, 963.2301, 967.6649, 982.059, 1001.718, 1030.92, 1083.462, 1197.841", \
                  "1215.296, 1221.337, 1226.149, 1241.228, 1261.284, 1290.639, 1343.197, 1457.574", \
                  "2234.431, 2245.913, 2254.83, 2282.578, 2316.109, 2356.651, 2415.979, 2532.327");
        }
        rise_transition ("del_1_9_8") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("38.03433, 49.92437, 61.78499, 118.8061, 255.8975, 585.275, 1376.543, 3277.589", \
                  "38.06297, 49.85266, 61.72549, 118.8269, 255.8982, 585.2418, 1376.551, 3277.593", \
                  "37.96299, 49.76499, 61.66767, 118.7492, 255.885, 585.2369, 1376.547, 3277.586", \
                  "38.24935, 49.86946, 61.72709, 118.7764, 255.8959, 585.2344, 1376.524, 3277.583", \
                  "41.72862, 52.66566, 64.02939, 119.7504, 256.0708, 585.2518, 1376.559, 3277.587", \
                  "44.49649, 55.08522, 66.13441, 121.1113, 256.5804, 585.2776, 1376.551, 3277.583", \
                  "47.68655, 57.95921, 68.67476, 122.7627, 257.4017, 585.4822, 1376.524, 3277.59", \
                  "55.55226, 64.87869, 74.86012, 126.8007, 259.6528, 586.2412, 1376.556, 3277.565", \
                  "99.24937, 106.354, 113.8169, 155.5279, 276.5181, 594.9005, 1379.359, 3277.827");
        }
        fall_transition ("del_1_9_8") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("47.05123, 48.55242, 49.95053, 54.66248, 64.47086, 88.85984, 153.7867, 322.2136", \
                  "46.86743, 48.44813, 49.76699, 54.59192, 64.36225, 88.81569, 153.7656, 322.2097", \
                  "46.80473, 48.38366, 49.69729, 54.52858, 64.33771, 88.79755, 153.7605, 322.2074", \
                  "46.88848, 48.44277, 49.76058, 54.63724, 64.41239, 88.82654, 153.7769, 322.2232", \
                  "47.25389, 48.87632, 50.1347, 54.98922, 64.7107, 88.94586, 153.8141, 322.2159", \
                  "47.21102, 48.87878, 50.08539, 54.98134, 64.6162, 88.91524, 153.8009, 322.2133", \
                  "47.36253, 48.99769, 50.24553, 55.08783, 64.66451, 88.9362, 153.8028, 322.2128", \
                  "52.88581, 53.75967, 54.6702, 57.84447, 66.15597, 89.54851, 153.9829, 322.2285", \
                  "102.7117, 103.3037, 104.4865, 106.6485, 110.4638, 124.5413, 177.2314, 334.4235");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_1_9_8") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("71.42927, 79.74422, 87.92497, 126.5464, 218.1118, 436.9299, 961.626, 2221.525", \
                  "94.99567, 103.2583, 111.4269, 149.9813, 241.5624, 460.4711, 985.3324, 2245.414", \
                  "147.7723, 156.0118, 164.1562, 202.6472, 294.2398, 513.1878, 1038.154, 2298.411", \
                  "260.3684, 268.581, 276.6741, 315.0732, 406.6709, 625.5544, 1150.577, 2410.951", \
                  "483.5664, 491.7011, 499.7992, 537.7174, 628.5741, 847.1183, 1371.977, 2632.319", \
                  "597.7461, 605.9826, 614.0652, 651.9821, 742.6327, 960.7105, 1485.348, 2745.608", \
                  "706.7974, 715.1949, 723.3285, 761.322, 851.8741, 1069.529, 1593.855, 2853.987", \
                  "913.2993, 922.2009, 930.606, 968.9035, 1059.322, 1276.341, 1799.933, 3059.708", \
                  "1712.741, 1725.952, 1737.289, 1781.331, 1873.151, 2089.322, 2609.997, 3866.765");
        }
        cell_fall ("del_1_9_8") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("317.1916, 322.7375, 327.185, 341.5996, 361.2757, 390.4616, 442.9643, 557.3073", \
                  "338.8882, 344.4363, 348.8902, 363.3202, 382.9961, 412.1866, 464.6928, 579.0404", \
                  "388.2828, 393.8313, 398.2849, 412.7057, 432.368, 461.5514, 514.058, 628.4054", \
                  "497.3582, 502.9023, 507.3524, 521.7639, 541.3917, 570.5776, 623.0879, 737.4426", \
                  "736.7513, 742.3082, 746.7504, 761.1753, 780.798, 809.9892, 862.5141, 976.8812", \
                  "869.3385, 874.8685, 879.3028, 893.706, 913.3782, 942.5874, 995.1197, 1109.488", \
                  "1001.695, 1007.22, 1011.663, 1026.074, 1045.754, 1074.97, 1127.508, 1241.897", \
                  "1265.204, 1270.844, 1275.327, 1289.873, 1309.6, 1338.839, 1391.387, 1505.77", \
                  "2341.125, 2350.283, 2357.557, 2380.209, 2408.719, 2446.171, 2504.502, 2620.609");
        }
        rise_transition ("del_1_9_8") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("38.18496, 50.07307, 61.96275, 119.0043, 256.1079, 585.514, 1376.758, 3277.798", \
                  "38.19482, 50.01772, 61.89823, 119.0252, 256.1046, 585.4717, 1376.759, 3277.802", \
                  "38.05243, 49.87059, 61.80352, 118.9856, 256.0801, 585.441, 1376.781, 3277.796", \
                  "38.15771, 49.95693, 61.81766, 118.9604, 256.0837, 585.4316, 1376.733, 3277.793", \
                  "41.47964, 52.56801, 63.9462, 119.819, 256.1985, 585.4323, 1376.76, 3277.797", \
                  "44.10662, 54.83112, 65.95513, 121.059, 256.6744, 585.4463, 1376.743, 3277.798", \
                  "47.14254, 57.50771, 68.33035, 122.6693, 257.5535, 585.6234, 1376.698, 3277.789", \
                  "54.50047, 63.95408, 74.05647, 126.4921, 259.7456, 586.3117, 1376.721, 3277.781", \
                  "95.19337, 102.5137, 110.238, 152.9926, 275.591, 594.8122, 1379.469, 3278.003");
        }
        fall_transition ("del_1_9_8") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("47.06597, 48.5699, 49.95211, 54.67907, 64.45433, 88.86508, 153.7858, 322.2219", \
                  "46.90829, 48.45064, 49.76572, 54.59792, 64.3649, 88.80711, 153.7642, 322.2094", \
                  "46.80414, 48.37716, 49.69359, 54.52481, 64.32243, 88.79002, 153.7569, 322.2086", \
                  "46.86806, 48.43319, 49.74104, 54.59797, 64.39232, 88.81732, 153.773, 322.2154", \
                  "47.14872, 48.72152, 50.05881, 54.88547, 64.61229, 88.91986, 153.8114, 322.2134", \
                  "47.17892, 48.65578, 50.10401, 54.83537, 64.57627, 88.89426, 153.7872, 322.2105", \
                  "47.26359, 48.75426, 50.18223, 54.86935, 64.60566, 88.92899, 153.7987, 322.2041", \
                  "48.18821, 49.59941, 50.76795, 55.37993, 64.84342, 88.99449, 153.8253, 322.2088", \
                  "82.22107, 83.18282, 83.8521, 86.90412, 93.49999, 112.8874, 170.102, 329.5252");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
