library ("palsub_lpflow__tt_025C_0v60__n3") {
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
      max_capacitance : 0.1095939806;
      max_transition : 3277.802;
      power_down_function : "(!KAPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "KAPWR";
      timing () {
        cell_rise ("del_1_9_11") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.00090189, 0.00130378, 0.002351745, 0.00339971, 0.00613234, 0.00886497, 0.015990485, 0.023116, 0.0602766, 0.157176");
          values ("116.5576388, 124.7573962, 132.80097, 153.4452541, 173.8435867, 226.6055633, 279.0748336, 415.5236117, 551.7439734, 1261.32946, 3110.910568", \
                  "156.9032879, 165.0661892, 173.0782302, 193.6564556, 214.0045637, 266.7299733, 319.2133602, 455.7029573, 591.9770641, 1301.804573, 3151.603723", \
                  "246.9198257, 254.9565793, 262.995884, 283.4897501, 303.8606489, 356.5920113, 409.107373, 545.6056442, 681.9033919, 1391.871556, 3241.932799", \
                  "444.5957636, 452.6372793, 460.6650187, 481.1032688, 501.4660038, 554.1829095, 606.6941893, 743.2178023, 879.5259249, 1589.543072, 3439.792762", \
                  "844.5399484, 852.7170172, 860.6629485, 880.8590058, 900.8778407, 952.8487788, 1004.807131, 1140.722881, 1276.743229, 1986.447091, 3836.65222", \
                  "1049.389998, 1057.899912, 1066.030719, 1086.443117, 1106.486273, 1158.384758, 1210.160955, 1345.393837, 1481.112295, 2190.353371, 4040.320389", \
                  "1245.212242, 1254.20178, 1262.63924, 1283.450134, 1303.563022, 1355.456744, 1407.171713, 1542.088758, 1677.349533, 2385.810115, 4235.523715", \
                  "1616.090908, 1626.394818, 1635.722473, 1657.826649, 1678.433448, 1730.574805, 1782.23807, 1916.80135, 2051.612945, 2758.225787, 4607.058377", \
                  "3056.509028, 3074.661583, 3090.018036, 3122.671546, 3149.510048, 3208.534342, 3262.179029, 3397.228736, 3531.325999, 4232.731014, 6074.581852");
        }
        cell_fall ("del_1_9_11") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.00090189, 0.00130378, 0.002351745, 0.00339971, 0.00613234, 0.00886497, 0.015990485, 0.023116, 0.0602766, 0.157176");
          values ("192.3457691, 195.7946188, 198.7026773, 204.8191799, 209.7086423, 219.7681618, 228.0817049, 246.9815959, 264.4966046, 352.2617871, 578.6508177", \
                  "219.8084722, 223.2377739, 226.1364832, 232.2277311, 237.0984953, 247.161293, 255.4912274, 274.4121235, 291.9363599, 379.7187837, 606.1126709", \
                  "282.2508048, 285.6618938, 288.5459117, 294.6123905, 299.4731985, 309.5329608, 317.8662949, 336.7993327, 354.3332825, 442.13659, 668.5295059", \
                  "420.553262, 423.9750358, 426.8759306, 432.9844197, 437.8777674, 447.9660628, 456.3143311, 475.2676456, 492.8150726, 580.6484915, 807.055249", \
                  "728.9763501, 732.4616249, 735.3961523, 741.5750632, 746.5096928, 756.6538399, 765.0192281, 783.995976, 801.5533592, 889.4151897, 1115.857765", \
                  "900.4161766, 903.9677451, 906.9674734, 913.2307692, 918.2137227, 928.4182141, 936.8048502, 955.8006606, 973.3612007, 1061.228859, 1287.680662", \
                  "1069.418071, 1073.453851, 1076.744009, 1083.521748, 1088.743772, 1099.227401, 1107.709106, 1126.741099, 1144.28719, 1232.088677, 1458.511947", \
                  "1390.923962, 1396.312448, 1400.667676, 1409.556614, 1416.297686, 1429.189742, 1438.975952, 1459.434716, 1477.343723, 1564.456775, 1790.17097", \
                  "2653.827058, 2665.052059, 2674.20083, 2692.383025, 2705.812959, 2730.475179, 2747.824454, 2779.492434, 2803.081328, 2898.082842, 3122.848771");
        }
        rise_transition ("del_1_9_11") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.00090189, 0.00130378, 0.002351745, 0.00339971, 0.00613234, 0.00886497, 0.015990485, 0.023116, 0.0602766, 0.157176");
          values ("47.2023963, 58.99007532, 70.8169293, 101.7510658, 132.7097238, 213.4888281, 294.3059023, 505.0662814, 715.827883, 1815.026441, 4681.326657", \
                  "47.14336315, 58.94321558, 70.77932624, 101.7083803, 132.6688023, 213.4823659, 294.3045051, 505.0496892, 715.8217701, 1815.022948, 4681.34063", \
                  "47.27321861, 58.86689166, 70.73169802, 101.6687862, 132.6192004, 213.4512775, 294.2842452, 505.0442749, 715.8256125, 1815.028188, 4681.326657", \
                  "47.39383485, 58.91841468, 70.77020928, 101.6961196, 132.635845, 213.4919719, 294.3249397, 505.0853187, 715.7641342, 1815.021202, 4681.338883", \
                  "55.08417697, 65.39185313, 76.19638578, 105.2970716, 135.0868034, 214.5136994, 294.8293412, 505.0879385, 715.8128627, 1815.024695, 4681.319671", \
                  "61.44195937, 71.10112674, 81.36711293, 109.4554851, 138.5637683, 216.5616955, 296.1256252, 505.6250004, 715.9899622, 1815.070105, 4681.305699", \
                  "68.5584574, 77.7300075, 87.44661867, 114.3991267, 142.7252208, 219.5713379, 298.2078535, 506.6376459, 716.4695628, 1815.014216, 4681.323164", \
                  "84.82173956, 92.9248072, 101.5778612, 126.3267562, 152.9355446, 227.0004322, 304.0680284, 509.9807034, 718.685227, 1815.120755, 4681.293473", \
                  "166.5756942, 173.5186209, 180.3661688, 198.7544695, 218.7936024, 278.7143405, 346.175253, 537.9852939, 739.8014528, 1822.416064, 4681.976371");
        }
        fall_transition ("del_1_9_11") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.00090189, 0.00130378, 0.002351745, 0.00339971, 0.00613234, 0.00886497, 0.015990485, 0.023116, 0.0602766, 0.157176");
          values ("143.0535887, 149.4839562, 155.0989065, 168.348555, 180.9611369, 212.8348196, 246.2654133, 339.4274457, 438.1505564, 981.1142224, 2425.910612", \
                  "142.4750677, 148.8635236, 154.6497386, 168.0608021, 180.4954356, 212.5527957, 245.9577097, 339.2877906, 438.1773416, 981.1066843, 2425.971419", \
                  "142.4189846, 148.8719662, 154.692002, 168.1843258, 180.632779, 212.6473229, 246.0602273, 339.3122641, 438.1639741, 981.1318112, 2425.954835", \
                  "143.4045106, 149.8794531, 155.6970264, 169.2109091, 181.5510153, 213.5453572, 246.7205614, 339.5752922, 438.2601095, 981.2760394, 2425.864379", \
                  "144.439034, 151.0295098, 156.6065185, 170.0424074, 182.3854785, 214.0047768, 247.088469, 339.7593716, 438.3536317, 981.1398518, 2425.900561", \
                  "148.1252962, 153.8229642, 159.4590713, 172.0971319, 183.8087648, 215.0909611, 247.8372496, 340.1279325, 438.5269569, 981.2026689, 2425.88448", \
                  "168.7120905, 172.9971763, 176.7382151, 186.1274219, 196.1951547, 223.2046779, 253.607685, 342.7830383, 440.0248699, 981.2614658, 2425.860358", \
                  "227.3006588, 231.898976, 235.8371602, 244.4600981, 253.2560094, 274.8776789, 299.4599969, 375.0676961, 462.4989935, 985.9642103, 2426.031221", \
                  "484.6833541, 489.8885355, 497.2709097, 507.1667244, 516.5048735, 533.4092248, 550.6020327, 601.1919652, 664.2342707, 1106.009327, 2471.533466");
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
