library ("palsub_lpflow__tt_025C_0v60__n3") {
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
      max_capacitance : 0.1086640601;
      max_transition : 3277.802;
      power_down_function : "(!KAPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "KAPWR";
      timing () {
        cell_rise ("del_1_9_13") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.001102835, 0.00130378, 0.002351745, 0.00339971, 0.00613234, 0.00886497, 0.015990485, 0.023116, 0.0602766, 0.157176");
          values ("118.8982471, 123.0972137, 127.2570752, 131.3806073, 135.4651557, 156.5245452, 177.3324576, 231.1385161, 284.6756613, 423.8644318, 562.8143033, 1286.642718, 3173.340399", \
                  "160.0562081, 164.2001083, 168.3670482, 172.4589006, 176.5075014, 197.4967827, 218.2903646, 272.0643269, 325.6075444, 464.8376061, 603.8438626, 1327.919504, 3214.834571", \
                  "251.8535059, 256.0754429, 260.0843313, 264.2380858, 268.2821931, 289.177615, 309.9625223, 363.7600796, 417.3204728, 556.5581682, 695.5914896, 1419.814426, 3307.004131", \
                  "453.5142791, 457.7206018, 461.7190806, 465.8676304, 469.9077473, 490.7538974, 511.5275277, 565.3080828, 618.8714254, 758.1197038, 897.1722828, 1621.441368, 3508.820874", \
                  "861.4946163, 865.7042354, 869.8368238, 873.9017502, 877.9285083, 898.544781, 918.983224, 971.9891356, 1024.983944, 1163.646338, 1302.3816, 2026.330245, 3913.660132", \
                  "1070.443457, 1074.858318, 1079.111657, 1083.313122, 1087.386202, 1108.237904, 1128.689012, 1181.633681, 1234.449965, 1372.39601, 1510.836334, 2234.300762, 4121.39817", \
                  "1270.200499, 1274.875251, 1279.370091, 1283.716249, 1287.976875, 1309.206096, 1329.722437, 1382.660166, 1435.402716, 1573.04272, 1711.006114, 2433.688612, 4320.529251", \
                  "1648.538969, 1653.947594, 1659.043586, 1663.896688, 1668.552009, 1691.094568, 1712.12115, 1765.312698, 1818.012743, 1955.281647, 2092.7865, 2813.576196, 4699.523349", \
                  "3117.841923, 3127.599134, 3136.33621, 3144.427894, 3152.056354, 3185.27147, 3212.676326, 3272.88512, 3327.621966, 3465.366239, 3602.138954, 4317.647542, 6196.455484");
        }
        cell_fall ("del_1_9_13") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.001102835, 0.00130378, 0.002351745, 0.00339971, 0.00613234, 0.00886497, 0.015990485, 0.023116, 0.0602766, 0.157176");
          values ("189.0181978, 190.793393, 192.4066753, 193.8865615, 195.2639545, 201.2770434, 206.0800215, 215.9664913, 224.1367085, 242.7093213, 259.9213648, 346.1689095, 568.6418647", \
                  "216.0067011, 217.771635, 219.3766845, 220.8535877, 222.2251342, 228.2112575, 232.9980085, 242.8863874, 251.0725931, 269.6658477, 286.8886297, 373.1515663, 595.6298907", \
                  "277.3688203, 279.1248055, 280.7209062, 282.1894572, 283.5547993, 289.5157467, 294.2916399, 304.1781097, 312.3662244, 330.9724846, 348.2030222, 434.4879131, 656.9648057", \
                  "413.2708822, 415.0304469, 416.6314396, 418.1116837, 419.4890767, 425.4920237, 430.3004903, 440.2172667, 448.4130176, 467.0444536, 484.2868036, 570.6021203, 793.1003706", \
                  "716.3732318, 718.160478, 719.7864079, 721.2897994, 722.6836582, 728.7521101, 733.6016217, 743.5677952, 751.7890799, 770.4376975, 787.6915019, 874.0349773, 1096.560551", \
                  "884.8391126, 886.6662106, 888.3312764, 889.8673608, 891.2782818, 897.4346702, 902.3319085, 912.360246, 920.6020533, 939.2692843, 956.5263102, 1042.874916, 1265.409439", \
                  "1050.922237, 1052.994889, 1054.890952, 1056.567114, 1058.113937, 1064.781598, 1069.906254, 1080.206873, 1088.542582, 1107.246444, 1124.489271, 1210.774281, 1433.281003", \
                  "1366.868085, 1369.673222, 1372.128762, 1374.363565, 1376.446836, 1385.183212, 1391.787396, 1404.461225, 1414.075772, 1434.180651, 1451.779878, 1537.386095, 1759.199586", \
                  "2607.939285, 2613.776262, 2618.908077, 2623.611545, 2627.979733, 2645.759128, 2658.973462, 2683.229372, 2700.2869, 2731.399946, 2754.585585, 2847.945007, 3068.834986");
        }
        rise_transition ("del_1_9_13") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.001102835, 0.00130378, 0.002351745, 0.00339971, 0.00613234, 0.00886497, 0.015990485, 0.023116, 0.0602766, 0.157176");
          values ("47.59115989, 53.52406237, 59.47674413, 65.43515007, 71.41335291, 102.6280816, 133.8365576, 215.2915307, 296.7907826, 509.3294184, 721.8668214, 1830.352814, 4720.853743", \
                  "47.62236993, 53.54600803, 59.45055376, 65.40360539, 71.37006042, 102.5849476, 133.8076549, 215.2862469, 296.7980039, 509.3121578, 721.8698155, 1830.34753, 4720.866072", \
                  "47.68336337, 53.45213132, 59.36009395, 65.34329884, 71.33199897, 102.5251694, 133.7730103, 215.2545437, 296.7689427, 509.3197314, 721.8611852, 1830.352814, 4720.853743", \
                  "47.79453595, 53.51229696, 59.41324965, 65.36644218, 71.36768268, 102.5566085, 133.7731688, 215.2892411, 296.8166736, 509.3343501, 721.8111646, 1830.345768, 4720.860789", \
                  "55.49992937, 60.58639151, 65.94606483, 71.35771379, 76.84534476, 106.1822926, 136.2437115, 216.3292823, 297.2879946, 509.3546049, 721.8601285, 1830.352814, 4720.846698", \
                  "61.94041777, 66.71305341, 71.72414999, 76.82028161, 82.05881346, 110.3743721, 139.7311873, 218.397388, 298.6147737, 509.8909174, 722.0429503, 1830.388039, 4720.836131", \
                  "69.14241714, 73.69971757, 78.38712444, 83.178236, 88.1871662, 115.3509474, 143.9026597, 221.4597414, 300.7277923, 510.8673761, 722.5176177, 1830.331678, 4720.84846", \
                  "85.52569979, 89.47556682, 93.72034411, 98.02430071, 102.4611994, 127.4226471, 154.2489301, 228.9126365, 306.6134922, 514.3228493, 724.7551594, 1830.467297, 4720.82204", \
                  "167.9084848, 171.455545, 174.9248443, 178.4384928, 181.8210486, 200.4026491, 220.6185498, 281.064408, 349.0607367, 542.5029472, 746.0403387, 1837.803067, 4721.50542");
        }
        fall_transition ("del_1_9_13") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.001102835, 0.00130378, 0.002351745, 0.00339971, 0.00613234, 0.00886497, 0.015990485, 0.023116, 0.0602766, 0.157176");
          values ("99.1826632, 101.5183835, 103.6361022, 105.5763399, 107.5323606, 116.7100943, 125.4609534, 147.553838, 170.7317826, 235.3213692, 303.7748814, 680.2109789, 1681.899069", \
                  "98.77881867, 101.0604654, 103.2087051, 105.2641626, 107.2218557, 116.5121962, 125.1392993, 147.363605, 170.5220385, 235.2271933, 303.7942531, 680.2057527, 1681.929032", \
                  "98.74345483, 101.0549605, 103.2211782, 105.2228409, 107.2383704, 116.5997521, 125.2248345, 147.4332177, 170.5896304, 235.2579233, 303.7985734, 680.2283995, 1681.928684", \
                  "99.42791052, 101.6979899, 103.8002044, 105.9590706, 107.9724051, 117.3042067, 125.7299624, 148.0160764, 171.0022898, 235.4173219, 303.8304531, 680.31167, 1681.859001", \
                  "100.1864038, 102.4882932, 104.5283858, 106.672549, 108.6757447, 117.9156352, 126.2612213, 148.3943823, 171.2909144, 235.532054, 303.9098562, 680.2315352, 1681.893842", \
                  "102.7071309, 104.731092, 106.6825833, 108.6976599, 110.5716992, 119.3273316, 127.4595152, 149.1262918, 171.8375731, 235.8160796, 304.0299191, 680.2576661, 1682.009167", \
                  "116.8890387, 118.5304433, 119.9788623, 121.2071197, 122.410814, 129.1722397, 136.0252281, 154.8200781, 175.8532671, 237.6593193, 305.0706262, 680.35557, 1681.86144", \
                  "157.636189, 159.3662644, 160.7176507, 161.9506465, 163.5781493, 169.5691312, 175.5374315, 190.2684021, 207.3494823, 259.8644971, 320.612526, 683.5755951, 1681.920322", \
                  "336.1196544, 337.9156494, 340.3035269, 342.9395785, 345.0266021, 352.2063663, 357.7562236, 369.9255634, 381.3106275, 416.6678417, 460.4893809, 766.8391326, 1713.620254");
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
      max_capacitance : 0.05071035989;
      max_transition : 3277.802;
      power_down_function : "(!VPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        cell_rise ("del_1_9_8") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("125.5473358, 140.279614, 154.79159, 223.3332056, 385.965531, 774.7799732, 1707.233115, 3946.295697", \
                  "167.4254244, 182.0646051, 196.5594119, 264.9810921, 427.627814, 816.5801785, 1749.329427, 3988.786757", \
                  "261.1425534, 275.8028313, 290.2322316, 358.5936597, 521.2549559, 910.2606408, 1843.170384, 4082.950658", \
                  "460.1866979, 474.718829, 489.0593619, 557.2379009, 719.9091503, 1108.82188, 2041.806804, 4281.775478", \
                  "853.5090281, 868.0205419, 882.1527697, 949.5972639, 1111.011573, 1499.14849, 2431.86539, 4671.723868", \
                  "1054.47964, 1069.102594, 1083.431218, 1150.706331, 1311.625116, 1699.008082, 2631.267848, 4871.003689", \
                  "1246.263496, 1261.17669, 1275.612311, 1343.02979, 1503.752888, 1890.289658, 2821.987961, 5061.499856", \
                  "1608.905776, 1624.821218, 1639.80284, 1707.831371, 1868.174116, 2253.641812, 3183.927123, 5422.731633", \
                  "3008.001656, 3032.305113, 3053.011218, 3132.433794, 3295.587238, 3679.062527, 4603.697648, 6836.825309");
        }
        cell_fall ("del_1_9_8") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("428.3071803, 436.1697785, 442.4689013, 462.9339979, 490.8327257, 532.2050696, 606.6350853, 768.733127", \
                  "455.6297939, 463.4902657, 469.8039898, 490.2607226, 518.1527876, 559.5353383, 633.9690397, 796.0736024", \
                  "519.3082766, 527.1616603, 533.4722657, 553.9104278, 581.7826465, 623.1579673, 697.5981898, 859.700059", \
                  "665.3716591, 673.2239087, 679.5264338, 699.9447495, 727.7723136, 769.1619522, 843.6123814, 1005.737641", \
                  "991.6626775, 999.4976324, 1005.814901, 1026.23917, 1054.078784, 1095.466013, 1169.934871, 1332.051483", \
                  "1174.180594, 1182.027599, 1188.309427, 1208.70818, 1236.593298, 1277.995837, 1352.465688, 1514.606257", \
                  "1357.616977, 1365.478724, 1371.765514, 1392.170646, 1420.03932, 1461.436189, 1535.919932, 1698.064046", \
                  "1722.808321, 1731.372066, 1738.193576, 1759.569625, 1788.001088, 1829.61485, 1904.121275, 2066.262553", \
                  "3167.538048, 3183.814976, 3196.45575, 3235.791422, 3283.325098, 3340.797594, 3424.901197, 3589.836573");
        }
        rise_transition ("del_1_9_8") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("71.16115324, 93.40708103, 115.5979648, 222.2828452, 478.7769684, 1095.032934, 2575.472931, 6132.276107", \
                  "71.21473787, 93.27291365, 115.486642, 222.3217614, 478.7782781, 1094.970818, 2575.487899, 6132.283591", \
                  "71.02767813, 93.10888557, 115.3784624, 222.1763869, 478.7535812, 1094.96165, 2575.480415, 6132.270494", \
                  "71.56344957, 93.30434597, 115.4896356, 222.2272774, 478.7739748, 1094.956972, 2575.437383, 6132.264881", \
                  "78.07306511, 98.53595691, 119.7971736, 224.0496037, 479.1012078, 1094.989527, 2575.502867, 6132.272365", \
                  "83.25167142, 103.0628851, 123.7356063, 226.5958091, 480.0546549, 1095.037798, 2575.487899, 6132.264881", \
                  "89.22018324, 108.4400389, 128.4885292, 229.6855317, 481.5912839, 1095.420599, 2575.437383, 6132.277978", \
                  "103.9367037, 121.3861898, 140.0611624, 237.2405152, 485.8030282, 1096.840667, 2575.497254, 6132.231203", \
                  "185.6927578, 198.9853191, 212.9481934, 290.988292, 517.3575264, 1113.041971, 2580.741587, 6132.721398");
        }
        fall_transition ("del_1_9_8") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("101.1287847, 104.3553426, 107.3603473, 117.4878992, 138.5693789, 190.9894305, 330.5389055, 692.5444833", \
                  "100.7337372, 104.1311886, 106.9658586, 117.3362423, 138.3359398, 190.8945375, 330.4935546, 692.5361009", \
                  "100.5989739, 103.9926211, 106.81605, 117.2001035, 138.2831951, 190.8555486, 330.482593, 692.5311574", \
                  "100.7789806, 104.1196682, 106.9520814, 117.43365, 138.4437074, 190.9178577, 330.517842, 692.5651169", \
                  "101.5643686, 105.0515117, 107.75619, 118.1901725, 139.084875, 191.1743162, 330.5977973, 692.5494267", \
                  "101.4722267, 105.0567991, 107.6502064, 118.1732357, 138.881763, 191.1085036, 330.569426, 692.5438385", \
                  "101.7978722, 105.3123763, 107.9944006, 118.4021182, 138.9855973, 191.1535536, 330.5735098, 692.5427638", \
                  "113.6692429, 115.5474595, 117.5044921, 124.3270569, 142.1912423, 192.469612, 330.9606047, 692.5765083", \
                  "220.7616972, 222.0341026, 224.5763343, 229.2231933, 237.4235454, 267.6807877, 380.9293845, 718.7876303");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_1_9_8") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("127.2928564, 142.1107838, 156.6895557, 225.5161326, 388.6932351, 778.6451551, 1713.696925, 3958.940961", \
                  "169.2901269, 184.0148157, 198.5719353, 267.2790592, 430.4841404, 820.5975171, 1755.943687, 4001.513131", \
                  "263.3424388, 278.0259081, 292.5399013, 361.1340411, 524.3596163, 914.5430288, 1850.076139, 4095.958161", \
                  "463.997985, 478.6335163, 493.0560886, 561.4864551, 724.7211189, 1114.789587, 2050.423207, 4296.513732", \
                  "861.7552484, 876.2519554, 890.6834382, 958.2568012, 1120.170942, 1509.634749, 2444.976286, 4691.009784", \
                  "1065.232901, 1079.911024, 1094.314884, 1161.88593, 1323.432784, 1712.065428, 2647.012768, 4892.900136", \
                  "1259.571321, 1274.536359, 1289.031106, 1356.738659, 1518.109978, 1905.988979, 2840.3812, 5086.040462", \
                  "1627.574755, 1643.438141, 1658.416724, 1726.66603, 1887.799262, 2274.545038, 3207.62921, 5452.652268", \
                  "3052.245867, 3075.78896, 3095.99243, 3174.47891, 3338.109731, 3723.3443, 4651.230137, 6890.894473");
        }
        cell_fall ("del_1_9_8") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("451.8871217, 459.78809, 466.1242224, 486.6599872, 514.6915498, 556.2712523, 631.0692418, 793.968036", \
                  "482.7971903, 490.7012929, 497.046543, 517.6042475, 545.6355252, 587.221781, 662.0247568, 824.9301043", \
                  "553.1672241, 561.0718965, 567.4167193, 587.961317, 615.9732194, 657.5493602, 732.3529059, 895.2579685", \
                  "708.5615301, 716.4599341, 722.7997706, 743.331119, 771.293871, 812.8735734, 887.6823903, 1050.597853", \
                  "1049.612992, 1057.529632, 1063.858213, 1084.408652, 1112.364138, 1153.951391, 1228.781008, 1391.714136", \
                  "1238.503392, 1246.381708, 1252.699035, 1273.218559, 1301.244566, 1342.857463, 1417.697622, 1580.63246", \
                  "1427.065125, 1434.936318, 1441.26604, 1461.796676, 1489.833795, 1531.456379, 1606.304659, 1769.268987", \
                  "1802.473312, 1810.50834, 1816.895048, 1837.618012, 1865.722089, 1907.37744, 1982.239967, 2145.195747", \
                  "3335.284534, 3348.331482, 3358.694388, 3390.965568, 3431.582349, 3484.938354, 3568.039633, 3733.45151");
        }
        rise_transition ("del_1_9_8") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("71.88350056, 94.26296519, 116.6453854, 224.0265713, 482.1252235, 1102.23491, 2591.758233, 6170.481634", \
                  "71.90206209, 94.15876837, 116.5239259, 224.0659158, 482.1190112, 1102.15528, 2591.760116, 6170.489164", \
                  "71.63401175, 93.88179493, 116.3456336, 223.9913684, 482.0728897, 1102.097487, 2591.801531, 6170.477869", \
                  "71.83220221, 94.04433069, 116.3722523, 223.9439292, 482.0796668, 1102.079791, 2591.711171, 6170.472221", \
                  "78.0857627, 98.95971022, 120.3792463, 225.5602508, 482.2957787, 1102.081109, 2591.761998, 6170.479751", \
                  "83.03107411, 103.2200334, 124.1610735, 227.894561, 483.1916644, 1102.107464, 2591.729996, 6170.481634", \
                  "88.74621842, 108.258736, 128.6324446, 230.9259639, 484.8465773, 1102.440856, 2591.645283, 6170.464691", \
                  "102.597582, 120.3940804, 139.4119125, 238.1224163, 488.9732236, 1103.736587, 2591.68858, 6170.449631", \
                  "179.2023002, 192.9828815, 207.5239397, 288.009825, 518.8023191, 1119.738848, 2596.861713, 6170.867548");
        }
        fall_transition ("del_1_9_8") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("101.3273677, 104.5651479, 107.5408797, 117.7174555, 138.7624136, 191.3158198, 331.0823149, 693.7049621", \
                  "100.9879016, 104.3083955, 107.1396044, 117.5427493, 138.5698815, 191.1910173, 331.0358127, 693.6780511", \
                  "100.7636792, 104.1502019, 106.9843172, 117.3853523, 138.4784487, 191.1542246, 331.0200966, 693.6763288", \
                  "100.9012913, 104.2708277, 107.0864714, 117.542857, 138.6289135, 191.2129982, 331.054758, 693.6909683", \
                  "101.5055185, 104.8915675, 107.7705919, 118.1618099, 139.1024824, 191.4337545, 331.1374286, 693.6866626", \
                  "101.5705354, 104.7500372, 107.8679021, 118.0539506, 139.0249357, 191.3786408, 331.0853289, 693.6804192", \
                  "101.7528197, 104.9620528, 108.0363003, 118.1271055, 139.0882088, 191.4534103, 331.110087, 693.6666408", \
                  "103.7434153, 106.781559, 109.297285, 119.2263227, 139.6000775, 191.5944239, 331.1673536, 693.6767593", \
                  "177.012066, 179.082598, 180.5234773, 187.094109, 201.2942231, 243.032983, 366.2091293, 709.4280878");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
