library ("palsub_lpflow__tt_025C_0v60__n3") {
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
      max_capacitance : 0.04315352442;
      max_transition : 3277.802;
      power_down_function : "(!VPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        cell_rise ("del_1_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("806.7682166, 791.5251446, 789.0206583, 801.64284, 775.3457895, 786.1834216, 792.6274105, 821.2521984, 977.8772724, 1116.627521, 1641.058139, 2128.590431, 4819.963792", \
                  "722.6318603, 714.699293, 716.3725471, 733.2990204, 722.6930909, 742.0245029, 762.1917812, 800.6657647, 962.9139787, 1108.282072, 1632.946835, 2123.507809, 4815.146384", \
                  "754.8055294, 746.3418006, 746.6547705, 760.2431988, 746.8562359, 764.4871444, 781.8712723, 821.4312274, 980.9057034, 1128.366509, 1651.148143, 2143.522566, 4835.470332", \
                  "697.7979858, 697.8165206, 702.5969521, 718.0406428, 723.9019006, 749.4908617, 759.4935453, 794.7917475, 980.7908123, 1161.657476, 1679.912485, 2179.929297, 4870.955993", \
                  "777.2625159, 783.2395253, 790.2280201, 805.7388336, 826.9888775, 856.299952, 906.5364228, 969.210338, 1133.3735, 1302.084618, 1806.195705, 2307.504683, 4982.871987", \
                  "1126.296926, 1131.544621, 1137.577033, 1151.027109, 1170.355085, 1196.675744, 1242.442153, 1301.257692, 1449.707598, 1608.391027, 2081.473263, 2554.01453, 5164.298254", \
                  "1271.195063, 1276.731168, 1282.955295, 1296.251189, 1317.378154, 1344.208562, 1391.840994, 1451.346025, 1595.88954, 1752.033047, 2215.8228, 2679.714709, 5275.504078", \
                  "1490.192025, 1495.296509, 1501.185064, 1513.961572, 1533.497506, 1559.384812, 1604.100728, 1662.314126, 1802.088794, 1956.422582, 2411.506209, 2867.794052, 5413.346693", \
                  "1820.877179, 1825.492085, 1830.871066, 1842.987053, 1860.433495, 1884.955004, 1925.678077, 1982.016256, 2114.329153, 2265.218242, 2704.723483, 3148.535279, 5625.13507", \
                  "2140.84693, 2145.023779, 2150.124137, 2161.728194, 2177.538454, 2200.955096, 2238.279196, 2292.90427, 2417.673054, 2564.87535, 2986.860903, 3417.69886, 5832.2932", \
                  "2754.323552, 2758.027766, 2762.789536, 2773.932235, 2787.934541, 2809.749766, 2841.849636, 2893.795857, 3003.237075, 3142.795469, 3526.568266, 3929.918217, 6232.38578", \
                  "3898.964343, 3902.412824, 3907.224234, 3918.827605, 3933.694727, 3955.26241, 3982.785889, 4031.85721, 4111.912254, 4235.251445, 4534.19347, 4880.030209, 6981.145311");
        }
        cell_fall ("del_1_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("650.9727342, 657.636833, 663.4992896, 673.5359184, 692.3851507, 706.6829179, 734.221761, 755.0552376, 805.1820836, 845.0455783, 980.8377992, 1096.824646, 1915.085166", \
                  "642.1894964, 648.8891679, 654.7337085, 664.8119483, 683.7470775, 698.0160814, 725.5329755, 746.340812, 796.2707052, 835.9179049, 970.8658459, 1086.035812, 1897.66601", \
                  "654.6696241, 661.3816879, 667.2580322, 677.2673529, 696.2211424, 710.5076569, 738.1475562, 759.0015595, 809.1487629, 848.8501862, 984.7538474, 1100.362417, 1914.834175", \
                  "686.716778, 693.4802988, 699.3493912, 709.2508979, 728.2315133, 742.4171728, 765.0747057, 782.3420021, 837.3639135, 880.2421376, 1014.326044, 1127.202266, 1925.499949", \
                  "810.2120179, 816.965479, 822.724463, 832.3032052, 851.0246389, 864.8464916, 892.1750167, 912.3205036, 961.4300897, 999.2124084, 1128.525766, 1234.466622, 1987.677437", \
                  "1029.785582, 1036.284481, 1041.743235, 1050.797214, 1068.727873, 1081.789194, 1107.966676, 1127.053667, 1173.933435, 1209.417139, 1331.357711, 1428.533038, 2118.94707", \
                  "1141.628501, 1148.109926, 1153.564074, 1162.536499, 1180.485409, 1193.48864, 1219.723903, 1238.748773, 1285.585618, 1320.796199, 1442.180808, 1537.91988, 2220.999714", \
                  "1288.672112, 1294.90571, 1300.13753, 1308.829794, 1326.160595, 1338.72876, 1364.206521, 1382.681122, 1428.619084, 1463.078227, 1582.708842, 1676.380439, 2341.886739", \
                  "1516.675243, 1522.596141, 1527.572339, 1535.837516, 1552.248258, 1564.187246, 1588.42834, 1606.025652, 1650.464758, 1683.738758, 1800.572918, 1891.279155, 2535.157368", \
                  "1738.179637, 1744.112714, 1749.25827, 1757.572976, 1774.001127, 1785.852265, 1809.570653, 1826.604196, 1869.677551, 1901.769285, 2015.461433, 2103.163524, 2728.264734", \
                  "2154.724028, 2160.681574, 2165.822396, 2174.586807, 2191.136516, 2203.226404, 2226.848326, 2243.628072, 2285.122614, 2315.626273, 2422.745207, 2504.400954, 3092.179964", \
                  "2912.050769, 2917.707648, 2922.680836, 2931.641649, 2947.46996, 2959.435079, 2981.799921, 2997.649346, 3034.520938, 3061.122564, 3150.272503, 3217.678938, 3726.376588");
        }
        rise_transition ("del_1_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("148.697529, 155.0695432, 162.6167184, 178.8291088, 230.9183753, 280.3542035, 425.0462668, 565.9357163, 927.0995779, 1287.479966, 2161.194097, 3036.009506, 7236.750161", \
                  "148.7880044, 155.1609043, 162.6776394, 178.902926, 230.9148055, 280.3169856, 425.0178637, 565.8772831, 927.0878312, 1287.477331, 2161.182364, 3036.011247, 7236.785116", \
                  "148.694733, 155.0168742, 162.6035131, 178.8294913, 230.8814611, 280.3536155, 424.9844719, 565.9353934, 927.0763051, 1287.479976, 2161.174377, 3036.006371, 7236.749417", \
                  "148.6686854, 155.2707228, 162.4954664, 178.8198088, 230.9910459, 280.3504731, 416.837069, 547.9649026, 915.4508401, 1287.479271, 2161.198662, 3036.005576, 7236.746003", \
                  "147.4380271, 153.4574032, 161.2272057, 178.2666489, 230.5061176, 280.1484173, 424.8211222, 565.8845401, 927.0107318, 1287.474616, 2161.223909, 3036.007893, 7236.746182", \
                  "137.1543098, 144.7828776, 153.5613563, 172.3135798, 225.1313013, 277.0025871, 421.5819754, 564.5000469, 925.789644, 1287.19672, 2161.014607, 3036.049534, 7236.757429", \
                  "138.4521777, 145.7842655, 154.4487677, 173.3134269, 225.8142703, 277.9684149, 421.8750328, 564.9492402, 925.8393468, 1287.176158, 2160.952409, 3035.974894, 7236.752971", \
                  "132.4938336, 139.3644167, 147.5507928, 165.6659402, 217.6026869, 270.0119594, 414.1936277, 559.0228728, 920.0328734, 1283.633116, 2157.778714, 3034.556826, 7236.553824", \
                  "127.8393728, 134.5016739, 142.1369706, 159.0522833, 209.7208123, 262.1714012, 405.9962386, 553.0259773, 913.6372851, 1279.840356, 2153.975327, 3032.727249, 7236.275078", \
                  "126.8031954, 133.2699865, 140.5044957, 156.3288865, 205.7273794, 257.724905, 400.7662002, 549.6110848, 909.4512308, 1277.279631, 2151.338456, 3031.453313, 7236.058367", \
                  "129.8794928, 136.3114514, 142.9965722, 157.469004, 204.8953472, 255.8489955, 396.5846047, 547.1407398, 905.8410289, 1275.758424, 2148.364193, 3030.300753, 7235.690608", \
                  "142.3137668, 149.764099, 156.8250697, 170.8783231, 217.7551574, 267.4262082, 403.5847576, 554.5886602, 908.2318873, 1280.463703, 2149.211203, 3032.022877, 7235.77566");
        }
        fall_transition ("del_1_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("107.7464582, 109.8098681, 111.8236207, 115.0426183, 125.9111844, 134.3343814, 172.0549261, 206.5198838, 328.9047887, 462.9101161, 798.1660165, 1190.287842, 2978.006139", \
                  "107.7863134, 110.0273189, 111.9944829, 114.9353508, 125.7072725, 134.4077348, 172.2566571, 206.7827635, 328.6424125, 462.9937353, 798.2389861, 1190.34183, 2978.009441", \
                  "107.7453752, 109.9589983, 111.8767938, 115.0427303, 125.6995797, 134.3327795, 172.0292834, 206.5137164, 328.6339795, 462.8880344, 798.1688823, 1190.300608, 2978.002578", \
                  "107.7461824, 109.8546231, 111.7458891, 115.0339342, 125.6912857, 134.2992906, 169.0749628, 200.741968, 324.9687071, 462.7815729, 798.1110793, 1190.2646, 2977.99206", \
                  "107.6753537, 109.8124624, 111.6002712, 114.8975948, 125.5255452, 134.1612431, 171.8137446, 206.2496003, 328.4111815, 462.500345, 797.8136315, 1190.248604, 2978.008086", \
                  "107.3487992, 109.2952207, 111.4550374, 114.8519887, 125.6969186, 134.2475759, 172.1692776, 206.6460495, 328.6922337, 462.9010796, 798.1453582, 1190.485987, 2978.09103", \
                  "106.3523902, 108.594918, 110.587373, 113.9764098, 124.8733363, 133.6117015, 171.3670313, 205.9173054, 327.9764041, 462.355303, 797.6657528, 1190.188974, 2978.073643", \
                  "97.80390912, 99.71670349, 101.4158624, 104.3100636, 113.7581509, 121.3611179, 155.7868226, 187.3068746, 302.5702189, 430.4825235, 760.2848491, 1151.860372, 2950.692486", \
                  "91.5851568, 92.64477729, 93.79430437, 95.75556173, 102.9663511, 109.010955, 139.4814867, 167.377238, 274.326553, 394.2245179, 716.1913548, 1105.592801, 2916.597679", \
                  "95.34884374, 96.14042041, 96.64723713, 97.91573783, 103.2942173, 107.7968524, 134.8942514, 159.657035, 259.6762408, 372.7098767, 686.1921903, 1072.31306, 2889.555826", \
                  "105.276515, 105.6211523, 106.0019036, 106.5794805, 111.0445514, 114.2605508, 140.6980362, 163.1915056, 260.7807576, 368.9116137, 675.1164267, 1055.157734, 2863.268483", \
                  "124.0874142, 123.9346862, 124.1728143, 124.038872, 127.3400085, 129.0468001, 156.4599383, 178.3642149, 280.9305553, 389.3174859, 699.7404441, 1086.199935, 2894.058982");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_1_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("1136.105125, 1116.147163, 1113.614723, 1132.912906, 1086.849281, 1096.174892, 1061.065018, 1070.961803, 1188.965302, 1297.629281, 1804.531683, 2258.397464, 4918.688373", \
                  "1020.037253, 1008.60955, 1010.68068, 1034.011342, 1007.870949, 1027.337902, 1013.194275, 1036.716718, 1165.326637, 1283.899435, 1792.526504, 2251.264295, 4912.92254", \
                  "1066.601615, 1052.84113, 1051.847287, 1068.697595, 1035.648389, 1050.595386, 1031.879889, 1055.979735, 1181.623837, 1303.212643, 1809.565443, 2270.856582, 4932.817564", \
                  "955.6210251, 952.349219, 956.5879044, 973.929791, 966.8268535, 990.9760637, 964.215414, 982.7195429, 1154.545954, 1324.552864, 1828.192743, 2301.72531, 4964.821691", \
                  "939.5920282, 946.1026189, 954.012757, 972.0376148, 991.4472597, 1022.435635, 1064.069207, 1124.917481, 1275.247914, 1435.924347, 1928.403721, 2412.490621, 5064.48286", \
                  "1227.787837, 1234.197789, 1241.125244, 1256.304673, 1276.069905, 1303.659505, 1345.061342, 1402.887942, 1542.221325, 1696.100495, 2159.643455, 2622.174137, 5214.891245", \
                  "1341.235357, 1348.260398, 1355.611706, 1370.970171, 1393.885153, 1422.565825, 1468.792838, 1528.555692, 1667.929998, 1821.759895, 2278.605787, 2735.812997, 5316.814354", \
                  "1551.663106, 1558.251051, 1565.22143, 1579.904187, 1601.007388, 1628.419789, 1671.114222, 1728.889541, 1861.914755, 2012.410416, 2457.581677, 2904.862946, 5430.569528", \
                  "1864.80707, 1870.787001, 1877.275046, 1891.142683, 1909.895744, 1935.621408, 1973.828555, 2028.946095, 2153.053705, 2298.559368, 2725.368553, 3157.915338, 5610.59497", \
                  "2163.378221, 2168.881459, 2174.975563, 2188.183679, 2205.240435, 2229.589498, 2264.243841, 2317.28253, 2433.328427, 2574.191224, 2982.320555, 3400.771983, 5790.497239", \
                  "2726.150228, 2730.994954, 2736.648432, 2749.053004, 2764.16539, 2786.652962, 2816.490316, 2866.479962, 2967.969077, 3100.683149, 3471.510607, 3862.54354, 6144.042683", \
                  "3750.023124, 3754.207888, 3759.597068, 3771.682745, 3787.437956, 3809.238068, 3836.280094, 3883.877507, 3961.507864, 4080.192812, 4376.630928, 4715.492978, 6816.244261");
        }
        cell_fall ("del_1_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("666.9865687, 673.6634713, 679.5389337, 689.5633684, 708.4292018, 722.7411046, 750.0397245, 770.6899691, 821.3565196, 861.531032, 996.3876495, 1111.243617, 1921.908445", \
                  "660.8080788, 667.4956433, 673.3684732, 683.3481413, 702.5669005, 716.9780916, 744.2577327, 764.8681616, 815.2559939, 855.1700664, 988.9761899, 1102.797196, 1905.83461", \
                  "676.3741581, 682.9953965, 688.9523764, 698.932435, 718.391531, 732.9653111, 760.3905443, 781.0398396, 831.6237377, 871.545581, 1006.119306, 1120.172713, 1925.192247", \
                  "713.7878167, 720.5332198, 726.3781338, 736.2257318, 755.1341789, 769.2428759, 792.0291859, 809.3526434, 864.5084672, 907.3635114, 1040.08258, 1151.326886, 1938.908062", \
                  "849.3973702, 856.0980101, 861.8005294, 871.2908285, 889.8915916, 903.5624195, 930.8301711, 950.8917728, 999.7355307, 1037.239544, 1164.647476, 1268.607816, 2009.943514", \
                  "1079.105613, 1085.495599, 1090.927666, 1099.83486, 1117.583503, 1130.493984, 1156.460682, 1175.383552, 1221.688462, 1256.711633, 1376.168082, 1471.112569, 2150.231042", \
                  "1194.776331, 1201.16205, 1206.54165, 1215.391452, 1233.090251, 1245.919817, 1271.846055, 1290.645108, 1336.717755, 1371.348171, 1489.831292, 1583.086403, 2254.124934", \
                  "1340.331345, 1346.512893, 1351.72899, 1360.317922, 1377.506442, 1389.968622, 1415.244146, 1433.565389, 1478.711944, 1512.578427, 1629.018777, 1720.058664, 2372.818229", \
                  "1564.831699, 1570.660276, 1575.606656, 1583.772726, 1600.112372, 1611.994293, 1636.149619, 1653.700164, 1697.336829, 1730.022881, 1843.296592, 1931.179425, 2561.190479", \
                  "1785.741291, 1791.304245, 1796.048836, 1803.885509, 1819.51289, 1830.848781, 1853.966734, 1870.749656, 1912.770875, 1944.230998, 2054.081272, 2138.87071, 2749.382628", \
                  "2206.372081, 2211.906007, 2216.572868, 2224.480517, 2239.756013, 2250.925399, 2273.314335, 2289.476946, 2329.235215, 2358.778385, 2461.382601, 2539.749422, 3113.342111", \
                  "2973.513551, 2978.568786, 2982.970701, 2990.745329, 3005.051045, 3015.816902, 3036.512939, 3051.567961, 3086.409303, 3112.316343, 3197.903575, 3263.038091, 3760.7103");
        }
        rise_transition ("del_1_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("183.0656989, 186.9774734, 192.915275, 207.0915835, 255.2640263, 300.7213209, 443.3670939, 579.7649305, 940.3048652, 1297.445613, 2170.800585, 3043.086145, 7242.47025", \
                  "183.210769, 187.0768809, 193.0051075, 207.2117315, 255.272092, 300.6810083, 443.3351858, 579.7350331, 940.3069354, 1297.441297, 2170.790487, 3043.078569, 7242.496002", \
                  "183.0868879, 186.9956608, 192.939523, 207.1070121, 255.2459861, 300.7215432, 443.301389, 579.7655741, 940.2973852, 1297.446067, 2170.779504, 3043.086464, 7242.466515", \
                  "183.0959229, 187.112812, 192.6852586, 207.1146611, 255.3153804, 300.7348777, 433.7550252, 559.0272048, 927.0043446, 1297.448481, 2170.790136, 3043.085958, 7242.475061", \
                  "181.5400454, 185.2871698, 191.4260292, 206.4459217, 254.8295958, 300.504354, 443.2922183, 579.7254859, 940.2130622, 1297.454979, 2170.819836, 3043.089133, 7242.473932", \
                  "169.6951439, 174.9711492, 182.5794858, 200.022743, 249.2119595, 297.2125458, 439.9086785, 578.2244898, 938.9745743, 1297.152157, 2170.619274, 3043.151871, 7242.482963", \
                  "170.7044926, 176.0035606, 183.5548903, 201.1038368, 249.9274049, 298.2924256, 440.1758777, 578.6316262, 938.9434001, 1297.07922, 2170.545749, 3043.073376, 7242.471276", \
                  "160.4217718, 166.2536363, 173.834271, 191.2163386, 240.4722245, 289.8503927, 432.287249, 572.9258441, 933.3676632, 1293.604023, 2167.449608, 3041.618201, 7242.224205", \
                  "152.4134454, 158.1394656, 165.3444565, 182.0987778, 231.0282238, 281.3956294, 424.0744183, 567.141899, 927.2272664, 1289.893622, 2163.651648, 3039.768968, 7241.958317", \
                  "149.0063686, 154.75322, 161.5676918, 177.6800602, 225.9331844, 276.5110826, 418.7817691, 563.9296483, 923.2181229, 1287.392314, 2161.068403, 3038.464449, 7241.706677", \
                  "148.7887039, 154.8847682, 161.5200742, 176.7339686, 223.4530192, 273.6930213, 414.1675162, 561.6985717, 919.9142293, 1285.821123, 2158.138851, 3037.144902, 7241.314397", \
                  "157.4684773, 165.2964395, 172.7394498, 187.9029471, 234.5137453, 284.1510746, 420.2794306, 568.7858041, 922.5208811, 1290.68414, 2159.01148, 3038.760287, 7241.332045");
        }
        fall_transition ("del_1_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("107.7522033, 109.7740774, 111.7472688, 115.0341061, 125.7441515, 134.3168224, 172.0043057, 206.5294874, 328.7730307, 462.929515, 798.2078186, 1190.314985, 2978.043308", \
                  "107.9517016, 109.8939684, 111.8644134, 115.1664664, 125.7006103, 134.356304, 172.018528, 206.6159549, 328.668875, 462.9700643, 798.2254032, 1190.350098, 2978.039425", \
                  "107.7448161, 110.0019461, 111.7461766, 115.0416114, 125.7231561, 134.3087507, 172.0130686, 206.5159341, 328.6431814, 462.9024612, 798.1780647, 1190.317864, 2978.010588", \
                  "107.7484347, 109.8572523, 111.7403168, 115.0396415, 125.7052036, 134.3073853, 169.0872547, 200.759815, 324.9902937, 462.8226722, 798.1762997, 1190.306725, 2978.042708", \
                  "107.723583, 109.8383606, 111.7061843, 114.9605156, 125.6288755, 134.1981159, 171.8774691, 206.3071807, 328.4192907, 462.6117037, 797.9647806, 1190.361452, 2978.053507", \
                  "107.8687662, 110.005645, 112.0060343, 114.9960615, 125.8269621, 134.7137483, 172.4260494, 206.9630062, 328.9190136, 463.0569816, 798.3269873, 1190.678905, 2978.078679", \
                  "107.1500639, 109.3204036, 111.2178132, 114.5422083, 125.3231101, 133.9830714, 171.6789989, 206.1896832, 328.4080748, 462.5873949, 797.9214738, 1190.37308, 2978.046512", \
                  "99.2548479, 101.2730198, 103.0250001, 106.0914323, 116.1881449, 124.3353433, 160.0230297, 192.7028957, 309.931849, 439.6498328, 771.0325359, 1162.662009, 2960.009567", \
                  "90.85598505, 92.46773952, 94.16403035, 96.78173487, 106.2173953, 113.6365956, 146.9486269, 177.4411278, 288.8317639, 412.8776129, 738.7789292, 1128.948891, 2937.393736", \
                  "87.40820196, 88.71014109, 89.78465325, 92.08969924, 99.98511374, 106.7109469, 137.8822852, 166.4727834, 273.0209796, 392.5577492, 713.715072, 1102.360619, 2919.357276", \
                  "93.25292377, 94.18209916, 95.01956861, 96.8159551, 104.3505085, 109.8454737, 139.7988482, 166.5221499, 269.1917417, 382.9385582, 694.2901248, 1076.979203, 2894.415544", \
                  "108.0705668, 108.457039, 109.4334918, 110.812995, 118.3368328, 123.7070877, 156.0077157, 183.7477416, 292.5017727, 409.2537688, 727.2386227, 1113.421044, 2916.570531");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
