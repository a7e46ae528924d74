library ("palsub_lpflow__tt_025C_0v60__n3_early") {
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
      value : 1.189430285e-07;
      when : "!A";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 6.366338227e-06;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "KAPWR";
      value : 1.958838475e-06;
      when : "A";
    }
    cell_leakage_power : 1.05836378e-05;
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
          values ("37.38589963, 40.01597444, 42.59595326, 49.21761396, 55.76038561, 72.68380636, 89.51334146, 133.2793303, 176.9720546, 404.5718245, 997.8255521", \
                  "50.32677938, 52.94503256, 55.51489726, 62.11536959, 68.64203175, 85.55372361, 102.3877866, 146.1668682, 189.8768312, 417.55423, 1010.877895", \
                  "79.19961248, 81.77740372, 84.35601327, 90.92942732, 97.46339957, 114.3770008, 131.2213197, 175.0031835, 218.7207294, 446.4432435, 1039.850974", \
                  "142.6042323, 145.183551, 147.758451, 154.3140262, 160.8453799, 177.7543441, 194.5973538, 238.387346, 282.1082196, 509.8464449, 1103.31462", \
                  "270.8864565, 273.5092539, 276.0579139, 282.5358057, 288.9568533, 305.6265482, 322.2922062, 365.8872261, 409.5157961, 637.1535349, 1230.607417", \
                  "336.5921749, 339.3217325, 341.9296915, 348.4769747, 354.9058234, 371.5522788, 388.1595105, 431.5355003, 475.0672387, 702.5565389, 1295.934047", \
                  "399.4022219, 402.2856189, 404.9919369, 411.6670377, 418.1182531, 434.763181, 451.3507737, 494.6254586, 538.010395, 765.2493516, 1358.545576", \
                  "518.3616718, 521.666654, 524.6585023, 531.7484238, 538.358061, 555.082418, 571.6534266, 614.8146413, 658.0555034, 884.7017966, 1477.715437", \
                  "980.3762408, 986.1986788, 991.1242659, 1001.59789, 1010.206348, 1029.138408, 1046.344959, 1089.662195, 1132.673935, 1357.649816, 1948.424057");
        }
        cell_fall ("del_1_9_11") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.00090189, 0.00130378, 0.002351745, 0.00339971, 0.00613234, 0.00886497, 0.015990485, 0.023116, 0.0602766, 0.157176");
          values ("130.7304257, 133.0744834, 135.050985, 139.2081495, 142.5313393, 149.3684289, 155.0188419, 167.8644106, 179.7687252, 239.4195287, 393.2879214", \
                  "149.3958265, 151.7265981, 153.6967454, 157.8367451, 161.1472265, 167.9865442, 173.6480978, 186.5079429, 198.4185292, 258.0810509, 411.9527445", \
                  "191.8356095, 194.1540027, 196.1141648, 200.2373299, 203.5410443, 210.378299, 216.0421632, 228.9102606, 240.8274487, 300.5041644, 454.3751978", \
                  "285.8347611, 288.1604163, 290.1320491, 294.283767, 297.6095975, 304.4662451, 310.1402595, 323.0221382, 334.9484864, 394.6456676, 548.5261086", \
                  "495.45872, 497.8275346, 499.8220261, 504.0216072, 507.3754955, 514.2701035, 519.9557536, 532.8535592, 544.7866742, 604.5031658, 758.407951", \
                  "611.9801366, 614.3940086, 616.4328149, 620.6897492, 624.0764815, 631.0121033, 636.712195, 649.6229566, 661.5582172, 721.2786699, 875.1897268", \
                  "726.8445796, 729.5875522, 731.8237528, 736.4303359, 739.9795555, 747.104897, 752.8696039, 765.8049573, 777.7303977, 837.4058755, 991.2975396", \
                  "945.3604438, 949.022802, 951.9828918, 958.02438, 962.6060412, 971.3683034, 978.0196344, 991.9247122, 1004.096813, 1063.304387, 1216.714118", \
                  "1803.70976, 1811.338985, 1817.557072, 1829.914849, 1839.042686, 1855.804701, 1867.596372, 1889.119947, 1905.15246, 1969.721535, 2122.486764");
        }
        rise_transition ("del_1_9_11") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.00090189, 0.00130378, 0.002351745, 0.00339971, 0.00613234, 0.00886497, 0.015990485, 0.023116, 0.0602766, 0.157176");
          values ("16.31548917, 20.38989565, 24.47784294, 35.17021469, 45.87106227, 73.79232699, 101.726716, 174.5759556, 247.4256179, 627.3631545, 1618.098663", \
                  "16.29508438, 20.3736986, 24.46484545, 35.15546046, 45.85691778, 73.79009333, 101.726233, 174.5702206, 247.423505, 627.3619471, 1618.103493", \
                  "16.33996887, 20.34731727, 24.44838278, 35.14177477, 45.83977293, 73.77934762, 101.7192302, 174.5683491, 247.4248331, 627.3637582, 1618.098663", \
                  "16.38165982, 20.36512617, 24.46169418, 35.15122255, 45.84552611, 73.79341364, 101.7332962, 174.5825359, 247.4035831, 627.3613434, 1618.102889", \
                  "19.03982346, 22.60266756, 26.33724989, 36.39589014, 46.69269888, 74.14657334, 101.9076424, 174.5834414, 247.4204261, 627.3625508, 1618.096249", \
                  "21.23738838, 24.57607567, 28.12450963, 37.83324409, 47.8945104, 74.85446234, 102.3557024, 174.7690766, 247.4816405, 627.3782468, 1618.091419", \
                  "23.69720304, 26.86734562, 30.22588833, 39.54201182, 49.33291477, 75.89474404, 103.0754238, 175.1190971, 247.6474143, 627.3589286, 1618.097456", \
                  "29.31859993, 32.11942198, 35.11034657, 43.66479213, 52.86210908, 78.46260746, 105.1009909, 176.2746236, 248.4132577, 627.3957538, 1618.087193", \
                  "57.57682126, 59.97664103, 62.3434932, 68.6994019, 75.62592008, 96.33749894, 119.655336, 185.954399, 255.7120726, 629.9173745, 1618.323237");
        }
        fall_transition ("del_1_9_11") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.00090189, 0.00130378, 0.002351745, 0.00339971, 0.00613234, 0.00886497, 0.015990485, 0.023116, 0.0602766, 0.157176");
          values ("5.472746374, 5.718750479, 5.933559484, 6.440446214, 6.922960931, 8.142340208, 9.421281631, 12.98534584, 16.76215808, 37.53411117, 92.8071335", \
                  "5.450614118, 5.695014826, 5.91637584, 6.429437762, 6.905144773, 8.131550925, 9.409509931, 12.9800031, 16.7631828, 37.53382279, 92.80945977", \
                  "5.448468566, 5.695337813, 5.917992695, 6.43416336, 6.910399069, 8.135167219, 9.413431908, 12.98093938, 16.7626714, 37.53478406, 92.80882533", \
                  "5.486171457, 5.733880852, 5.95644153, 6.473436965, 6.945527681, 8.169522971, 9.438694057, 12.99100194, 16.76634922, 37.54030174, 92.80536476", \
                  "5.525748822, 5.777878132, 5.991235621, 6.505247277, 6.977451423, 8.187098813, 9.452768956, 12.9980442, 16.76992706, 37.53509167, 92.80674899", \
                  "5.666772745, 5.884746247, 6.10036464, 6.583854084, 7.031901542, 8.228652547, 9.481414771, 13.01214409, 16.77655789, 37.53749484, 92.80613378", \
                  "6.454353853, 6.618286738, 6.761406227, 7.120605518, 7.505762916, 8.539055904, 9.702172108, 13.11371946, 16.83386298, 37.53974421, 92.80521096", \
                  "8.695754278, 8.871670341, 9.022331946, 9.352216379, 9.688718188, 10.51589012, 11.45632645, 14.34882125, 17.69364692, 37.7196553, 92.81174759", \
                  "18.54234551, 18.74147814, 19.0239028, 19.4024832, 19.75972919, 20.40643249, 21.06417116, 22.99957084, 25.41135618, 42.31217539, 94.55250953");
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
      value : 3.279768331e-06;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 6.359655627e-06;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.701014116e-06;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 1.878199802e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.698255074e-06;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 6.361064055e-06;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.607408874e-06;
      when : "A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 6.134214242e-06;
      when : "A&SLEEP";
    }
    cell_leakage_power : 1.148084459e-05;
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
          values ("38.96060956, 43.53241936, 48.03586362, 69.30611287, 119.775161, 240.4344134, 529.7989194, 1224.638379", \
                  "51.95647164, 56.49939086, 60.99750707, 82.23053723, 132.704053, 253.4061062, 542.8625017, 1237.824463", \
                  "81.03933867, 85.58880488, 90.06662378, 111.2809561, 161.7589947, 282.4775946, 571.9837957, 1267.045975", \
                  "142.807923, 147.3176219, 151.767863, 172.9254401, 223.4065673, 344.0963208, 633.6258528, 1328.746497", \
                  "264.8660905, 269.3693913, 273.7549898, 294.6847737, 344.7758396, 465.2248383, 754.6711954, 1449.757643", \
                  "327.2325079, 331.7703914, 336.216937, 357.0941575, 407.0314491, 527.2464771, 816.5509737, 1511.599364", \
                  "386.7480354, 391.3759882, 395.8557375, 416.7771377, 466.6537029, 586.6061345, 875.736394, 1570.715288", \
                  "499.2853841, 504.2243602, 508.873548, 529.9845736, 579.7431055, 699.3637753, 988.0555467, 1682.814921", \
                  "933.4612903, 941.0032865, 947.4289304, 972.0758252, 1022.70659, 1141.708964, 1428.647334, 2121.645034");
        }
        cell_fall ("del_1_9_8") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("224.4143716, 228.5340317, 231.8344987, 242.557321, 257.1750434, 278.8523558, 317.8504534, 402.7827913", \
                  "238.7302352, 242.8487812, 246.1568986, 256.8753386, 271.48957, 293.1722303, 332.1722591, 417.1080137", \
                  "272.0949961, 276.2098282, 279.5163116, 290.2250214, 304.8288542, 326.5077264, 365.5111718, 450.4455152", \
                  "348.6258685, 352.7401065, 356.0423561, 366.7406672, 381.321103, 403.0074771, 442.0162704, 526.9628694", \
                  "519.5881994, 523.6933756, 527.0033499, 537.7047807, 552.2915299, 573.9766413, 612.9950906, 697.9371587", \
                  "615.2196655, 619.3311552, 622.6225604, 633.3106215, 647.9212134, 669.6143466, 708.6333158, 793.5879366", \
                  "711.3323676, 715.4515821, 718.745587, 729.4369905, 744.0389663, 765.7291285, 804.7553768, 889.7118545", \
                  "902.6767809, 907.1638116, 910.7379867, 921.9381084, 936.8349611, 958.6387661, 997.6768985, 1082.631891", \
                  "1659.652449, 1668.180852, 1674.804069, 1695.414254, 1720.319837, 1750.43293, 1794.499568, 1880.918545");
        }
        rise_transition ("del_1_9_8") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("21.55686976, 28.29583542, 35.01812659, 67.3362098, 145.0360524, 331.7186592, 780.1887972, 1857.652263", \
                  "21.57310217, 28.25519206, 34.98440354, 67.3479987, 145.0364492, 331.6998423, 780.1933313, 1857.65453", \
                  "21.5164361, 28.20550298, 34.95163266, 67.30396036, 145.0289678, 331.6970651, 780.1910643, 1857.650563", \
                  "21.67873751, 28.26471386, 34.98531037, 67.31937662, 145.0351456, 331.6956481, 780.1780284, 1857.648863", \
                  "23.65069732, 29.84952735, 36.29019418, 67.8714145, 145.1342744, 331.70551, 780.1978655, 1857.65113", \
                  "25.2194541, 31.22087108, 37.48326481, 68.64273725, 145.4231024, 331.7201328, 780.1933313, 1857.648863", \
                  "27.0274972, 32.84977391, 38.92306917, 69.57870786, 145.8885939, 331.8360947, 780.1780284, 1857.65283", \
                  "31.48557721, 36.77155535, 42.42877046, 71.86734131, 147.1644589, 332.2662762, 780.1961652, 1857.638661", \
                  "56.2519635, 60.27868315, 64.50846091, 88.14917167, 156.7232726, 337.1741424, 781.7848328, 1857.787156");
        }
        fall_transition ("del_1_9_8") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("25.50796795, 26.32181079, 27.07977068, 29.63426861, 34.9517033, 48.1737449, 83.3726603, 174.6822386", \
                  "25.40832413, 26.26527186, 26.98026781, 29.59601579, 34.89282237, 48.14980978, 83.36122132, 174.6801242", \
                  "25.37433247, 26.23032063, 26.94248122, 29.56167716, 34.87951845, 48.13997551, 83.35845644, 174.6788773", \
                  "25.419736, 26.26236604, 26.97679274, 29.6205852, 34.92000485, 48.15569191, 83.36734741, 174.687443", \
                  "25.61783638, 26.49740728, 27.17961509, 29.81140475, 35.08172819, 48.22037907, 83.38751471, 174.6834855", \
                  "25.59459519, 26.49874092, 27.15288257, 29.80713275, 35.03049674, 48.203779, 83.38035857, 174.6820759", \
                  "25.67673358, 26.56320582, 27.23969956, 29.86486437, 35.05668712, 48.21514208, 83.38138862, 174.6818049", \
                  "28.6710793, 29.1448266, 29.63845387, 31.35932657, 35.86525502, 48.5470948, 83.47902656, 174.6903163", \
                  "55.68327868, 56.0042207, 56.64545419, 57.81754314, 59.88593859, 67.51779899, 96.08277768, 181.3016136");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_1_9_8") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("40.65505377, 45.38763383, 50.04383193, 72.02580533, 124.1416433, 248.6852879, 547.3240415, 1264.414691", \
                  "54.06822822, 58.77102956, 63.4203123, 85.36413456, 137.4889084, 262.0841194, 560.816899, 1278.011478", \
                  "84.10684866, 88.79648522, 93.43199416, 115.3397313, 167.4710506, 292.0886298, 590.8811148, 1308.175525", \
                  "148.1926289, 152.8669549, 157.4732657, 179.3286966, 231.4629186, 356.0437866, 654.8683726, 1372.229375", \
                  "275.2291602, 279.8591482, 284.4683048, 306.0500242, 357.7624947, 482.1502451, 780.8815448, 1498.224334", \
                  "340.2162704, 344.9041994, 349.504534, 371.0855134, 422.6806791, 546.8029707, 845.4083712, 1562.704489", \
                  "402.2844739, 407.0640385, 411.6934005, 433.317978, 484.8570808, 608.7386726, 907.166778, 1624.390043", \
                  "519.8181663, 524.8846471, 529.6685374, 551.4661411, 602.9292035, 726.4488631, 1024.459201, 1741.479274", \
                  "974.8325504, 982.3517917, 988.8044174, 1013.871591, 1066.132338, 1189.169345, 1485.519429, 2200.828022");
        }
        cell_fall ("del_1_9_8") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("231.9976188, 236.0539545, 239.3069076, 249.8499134, 264.2412414, 285.5881475, 323.9892318, 407.6210295", \
                  "247.8667639, 251.9247087, 255.1823429, 265.7366124, 280.1277941, 301.4780647, 339.881709, 423.5168712", \
                  "283.9945479, 288.0527852, 291.3101999, 301.8577405, 316.238975, 337.5840525, 375.9879894, 459.6230053", \
                  "363.7735618, 367.8285809, 371.0834357, 381.6241741, 395.9801749, 417.327081, 455.7337241, 539.3740793", \
                  "538.8684545, 542.9328356, 546.1819123, 556.7324516, 571.0847222, 592.4355048, 630.8528265, 714.5022512", \
                  "635.8442719, 639.8889781, 643.1322766, 653.6669443, 668.0554197, 689.4193677, 727.8421019, 811.4924043", \
                  "732.6513526, 736.6924018, 739.9420635, 750.4824362, 764.8766167, 786.2455383, 824.6724415, 908.3378841", \
                  "925.3848945, 929.510056, 932.7889743, 943.4280875, 957.8566444, 979.2423884, 1017.676606, 1101.33766", \
                  "1712.326005, 1719.024273, 1724.344561, 1740.912497, 1761.765042, 1789.157869, 1831.82184, 1916.743848");
        }
        rise_transition ("del_1_9_8") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("21.49118492, 28.18202787, 34.87375445, 66.97776868, 144.1421502, 329.5378507, 774.86426, 1844.803896", \
                  "21.49673431, 28.15087589, 34.83744143, 66.98953158, 144.1402929, 329.5140435, 774.8648228, 1844.806147", \
                  "21.41659465, 28.06806847, 34.78413693, 66.96724398, 144.1265038, 329.496765, 774.8772048, 1844.80277", \
                  "21.47584813, 28.11666218, 34.79209517, 66.95306097, 144.12853, 329.4914745, 774.8501895, 1844.801081", \
                  "23.34549031, 29.58622515, 35.99007592, 67.43629655, 144.1931415, 329.4918685, 774.8653856, 1844.803333", \
                  "24.82400209, 30.85994432, 37.12073799, 68.13419094, 144.4609866, 329.499748, 774.8558177, 1844.803896", \
                  "26.53267268, 32.3663775, 38.45755469, 69.04049685, 144.95576, 329.599423, 774.8304909, 1844.79883", \
                  "30.67384853, 35.99451092, 41.68031842, 71.19203771, 146.1895134, 329.9868107, 774.8434357, 1844.794328", \
                  "53.57654737, 57.69656126, 62.04393676, 86.10699758, 155.1075906, 334.7710456, 776.3900597, 1844.919273");
        }
        fall_transition ("del_1_9_8") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("25.50018093, 26.31500504, 27.06388167, 29.62493237, 34.92113467, 48.14679519, 83.32061836, 174.578719", \
                  "25.41475045, 26.25039038, 26.96289621, 29.58096557, 34.8726818, 48.11538725, 83.30891555, 174.5719465", \
                  "25.35832233, 26.21057917, 26.92381642, 29.54135483, 34.8496717, 48.10612794, 83.30496044, 174.5715131", \
                  "25.39295397, 26.24093603, 26.94952467, 29.58099266, 34.88753786, 48.12091899, 83.31368336, 174.5751973", \
                  "25.54501459, 26.39715223, 27.12169136, 29.73675918, 35.00671685, 48.17647481, 83.33448835, 174.5741137", \
                  "25.56137685, 26.36153453, 27.14618057, 29.70961517, 34.98720134, 48.16260482, 83.32137687, 174.5725425", \
                  "25.60725077, 26.41489065, 27.18855989, 29.72802542, 35.00312474, 48.18142141, 83.32760754, 174.569075", \
                  "26.10820671, 26.87279002, 27.50590098, 30.00465591, 35.13194229, 48.21690909, 83.34201932, 174.5716214", \
                  "44.54709339, 45.06816624, 45.43077984, 47.0843538, 50.65797352, 61.16200568, 92.16067949, 178.5356218");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
