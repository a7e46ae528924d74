library ("palsub_lpflow__tt_025C_0v60__n3") {
  technology ("cmos");
  comment : "palsub run of configuration ci, revision 6b120d9, seeds 1001,1002";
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
      value : 0.0009264574884;
      when : "!A";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 6.041589492e-06;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "KAPWR";
      value : 0.0003501874996;
      when : "A";
    }
    always_on : "true";
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
    cell_leakage_power : 0.0006473535852;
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
      max_capacitance : 0.1096770671;
      max_transition : 3277.802;
      power_down_function : "(!KAPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "KAPWR";
      timing () {
        cell_rise ("del_1_12_11") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
          values ("107.3908331, 112.4420947, 117.4379627, 127.3141794, 177.5635049, 305.9807007, 472.2562914, 638.2851115, 1071.012461, 1503.762018, 3760.817904", \
                  "118.7156072, 123.7603312, 128.7339296, 138.5898485, 188.8099724, 317.270296, 483.6967716, 649.8341375, 1082.658203, 1515.408175, 3772.36776", \
                  "153.9392857, 158.9369386, 163.8814808, 173.7119132, 223.737215, 352.1325979, 518.6584873, 684.9060595, 1117.995159, 1550.942298, 3807.976185", \
                  "263.5895114, 268.4713752, 273.4993503, 283.2107766, 333.0652692, 461.4747652, 628.0788989, 794.3603008, 1227.638266, 1660.700592, 3918.215567", \
                  "599.6656299, 604.6377756, 609.4567534, 619.2028396, 668.8472971, 797.1727375, 963.7606827, 1130.076122, 1563.353257, 1996.49445, 4254.348553", \
                  "1071.962808, 1077.029594, 1081.996966, 1091.701751, 1140.837724, 1267.575863, 1433.252065, 1599.219037, 2032.187761, 2465.177239, 4722.907438", \
                  "1291.166004, 1296.420825, 1301.565025, 1311.506826, 1360.887079, 1487.413938, 1652.384281, 1817.99054, 2250.582363, 2683.362636, 4940.883215", \
                  "1501.827702, 1507.409614, 1512.73583, 1522.982099, 1572.898648, 1699.356809, 1863.97827, 2029.030385, 2461.086535, 2893.692471, 5150.903808", \
                  "1816.230977, 1822.379278, 1828.185753, 1839.13622, 1890.345357, 2016.851254, 2181.214736, 2345.799668, 2776.761851, 3208.917415, 5465.466685", \
                  "2116.979686, 2123.803752, 2130.179522, 2142.009564, 2195.134751, 2322.04204, 2486.182827, 2650.535309, 3080.528259, 3512.034208, 5767.747073", \
                  "2686.216374, 2694.561742, 2702.247118, 2716.171285, 2774.599237, 2903.442916, 3067.401064, 3231.392418, 3660.16293, 4090.346821, 6343.72896", \
                  "3729.792064, 3741.445692, 3751.881034, 3770.705328, 3843.225557, 3980.723846, 4145.5267, 4309.248247, 4736.455948, 5165.083254, 7412.649995");
        }
        cell_fall ("del_1_12_11") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
          values ("240.5256457, 243.0245592, 245.3037139, 249.3409388, 264.6172073, 290.0918674, 316.3176508, 340.6289712, 401.9155487, 462.4686981, 776.7165043", \
                  "249.1939835, 251.7001436, 253.9737369, 258.0128157, 273.2075173, 298.6783012, 324.9082978, 349.218607, 410.5008028, 471.0485594, 785.289119", \
                  "276.0419674, 278.535488, 280.803857, 284.8309703, 300.0583661, 325.582573, 351.8311075, 376.1496746, 437.43305, 497.9747396, 812.2152992", \
                  "362.1921272, 364.6768844, 366.9348047, 370.9430431, 386.1149936, 411.6371782, 437.9091379, 462.2433779, 523.5503471, 584.1026539, 898.336978", \
                  "630.9282949, 633.4305789, 635.6955773, 639.7381951, 655.0323275, 680.6318658, 706.9427552, 731.2994092, 792.6439599, 853.2220513, 1167.485025", \
                  "1050.629643, 1053.159397, 1055.462651, 1059.56004, 1074.996577, 1100.69285, 1127.035422, 1151.408423, 1212.772354, 1273.364939, 1587.670044", \
                  "1260.078802, 1262.680011, 1265.025565, 1269.193061, 1284.784138, 1310.603098, 1336.970275, 1361.345636, 1422.714791, 1483.311589, 1797.628491", \
                  "1466.984051, 1469.878497, 1472.451899, 1476.9974, 1493.445435, 1519.683183, 1546.09047, 1570.448304, 1631.767576, 1692.336398, 2006.630212", \
                  "1776.785112, 1780.33934, 1783.534606, 1789.114524, 1808.968651, 1838.521488, 1865.939092, 1890.35018, 1951.225384, 2011.51243, 2325.356277", \
                  "2073.806628, 2078.051815, 2081.811645, 2088.402723, 2111.709961, 2145.164191, 2174.536704, 2199.832557, 2261.215027, 2321.018401, 2633.655598", \
                  "2638.488943, 2643.982912, 2648.96119, 2657.618405, 2687.782994, 2729.348412, 2763.164973, 2790.562354, 2853.970514, 2914.397437, 3225.044334", \
                  "3683.654277, 3692.024996, 3699.227826, 3711.921255, 3755.785377, 3814.088864, 3858.033878, 3890.773554, 3960.176208, 4022.630507, 4334.610449");
        }
        rise_transition ("del_1_12_11") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
          values ("47.16358641, 53.05375755, 58.95748918, 70.77903648, 132.6119589, 294.089526, 504.6745757, 715.2767287, 1264.471749, 1813.661358, 4677.848265", \
                  "47.16072422, 53.05309436, 58.95789058, 70.77856527, 132.6075609, 294.0877808, 504.7072116, 715.2763797, 1264.466164, 1813.663103, 4677.830813", \
                  "47.1857509, 53.04145364, 58.908099, 70.74270067, 132.590667, 294.0884789, 504.6761464, 715.2769032, 1264.493564, 1813.657868, 4677.837794", \
                  "47.20761871, 53.05520609, 58.81460671, 70.67311812, 132.5484323, 294.0567156, 504.6442086, 715.2673044, 1264.444523, 1813.663103, 4677.836049", \
                  "47.69359709, 53.25191163, 59.05408798, 70.8202066, 132.5709807, 294.2205933, 504.5754463, 715.200811, 1264.450457, 1813.621218, 4677.836049", \
                  "55.98741183, 60.96796602, 66.21465124, 76.92197014, 135.4976715, 294.7247919, 504.7798134, 715.282488, 1264.474017, 1813.67532, 4677.823832", \
                  "61.67702046, 66.44767513, 71.33663935, 81.53071928, 138.6194797, 295.9604189, 505.2957052, 715.5060527, 1264.462673, 1813.668339, 4677.825577", \
                  "68.03161633, 72.49420196, 77.12459203, 86.9054001, 142.2990827, 297.8622025, 506.0939761, 715.9020467, 1264.486234, 1813.661358, 4677.813361", \
                  "78.90033465, 82.91530218, 87.29113214, 96.27300612, 148.961224, 301.6233604, 508.2083294, 717.1942194, 1264.940693, 1813.659613, 4677.829068", \
                  "90.48053328, 94.27807932, 98.34994155, 106.7350321, 156.7362325, 306.1847089, 511.1701692, 718.9928595, 1265.598473, 1813.970265, 4677.834303", \
                  "114.9943784, 118.5382195, 122.2236516, 129.7876785, 174.9649596, 317.0484533, 518.3334899, 724.519498, 1268.184563, 1815.303625, 4677.813361", \
                  "166.350545, 169.9414726, 173.3282076, 180.1256221, 218.5487356, 345.8294875, 537.558485, 739.2253792, 1277.23588, 1821.059413, 4678.471314");
        }
        fall_transition ("del_1_12_11") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
          values ("182.5390829, 186.6495658, 190.6381948, 197.9751098, 231.0997277, 314.7672031, 433.635692, 559.7458215, 902.9117908, 1253.406779, 3099.198186", \
                  "182.4440009, 186.5732305, 190.2759715, 197.8055544, 230.5157535, 314.2792738, 433.5544133, 559.8688952, 902.9323352, 1253.427323, 3099.201396", \
                  "181.9665364, 186.1663232, 190.1527694, 197.5255729, 230.4946955, 314.1746258, 433.4408413, 559.8018049, 902.8983086, 1253.409347, 3099.19947", \
                  "181.8692716, 186.1332596, 190.0691152, 197.4641324, 230.6692586, 314.2328563, 433.4537458, 559.7911475, 902.8796902, 1253.435027, 3099.236064", \
                  "183.251267, 187.6003216, 191.3830573, 199.0765459, 231.8585861, 315.071581, 433.7248033, 559.8849455, 902.9130748, 1253.401, 3099.178283", \
                  "184.8032672, 188.9633134, 192.7998497, 200.369109, 232.7898248, 315.6833544, 434.0428561, 559.982724, 902.9393973, 1253.397148, 3099.19626", \
                  "189.2101671, 193.1134085, 196.9853839, 203.5854616, 235.1285467, 316.4049119, 434.4790392, 560.2564779, 903.0145128, 1253.427965, 3099.184061", \
                  "211.8810292, 215.1391768, 217.9074691, 222.6636236, 247.8631791, 322.1773075, 437.1470492, 561.7579518, 903.4254006, 1253.665509, 3099.177641", \
                  "263.3523005, 266.0411758, 269.0617789, 274.1040783, 295.9853938, 357.6749308, 459.8439128, 576.3481278, 908.6988885, 1255.486256, 3099.189198", \
                  "313.4643678, 316.852908, 319.9407939, 325.3374198, 347.2595032, 404.291627, 498.2760453, 606.9820594, 925.0336041, 1264.946947, 3099.462053", \
                  "415.6715495, 419.4237896, 423.5694548, 429.6218319, 451.7690689, 502.3343968, 583.832192, 682.1128915, 979.7099285, 1303.541509, 3108.721794", \
                  "619.123601, 623.2227203, 625.7290074, 635.182444, 659.7760041, 703.3378139, 767.9987115, 848.528224, 1111.102213, 1412.982755, 3157.478124");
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
      value : 0.0002784471207;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 6.027720873e-06;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0.0003504584104;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 1.802127632e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0.0003514165164;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 6.022541551e-06;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0.0003526062797;
      when : "A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 7.485725958e-06;
      when : "A&SLEEP";
    }
    area : 6.256;
    cell_footprint : "sky130_fd_sc_hd__inputiso1p";
    cell_leakage_power : 0.000342621398;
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
      max_capacitance : 0.05065156148;
      max_transition : 3277.802;
      power_down_function : "(!VPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        cell_rise ("del_2_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("121.1020465, 130.5310763, 139.862871, 158.3070253, 202.0089877, 245.2319147, 348.2147617, 450.67091, 696.0640224, 941.1547208, 1529.672745, 2118.197281, 4946.313948", \
                  "133.2964691, 142.7055848, 152.0140307, 170.4303008, 214.0237355, 257.2094838, 360.1727985, 462.7149338, 708.3368211, 953.6071269, 1542.358641, 2130.935712, 4958.951575", \
                  "171.0942645, 180.436252, 189.6685219, 207.9527581, 251.4072664, 294.4791436, 397.4206809, 499.9340791, 745.7050405, 991.1419322, 1580.294869, 2169.135738, 4997.600844", \
                  "289.2716513, 298.4415076, 307.7673978, 325.9986723, 369.2243384, 412.2948685, 515.2332627, 617.8277086, 863.6354896, 1109.172512, 1698.503261, 2287.54282, 5116.667085", \
                  "639.6408039, 648.8402954, 657.9654743, 675.9991807, 719.0360344, 761.9815129, 864.7809359, 967.2905173, 1213.147915, 1458.570887, 2047.969437, 2637.088024, 5466.571504", \
                  "1120.303682, 1129.484314, 1138.572898, 1156.691469, 1199.141231, 1241.649141, 1343.439395, 1445.256365, 1690.357167, 1935.557201, 2524.615619, 3113.59995, 5942.937499", \
                  "1342.7506, 1352.011832, 1361.242755, 1379.348304, 1421.908076, 1464.332019, 1565.9842, 1667.549046, 1911.977442, 2156.880675, 2745.61131, 3334.451955, 6163.603161", \
                  "1556.334343, 1565.797857, 1575.157199, 1593.391392, 1636.08789, 1678.493199, 1779.999673, 1881.437448, 2125.311306, 2369.825464, 2958.156473, 3546.824245, 6375.715021", \
                  "1874.721253, 1884.71865, 1894.322259, 1912.971345, 1956.086777, 1998.50174, 2099.89349, 2201.161311, 2444.587048, 2688.453498, 3276.014439, 3864.269115, 6692.648009", \
                  "2178.807148, 2189.407802, 2199.513637, 2218.772041, 2262.557185, 2305.164552, 2406.555179, 2507.647209, 2750.790739, 2994.230621, 3580.779026, 4168.64081, 6996.292294", \
                  "2752.892146, 2765.11892, 2776.467863, 2797.567244, 2843.634299, 2886.993772, 2988.741369, 3089.73686, 3332.265235, 3575.289774, 4160.408055, 4747.037283, 7572.836566", \
                  "3799.698006, 3815.79532, 3830.321069, 3856.474153, 3909.857965, 3956.814077, 4061.406206, 4162.922559, 4405.129885, 4647.303534, 5230.439399, 5815.225406, 8636.085485");
        }
        cell_fall ("del_2_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("541.4529538, 546.9326129, 551.7591931, 560.0311547, 575.2908379, 586.8969198, 607.6113723, 623.4160309, 653.1145909, 677.5966921, 728.4978421, 775.1112577, 987.5023324", \
                  "546.3519745, 551.8435213, 556.6526414, 564.9762401, 580.2682429, 591.8481347, 612.5482849, 628.3637168, 658.0765791, 682.5666674, 733.4763616, 780.0916346, 992.4871672", \
                  "569.6956455, 575.1688035, 579.994455, 588.2628875, 603.4956377, 615.0653135, 635.7858956, 651.6152584, 681.340937, 705.8343687, 756.7464776, 803.3630509, 1015.760627", \
                  "651.3312545, 656.8094276, 661.6436233, 669.9139132, 685.1390479, 696.701294, 717.4012584, 733.2192907, 762.9392113, 787.4324572, 838.3467951, 884.9648543, 1097.366331", \
                  "918.7999523, 924.2614084, 929.0813018, 937.3391467, 952.5148733, 964.1047953, 984.8075459, 1000.612948, 1030.330825, 1054.830015, 1105.758469, 1152.386744, 1364.79045", \
                  "1338.111915, 1343.602534, 1348.404224, 1356.697546, 1371.893333, 1383.454465, 1404.138455, 1419.937541, 1449.663034, 1474.17114, 1525.112596, 1571.746258, 1784.159808", \
                  "1548.87828, 1554.342336, 1559.162416, 1567.433448, 1582.659883, 1594.22733, 1614.967787, 1630.789906, 1660.525429, 1685.032791, 1735.974805, 1782.612368, 1995.048393", \
                  "1760.573926, 1766.045412, 1770.836886, 1779.153241, 1794.394164, 1805.966626, 1826.718599, 1842.546104, 1872.287757, 1896.796791, 1947.741034, 1994.379711, 2206.817965", \
                  "2090.307644, 2095.958003, 2100.876527, 2109.342777, 2124.800465, 2136.520965, 2157.355966, 2173.231579, 2203.017625, 2227.547091, 2278.502479, 2325.141156, 2537.568265", \
                  "2412.643702, 2419.012893, 2424.713403, 2434.082374, 2451.247056, 2463.976151, 2486.100222, 2502.575791, 2532.904211, 2557.602705, 2608.649108, 2655.274783, 2867.603447", \
                  "3024.201224, 3032.243976, 3039.213123, 3051.143516, 3072.418732, 3088.10117, 3114.867005, 3134.193757, 3168.387529, 3195.131074, 3248.523434, 3296.100122, 3508.313625", \
                  "4150.968551, 4162.4643, 4172.201046, 4188.958947, 4218.581537, 4240.282109, 4276.884992, 4302.597653, 4346.006226, 4377.881902, 4437.552438, 4488.062038, 4704.172468");
        }
        rise_transition ("del_2_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("71.27179366, 82.37885143, 93.48873758, 115.7002308, 169.1145022, 222.5320703, 350.9169728, 479.3264129, 787.7505484, 1096.253354, 1837.308215, 2578.387801, 6139.234337", \
                  "71.29243516, 82.40112253, 93.49396351, 115.7111135, 169.1036757, 222.5307591, 350.9184713, 479.2936337, 787.7544819, 1096.258224, 1837.306342, 2578.397167, 6139.264307", \
                  "71.22504122, 82.29840202, 93.42158713, 115.626768, 169.0710464, 222.5880758, 350.915849, 479.3595666, 787.7586027, 1096.267589, 1837.307653, 2578.400913, 6139.234337", \
                  "70.96400675, 82.21875803, 93.18048239, 115.5170609, 169.0295948, 222.450778, 350.8609673, 479.2625403, 787.7475514, 1096.227692, 1837.301847, 2578.39904, 6139.230591", \
                  "72.11249472, 82.72808992, 93.66059401, 115.803532, 169.1470566, 222.5109043, 350.8506653, 479.3535727, 787.6962286, 1096.192666, 1837.297913, 2578.389674, 6139.23621", \
                  "78.72034174, 88.92351897, 99.35131771, 120.5028267, 172.2578172, 224.6994281, 351.7829045, 479.7662155, 787.8101128, 1096.243988, 1837.319828, 2578.44774, 6139.239956", \
                  "83.60012786, 93.31849201, 103.3967713, 124.0694236, 175.0866209, 226.9950929, 353.1798584, 480.6521892, 788.2178855, 1096.317788, 1837.330318, 2578.391547, 6139.234337", \
                  "89.17310883, 98.40414995, 108.0917766, 128.2319643, 178.322317, 229.625105, 355.1443601, 481.8888063, 788.7788773, 1096.620668, 1837.349236, 2578.402786, 6139.245576", \
                  "98.65289692, 107.4708083, 116.6482602, 135.8535864, 184.2825977, 234.652491, 358.7723571, 484.6654818, 790.2402657, 1097.567892, 1837.535421, 2578.380309, 6139.23621", \
                  "109.3119479, 117.69783, 126.411897, 144.6081871, 191.277988, 240.420124, 362.9019688, 488.1619875, 792.2605856, 1098.766672, 1838.059701, 2578.537649, 6139.23621", \
                  "133.1448855, 140.7952408, 148.5571389, 165.0136987, 208.1064321, 254.6370995, 373.0964736, 496.250572, 797.9875724, 1102.78446, 1839.860868, 2579.498546, 6139.21186", \
                  "185.826215, 192.5074873, 199.1674626, 213.1366277, 250.2173454, 291.3495668, 400.4816789, 517.9303312, 812.6831236, 1114.36056, 1846.669567, 2583.679294, 6139.685753");
        }
        fall_transition ("del_2_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("101.91755, 103.6532626, 105.3854659, 108.1601842, 113.8499023, 118.4273113, 129.1225178, 139.5961897, 165.5923019, 192.4693108, 261.0602398, 333.123027, 697.974883", \
                  "101.7701635, 103.6781519, 105.3695662, 107.8879611, 113.5468328, 118.4099602, 129.1976841, 139.7007726, 165.4103432, 192.4737948, 261.0602398, 333.1219439, 697.9733666", \
                  "101.5468309, 103.4338291, 105.0823964, 107.8174954, 113.4213246, 118.2620105, 128.9510651, 139.4460304, 165.3562538, 192.3995817, 261.0134504, 333.0942169, 697.9694675", \
                  "101.3914945, 103.171462, 104.7885115, 107.6272836, 113.271642, 118.117635, 128.8219611, 139.3355122, 165.2818891, 192.3286611, 260.9770586, 333.0773207, 697.9614527", \
                  "101.5521164, 103.3919569, 104.9383025, 107.8283046, 113.4996319, 118.4112383, 129.0868626, 139.5681594, 165.4911849, 192.4431434, 261.0134504, 333.0940003, 697.999794", \
                  "102.573901, 104.1304709, 105.9513575, 108.8165569, 114.4507776, 119.1208338, 129.8135276, 140.1705942, 165.8318375, 192.6928384, 261.1811123, 333.1916948, 697.9828978", \
                  "102.0431449, 103.8523774, 105.4908287, 108.3134628, 113.952839, 118.7571981, 129.3540169, 139.7820258, 165.5337069, 192.4919257, 261.0429104, 333.1184781, 697.9673014", \
                  "102.4220088, 104.2221868, 105.8399078, 108.6174637, 114.1864392, 118.9478864, 129.4838791, 139.87359, 165.5897675, 192.5260213, 261.0639223, 333.1388401, 697.9772658", \
                  "107.0928233, 108.3050147, 109.6279843, 111.8884744, 116.5415911, 120.8561348, 130.8969832, 140.9584753, 166.2636861, 192.963177, 261.2868216, 333.252131, 698.0041263", \
                  "121.9062964, 123.0568601, 123.8125952, 125.599971, 128.8492765, 132.0481319, 139.6663954, 148.2009942, 170.9394611, 196.2605933, 262.9296486, 334.219978, 698.0912066", \
                  "154.7787573, 155.7950182, 156.7504746, 158.1986057, 161.2732743, 163.6116167, 169.8921589, 176.3984383, 195.3553922, 217.7872154, 279.3234762, 346.5509281, 702.0329949", \
                  "221.7316031, 222.8534651, 224.3606895, 225.7403262, 228.7056029, 229.7899901, 234.1808264, 238.4824163, 252.0831781, 269.6146807, 322.2668087, 383.806752, 724.3692898");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_2_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("132.946941, 143.166592, 153.2720096, 173.2595753, 220.5789774, 267.3628868, 378.7891226, 489.6524489, 755.1979001, 1020.432027, 1657.233374, 2293.983238, 5353.462369", \
                  "146.1038243, 156.3074233, 166.3949435, 186.3532223, 233.5754872, 280.3328782, 391.7744131, 502.7297768, 768.5027717, 1033.854434, 1670.818729, 2307.596763, 5366.949858", \
                  "186.9965129, 197.1313388, 207.1462733, 226.9746312, 274.0704479, 320.7271077, 432.1756851, 543.113564, 809.0645627, 1074.579659, 1711.916717, 2348.911853, 5408.599828", \
                  "314.8296701, 324.7058442, 334.8598304, 354.6340344, 401.4526703, 448.1205008, 559.5460082, 670.590738, 936.5859341, 1202.244307, 1839.830765, 2477.02576, 5537.364797", \
                  "695.8002497, 705.7682183, 715.6798474, 735.3561858, 781.9069661, 828.4368619, 939.7385194, 1050.654785, 1316.644639, 1582.280913, 2219.949452, 2857.24717, 5917.972327", \
                  "1220.232159, 1230.291194, 1240.052504, 1259.554238, 1305.749496, 1351.782779, 1462.02467, 1572.287203, 1837.559456, 2102.883435, 2740.196938, 3377.382462, 6437.995911", \
                  "1463.318051, 1473.388014, 1483.281429, 1502.903614, 1549.081145, 1595.072901, 1705.163501, 1815.069541, 2079.703846, 2344.730585, 2981.721107, 3618.748784, 6679.206813", \
                  "1696.83035, 1707.124457, 1717.147794, 1736.865173, 1783.187923, 1829.161709, 1939.13356, 2048.980589, 2313.009972, 2577.601537, 3214.194525, 3851.040069, 6911.223687", \
                  "2045.241052, 2055.98029, 2066.337778, 2086.473332, 2133.13922, 2179.145547, 2289.04333, 2398.725469, 2662.246825, 2926.204813, 3562.008562, 4198.446131, 7258.095494", \
                  "2378.323031, 2389.664518, 2400.461552, 2421.194499, 2468.548118, 2514.688251, 2624.579478, 2734.201149, 2997.47432, 3260.951479, 3895.70129, 4531.75031, 7590.680859", \
                  "3008.127834, 3021.01793, 3033.089646, 3055.598745, 3105.109537, 3151.980626, 3262.265258, 3371.763079, 3634.545708, 3897.661031, 4530.820222, 5165.674456, 8222.75697", \
                  "4159.355724, 4176.075451, 4191.381833, 4218.864354, 4275.541436, 4325.858465, 4438.81194, 4548.810017, 4811.393515, 5073.875018, 5705.285741, 6338.206945, 9390.180048");
        }
        cell_fall ("del_2_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("558.7170002, 564.1441502, 568.9359437, 577.1338674, 592.2302642, 603.7355791, 624.2827054, 639.9689577, 669.4302346, 693.7124987, 744.1935969, 790.4206244, 1001.057637", \
                  "566.6699183, 572.1002, 576.8978883, 585.0901014, 600.2688422, 611.7369457, 632.2759666, 647.9651663, 677.4247853, 701.7212339, 752.2122797, 798.4404125, 1009.08332", \
                  "593.7749046, 599.1257898, 603.9938481, 612.201351, 627.3115639, 638.7590354, 659.3352676, 675.0316518, 704.5104291, 728.7956406, 779.2935023, 825.5240299, 1036.170806", \
                  "683.8404315, 689.270529, 694.0637962, 702.2654042, 717.366959, 728.8346941, 749.365978, 765.0548093, 794.528797, 818.8187981, 869.3115018, 915.5388978, 1126.186963", \
                  "965.0884221, 970.5155721, 975.2937337, 983.4894468, 998.5830804, 1010.04971, 1030.594626, 1046.265036, 1075.729813, 1100.02184, 1150.522465, 1196.761651, 1407.406216", \
                  "1396.930477, 1402.338837, 1407.150526, 1415.320265, 1430.424399, 1441.888634, 1462.406101, 1478.074301, 1507.552341, 1531.856711, 1582.373731, 1628.623049, 1839.274982", \
                  "1611.986985, 1617.407688, 1622.19156, 1630.391326, 1645.496933, 1656.973511, 1677.54219, 1693.230469, 1722.725089, 1747.03259, 1797.554215, 1843.803349, 2054.48052", \
                  "1826.868489, 1832.296007, 1837.086327, 1845.291804, 1860.412148, 1871.890568, 1892.472879, 1908.169816, 1937.66812, 1961.978938, 2012.505353, 2058.76167, 2269.444368", \
                  "2160.400303, 2165.829111, 2170.635273, 2178.860461, 2194.002911, 2205.507121, 2226.039694, 2241.738473, 2271.244146, 2295.562332, 2346.097957, 2392.354275, 2603.033288", \
                  "2491.124685, 2496.730339, 2501.685715, 2510.113539, 2525.582049, 2537.222578, 2557.954103, 2573.726568, 2603.307768, 2627.651744, 2678.205792, 2724.469478, 2935.154018", \
                  "3128.33079, 3135.166998, 3141.004763, 3151.044466, 3169.058824, 3182.49913, 3206.008613, 3223.485064, 3255.383686, 3280.930584, 3332.694922, 3379.183351, 3589.547357", \
                  "4312.79095, 4321.992475, 4329.817917, 4343.260065, 4367.211664, 4384.929436, 4415.363551, 4437.478529, 4476.493366, 4506.454049, 4564.249577, 4613.900972, 4827.777953");
        }
        rise_transition ("del_2_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("72.00285049, 83.2020739, 94.37805951, 116.7400194, 170.5083423, 224.2805475, 353.4810015, 482.6980404, 793.0155411, 1103.39957, 1849.051468, 2594.708266, 6177.52233", \
                  "72.02133896, 83.20710593, 94.38220576, 116.7671396, 170.5043279, 224.280736, 353.4768552, 482.678817, 793.0234567, 1103.401643, 1849.046191, 2594.700728, 6177.543061", \
                  "71.93411712, 83.13181396, 94.31036271, 116.6675544, 170.4774905, 224.3412334, 353.4712013, 482.7099138, 793.021572, 1103.411443, 1849.04016, 2594.706382, 6177.516676", \
                  "71.76025769, 83.00965062, 94.01565919, 116.5105627, 170.3846335, 224.2505815, 353.4732744, 482.6066347, 793.0198758, 1103.370735, 1849.020371, 2594.704497, 6177.516676", \
                  "72.44813794, 83.31456896, 94.33401513, 116.6758469, 170.4169742, 224.1757607, 353.4615895, 482.6761784, 792.9066081, 1103.318907, 1848.998509, 2594.685651, 6177.520445", \
                  "79.02238016, 89.16033546, 99.70107924, 121.1309453, 173.3088643, 226.1214786, 354.1715391, 482.960196, 792.9825597, 1103.355092, 1849.022821, 2594.74219, 6177.529869", \
                  "83.47919358, 93.3154533, 103.5498464, 124.4826535, 175.97567, 228.3619565, 355.4747781, 483.7879365, 793.3118089, 1103.386189, 1849.022068, 2594.676227, 6177.520445", \
                  "88.35628508, 98.0122587, 107.9751484, 128.4190383, 179.1086264, 230.8985137, 357.2895124, 484.9975081, 793.8740015, 1103.663799, 1849.05618, 2594.678112, 6177.501599", \
                  "97.5188937, 106.5682911, 115.950217, 135.5351377, 184.7090108, 235.6825221, 360.8916536, 487.6682527, 795.3040778, 1104.57616, 1849.183206, 2594.666804, 6177.516676", \
                  "107.6376632, 116.2101863, 124.9953551, 143.721495, 191.299461, 241.1794955, 364.916146, 491.0840016, 797.2686422, 1105.740123, 1849.702428, 2594.821346, 6177.49783", \
                  "129.9498682, 137.7770857, 145.7165531, 162.8342907, 206.9645254, 254.3647307, 374.49924, 498.9266166, 802.9131841, 1109.576716, 1851.464015, 2595.678864, 6177.46956", \
                  "179.2792065, 186.2765538, 193.1415229, 207.6430012, 246.2096398, 288.559535, 400.1778536, 519.3915204, 817.2410856, 1121.083477, 1858.192988, 2599.834528, 6177.912454");
        }
        fall_transition ("del_2_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("101.8871831, 103.5898396, 105.2886609, 108.1347636, 113.7174194, 118.4560921, 129.088259, 139.5754503, 165.5192185, 192.4888231, 261.1103947, 333.1945459, 698.1470087", \
                  "101.8861647, 103.5129858, 105.2080371, 108.0662301, 113.5380361, 118.3873852, 129.0157387, 139.5647033, 165.4212175, 192.4801995, 261.0965277, 333.1917291, 698.1496088", \
                  "101.5019609, 103.4248651, 104.9063855, 107.75667, 113.4185412, 118.2420846, 128.9285063, 139.4280262, 165.3627376, 192.4266164, 261.0614267, 333.1700619, 698.1463587", \
                  "101.4155519, 103.1959288, 104.8053727, 107.6549205, 113.2942578, 118.1261864, 128.8405155, 139.3631978, 165.3132495, 192.3711482, 261.036726, 333.1412444, 698.1383418", \
                  "101.5364768, 103.3552698, 104.9767608, 107.8259402, 113.4890031, 118.308603, 129.0535264, 139.5658083, 165.451205, 192.4419351, 261.0694436, 333.1928125, 698.1836264", \
                  "102.3102363, 104.1107638, 105.8274173, 108.3820087, 114.1039199, 119.1407774, 129.7181045, 140.1711915, 165.8086714, 192.6853884, 261.2141809, 333.2714646, 698.1600091", \
                  "101.8300032, 103.6514179, 105.2624219, 108.1198782, 113.7850429, 118.6138947, 129.2359647, 139.6985636, 165.5845886, 192.508432, 261.0898108, 333.1826289, 698.1431086", \
                  "101.9255775, 103.7710862, 105.389327, 108.2541936, 113.8717986, 118.7066956, 129.3385591, 139.7810292, 165.548621, 192.5041418, 261.0971777, 333.1886957, 698.1539422", \
                  "102.8720033, 104.4867557, 106.2394852, 108.941219, 114.6298709, 119.3261625, 129.9072163, 140.2710559, 165.9139959, 192.7444967, 261.2308647, 333.284465, 698.1589257", \
                  "107.1100323, 108.5026303, 109.6595319, 112.2339055, 116.6580996, 121.029209, 131.0645513, 141.0900349, 166.3406026, 193.0152508, 261.3595682, 333.357917, 698.1977101", \
                  "129.3185603, 130.3924112, 131.38579, 133.6170409, 137.5560401, 140.5470535, 148.8607804, 157.3759695, 179.8301175, 204.2039846, 268.5606814, 338.1730318, 698.9965819", \
                  "178.1240159, 178.5225635, 179.9453007, 181.9345933, 184.9794064, 187.3047366, 194.6554189, 202.1892112, 222.2204831, 244.4261726, 303.6661898, 368.4809758, 713.9762408");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
