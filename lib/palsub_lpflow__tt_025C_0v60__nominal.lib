library ("palsub_lpflow__tt_025C_0v60__nominal") {
  technology ("cmos");
  comment : "palsub run of configuration ci, revision cdbf62d, seeds 1001,1002";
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
  lu_table_template ("del_1_9_13") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
    index_2 ("0.0005, 0.0008073986582, 0.001303785186, 0.00210534882, 0.003399711625, 0.005489845208, 0.00886498731, 0.01431515772, 0.02311607827, 0.03732778115, 0.06027680082, 0.09733481621, 0.157176");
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
        cell_rise ("del_1_9_13") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.001102835, 0.00130378, 0.002351745, 0.00339971, 0.00613234, 0.00886497, 0.015990485, 0.023116, 0.0602766, 0.157176");
          values ("68.53226, 70.95252, 73.35024, 75.72702, 78.08133, 90.21984, 102.2134, 133.2269, 164.0854, 244.313, 324.4029, 741.6134, 1829.095", \
                  "92.25547, 94.64399, 97.04579, 99.40431, 101.7379, 113.836, 125.8213, 156.8163, 187.6783, 267.9297, 348.0521, 765.4051, 1853.012", \
                  "145.1669, 147.6004, 149.9111, 152.3053, 154.6363, 166.6803, 178.6606, 209.6692, 240.5411, 320.7969, 400.9349, 818.3728, 1906.138", \
                  "261.403, 263.8275, 266.1322, 268.5234, 270.8521, 282.8677, 294.8415, 325.8403, 356.7139, 436.9758, 517.1249, 934.5894, 2022.464", \
                  "496.5605, 498.9869, 501.3689, 503.7119, 506.0329, 517.916, 529.6966, 560.2489, 590.7948, 670.719, 750.6852, 1167.965, 2255.811", \
                  "616.9974, 619.5421, 621.9937, 624.4154, 626.7631, 638.7819, 650.5698, 681.0868, 711.5298, 791.0411, 870.8373, 1287.838, 2375.55", \
                  "732.1362, 734.8307, 737.4215, 739.9266, 742.3824, 754.6188, 766.4443, 796.9573, 827.3578, 906.6927, 986.214, 1402.764, 2490.328", \
                  "950.2083, 953.3258, 956.2631, 959.0604, 961.7437, 974.7371, 986.8567, 1017.516, 1047.892, 1127.013, 1206.27, 1621.729, 2708.778", \
                  "1797.106, 1802.73, 1807.766, 1812.43, 1816.827, 1835.972, 1851.768, 1886.472, 1918.022, 1997.417, 2076.252, 2488.667, 3571.601");
        }
        cell_fall ("del_1_9_13") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.001102835, 0.00130378, 0.002351745, 0.00339971, 0.00613234, 0.00886497, 0.015990485, 0.023116, 0.0602766, 0.157176");
          values ("158.4171, 159.9049, 161.257, 162.4973, 163.6517, 168.6913, 172.7167, 181.0026, 187.8501, 203.4159, 217.8414, 290.1259, 476.5816", \
                  "181.0363, 182.5155, 183.8607, 185.0985, 186.248, 191.265, 195.2768, 203.5643, 210.4252, 226.0083, 240.4428, 312.7402, 499.2004", \
                  "232.4642, 233.9359, 235.2736, 236.5044, 237.6487, 242.6446, 246.6473, 254.9332, 261.7957, 277.3897, 291.8307, 364.1465, 550.6055", \
                  "346.3644, 347.8391, 349.1809, 350.4215, 351.5759, 356.607, 360.637, 368.9483, 375.8172, 391.4323, 405.8832, 478.2245, 664.7014", \
                  "600.396, 601.8939, 603.2566, 604.5166, 605.6848, 610.7708, 614.8352, 623.1879, 630.0782, 645.7077, 660.1682, 732.5331, 919.0329", \
                  "741.5881, 743.1194, 744.5149, 745.8023, 746.9848, 752.1445, 756.2489, 764.6537, 771.5612, 787.2063, 801.6695, 874.0387, 1060.546", \
                  "880.7832, 882.5203, 884.1094, 885.5142, 886.8106, 892.3988, 896.6938, 905.3268, 912.313, 927.9888, 942.4401, 1014.756, 1201.24", \
                  "1145.579, 1147.93, 1149.988, 1151.861, 1153.607, 1160.929, 1166.464, 1177.086, 1185.144, 1201.994, 1216.744, 1288.491, 1474.394", \
                  "2185.727, 2190.619, 2194.92, 2198.862, 2202.523, 2217.424, 2228.499, 2248.828, 2263.124, 2289.2, 2308.632, 2386.877, 2572.006");
        }
        rise_transition ("del_1_9_13") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.001102835, 0.00130378, 0.002351745, 0.00339971, 0.00613234, 0.00886497, 0.015990485, 0.023116, 0.0602766, 0.157176");
          values ("27.02064, 30.38914, 33.76887, 37.15185, 40.54607, 58.26873, 75.98784, 122.2352, 168.5077, 289.1799, 409.8514, 1039.212, 2680.34", \
                  "27.03836, 30.4016, 33.754, 37.13394, 40.52149, 58.24424, 75.97143, 122.2322, 168.5118, 289.1701, 409.8531, 1039.209, 2680.347", \
                  "27.07299, 30.3483, 33.70264, 37.0997, 40.49988, 58.2103, 75.95176, 122.2142, 168.4953, 289.1744, 409.8482, 1039.212, 2680.34", \
                  "27.13611, 30.38246, 33.73282, 37.11284, 40.52014, 58.22815, 75.95185, 122.2339, 168.5224, 289.1827, 409.8198, 1039.208, 2680.344", \
                  "31.51097, 34.39889, 37.44193, 40.51448, 43.63017, 60.28669, 77.35454, 122.8244, 168.79, 289.1942, 409.8476, 1039.212, 2680.336", \
                  "35.16766, 37.8774, 40.72253, 43.61594, 46.5902, 62.66681, 79.33461, 123.9986, 169.5433, 289.4987, 409.9514, 1039.232, 2680.33", \
                  "39.25671, 41.84419, 44.50554, 47.22577, 50.06967, 65.49234, 81.70303, 125.7373, 170.743, 290.0531, 410.2209, 1039.2, 2680.337", \
                  "48.55858, 50.80118, 53.21122, 55.65486, 58.17398, 72.34624, 87.57729, 129.9688, 174.0847, 292.015, 411.4913, 1039.277, 2680.322", \
                  "95.33272, 97.34662, 99.31637, 101.3113, 103.2318, 113.7818, 125.2597, 159.5788, 198.1848, 308.0147, 423.5763, 1043.442, 2680.71");
        }
        fall_transition ("del_1_9_13") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.001102835, 0.00130378, 0.002351745, 0.00339971, 0.00613234, 0.00886497, 0.015990485, 0.023116, 0.0602766, 0.157176");
          values ("28.46705, 29.13744, 29.74526, 30.30214, 30.86355, 33.49771, 36.00935, 42.35037, 49.00282, 67.54109, 87.18837, 195.2317, 482.7326", \
                  "28.35114, 29.00601, 29.62259, 30.21254, 30.77443, 33.44091, 35.91703, 42.29577, 48.94262, 67.51406, 87.19393, 195.2302, 482.7412", \
                  "28.34099, 29.00443, 29.62617, 30.20068, 30.77917, 33.46604, 35.94158, 42.31575, 48.96202, 67.52288, 87.19517, 195.2367, 482.7411", \
                  "28.53744, 29.18899, 29.79236, 30.41199, 30.98985, 33.66823, 36.08656, 42.48304, 49.08046, 67.56863, 87.20432, 195.2606, 482.7211", \
                  "28.75514, 29.41582, 30.00136, 30.61677, 31.19172, 33.84372, 36.23904, 42.59162, 49.1633, 67.60156, 87.22711, 195.2376, 482.7311", \
                  "29.47863, 30.05954, 30.61965, 31.19801, 31.73589, 34.2489, 36.58297, 42.80169, 49.3202, 67.68308, 87.26157, 195.2451, 482.7642", \
                  "33.54907, 34.02018, 34.4359, 34.78843, 35.13391, 37.07455, 39.04147, 44.4359, 50.47277, 68.21212, 87.56027, 195.2732, 482.7218", \
                  "45.24417, 45.74073, 46.1286, 46.48249, 46.94961, 48.66912, 50.38212, 54.61015, 59.5127, 74.58537, 92.02105, 196.1974, 482.7387", \
                  "96.47185, 96.98733, 97.67269, 98.42928, 99.02829, 101.089, 102.6819, 106.1747, 109.4424, 119.5905, 132.168, 220.0954, 491.8371");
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
