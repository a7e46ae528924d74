library ("palsub_lpflow__tt_025C_0v60__n3") {
  technology ("cmos");
  comment : "palsub run of configuration ci, revision 1e56a87, ab672b4, c52684e, seeds 1001,1002";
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
      max_capacitance : 0.04315437943;
      max_transition : 3277.806;
      power_down_function : "(!VPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        cell_rise ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("806.7682716, 791.0904325, 788.8010939, 801.6428391, 775.3559692, 786.1834474, 792.6411279, 821.2521694, 977.8866341, 1116.627626, 1641.065655, 2128.589491, 4819.964127", \
                  "722.8429722, 714.4042131, 716.3676793, 733.3797598, 722.7551869, 742.1127427, 762.2400443, 800.7288199, 962.9739194, 1108.351509, 1633.005073, 2123.570401, 4815.206825", \
                  "754.8059713, 746.1359563, 746.4982855, 760.2416497, 746.8300714, 764.4874024, 781.8097491, 821.4302533, 980.9042967, 1128.36651, 1651.139739, 2143.522918, 4835.471315", \
                  "697.7981635, 698.0761354, 702.6201833, 718.0410578, 724.1049548, 749.4906764, 759.5078962, 794.7920853, 980.832381, 1161.658016, 1679.925146, 2179.928921, 4870.956285", \
                  "777.263281, 783.1919827, 790.151335, 805.7390956, 827.0684314, 856.3000852, 906.5318399, 969.2105113, 1133.31026, 1302.085392, 1806.194329, 2307.504415, 4982.869817", \
                  "1126.437655, 1131.849788, 1137.747117, 1151.047772, 1170.605794, 1196.823596, 1242.609295, 1301.458425, 1449.881054, 1608.541675, 2081.631326, 2554.157782, 5164.462315", \
                  "1271.197037, 1276.843161, 1283.0141, 1296.255447, 1317.431598, 1344.209061, 1391.839908, 1451.347729, 1595.893738, 1752.033718, 2215.827803, 2679.713515, 5275.504044", \
                  "1490.189618, 1495.609408, 1501.297378, 1514.035285, 1533.618267, 1559.393249, 1604.156087, 1662.331013, 1802.160574, 1956.473923, 2411.572439, 2867.82101, 5413.380566", \
                  "1820.901049, 1825.555815, 1831.002073, 1843.125945, 1860.512749, 1885.031761, 1925.764749, 1982.085755, 2114.422727, 2265.309125, 2704.766774, 3148.601797, 5625.192483", \
                  "2140.90095, 2145.127806, 2150.261053, 2161.921841, 2177.68655, 2201.088531, 2238.428015, 2293.075118, 2417.794246, 2565.076359, 2987.043059, 3417.845044, 5832.459641", \
                  "2754.284958, 2757.980074, 2762.786826, 2773.941777, 2787.881099, 2809.789056, 2841.907255, 2893.877781, 3003.347719, 3142.824834, 3526.588737, 3929.947573, 6232.45392", \
                  "3898.970804, 3902.381756, 3907.29155, 3918.835945, 3933.575304, 3955.264655, 3982.793012, 4031.85818, 4111.914971, 4235.261327, 4534.184323, 4880.034375, 6981.14974");
        }
        cell_fall ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("650.9724248, 658.0664286, 663.4897238, 673.5349075, 692.4091771, 706.6829207, 734.2424081, 755.0529118, 805.1905773, 845.0508654, 980.8438067, 1096.834551, 1915.101945", \
                  "642.2809315, 649.4356424, 654.8228338, 664.873112, 683.7578001, 698.053999, 725.6106006, 746.408551, 796.3352655, 835.9781657, 970.926649, 1086.104103, 1897.789205", \
                  "654.6700741, 661.7208231, 667.2332761, 677.2683386, 696.2038743, 710.5069841, 738.1569529, 759.0005178, 809.1259531, 848.8383889, 984.7233007, 1100.355678, 1914.835236", \
                  "686.7171967, 693.9090121, 699.3374408, 709.2508763, 728.227429, 742.4171634, 765.0916788, 782.3420162, 837.3670463, 880.2418326, 1014.336004, 1127.204185, 1925.473455", \
                  "810.2124022, 817.3153014, 822.7364084, 832.3030045, 851.0748571, 864.846986, 892.1930793, 912.3198253, 961.4497741, 999.2147677, 1128.539637, 1234.460923, 1987.676949", \
                  "1029.652591, 1036.307344, 1041.710898, 1050.630726, 1068.667402, 1081.63904, 1107.956319, 1126.957969, 1173.936706, 1209.319495, 1331.35477, 1428.427738, 2118.828455", \
                  "1141.628876, 1148.120993, 1153.567253, 1162.536627, 1180.485996, 1193.490302, 1219.721166, 1238.747, 1285.580098, 1320.79009, 1442.180176, 1537.920841, 2221.000163", \
                  "1288.664102, 1294.898852, 1300.177497, 1308.82531, 1326.146051, 1338.716338, 1364.204632, 1382.672377, 1428.613974, 1463.068348, 1582.707379, 1676.379776, 2341.891305", \
                  "1516.605526, 1522.516872, 1527.510163, 1535.757654, 1552.170415, 1564.066797, 1588.354956, 1605.96032, 1650.409368, 1683.688205, 1800.529243, 1891.237139, 2535.121734", \
                  "1738.136539, 1744.079283, 1749.149363, 1757.537042, 1773.890892, 1785.704147, 1809.475546, 1826.515567, 1869.597249, 1901.69374, 2015.38613, 2103.090863, 2728.190544", \
                  "2154.740719, 2160.687631, 2165.87453, 2174.589568, 2191.099144, 2203.155186, 2226.783591, 2243.572503, 2285.089105, 2315.599254, 2422.727476, 2504.382507, 3092.174166", \
                  "2912.049881, 2917.644205, 2922.722145, 2931.643658, 2947.514424, 2959.436186, 2981.773906, 2997.65078, 3034.529031, 3061.133572, 3150.276419, 3217.682347, 3726.394264");
        }
        rise_transition ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("148.6971331, 154.9332537, 162.5208317, 178.8291168, 230.913341, 280.3542084, 425.0561474, 565.9356585, 927.1515898, 1287.480109, 2161.21462, 3036.008973, 7236.750352", \
                  "148.7534915, 155.1082252, 162.5919112, 178.8146639, 230.9295633, 280.3582168, 425.0604495, 565.9339933, 927.143529, 1287.477966, 2161.214586, 3036.006582, 7236.747104", \
                  "148.6946637, 155.0199799, 162.5226539, 178.828832, 230.8959933, 280.353728, 425.0661129, 565.9349821, 927.1486953, 1287.479782, 2161.210146, 3036.006396, 7236.746065", \
                  "148.667655, 155.0040637, 162.6707972, 178.8193136, 230.9575565, 280.3506956, 416.8275787, 547.9650534, 915.4515863, 1287.47884, 2161.216527, 3036.005706, 7236.746705", \
                  "147.4387753, 153.9053383, 161.6027614, 178.2667359, 230.4429386, 280.1484368, 424.9086052, 565.8836553, 927.1161445, 1287.474822, 2161.206681, 3036.007864, 7236.753461", \
                  "137.4689141, 145.0830109, 153.7349205, 172.3231656, 225.1178286, 276.948424, 421.6982881, 564.506819, 925.7891926, 1287.175699, 2160.997909, 3035.980207, 7236.75267", \
                  "138.4517764, 145.9315451, 154.6315141, 173.304198, 225.7953691, 277.968406, 421.9672399, 564.9496394, 925.7746717, 1287.176076, 2160.931737, 3035.975042, 7236.753119", \
                  "132.2920854, 139.5588133, 147.8487792, 165.7085051, 217.6628297, 270.1884806, 414.2433135, 559.1064727, 920.0687122, 1283.654229, 2157.734584, 3034.535228, 7236.538172", \
                  "127.9344918, 134.8013485, 142.2974401, 159.122011, 209.9012083, 262.3510027, 406.1401621, 553.1486145, 913.7081255, 1279.778316, 2153.995299, 3032.728553, 7236.267247", \
                  "127.0503717, 133.3817403, 140.6510591, 156.459935, 205.934548, 258.0265352, 401.0288488, 549.6267825, 909.6000188, 1277.359822, 2151.364608, 3031.479006, 7236.047931", \
                  "129.9843023, 136.2784944, 143.0210564, 157.4887665, 205.0736926, 256.1116812, 396.9264402, 547.1732429, 905.9032881, 1275.734889, 2148.448754, 3030.318546, 7235.704796", \
                  "142.3162944, 149.6075801, 156.8240252, 170.8802552, 217.6790223, 267.4327202, 403.7995669, 554.5883756, 908.4419383, 1280.4648, 2149.296073, 3032.02212, 7235.775323");
        }
        fall_transition ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("107.7460891, 109.910357, 111.8083336, 115.0429376, 125.6588303, 134.3341593, 171.9303184, 206.5203945, 328.7195437, 462.9106869, 798.157185, 1190.280571, 2978.023991", \
                  "107.834445, 109.8675658, 111.7819334, 115.0560747, 125.7552218, 134.2638288, 172.0496597, 206.4799843, 328.6409069, 462.9434132, 798.1326659, 1190.283685, 2978.027239", \
                  "107.7453902, 109.8700798, 111.7766256, 115.042673, 125.7596046, 134.3330058, 172.0493696, 206.5129061, 328.5994939, 462.8755738, 798.1313286, 1190.289121, 2978.012926", \
                  "107.7458209, 109.8326698, 111.7053431, 115.0341487, 125.6721687, 134.2965174, 169.0737084, 200.7449261, 325.0430648, 462.7834373, 798.0284193, 1190.272701, 2977.984241", \
                  "107.6730765, 109.743453, 111.539832, 114.8989032, 125.5206399, 134.1446791, 171.7696824, 206.2395497, 328.4299073, 462.4916475, 797.7763552, 1190.244133, 2977.979307", \
                  "106.5922897, 108.8322635, 110.7937425, 114.237829, 124.9574176, 133.7140202, 171.4839832, 205.9350417, 328.1425697, 462.3171554, 797.6416457, 1190.1982, 2978.04283", \
                  "106.3510418, 108.5912039, 110.595182, 113.9804325, 124.898703, 133.6174043, 171.2670177, 205.9214343, 328.0642688, 462.3326652, 797.5752711, 1190.189542, 2978.020299", \
                  "97.8843517, 99.85654105, 101.5239495, 104.5243505, 113.8351154, 121.4932561, 155.9740239, 187.4989322, 302.8356522, 430.7007477, 760.4203029, 1152.010819, 2950.720007", \
                  "91.56461818, 92.75120865, 93.91112309, 95.8096183, 103.1062336, 109.1211961, 139.513628, 167.4317337, 274.4103568, 394.4607363, 716.4731137, 1105.921275, 2916.615887", \
                  "95.50807726, 96.28670052, 96.926604, 98.15246978, 103.4414451, 107.7588889, 134.8095955, 159.4895325, 259.6411566, 372.8780816, 686.4600728, 1072.558554, 2889.797556", \
                  "105.4338132, 105.9091239, 106.2633447, 107.0343104, 111.2579809, 114.5742719, 140.7332448, 163.3724126, 261.1714897, 369.4007234, 675.5955297, 1055.602662, 2863.429598", \
                  "124.0934467, 123.9584889, 124.010171, 124.0277174, 126.9956152, 129.0521751, 156.3385233, 178.3641351, 280.7626589, 389.3095125, 699.8918753, 1086.197517, 2894.097111");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("1136.105, 1115.841045, 1113.3836, 1132.91325, 1086.83667, 1096.177318, 1061.073271, 1070.960778, 1188.988729, 1297.628081, 1804.551032, 2258.396998, 4918.688373", \
                  "1020.280674, 1008.530118, 1010.632199, 1034.062612, 1008.004299, 1027.450827, 1013.277932, 1036.797187, 1165.378414, 1283.967003, 1792.580743, 2251.303374, 4912.972339", \
                  "1066.601761, 1052.603628, 1051.607908, 1068.698063, 1035.577355, 1050.594532, 1031.76194, 1055.979253, 1181.588061, 1303.212728, 1809.563534, 2270.857043, 4932.81757", \
                  "955.6210983, 952.9309458, 956.67004, 973.9296627, 967.1128842, 990.9771561, 964.2651297, 982.7194611, 1154.592683, 1324.552897, 1828.188266, 2301.725348, 4964.821728", \
                  "939.5916031, 946.2091598, 954.061933, 972.037483, 991.5774204, 1022.435591, 1064.03961, 1124.917934, 1275.24497, 1435.925215, 1928.393289, 2412.490814, 5064.482842", \
                  "1227.94526, 1234.383537, 1241.371692, 1256.561446, 1276.363954, 1303.856544, 1345.233625, 1403.05756, 1542.400082, 1696.264045, 2159.819985, 2622.324749, 5215.070148", \
                  "1341.235586, 1348.28727, 1355.649589, 1370.970623, 1393.953661, 1422.566516, 1468.761005, 1528.556657, 1667.923442, 1821.759398, 2278.607311, 2735.813365, 5316.813873", \
                  "1551.677221, 1558.464247, 1565.245479, 1579.948236, 1601.080838, 1628.434695, 1671.107206, 1728.869011, 1861.898217, 2012.448826, 2457.597299, 2904.882549, 5430.601947", \
                  "1864.778601, 1870.782443, 1877.302255, 1891.139925, 1909.936878, 1935.650666, 1973.833578, 2028.922494, 2153.080437, 2298.589243, 2725.358993, 3157.932865, 5610.616892", \
                  "2163.312673, 2168.848157, 2174.998981, 2188.221818, 2205.245133, 2229.638367, 2264.300864, 2317.268724, 2433.310305, 2574.272242, 2982.391175, 3400.811783, 5790.552884", \
                  "2725.997538, 2731.150268, 2736.543397, 2748.937911, 2764.047565, 2786.615667, 2816.4508, 2866.451326, 2967.973896, 3100.638829, 3471.53828, 3862.531352, 6144.039718", \
                  "3750.027005, 3754.506688, 3759.718767, 3771.682031, 3787.406634, 3809.239942, 3836.364428, 3883.881717, 3961.617693, 4080.181919, 4376.694747, 4715.495378, 6816.247768");
        }
        cell_fall ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("666.9865147, 674.165276, 679.5400845, 689.5667818, 708.4615652, 722.7463033, 750.0608668, 770.6872499, 821.3652979, 861.5285283, 996.3995878, 1111.253558, 1921.908353", \
                  "660.8435279, 668.0791477, 673.4045727, 683.4184894, 702.5597864, 716.9824208, 744.3077826, 764.8991264, 815.308376, 855.2044627, 989.0338416, 1102.858933, 1905.899409", \
                  "676.3736145, 683.6221619, 688.9847486, 698.9336262, 718.4190838, 732.965252, 760.4457282, 781.0350383, 831.6692377, 871.5441377, 1006.188003, 1120.206293, 1925.191997", \
                  "713.7880286, 720.9181027, 726.3696575, 736.2255003, 755.1380541, 769.2429267, 792.0616438, 809.3524986, 864.524763, 907.363699, 1040.099026, 1151.326944, 1938.907048", \
                  "849.3971428, 856.3941675, 861.80072, 871.2898486, 889.8996263, 903.5618657, 930.8416163, 950.8911788, 999.747013, 1037.237074, 1164.657738, 1268.608111, 2009.948379", \
                  "1079.130755, 1085.569876, 1090.928863, 1099.855355, 1117.57733, 1130.508955, 1156.494744, 1175.436536, 1221.741331, 1256.765031, 1376.214228, 1471.16196, 2150.321658", \
                  "1194.776487, 1201.166462, 1206.525493, 1215.391179, 1233.09424, 1245.919746, 1271.841533, 1290.64452, 1336.715409, 1371.347392, 1489.825102, 1583.076353, 2254.126684", \
                  "1340.406517, 1346.537902, 1351.819295, 1360.399632, 1377.57812, 1390.047193, 1415.329783, 1433.647823, 1478.801223, 1512.667013, 1629.108729, 1720.147931, 2372.946102", \
                  "1564.64969, 1570.505211, 1575.45711, 1583.643483, 1599.99443, 1611.89109, 1636.086723, 1653.648393, 1697.295773, 1729.986608, 1843.257649, 1931.137082, 2561.162249", \
                  "1785.673221, 1791.25164, 1795.996619, 1803.854344, 1819.427112, 1830.760574, 1853.916168, 1870.707251, 1912.734427, 1944.199224, 2054.050788, 2138.838579, 2749.359211", \
                  "2206.244554, 2211.697651, 2216.429056, 2224.313879, 2239.610981, 2250.798777, 2273.221894, 2289.385009, 2329.152924, 2358.695171, 2461.301563, 2539.666394, 3113.27253", \
                  "2973.515009, 2978.506448, 2982.993406, 2990.750791, 3005.087295, 3015.819369, 3036.533895, 3051.571184, 3086.415435, 3112.315838, 3197.906238, 3263.041916, 3760.717012");
        }
        rise_transition ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("183.064882, 186.8234908, 192.8364618, 207.0919239, 255.2351522, 300.7212802, 443.3751973, 579.7649166, 940.3535071, 1297.445418, 2170.803808, 3043.085942, 7242.470235", \
                  "183.1277629, 187.0804493, 192.8460163, 207.0864473, 255.2430428, 300.7263396, 443.3799555, 579.7636217, 940.3534039, 1297.443989, 2170.803736, 3043.086614, 7242.467299", \
                  "183.0870987, 187.0729458, 192.8464309, 207.1067623, 255.2433692, 300.7220472, 443.3856595, 579.7654962, 940.3546414, 1297.446104, 2170.801672, 3043.087286, 7242.466572", \
                  "183.0962449, 186.893141, 192.9199603, 207.1147761, 255.2779116, 300.7353674, 433.7044304, 559.0272816, 926.9726994, 1297.44848, 2170.80447, 3043.085983, 7242.474934", \
                  "181.5389249, 185.7386808, 191.8487389, 206.4456638, 254.749688, 300.5046698, 443.247591, 579.7255716, 940.351858, 1297.455009, 2170.825675, 3043.089592, 7242.473762", \
                  "169.7112323, 175.3888597, 182.8333757, 199.9115786, 249.1420311, 297.2010792, 439.9729128, 578.2447847, 938.9738788, 1297.116559, 2170.599604, 3043.077652, 7242.470399", \
                  "170.7026541, 176.295584, 183.7699661, 201.1034595, 249.956318, 298.2924126, 440.2558647, 578.6320281, 938.9043496, 1297.077811, 2170.527823, 3043.07295, 7242.469225", \
                  "160.8624952, 166.7191271, 174.0874492, 191.2207898, 240.50847, 290.0298381, 432.4137989, 572.9929229, 933.3908035, 1293.616102, 2167.387343, 3041.605778, 7242.240261", \
                  "152.691205, 158.4297427, 165.6559572, 182.1924658, 231.2103151, 281.5736909, 424.2189288, 567.2900598, 927.2818841, 1289.80961, 2163.659916, 3039.762462, 7241.95167", \
                  "149.1846018, 154.8600493, 161.8323311, 177.7538953, 226.1039299, 276.7565828, 418.9845661, 563.9933917, 923.3675707, 1287.459551, 2161.051102, 3038.436979, 7241.718053", \
                  "148.8000785, 154.7945649, 161.5126475, 176.5447739, 223.564023, 274.0084237, 414.5430741, 561.7501612, 919.9571623, 1285.905432, 2158.182795, 3037.182541, 7241.356963", \
                  "157.4682695, 165.0326398, 172.7058268, 187.8419338, 234.3309473, 284.152243, 420.4321416, 568.7848737, 922.6288743, 1290.684252, 2159.062373, 3038.761111, 7241.33258");
        }
        fall_transition ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("107.7520147, 109.8148678, 111.705544, 115.034528, 125.7107982, 134.3115945, 172.0809202, 206.5321618, 328.6886024, 462.9293642, 798.1630571, 1190.307591, 2978.04328", \
                  "107.76895, 109.8021535, 111.7072812, 115.0488495, 125.7151014, 134.3230513, 172.0488659, 206.5384877, 328.6623195, 462.940759, 798.1545338, 1190.335222, 2978.011895", \
                  "107.7436344, 109.869553, 111.7141797, 115.0409469, 125.725762, 134.3041716, 172.0253938, 206.5168616, 328.6301828, 462.8980124, 798.1685307, 1190.328795, 2978.010086", \
                  "107.7486199, 109.8642762, 111.7048245, 115.0405723, 125.755591, 134.3109022, 169.1408564, 200.7581467, 324.9437652, 462.8281475, 798.0958167, 1190.306022, 2978.039818", \
                  "107.7241931, 109.7453151, 111.6556495, 114.9589577, 125.6212455, 134.1991431, 171.906449, 206.3108873, 328.4788319, 462.6200731, 797.9767597, 1190.355604, 2978.056482", \
                  "107.162951, 109.3967735, 111.2429941, 114.6430383, 125.2968483, 133.9505694, 171.6883849, 206.1867876, 328.3947547, 462.5665519, 797.8612616, 1190.317517, 2978.056374", \
                  "107.1496582, 109.3398335, 111.2807403, 114.548712, 125.3606014, 133.9836164, 171.6108377, 206.1930721, 328.3322566, 462.5792508, 797.8240764, 1190.358997, 2978.054198", \
                  "99.40028309, 101.4908988, 103.2628607, 106.3977427, 116.3337117, 124.3947129, 160.1849326, 192.7467502, 310.1283337, 439.8164628, 771.1399892, 1162.780525, 2960.055989", \
                  "90.92033346, 92.59459562, 94.25285123, 96.92043371, 106.1670545, 113.5436249, 146.7019358, 177.3250719, 288.8064655, 412.8811882, 738.8040233, 1128.975464, 2937.528967", \
                  "87.67996369, 89.05429656, 90.18652189, 92.24708343, 100.2240423, 106.8106222, 137.8542881, 166.5132463, 273.2516918, 392.8376597, 713.993796, 1102.607955, 2919.450682", \
                  "93.39958913, 94.52866611, 95.3906863, 97.03467983, 104.3702326, 110.0044195, 139.9412707, 166.7342954, 269.4407577, 383.054391, 694.4353287, 1077.198337, 2894.496861", \
                  "108.0708489, 108.8606881, 109.6373458, 110.823448, 118.1471898, 123.7083755, 155.8430956, 183.7468828, 292.5552993, 409.2589522, 727.2176546, 1113.422085, 2916.602884");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
