library ("palsub_lpflow__tt_025C_0v60__n3") {
  technology ("cmos");
  comment : "palsub run of configuration ci, revision 7f5693d, seeds 1001,1002";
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
  lu_table_template ("del_1_12_13") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
    index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
  }
  lu_table_template ("driver_waveform_template") {
    variable_1 : "input_net_transition";
    variable_2 : "normalized_voltage";
    index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
    index_2 ("0, 0.5, 1");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
    index_2 ("0, 0.5, 1");
    values ("0, 3.000158845, 6.00031769", \
            "0, 9.340150338, 18.68030068", \
            "0, 29.07792982, 58.15585963", \
            "0, 90.52595213, 181.0519043", \
            "0, 281.8270785, 563.654157", \
            "0, 579.6081915, 1159.216383", \
            "0, 728.498748, 1456.997496", \
            "0, 877.3893044, 1754.778609", \
            "0, 1109.15373, 2218.30746", \
            "0, 1340.918155, 2681.83631", \
            "0, 1804.447006, 3608.894012", \
            "0, 2731.504707, 5463.009415");
  }
  cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
    /* Leakage of the kit's plain netlist. It includes the device models' fixed junction current for diffusions given no area or perimeter, see the leakage floor report. */
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0.00034496063;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 6.027096525e-06;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0.0003607547525;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 1.802133715e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0.0003610964956;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 6.021975991e-06;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0.0003626751384;
      when : "A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 7.655083119e-06;
      when : "A&SLEEP";
    }
    area : 6.256;
    cell_footprint : "sky130_fd_sc_hd__inputiso1p";
    cell_leakage_power : 0.0003668031273;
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
      capacitance : 0.0007708558333;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0007703716667;
      isolation_cell_data_pin : "true";
      max_transition : 3277.806;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.00077134;
    }
    pin ("SLEEP") {
      capacitance : 0.000754665;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.00075409;
      isolation_cell_enable_pin : "true";
      max_transition : 3277.806;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.00075524;
    }
    pin ("X") {
      direction : "output";
      function : "A|SLEEP";
      max_capacitance : 0.04315575056;
      max_transition : 3277.806;
      power_down_function : "(!VPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        cell_rise ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("806.8420436, 791.1597812, 788.8679528, 801.7073076, 775.3943681, 786.2066051, 792.655115, 821.2603616, 977.8769221, 1116.602098, 1641.07629, 2128.643856, 4819.901155", \
                  "722.9094649, 714.4664969, 716.4274912, 733.4369457, 722.7875506, 742.1299709, 762.2479977, 800.7305275, 962.9610058, 1108.325456, 1633.009291, 2123.611874, 4815.139966", \
                  "754.8758168, 746.2006491, 746.5596675, 760.2990716, 746.8599686, 764.5003791, 781.8122684, 821.4255628, 980.8877305, 1128.33926, 1651.13757, 2143.551897, 4835.400209", \
                  "697.9403963, 698.2173756, 702.7615318, 718.1842692, 724.2156334, 749.5825502, 759.5813255, 794.8555542, 980.8449844, 1161.622385, 1679.925503, 2179.973118, 4870.894603", \
                  "777.3502779, 783.2851006, 790.2495082, 805.8456529, 827.1856201, 856.4266686, 906.647104, 969.3207275, 1133.378101, 1302.117787, 1806.22741, 2307.536837, 4982.774994", \
                  "1126.611455, 1132.024685, 1137.923128, 1151.226147, 1170.79831, 1197.027803, 1242.816431, 1301.672049, 1450.102973, 1608.776298, 2081.788983, 2554.234894, 5164.376802", \
                  "1271.410248, 1277.054888, 1283.224974, 1296.465662, 1317.657772, 1344.448132, 1392.089374, 1451.609164, 1596.185169, 1752.356485, 2216.035969, 2679.808132, 5275.420827", \
                  "1490.473636, 1495.88838, 1501.572724, 1514.3059, 1533.899615, 1559.684104, 1604.454974, 1662.640526, 1802.498049, 1956.841653, 2411.832453, 2867.980948, 5413.356307", \
                  "1821.300583, 1825.943978, 1831.381849, 1843.493868, 1860.881686, 1885.403942, 1926.140758, 1982.469944, 2114.831064, 2265.745556, 2705.1057, 3148.858599, 5625.247348", \
                  "2141.420652, 2145.629243, 2150.748842, 2162.38995, 2178.144551, 2201.542577, 2238.881258, 2293.533766, 2418.272638, 2565.580309, 2987.459644, 3418.195168, 5832.583738", \
                  "2755.054119, 2758.71595, 2763.497588, 2774.615774, 2788.519852, 2810.407539, 2842.514842, 2894.484597, 3003.964259, 3143.461013, 3527.158688, 3930.478546, 6232.698901", \
                  "3900.258424, 3903.603146, 3908.46269, 3919.932874, 3934.579838, 3956.21169, 3983.707437, 4032.758094, 4112.801694, 4236.15387, 4535.057373, 4880.916352, 6981.599926");
        }
        cell_fall ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("651.0157922, 658.1039596, 663.5226796, 673.5609472, 692.4294421, 706.6992914, 734.2454631, 755.0467326, 805.1741791, 845.0269687, 980.8379124, 1096.843825, 1915.086251", \
                  "641.9973511, 649.1483797, 654.532783, 664.5779942, 683.4558071, 697.7466914, 725.3192485, 746.1276155, 796.1794949, 835.9128177, 970.8997586, 1086.109632, 1897.776", \
                  "654.0485283, 661.0978551, 666.6092003, 676.6410729, 695.5686727, 709.8650977, 737.5612236, 758.4354825, 808.8259112, 848.7296882, 984.6746735, 1100.357578, 1914.82428", \
                  "686.05338, 693.2341784, 698.6541821, 708.553161, 727.523823, 741.7083086, 764.351433, 781.57861, 836.5760555, 879.4281694, 1013.854216, 1126.997941, 1925.494706", \
                  "809.4074601, 816.5062098, 821.9241975, 831.484749, 850.2449523, 864.0081439, 891.2248342, 911.2614113, 960.4175071, 998.1980862, 1127.656925, 1233.684082, 1987.496593", \
                  "1028.66603, 1035.306202, 1040.698203, 1049.599808, 1067.599964, 1080.546272, 1106.744465, 1125.664223, 1172.489206, 1207.761576, 1329.941398, 1427.121653, 2118.299858", \
                  "1140.54782, 1147.020523, 1152.451326, 1161.396597, 1179.297988, 1192.269258, 1218.383766, 1237.329687, 1283.929978, 1318.975187, 1440.521394, 1536.375661, 2220.3343", \
                  "1287.630486, 1293.845361, 1299.108244, 1307.73168, 1325.005635, 1337.543924, 1362.920048, 1381.311254, 1427.031018, 1461.329745, 1581.126891, 1674.912376, 2341.236117", \
                  "1515.666043, 1521.55637, 1526.533138, 1534.755248, 1551.122149, 1562.987492, 1587.169366, 1604.702794, 1648.945868, 1682.081779, 1799.07534, 1889.890136, 2534.476506", \
                  "1737.316829, 1743.237008, 1748.289422, 1756.650108, 1772.958012, 1784.740407, 1808.410906, 1825.383157, 1868.27437, 1900.239961, 2014.070592, 2101.870704, 2727.551952", \
                  "2154.223128, 2160.144365, 2165.311297, 2173.996047, 2190.459341, 2202.484578, 2226.024216, 2242.754019, 2284.11299, 2314.516324, 2421.732726, 2503.447081, 3091.549288", \
                  "2912.291587, 2917.854079, 2922.907542, 2931.792358, 2947.616722, 2959.508111, 2981.787299, 2997.625668, 3034.421405, 3060.971139, 3150.04853, 3217.409294, 3725.807679");
        }
        rise_transition ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("148.6865581, 154.9202169, 162.5055309, 178.8096057, 230.8843922, 280.3161003, 425.0221777, 565.9110207, 927.1041934, 1287.407949, 2161.134852, 3035.93466, 7236.800184", \
                  "148.7482834, 155.1003578, 162.5817028, 178.800211, 230.9045352, 280.322814, 425.0263265, 565.9054714, 927.096306, 1287.411941, 2161.137036, 3035.92801, 7236.764399", \
                  "148.6948268, 155.0172983, 162.5175469, 178.8194353, 230.8748911, 280.3210317, 425.0318366, 565.9025761, 927.1016449, 1287.419893, 2161.134813, 3035.923566, 7236.730822", \
                  "148.7267189, 155.056341, 162.718163, 178.8590573, 230.9702633, 280.3356695, 416.8037062, 547.9323627, 915.3955503, 1287.398734, 2161.125496, 3035.917468, 7236.660766", \
                  "147.7253099, 154.1555988, 161.82617, 178.4482561, 230.5765974, 280.2312061, 424.9436556, 565.8520704, 927.0451701, 1287.358918, 2161.069671, 3035.867911, 7236.767799", \
                  "138.0472484, 145.5923027, 154.1923929, 172.6982678, 225.3896614, 277.1086252, 421.8193, 564.5619549, 925.7636493, 1287.035465, 2160.832637, 3035.812047, 7236.651774", \
                  "139.1337663, 146.5311129, 155.1698552, 173.7451446, 226.1129651, 278.1541454, 422.1156907, 565.032316, 925.7635022, 1287.028119, 2160.757506, 3035.797937, 7236.615685", \
                  "132.8788222, 140.0751271, 148.312311, 166.0882535, 217.9380269, 270.3499399, 414.3757618, 559.1843571, 920.0614488, 1283.521377, 2157.5735, 3034.365535, 7236.326158", \
                  "128.4228219, 135.2306095, 142.6814845, 159.4359992, 210.1289662, 262.4844266, 406.2536022, 553.2207594, 913.7057156, 1279.664339, 2153.850712, 3032.568191, 7235.961237", \
                  "127.4717867, 133.7508745, 140.9810025, 156.7283518, 206.1281225, 258.1391687, 401.1277386, 549.694519, 909.6014908, 1277.260987, 2151.233311, 3031.32618, 7235.665833", \
                  "130.3138008, 136.5668003, 143.2775904, 157.6954713, 205.219912, 256.1946091, 397.0039972, 547.2345256, 905.9107861, 1275.659505, 2148.338125, 3030.177461, 7235.20366", \
                  "142.5217879, 149.7879905, 156.9844801, 171.0084042, 217.7652549, 267.477223, 403.8496002, 554.6417827, 908.4579044, 1280.421831, 2149.214024, 3031.897279, 7235.10793");
        }
        fall_transition ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("107.7328544, 109.8829327, 111.7695607, 114.9863111, 125.5626196, 134.2074529, 171.7142098, 206.2187323, 328.3420587, 462.4730438, 797.8658389, 1190.295037, 2978.033014", \
                  "107.8099763, 109.8294627, 111.7328761, 114.9897426, 125.6522022, 134.132678, 171.833369, 206.182821, 328.2769555, 462.530514, 797.8520689, 1190.283167, 2978.029507", \
                  "107.709729, 109.8212871, 111.7172785, 114.9666514, 125.6498466, 134.1972747, 171.833047, 206.220136, 328.2490305, 462.4875077, 797.8614724, 1190.27362, 2978.008439", \
                  "107.68404, 109.7590992, 111.6222459, 114.9358371, 125.5535257, 134.1619312, 168.8717265, 200.4800141, 324.7363141, 462.4597361, 797.8062714, 1190.267045, 2978.005779", \
                  "107.6295801, 109.6985586, 111.4937645, 114.8507732, 125.4710687, 134.0937903, 171.6890045, 206.1305818, 328.3406274, 462.443002, 797.7465843, 1190.252187, 2977.988185", \
                  "106.5585604, 108.7936157, 110.7511075, 114.1887948, 124.9047764, 133.6583811, 171.4246695, 205.8732056, 328.0910686, 462.2876409, 797.629663, 1190.218062, 2978.035001", \
                  "106.3203409, 108.5545001, 110.5536123, 113.9311351, 124.845043, 133.5602485, 171.2145026, 205.874497, 328.0247321, 462.3092103, 797.5689278, 1190.213149, 2978.007171", \
                  "97.91415616, 99.88174212, 101.5455089, 104.5402925, 113.8413962, 121.4922779, 155.959245, 187.4706077, 302.7839308, 430.6216699, 760.3082752, 1151.86825, 2950.569856", \
                  "91.66100339, 92.84368273, 94.00074189, 95.89492847, 103.1749627, 109.1780727, 139.5376763, 167.4226655, 274.3461018, 394.3222582, 716.241717, 1105.584279, 2916.296615", \
                  "95.66649854, 96.44078159, 97.07735612, 98.29853684, 103.5616254, 107.8612488, 134.8619922, 159.4934071, 259.5670417, 372.6966405, 686.1407772, 1072.074624, 2889.344184", \
                  "105.7087571, 106.178639, 106.528624, 107.2937766, 111.4735065, 114.7599947, 140.8355852, 163.3964379, 261.0759785, 369.1426494, 675.1310363, 1054.884511, 2862.767922", \
                  "124.5816895, 124.4376201, 124.4829107, 124.4906663, 127.3792554, 129.3824008, 156.5261463, 178.4209467, 280.6285223, 388.9222893, 699.193375, 1085.111101, 2893.128539");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("1136.117239, 1115.856836, 1113.402244, 1132.936616, 1086.84368, 1096.174294, 1061.051142, 1070.925854, 1188.985959, 1297.65058, 1804.562522, 2258.395283, 4918.659279", \
                  "1020.22064, 1008.473478, 1010.57752, 1034.009847, 1007.959118, 1027.408917, 1013.219423, 1036.725905, 1165.351266, 1283.975005, 1792.58253, 2251.297964, 4912.952181", \
                  "1066.464756, 1052.470506, 1051.476511, 1068.566961, 1035.477846, 1050.511722, 1031.664306, 1055.868487, 1181.535763, 1303.206376, 1809.555621, 2270.847853, 4932.806269", \
                  "955.7137375, 953.0176466, 956.7527042, 974.007155, 967.1675817, 991.0183928, 964.292183, 982.7383789, 1154.55575, 1324.466444, 1828.133157, 2301.708483, 4964.780985", \
                  "939.7287717, 946.3524586, 954.2104194, 972.194859, 991.7628973, 1022.643543, 1064.192787, 1125.036452, 1275.327595, 1435.980417, 1928.418923, 2412.483472, 5064.406345", \
                  "1228.173362, 1234.609933, 1241.597129, 1256.786249, 1276.628028, 1304.150015, 1345.536206, 1403.37301, 1542.699552, 1696.559597, 2159.988308, 2622.365093, 5214.978756", \
                  "1341.501648, 1348.548222, 1355.906941, 1371.223284, 1394.250835, 1422.89649, 1469.129082, 1528.958233, 1668.315708, 1822.155262, 2278.831596, 2735.87144, 5316.716618", \
                  "1552.031342, 1558.810189, 1565.585425, 1580.28005, 1601.45016, 1628.832174, 1671.538438, 1729.330831, 1862.351931, 2012.908588, 2457.887196, 2905.016727, 5430.571709", \
                  "1865.274337, 1871.264761, 1877.774685, 1891.598409, 1910.419531, 1936.152727, 1974.361459, 2029.475734, 2153.62818, 2299.146715, 2725.747561, 3158.178095, 5610.675636", \
                  "2163.953664, 2169.470251, 2175.607024, 2188.809764, 2205.841752, 2230.244279, 2264.923635, 2317.911009, 2433.950448, 2574.925894, 2982.875821, 3401.162503, 5790.688694", \
                  "2726.93517, 2732.057639, 2737.427914, 2749.789411, 2764.872518, 2787.426905, 2817.258923, 2867.265995, 2968.794981, 3101.48139, 3472.210657, 3863.083637, 6144.308636", \
                  "3751.566444, 3755.992084, 3761.163255, 3773.066654, 3788.684648, 3810.451905, 3837.528898, 3885.023704, 3962.788759, 4081.392196, 4377.73301, 4716.432089, 6816.739478");
        }
        cell_fall ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("667.0251577, 674.2022059, 679.5756611, 689.6003828, 708.4866519, 722.7656439, 750.0597249, 770.6719188, 821.3468617, 861.5077618, 996.3804828, 1111.235809, 1921.910703", \
                  "660.669914, 667.9060357, 673.2319405, 683.2461126, 702.4163913, 716.8584949, 744.1790712, 764.7668125, 815.2245354, 855.1554897, 989.0097517, 1102.855645, 1905.89166", \
                  "675.9791094, 683.2305023, 688.5954906, 698.5470519, 718.1004215, 732.6922902, 760.183904, 780.7803833, 831.5168645, 871.4653291, 1006.15828, 1120.217506, 1925.173988", \
                  "713.5785855, 720.7033966, 726.1508747, 736.0000304, 754.9103447, 769.0133146, 791.8072942, 809.0806983, 864.1404841, 906.8963341, 1039.79109, 1151.149898, 1938.88001", \
                  "849.0800148, 856.0794604, 861.4879154, 870.9794803, 889.5862713, 903.2461022, 930.5298833, 950.5817317, 999.4893682, 1037.015395, 1164.377128, 1268.280029, 2009.782491", \
                  "1078.683832, 1085.11279, 1090.463736, 1099.377701, 1117.079698, 1129.997496, 1155.974918, 1174.910434, 1221.254873, 1256.304967, 1375.845392, 1470.861393, 2150.138045", \
                  "1194.266215, 1200.640298, 1205.98683, 1214.833263, 1232.508751, 1245.315406, 1271.223653, 1290.016868, 1336.123645, 1370.779144, 1489.41303, 1582.780185, 2253.932167", \
                  "1339.944379, 1346.059967, 1351.328937, 1359.890287, 1377.041935, 1389.492779, 1414.762418, 1433.071228, 1478.259018, 1512.147308, 1628.737153, 1719.884637, 2372.766299", \
                  "1564.272588, 1570.112315, 1575.051897, 1583.219511, 1599.544305, 1611.423368, 1635.606054, 1653.158674, 1696.836165, 1729.546641, 1842.949931, 1930.924303, 2561.002149", \
                  "1785.392856, 1790.955452, 1795.688139, 1803.52723, 1819.074185, 1830.390423, 1853.532224, 1870.313858, 1912.364931, 1943.845264, 2053.809556, 2138.677167, 2749.216864", \
                  "2206.188172, 2211.625488, 2216.344703, 2224.211163, 2239.482678, 2250.653592, 2273.059492, 2289.211136, 2328.985852, 2358.532441, 2461.203142, 2539.612686, 3113.16364", \
                  "2973.984931, 2978.96139, 2983.436906, 2991.177263, 3005.488833, 3016.204755, 3036.892283, 3051.911996, 3086.717548, 3112.592589, 3198.124277, 3263.220439, 3760.673696");
        }
        rise_transition ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("183.155217, 186.8948552, 192.8936188, 207.1268029, 255.2560104, 300.7289208, 443.3651333, 579.7336411, 940.3099706, 1297.391794, 2170.718068, 3042.969375, 7242.350065", \
                  "183.1802249, 187.121534, 192.8784659, 207.1053938, 255.25896, 300.7394033, 443.3715147, 579.7290572, 940.3068453, 1297.388267, 2170.720419, 3042.978846, 7242.343167", \
                  "183.101661, 187.0836571, 192.8541735, 207.1097787, 255.2543451, 300.7405337, 443.3788419, 579.7276425, 940.3050608, 1297.388286, 2170.72078, 3042.988316, 7242.338479", \
                  "183.1397736, 186.9296833, 192.9514281, 207.1385206, 255.2852035, 300.7271438, 433.6881594, 559.0026156, 926.9171574, 1297.357429, 2170.692528, 3042.965846, 7242.281874", \
                  "181.8608013, 186.0339183, 192.1266587, 206.7012391, 254.9353603, 300.6243515, 443.3170165, 579.725399, 940.296329, 1297.32888, 2170.687072, 3042.961251, 7242.306881", \
                  "170.3231984, 175.9495408, 183.3604363, 200.3940185, 249.5419281, 297.5222035, 440.2174751, 578.3692374, 939.0131034, 1297.024625, 2170.462884, 3042.901572, 7242.212583", \
                  "171.4175221, 176.9491042, 184.3833701, 201.6637769, 250.4270107, 298.6792718, 440.5563299, 578.7961122, 938.9735898, 1296.996712, 2170.391701, 3042.881733, 7242.182575", \
                  "161.4741913, 167.2859351, 174.6254787, 191.7233826, 240.9434088, 290.3999705, 432.7113074, 573.1683479, 933.4756262, 1293.552799, 2167.280327, 3041.454727, 7241.882317", \
                  "153.1977259, 158.9070479, 166.1163019, 182.6350795, 231.6066749, 281.9256761, 424.5137612, 567.4798873, 927.3861737, 1289.768586, 2163.589462, 3039.661985, 7241.503871", \
                  "149.6209044, 155.2780938, 162.2412326, 178.1571007, 226.4743076, 277.0966937, 419.2781289, 564.1951133, 923.4875607, 1287.436455, 2161.010145, 3038.377396, 7241.197519", \
                  "149.1438735, 155.136601, 161.8570234, 176.9007624, 223.9035896, 274.3360913, 414.8371913, 561.9713359, 920.1018704, 1285.910263, 2158.187854, 3037.186873, 7240.722636", \
                  "157.6971476, 165.2844673, 172.9789701, 188.1546429, 234.6478654, 284.4789128, 420.7356296, 569.0374588, 922.8092417, 1290.728208, 2159.131643, 3038.854711, 7240.539319");
        }
        fall_transition ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("107.7162146, 109.7673341, 111.648563, 114.9625612, 125.6043681, 134.1786041, 171.859524, 206.2266852, 328.3178067, 462.5126969, 797.8756926, 1190.296766, 2978.049742", \
                  "107.7361662, 109.7564644, 111.6512019, 114.9763124, 125.6166082, 134.2044687, 171.8405016, 206.2443271, 328.3012854, 462.5302003, 797.8752355, 1190.334012, 2978.02195", \
                  "107.7138794, 109.8256761, 111.6589997, 114.9678534, 125.6352021, 134.2000244, 171.8300477, 206.2340565, 328.2789152, 462.4936101, 797.897291, 1190.337199, 2978.023734", \
                  "107.7011622, 109.8007133, 111.6283519, 114.9435758, 125.6433619, 134.1867382, 168.9752919, 200.5545394, 324.6854276, 462.5260901, 797.8961844, 1190.319586, 2978.049777", \
                  "107.7034799, 109.7207503, 111.6279519, 114.9262755, 125.5702698, 134.134097, 171.8369808, 206.2383171, 328.4047246, 462.5536125, 797.9285109, 1190.347964, 2978.042515", \
                  "107.1531266, 109.3815956, 111.22354, 114.6167942, 125.270444, 133.9239238, 171.6635107, 206.1641534, 328.3625936, 462.5248085, 797.843789, 1190.344295, 2978.048317", \
                  "107.1432533, 109.3276139, 111.263862, 114.5245008, 125.3419379, 133.9691073, 171.6000828, 206.1862601, 328.3133945, 462.5453415, 797.8163607, 1190.39669, 2978.048015", \
                  "99.41880338, 101.5035372, 103.2708202, 106.3983948, 116.3337865, 124.3943497, 160.1807539, 192.7388217, 310.097741, 439.7566478, 771.0898268, 1162.758478, 2960.000112", \
                  "90.96548456, 92.63371082, 94.28729962, 96.94760384, 106.187135, 113.5583753, 146.7048739, 177.315968, 288.7629799, 412.7924106, 738.7043971, 1128.88202, 2937.411309", \
                  "87.74553558, 89.11339906, 90.24054618, 92.29342555, 100.2582952, 106.8359848, 137.8621954, 166.5033216, 273.1990627, 392.728064, 713.8571741, 1102.459742, 2919.283701", \
                  "93.50616751, 94.62709173, 95.48269444, 97.11714677, 104.4308306, 110.0490531, 139.9574724, 166.7222021, 269.3711434, 382.9091913, 694.2410637, 1076.966491, 2894.253673", \
                  "108.2535425, 109.0314572, 109.7990799, 110.9714342, 118.2552035, 123.7876471, 155.8738516, 183.7302386, 292.452849, 409.0466346, 726.9244613, 1113.056808, 2916.248603");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
