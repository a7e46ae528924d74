library ("palsub_lpflow__tt_025C_0v60__n3_early") {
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
        cell_rise ("del_1_9_13") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.001102835, 0.00130378, 0.002351745, 0.00339971, 0.00613234, 0.00886497, 0.015990485, 0.023116, 0.0602766, 0.157176");
          values ("36.29295577, 37.5746644, 38.84443642, 40.10311914, 41.34990232, 47.77815095, 54.12963772, 70.55360482, 86.89548784, 129.3820006, 171.7955909, 392.7397452, 968.6425625", \
                  "48.85616923, 50.12106916, 51.39300184, 52.64201453, 53.87782491, 60.28467343, 66.63178591, 83.04595588, 99.38969241, 141.888809, 184.3196105, 405.3392292, 981.3084023", \
                  "76.87672757, 78.16544777, 79.38913619, 80.6570441, 81.89148289, 88.26968141, 94.61414601, 111.0355182, 127.3844975, 169.8859443, 212.3250071, 433.3895867, 1009.442591", \
                  "138.4324334, 139.7163874, 140.9368984, 142.2032176, 143.4364384, 149.7995969, 156.1406193, 172.5568017, 188.9066813, 231.4113584, 273.8562996, 494.9349658, 1071.045906", \
                  "262.9659122, 264.2508724, 265.5123195, 266.7531132, 267.9822562, 274.2752462, 280.5139547, 296.6936819, 312.8700199, 355.1958596, 397.5439415, 618.5247953, 1194.62059", \
                  "326.7462557, 328.0938646, 329.3921701, 330.6746414, 331.917924, 338.2827773, 344.5253517, 360.6863849, 376.8082296, 418.915408, 461.1734622, 682.0065116, 1258.031343", \
                  "387.7208592, 389.1477984, 390.5198207, 391.8464584, 393.1469882, 399.6270769, 405.8895633, 422.0484782, 438.147816, 480.1615774, 522.2740515, 742.8684216, 1318.814876", \
                  "503.2063412, 504.8572905, 506.4128105, 507.89419, 509.315198, 516.1961748, 522.6144092, 538.8508009, 554.9371641, 596.8376494, 638.8101569, 858.8267609, 1434.500484", \
                  "951.7019952, 954.6803237, 957.3472623, 959.817199, 962.1457392, 972.2844482, 980.6496113, 999.027974, 1015.736058, 1057.781647, 1099.530674, 1317.935252, 1891.429775");
        }
        cell_fall ("del_1_9_13") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.001102835, 0.00130378, 0.002351745, 0.00339971, 0.00613234, 0.00886497, 0.015990485, 0.023116, 0.0602766, 0.157176");
          values ("132.4937566, 133.7380933, 134.8689359, 135.9062735, 136.8717677, 141.0866885, 144.4533729, 151.3833698, 157.1103462, 170.1289618, 182.1938758, 242.6497543, 398.5938798", \
                  "151.4115551, 152.6486991, 153.7737709, 154.8090175, 155.7704136, 159.9664327, 163.3217425, 170.2530776, 175.9912613, 189.0243458, 201.0967871, 261.5634546, 417.5113438", \
                  "194.4238036, 195.6546749, 196.7734739, 197.8028661, 198.759913, 202.9382849, 206.2859839, 213.2159808, 218.9555027, 231.9977035, 244.0755811, 304.5576377, 460.5045233", \
                  "289.6853971, 290.9187775, 292.0410056, 293.078594, 294.0440882, 298.2519, 301.6224316, 308.5736721, 314.3185466, 327.3783947, 339.4645522, 399.967936, 555.9297924", \
                  "502.1473155, 503.4000995, 504.5398075, 505.5936214, 506.5706573, 510.8243853, 514.2236877, 521.2095535, 526.9723261, 540.0442178, 552.1384044, 612.6615263, 768.6425353", \
                  "620.2347678, 621.5154862, 622.6826268, 623.7593569, 624.7483529, 629.0637206, 632.4964774, 639.5259175, 645.3030756, 658.3880145, 670.4844592, 731.0111774, 886.9984592", \
                  "736.6520088, 738.1048501, 739.4339101, 740.6088289, 741.6930862, 746.3668343, 749.9590013, 757.1792989, 763.0222784, 776.1328936, 788.2193857, 848.7015259, 1004.66932", \
                  "958.1166757, 960.0829585, 961.8041878, 963.3706904, 964.8309753, 970.9548046, 975.5840583, 984.4678763, 991.2072668, 1005.299936, 1017.636249, 1077.642584, 1233.124453", \
                  "1828.05506, 1832.146534, 1835.743719, 1839.040651, 1842.102565, 1854.565169, 1863.827858, 1880.830224, 1892.78683, 1914.595758, 1930.847909, 1996.288913, 2151.123439");
        }
        rise_transition ("del_1_9_13") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.001102835, 0.00130378, 0.002351745, 0.00339971, 0.00613234, 0.00886497, 0.015990485, 0.023116, 0.0602766, 0.157176");
          values ("16.41269818, 18.45877014, 20.51166336, 22.56653066, 24.62822529, 35.39320605, 46.15603048, 74.24729559, 102.3538311, 175.6517395, 248.9492228, 631.2312701, 1628.07437", \
                  "16.42346155, 18.46633851, 20.50263112, 22.55565189, 24.61329507, 35.37833049, 46.14606283, 74.24547335, 102.3563215, 175.6457869, 248.9502554, 631.2294478, 1628.078622", \
                  "16.44449627, 18.43396338, 20.47143437, 22.53485405, 24.60016887, 35.35771488, 46.13411501, 74.23453991, 102.3462991, 175.6483988, 248.9472791, 631.2312701, 1628.07437", \
                  "16.48283621, 18.45471262, 20.4897661, 22.54283546, 24.61247506, 35.36855721, 46.13416968, 74.24650595, 102.36276, 175.6534403, 248.9300286, 631.2288404, 1628.0768", \
                  "19.14018469, 20.89434593, 22.74272913, 24.6090371, 26.50154889, 36.61894194, 46.98618235, 74.60518355, 102.5253039, 175.6604256, 248.9469147, 631.2312701, 1628.071941", \
                  "21.36130711, 23.00723944, 24.73540946, 26.49290539, 28.2995107, 38.06465867, 48.18890335, 75.31840834, 102.9828684, 175.8453829, 249.0099642, 631.2434183, 1628.068296", \
                  "23.84505078, 25.41672074, 27.03326033, 28.68556442, 30.41298733, 39.78092339, 49.62751334, 76.37451797, 103.7115822, 176.1821329, 249.1736621, 631.2239811, 1628.072548", \
                  "29.49513105, 30.85731629, 32.32120682, 33.80550644, 35.33565363, 43.94407393, 53.19561744, 78.94478768, 105.7413755, 177.3738172, 249.94532, 631.2707519, 1628.063437", \
                  "57.90636937, 59.12963917, 60.32609167, 61.53783883, 62.70437622, 69.11258735, 76.08441735, 96.93029776, 120.3800986, 187.092249, 257.2859107, 633.8006286, 1628.299113");
        }
        fall_transition ("del_1_9_13") {
          index_1 ("27.07358, 60.21691821, 133.9341616, 297.8956775, 662.5780428, 865.3592059, 1068.140369, 1473.702695, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.001102835, 0.00130378, 0.002351745, 0.00339971, 0.00613234, 0.00886497, 0.015990485, 0.023116, 0.0602766, 0.157176");
          values ("8.352752459, 8.549457131, 8.727802622, 8.891201386, 9.055929335, 9.828839995, 10.56580105, 12.42637215, 14.37832249, 19.81778954, 25.58266037, 57.28454695, 141.6425626", \
                  "8.318742348, 8.510893168, 8.691809003, 8.864911109, 9.029779899, 9.812173838, 10.53871268, 12.41035151, 14.36065871, 19.80985844, 25.58429178, 57.28410683, 141.645086", \
                  "8.315764153, 8.510429567, 8.69285944, 8.861431168, 9.031170701, 9.819547439, 10.54591609, 12.416214, 14.36635103, 19.81244639, 25.58465562, 57.28601404, 141.6450567", \
                  "8.373406171, 8.564582843, 8.741622622, 8.923433382, 9.092988062, 9.878873678, 10.58845587, 12.46529995, 14.40110349, 19.82587027, 25.58734039, 57.29302674, 141.6391883", \
                  "8.437283328, 8.631138908, 8.80294704, 8.983519575, 9.152220407, 9.93036565, 10.63319629, 12.4971593, 14.42541025, 19.83553254, 25.5940274, 57.28627812, 141.6421225", \
                  "8.649568509, 8.820018114, 8.98436462, 9.154066008, 9.311889825, 10.04925286, 10.73411164, 12.55879768, 14.47144758, 19.859452, 25.60413859, 57.28847876, 141.6518346", \
                  "9.843909957, 9.982142237, 10.10412208, 10.20756082, 10.30893096, 10.87835019, 11.45548044, 13.03830474, 14.80963267, 20.014682, 25.69178263, 57.29672381, 141.6393937", \
                  "13.27546592, 13.4211657, 13.53497384, 13.63881163, 13.77587317, 14.28040882, 14.78303431, 16.02361554, 17.46211326, 21.88470996, 27.00065696, 57.56790097, 141.6443525", \
                  "28.30660298, 28.45785423, 28.65895137, 28.8809487, 29.05670917, 29.66135913, 30.12874508, 31.15359641, 32.11239927, 35.09003718, 38.78050543, 64.5800107, 144.3139892");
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
