library ("palsub_lpflow__tt_025C_0v60__n3") {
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
      value : 0.0009275220159;
      when : "!A";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 6.381764316e-06;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "KAPWR";
      value : 0.0003482019343;
      when : "A";
    }
    cell_leakage_power : 0.0006474144351;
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
      max_capacitance : 0.1096774239;
      max_transition : 3277.802;
      power_down_function : "(!KAPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "KAPWR";
      timing () {
        cell_rise ("del_1_12_11") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
          values ("107.3906874, 112.4419441, 117.4378488, 127.3140351, 177.5632704, 305.9801964, 472.2558333, 638.2844924, 1071.011422, 1503.759936, 3760.832935", \
                  "118.7153675, 123.7601074, 128.733701, 138.5896103, 188.8096855, 317.2697807, 483.6960949, 649.8332997, 1082.656945, 1515.407327, 3772.35995", \
                  "153.938244, 158.9359543, 163.8805124, 173.710707, 223.7359603, 352.1310111, 518.656739, 684.9041499, 1117.992829, 1550.939134, 3807.972491", \
                  "263.5888406, 268.470077, 273.4986699, 283.2096717, 333.0645311, 461.4743176, 628.0782897, 794.3591152, 1227.636868, 1660.698359, 3918.211767", \
                  "599.6584069, 604.6311703, 609.4505585, 619.1966353, 668.8447804, 797.1673983, 963.7566348, 1130.078347, 1563.350703, 1996.491269, 4254.342351", \
                  "1071.9599, 1077.025643, 1081.993841, 1091.699861, 1140.833919, 1267.582105, 1433.254618, 1599.21458, 2032.184544, 2465.168622, 4722.913234", \
                  "1291.159978, 1296.414379, 1301.561687, 1311.503686, 1360.880778, 1487.421835, 1652.376867, 1817.987324, 2250.62584, 2683.357958, 4940.870121", \
                  "1501.825415, 1507.39902, 1512.738514, 1522.999508, 1572.891726, 1699.322577, 1864.010084, 2029.068265, 2461.075846, 2893.681362, 5150.900887", \
                  "1816.224442, 1822.372529, 1828.184187, 1839.140248, 1890.32007, 2016.845146, 2181.193941, 2345.78494, 2776.750856, 3208.910152, 5465.436478", \
                  "2116.969331, 2123.807919, 2130.177456, 2142.011637, 2195.12432, 2322.046014, 2486.15551, 2650.576322, 3080.456781, 3512.024575, 5767.729026", \
                  "2686.238674, 2694.546676, 2702.221667, 2716.143745, 2774.604847, 2903.438024, 3067.402239, 3231.426642, 3660.167682, 4090.37606, 6343.729033", \
                  "3729.757314, 3741.466968, 3751.885696, 3770.716199, 3843.255037, 3980.757343, 4145.553811, 4309.248218, 4736.428524, 5165.059565, 7412.663559");
        }
        cell_fall ("del_1_12_11") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
          values ("240.5568649, 243.0558685, 245.3320869, 249.3759261, 264.6458175, 290.1198474, 316.3458197, 340.6565464, 401.9415396, 462.4932961, 776.7314188", \
                  "249.1020788, 251.6081604, 253.8810083, 257.9187808, 273.116208, 298.5883841, 324.8178954, 349.127948, 410.4087281, 470.9559346, 785.1857998", \
                  "275.9891606, 278.482266, 280.7505638, 284.7770453, 300.0026156, 325.5250111, 351.7730597, 376.0901903, 437.3731612, 497.9175028, 812.143492", \
                  "362.1927371, 364.6758997, 366.9350974, 370.9428731, 386.1135053, 411.6353953, 437.907374, 462.2420308, 523.5443816, 584.0952955, 898.319768", \
                  "630.907672, 633.4098775, 635.674805, 639.717296, 655.0109489, 680.6095161, 706.9195806, 731.2756396, 792.618267, 853.1942907, 1167.44758", \
                  "1050.595862, 1053.125705, 1055.431077, 1059.52581, 1074.963886, 1100.664745, 1127.003964, 1151.373842, 1212.73922, 1273.327882, 1587.623302", \
                  "1260.045027, 1262.629302, 1264.980513, 1269.141643, 1284.747734, 1310.562683, 1336.930719, 1361.308349, 1422.673052, 1483.265254, 1797.573819", \
                  "1466.932835, 1469.816405, 1472.394445, 1476.94132, 1493.399119, 1519.637562, 1546.044695, 1570.401933, 1631.719788, 1692.288397, 2006.570672", \
                  "1776.729408, 1780.281839, 1783.477005, 1789.053377, 1808.911938, 1838.462163, 1865.878907, 1890.28923, 1951.162525, 2011.447681, 2325.28169", \
                  "2073.741612, 2077.983295, 2081.746378, 2088.338934, 2111.643757, 2145.096937, 2174.466845, 2199.761905, 2261.14245, 2320.943949, 2633.571344", \
                  "2638.418019, 2643.911817, 2648.889938, 2657.546882, 2687.71221, 2729.27464, 2763.090141, 2790.486663, 2853.892835, 2914.317864, 3224.955021", \
                  "3683.553957, 3691.872172, 3699.091629, 3711.836901, 3755.657517, 3813.972658, 3857.91461, 3890.654945, 3960.055422, 4022.507763, 4334.477925");
        }
        rise_transition ("del_1_12_11") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
          values ("47.1635295, 53.05367172, 58.9573744, 70.7788987, 132.6117182, 294.0889535, 504.6741169, 715.2753363, 1264.470334, 1813.657828, 4677.837414", \
                  "47.16064986, 53.05299108, 58.95779326, 70.7785671, 132.6072853, 294.0872083, 504.7064037, 715.2749873, 1264.464924, 1813.657828, 4677.832178", \
                  "47.18578121, 53.04129802, 58.90796687, 70.74252805, 132.5904438, 294.0879064, 504.675164, 715.2755108, 1264.492324, 1813.657828, 4677.826942", \
                  "47.20700324, 53.05560893, 58.81426534, 70.67294563, 132.5477728, 294.0566667, 504.6432262, 715.2650394, 1264.442061, 1813.656082, 4677.814726", \
                  "47.68394038, 53.24994057, 59.04959249, 70.81919612, 132.570042, 294.2119924, 504.570101, 715.1992442, 1264.442061, 1813.643866, 4677.835669", \
                  "55.99187535, 60.97084914, 66.21555203, 76.92241378, 135.5099036, 294.7240437, 504.7730715, 715.2870294, 1264.474697, 1813.67528, 4677.818216", \
                  "61.71379461, 66.44981459, 71.33568022, 81.55029915, 138.6414092, 295.9697906, 505.2896604, 715.520716, 1264.461259, 1813.701458, 4677.814726", \
                  "67.97757366, 72.45985428, 77.14526252, 86.91304956, 142.2594507, 298.0248019, 506.0912456, 715.9074595, 1264.480631, 1813.64212, 4677.804254", \
                  "78.78712489, 82.94606629, 87.20122235, 96.31276708, 148.9340924, 301.7002615, 508.2094343, 717.1881111, 1264.932472, 1813.647356, 4677.811235", \
                  "90.4289775, 94.27662178, 98.31187855, 106.679291, 156.6978464, 306.2537476, 511.0979686, 719.0858769, 1265.597754, 1814.013855, 4677.826942", \
                  "114.9463701, 118.6051628, 122.2318257, 129.6993789, 174.957289, 317.1007166, 518.3651168, 724.4289062, 1268.219443, 1815.32976, 4677.799019", \
                  "166.4153358, 169.8763937, 173.3278003, 180.1544169, 218.5685548, 345.9251511, 537.4930394, 739.237204, 1277.235488, 1821.040161, 4678.469188");
        }
        fall_transition ("del_1_12_11") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
          values ("182.4565595, 186.5937633, 190.5518198, 197.9058431, 230.8367785, 314.6337853, 433.5279905, 559.6344289, 902.7159752, 1253.14044, 3098.534872", \
                  "182.2922396, 186.4975463, 190.3176639, 197.7608436, 230.5616709, 314.1966044, 433.4581545, 559.737514, 902.7384409, 1253.157129, 3098.537439", \
                  "181.9051891, 186.1303297, 190.0901835, 197.4673143, 230.4328467, 314.0985259, 433.3428738, 559.6808365, 902.717259, 1253.14044, 3098.538081", \
                  "181.8446603, 186.1024724, 190.0234927, 197.4657096, 230.6528813, 314.2226645, 433.3724001, 559.700863, 902.6870909, 1253.168041, 3098.571459", \
                  "183.2114684, 187.5604267, 191.3426737, 199.0334245, 231.8097964, 315.0035051, 433.6317175, 559.7648579, 902.7198265, 1253.135947, 3098.514974", \
                  "184.8503031, 188.9234477, 192.8709133, 200.3517711, 232.837117, 315.6433259, 433.9985489, 559.8500989, 902.7442177, 1253.135305, 3098.520109", \
                  "189.1611982, 193.2974391, 196.8301894, 203.8027466, 234.7950917, 316.4689052, 434.3637115, 560.1573001, 902.8327965, 1253.175744, 3098.517541", \
                  "212.0729819, 215.1638015, 217.7592863, 222.8738727, 247.9893409, 322.1279299, 437.0448865, 561.6360512, 903.2314007, 1253.399116, 3098.514332", \
                  "263.3297626, 266.0353931, 268.9584908, 274.0174267, 295.9102343, 357.5745649, 459.7334263, 576.2234896, 908.5044018, 1255.216263, 3098.525885", \
                  "313.414159, 316.7730255, 319.8802128, 325.2602787, 347.20296, 404.2037495, 498.1628533, 606.8516992, 924.8356214, 1264.676214, 3098.799324", \
                  "415.6481197, 419.3833815, 423.5255277, 429.5719238, 451.6969617, 502.2350352, 583.7079419, 681.9636912, 979.4957504, 1303.259306, 3108.06607", \
                  "618.9580349, 622.7579976, 625.9485645, 635.1933583, 659.3080796, 702.7976622, 767.6770793, 848.2997586, 1110.856704, 1412.703445, 3156.791425");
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
      value : 0.0002769899196;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 6.375416046e-06;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0.000349431381;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 1.889935593e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0.0003503870243;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 6.3686719e-06;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0.0003515600277;
      when : "A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 7.833132069e-06;
      when : "A&SLEEP";
    }
    cell_leakage_power : 0.0003419612321;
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
      max_capacitance : 0.05065247471;
      max_transition : 3277.802;
      power_down_function : "(!VPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        cell_rise ("del_1_12_13") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("121.1019779, 130.5309816, 139.8627054, 158.3068975, 202.0061492, 245.2257595, 348.2146289, 450.6705136, 696.0635324, 941.1622197, 1529.672836, 2118.201188, 4946.312062", \
                  "133.2963509, 142.7052835, 152.0142421, 170.430393, 214.0298728, 257.2075896, 360.1726611, 462.7145328, 708.3367755, 953.6096819, 1542.368156, 2130.963861, 4958.949684", \
                  "171.1042124, 180.4452085, 189.6791586, 207.9594141, 251.4087421, 294.4785823, 397.4205294, 499.9338884, 745.7054297, 991.1440238, 1580.298083, 2169.134013, 4997.598938", \
                  "289.270194, 298.4391487, 307.7654843, 325.9969764, 369.2224015, 412.2929152, 515.2314946, 617.826575, 863.6295475, 1109.176804, 1698.54527, 2287.541948, 5116.665134", \
                  "639.6358453, 648.8279245, 657.9582636, 676.0528051, 719.0258818, 761.9744871, 864.754563, 967.2946386, 1213.097387, 1458.59368, 2047.960349, 2637.080283, 5466.562684", \
                  "1120.285069, 1129.467943, 1138.549564, 1156.667679, 1199.118772, 1241.627564, 1343.418228, 1445.26008, 1690.321499, 1935.5394, 2524.605676, 3113.583047, 5942.917272", \
                  "1342.672408, 1352.037808, 1361.226295, 1379.314102, 1421.875204, 1464.302948, 1565.96856, 1667.53247, 1911.95763, 2156.8583, 2745.592303, 3334.434968, 6163.605301", \
                  "1556.333749, 1565.800852, 1575.158844, 1593.394377, 1636.080306, 1678.480211, 1779.982605, 1881.434036, 2125.318353, 2369.826806, 2958.15759, 3546.822892, 6375.732795", \
                  "1874.71268, 1884.710747, 1894.318168, 1912.967921, 1956.07952, 1998.496263, 2099.887301, 2201.153736, 2444.579381, 2688.445737, 3276.006455, 3864.260906, 6692.631986", \
                  "2178.805868, 2189.406967, 2199.512798, 2218.771195, 2262.556322, 2305.163673, 2406.554262, 2507.648498, 2750.78969, 2994.229479, 3580.77766, 4168.636975, 6996.298607", \
                  "2752.886606, 2765.11562, 2776.462314, 2797.561686, 2843.628724, 2886.981446, 2988.724514, 3089.762623, 3332.340297, 3575.254734, 4160.377282, 4747.028738, 7572.826943", \
                  "3799.806566, 3815.726512, 3830.418393, 3856.483908, 3909.878925, 3956.85298, 4061.438334, 4162.950158, 4405.150656, 4647.328703, 5230.464345, 5815.250129, 8636.104643");
        }
        cell_fall ("del_1_12_13") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("541.2839581, 546.7622801, 551.6000593, 559.8793866, 575.1268691, 586.7383564, 607.4567322, 623.2669415, 652.9674032, 677.4478771, 728.3440109, 774.952092, 987.3151656", \
                  "546.2602832, 551.7417625, 556.6081423, 564.8945269, 580.1782245, 591.7583253, 612.4696439, 628.2880248, 657.9996295, 682.4867893, 733.3894233, 779.9991759, 992.3674496", \
                  "569.3651408, 574.8417913, 579.6713989, 587.9434832, 603.1801941, 614.7491518, 635.4688276, 651.293523, 681.0138565, 705.5036164, 756.4082932, 803.0187887, 1015.386877", \
                  "651.3494243, 656.8245891, 661.6560539, 669.9236809, 685.1460914, 696.7005631, 717.4029671, 733.218748, 762.9344386, 787.4245699, 838.3331468, 884.9430851, 1097.312845", \
                  "918.6545075, 924.1203864, 928.9462797, 937.1973777, 952.4023308, 963.9568024, 984.664778, 1000.469416, 1030.183806, 1054.679509, 1105.601272, 1152.220125, 1364.594713", \
                  "1337.872432, 1343.373969, 1348.180733, 1356.482718, 1371.6847, 1383.2479, 1403.911675, 1419.733399, 1449.457446, 1473.961878, 1524.895713, 1571.524409, 1783.910883", \
                  "1548.658013, 1554.121292, 1558.940871, 1567.210727, 1582.434994, 1594.000981, 1614.738485, 1630.558166, 1660.289643, 1684.793703, 1735.728281, 1782.35902, 1994.764437", \
                  "1760.323529, 1765.794051, 1770.585029, 1778.9002, 1794.138953, 1805.709583, 1826.458973, 1842.283854, 1872.021274, 1896.52682, 1947.463812, 1994.095851, 2206.503868", \
                  "2090.01013, 2095.659685, 2100.577508, 2109.042554, 2124.485041, 2136.218731, 2157.050766, 2172.922263, 2202.705926, 2227.231901, 2278.180036, 2324.812075, 2537.208949", \
                  "2412.274309, 2418.690881, 2424.329292, 2433.767502, 2450.916741, 2463.588309, 2485.735231, 2502.206598, 2532.528845, 2557.221967, 2608.257389, 2654.876428, 2867.176729", \
                  "3023.780074, 3031.782681, 3038.895697, 3050.644244, 3072.024149, 3087.665355, 3114.434808, 3133.760667, 3167.947715, 3194.687453, 3248.074071, 3295.643988, 3507.829143", \
                  "4149.896732, 4161.08441, 4171.057489, 4187.642144, 4217.485238, 4239.193864, 4275.759964, 4301.515395, 4344.921505, 4376.798215, 4436.471402, 4486.979384, 4703.064626");
        }
        rise_transition ("del_1_12_13") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("71.27101505, 82.38019238, 93.49126155, 115.7097848, 169.1194029, 222.532505, 350.9180328, 479.3273491, 787.751525, 1096.273664, 1837.311804, 2578.40033, 6139.263186", \
                  "71.29527167, 82.40576018, 93.49873521, 115.7061885, 169.1041371, 222.5313811, 350.9200933, 479.2925095, 787.7541474, 1096.26074, 1837.307308, 2578.402203, 6139.261313", \
                  "71.23516395, 82.28700574, 93.42191945, 115.630047, 169.0697658, 222.585139, 350.9131628, 479.3610649, 787.7567697, 1096.234142, 1837.308994, 2578.407822, 6139.257567", \
                  "70.96333992, 82.2190872, 93.18053328, 115.5169868, 169.0291945, 222.4532729, 350.9047338, 479.2627272, 787.7758753, 1096.249876, 1837.29607, 2578.404076, 6139.244455", \
                  "72.1323031, 82.73757954, 93.66291228, 115.7760363, 169.1093069, 222.4806201, 350.8524744, 479.2940079, 787.6979544, 1096.199115, 1837.293073, 2578.379726, 6139.250074", \
                  "78.73261444, 88.92652103, 99.35340359, 120.5088312, 172.2595772, 224.702302, 351.7892109, 479.7645302, 787.8118388, 1096.246129, 1837.324541, 2578.452776, 6139.251947", \
                  "83.43637631, 93.26652722, 103.3931896, 124.0857746, 175.0917393, 227.0064002, 353.1554487, 480.6469468, 788.2188631, 1096.321053, 1837.335967, 2578.398457, 6139.246328", \
                  "89.0896117, 98.4061216, 108.1094263, 128.2209387, 178.3383618, 229.6866165, 355.1491746, 481.9015481, 788.7834149, 1096.628991, 1837.355072, 2578.413441, 6139.257567", \
                  "98.65756631, 107.4758883, 116.6430935, 135.8557435, 184.282377, 234.6531366, 358.7696862, 484.667365, 790.2416219, 1097.570223, 1837.53414, 2578.385345, 6139.250074", \
                  "109.312536, 117.698678, 126.4122001, 144.6086944, 191.2781743, 240.4204062, 362.9024903, 488.162941, 792.2619457, 1098.768818, 1838.108245, 2578.574528, 6139.250074", \
                  "133.1453329, 140.7645347, 148.5336594, 164.9723633, 208.0849233, 254.6051922, 373.2097755, 496.1251072, 797.8505217, 1102.741098, 1839.865024, 2579.511077, 6139.218232", \
                  "185.864658, 192.5595609, 199.223108, 213.1632673, 250.2537976, 291.439108, 400.5691856, 517.9620616, 812.6822759, 1114.361238, 1846.676359, 2583.688086, 6139.697745");
        }
        fall_transition ("del_1_12_13") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("101.9154759, 103.6650819, 105.2776049, 108.1892968, 113.6552856, 118.4191574, 129.087194, 139.612082, 165.5119483, 192.4502267, 261.0553402, 333.1283195, 698.0140514", \
                  "101.8998136, 103.5929877, 105.1250546, 107.925594, 113.5420535, 118.3718889, 129.0743479, 139.4892749, 165.3931271, 192.452198, 261.0523074, 333.1268031, 698.0060362", \
                  "101.6072992, 103.3299782, 104.9612829, 107.7193847, 113.3887017, 118.2210933, 128.9149955, 139.4146678, 165.3385799, 192.3912169, 261.0172135, 333.1068732, 698.004953", \
                  "101.3913848, 103.1786193, 104.797143, 107.634596, 113.27339, 118.118866, 128.8298385, 139.3479027, 165.2847908, 192.3463097, 260.9873187, 333.0886764, 697.9993207", \
                  "101.5746531, 103.3022713, 105.0023992, 107.8553195, 113.5420319, 118.3774563, 129.0959242, 139.6175844, 165.457661, 192.4392436, 261.0332441, 333.1341685, 698.0385306", \
                  "102.4991401, 104.2436769, 105.736079, 108.7645124, 114.3849362, 119.0804832, 129.7515092, 140.102314, 165.7679607, 192.6763443, 261.1703704, 333.1959078, 698.018384", \
                  "102.0486596, 103.8579686, 105.4965738, 108.3193393, 113.9590648, 118.7637062, 129.3610784, 139.7896747, 165.5427529, 192.5024127, 261.0570733, 333.1365514, 698.0071193", \
                  "102.4273491, 104.2281013, 105.8455851, 108.6235951, 114.1926344, 118.9542316, 129.4908826, 139.8807673, 165.5995748, 192.5360985, 261.0796027, 333.1278863, 698.0153512", \
                  "107.0975505, 108.2777465, 109.6685712, 111.9063295, 116.5574458, 120.8605039, 130.9106056, 140.9712355, 166.2767144, 192.9741012, 261.3020809, 333.2673955, 698.0177341", \
                  "121.9114806, 123.0085344, 123.8684442, 125.5118585, 128.7108007, 131.9635103, 139.484769, 148.0203941, 170.9116702, 196.2187955, 262.922251, 334.1999843, 698.1225827", \
                  "154.7990261, 155.8690012, 156.8215849, 158.4567674, 161.4482438, 164.0215608, 169.8438614, 176.6607718, 195.5599394, 217.8566549, 279.3611604, 346.6017913, 702.0927467", \
                  "222.034133, 223.6867974, 224.5806097, 225.2398124, 228.5204455, 230.6882543, 234.7420371, 239.0128825, 252.3711075, 269.6477222, 322.3232866, 383.8468555, 724.4302535");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_1_12_13") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("132.9544999, 143.1745656, 153.280173, 173.2694167, 220.5920364, 267.3791571, 378.8105547, 489.689939, 755.2554423, 1020.480218, 1657.325046, 2294.11159, 5353.771131", \
                  "146.1120631, 156.316416, 166.4044163, 186.3640557, 233.5898242, 280.3489193, 391.7963454, 502.7762724, 768.5474753, 1033.905336, 1670.921622, 2307.723222, 5367.256964", \
                  "187.0051246, 197.1398504, 207.155528, 226.9909462, 274.0856449, 320.745703, 432.1683578, 543.142699, 809.1215444, 1074.642362, 1712.018804, 2349.052333, 5408.909317", \
                  "314.6468427, 324.9017098, 334.7218634, 354.4835989, 401.4812278, 448.159743, 559.6035263, 670.5902532, 936.6285985, 1202.308487, 1839.953286, 2477.160214, 5537.676797", \
                  "695.8660502, 705.7950035, 715.7343998, 735.413564, 781.9621509, 828.5017521, 939.7990927, 1050.726805, 1316.725322, 1582.361254, 2220.073567, 2857.415523, 5918.330391", \
                  "1220.352012, 1230.338522, 1240.131719, 1259.782226, 1305.808671, 1351.857944, 1462.07773, 1572.378629, 1837.647362, 2102.992594, 2740.356165, 3377.563578, 6438.352161", \
                  "1463.419513, 1473.456052, 1483.420462, 1503.052998, 1549.188243, 1595.174131, 1705.278559, 1815.231202, 2079.83815, 2344.869855, 2981.908726, 3618.975283, 6679.596294", \
                  "1696.923803, 1707.206356, 1717.181938, 1736.872273, 1783.278546, 1829.253748, 1939.245006, 2049.068449, 2313.118041, 2577.729603, 3214.351732, 3851.243432, 6911.61673", \
                  "2045.319713, 2056.065393, 2066.450432, 2086.592967, 2133.239668, 2179.249113, 2289.164841, 2398.813914, 2662.387021, 2926.350398, 3562.190529, 4198.683944, 7258.476814", \
                  "2378.457422, 2389.798101, 2400.589682, 2421.320416, 2468.684515, 2514.829717, 2624.756375, 2734.338176, 2997.643412, 3261.133219, 3895.92178, 4532.004767, 7591.105495", \
                  "3008.280535, 3021.200512, 3033.25349, 3055.756592, 3105.265359, 3152.134274, 3262.430073, 3371.977874, 3634.770683, 3897.862205, 4531.157197, 5165.972472, 8223.220204", \
                  "4159.550015, 4176.331413, 4191.645957, 4219.154335, 4275.778804, 4326.093855, 4439.068364, 4549.070307, 4811.66883, 5074.162925, 5705.609778, 6338.562342, 9390.712512");
        }
        cell_fall ("del_1_12_13") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("558.6533881, 564.0855613, 568.8785252, 577.0825085, 592.2072671, 603.6912964, 624.2414124, 639.9226699, 669.383952, 693.6657973, 744.1452734, 790.3707844, 1001.00625", \
                  "566.5904509, 572.0333082, 576.8238774, 585.0217818, 600.1975666, 611.6703591, 632.212554, 647.9024694, 677.372962, 701.660702, 752.1455202, 798.3747155, 1009.01276", \
                  "593.7400798, 599.170595, 603.9646642, 612.1717791, 627.2615378, 638.7540407, 659.3034199, 674.9990458, 704.477091, 728.7677784, 779.2575702, 825.487134, 1036.129231", \
                  "683.8396594, 689.2718325, 694.060928, 702.2625166, 717.3659069, 728.8324361, 749.364868, 765.0527571, 794.5260128, 818.8161475, 869.3083341, 915.5401084, 1126.176863", \
                  "965.0661127, 970.4938648, 975.2743025, 983.4696279, 998.552755, 1010.027205, 1030.557427, 1046.228553, 1075.692229, 1099.982917, 1150.482472, 1196.721246, 1407.360212", \
                  "1396.830944, 1402.298669, 1407.061239, 1415.30059, 1430.368612, 1441.832378, 1462.329073, 1478.019173, 1507.500718, 1531.804853, 1582.320434, 1628.570998, 1839.218437", \
                  "1611.944558, 1617.367336, 1622.151458, 1630.351941, 1645.459384, 1656.927387, 1677.497766, 1693.190261, 1722.679911, 1746.985704, 1797.506811, 1843.753875, 2054.425814", \
                  "1826.82091, 1832.248109, 1837.03831, 1845.244135, 1860.364104, 1871.842239, 1892.422197, 1908.120586, 1937.618158, 1961.928371, 2012.453531, 2058.7087, 2269.386166", \
                  "2160.31902, 2165.740324, 2170.561104, 2178.782403, 2193.942899, 2205.44498, 2225.984412, 2241.682801, 2271.189583, 2295.507165, 2346.039694, 2392.296705, 2602.972328", \
                  "2491.049925, 2496.688597, 2501.610693, 2510.067781, 2525.502749, 2537.172462, 2557.897946, 2573.673704, 2603.252328, 2627.595699, 2678.152175, 2724.41287, 2935.095862", \
                  "3128.3231, 3135.008086, 3140.974653, 3150.898054, 3169.00407, 3182.427464, 3205.927152, 3223.405012, 3255.299157, 3280.847263, 3332.606631, 3379.093905, 3589.454529", \
                  "4312.763055, 4321.785669, 4329.723284, 4343.126415, 4367.121629, 4384.833435, 4415.241004, 4437.355433, 4476.371143, 4506.331082, 4564.128859, 4613.777179, 4827.648848");
        }
        rise_transition ("del_1_12_13") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("72.00146947, 83.19979543, 94.375619, 116.7402135, 170.5032597, 224.2763508, 353.4729881, 482.694314, 793.0043843, 1103.390028, 1849.012958, 2594.665665, 6177.43266", \
                  "72.01933568, 83.20429967, 94.37910555, 116.7659951, 170.50113, 224.2761624, 353.4579112, 482.686587, 793.0113574, 1103.394174, 1849.011827, 2594.660011, 6177.423237", \
                  "71.92975963, 83.13317406, 94.30818725, 116.6659406, 170.4750092, 224.3072586, 353.4920228, 482.684514, 793.0106035, 1103.394362, 1849.005042, 2594.665665, 6177.427006", \
                  "71.93931466, 82.8885879, 94.11810434, 116.5098751, 170.391822, 224.2151007, 353.4554612, 482.6051714, 793.0104151, 1103.35422, 1848.984123, 2594.660011, 6177.413814", \
                  "72.4893791, 83.27614144, 94.35343701, 116.6685602, 170.4159452, 224.190789, 353.4458496, 482.6532292, 792.8901762, 1103.294101, 1848.966219, 2594.631742, 6177.410045", \
                  "78.89484906, 89.16797669, 99.71708828, 121.0818911, 173.2799854, 226.1200759, 354.1346787, 482.9470417, 792.9638649, 1103.335185, 1848.991096, 2594.684511, 6177.411929", \
                  "83.42250114, 93.30464522, 103.5435481, 124.4721554, 176.0036025, 228.3245176, 355.4554214, 483.7870175, 793.3592585, 1103.371935, 1848.985819, 2594.627972, 6177.411929", \
                  "88.4862903, 98.06727188, 107.9837726, 128.4076971, 179.0702396, 230.9695836, 357.368689, 484.9901597, 793.8488831, 1103.648786, 1848.983181, 2594.631742, 6177.393083", \
                  "97.54798331, 106.5969551, 115.9181794, 135.5237259, 184.7086121, 235.64401, 360.8844502, 487.6540721, 795.28063, 1104.564901, 1849.136212, 2594.616665, 6177.406276", \
                  "107.6210772, 116.209146, 125.0129098, 143.7268608, 191.2966076, 241.1508737, 364.8981283, 491.0784291, 797.3484365, 1105.722058, 1849.631491, 2594.763665, 6177.387429", \
                  "129.8380116, 137.655063, 145.7426141, 162.702058, 206.9434881, 254.4084312, 374.513655, 498.9188309, 802.9199427, 1109.681271, 1851.431304, 2595.632475, 6177.372352", \
                  "179.3927737, 186.1134654, 193.2177907, 207.7747946, 245.9127465, 288.3498967, 400.2387367, 519.2897033, 817.2266689, 1121.077576, 1858.159779, 2599.788066, 6177.803931");
        }
        fall_transition ("del_1_12_13") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("101.8156716, 103.6253475, 105.2494556, 107.9975012, 113.5709268, 118.377726, 129.0782741, 139.6005133, 165.5307504, 192.4810902, 261.1097281, 333.2048909, 698.1810054", \
                  "101.8359099, 103.610483, 105.0552638, 107.9631569, 113.517666, 118.3443568, 129.1223909, 139.6189531, 165.4224519, 192.4723795, 261.1030109, 333.2038075, 698.1833889", \
                  "101.6100173, 103.2855661, 104.9485039, 107.7684017, 113.3989668, 118.2402187, 128.9301492, 139.4279032, 165.3542183, 192.4127482, 261.0702917, 333.1830059, 698.1760216", \
                  "101.4190541, 103.203898, 104.8105631, 107.6597349, 113.3014592, 118.1401542, 128.8447759, 139.3586945, 165.3211307, 192.3818058, 261.0477566, 333.1585207, 698.1740715", \
                  "101.567439, 103.2976787, 104.9640401, 107.8175022, 113.4730725, 118.3052671, 129.0721203, 139.502139, 165.5042716, 192.4589018, 261.0861096, 333.2072745, 698.2130745", \
                  "102.368063, 104.1728635, 105.5944808, 108.6578443, 114.2772068, 118.9240069, 129.6466134, 140.0140972, 165.7218002, 192.683841, 261.2154697, 333.2636122, 698.1940064", \
                  "101.7893013, 103.6519129, 105.270994, 108.1467095, 113.7832117, 118.6321342, 129.2881104, 139.7372189, 165.5380526, 192.5121193, 261.103661, 333.2005573, 698.1788385", \
                  "101.9306006, 103.7762893, 105.3946336, 108.2596016, 113.8775557, 118.7126755, 129.3450982, 139.7880529, 165.5571208, 192.5140044, 261.1103782, 333.2057577, 698.1857724", \
                  "102.9571388, 104.4827859, 106.1515525, 109.0004643, 114.5891878, 119.3197144, 129.8956477, 140.2670969, 165.9123734, 192.7276977, 261.2351879, 333.2854972, 698.2011569", \
                  "107.0479073, 108.576848, 109.7481525, 112.2044121, 116.6660995, 120.9827388, 131.0632686, 141.0855972, 166.3453071, 193.0423006, 261.3788491, 333.3619865, 698.2102576", \
                  "128.9440387, 130.4788081, 131.5714349, 133.4320097, 137.1329645, 141.074308, 149.1048599, 157.6192661, 179.9595987, 204.1963456, 268.5671087, 338.1821118, 699.0005025", \
                  "177.4362106, 179.1776745, 180.3263139, 181.355604, 185.1398303, 187.7432613, 194.8965266, 202.3879265, 222.3994311, 244.4920511, 303.7042942, 368.5364416, 714.0145047");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
