library ("palsub_lpflow__tt_025C_0v60__n3_early") {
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
      max_capacitance : 0.157176;
      max_transition : 3277.802;
      power_down_function : "(!KAPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "KAPWR";
      timing () {
        cell_rise ("del_1_12_11") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
          values ("27.05637736, 28.32900827, 29.5876936, 32.07593379, 44.7358981, 77.08969799, 118.9817511, 160.8115797, 269.8342836, 378.8624255, 947.5171223", \
                  "29.90955603, 31.18054506, 32.43360927, 34.91674078, 47.56935843, 79.93403452, 121.8640498, 163.7212258, 272.7682965, 381.796909, 950.421278", \
                  "38.78372809, 40.04286833, 41.28861724, 43.76527009, 56.36880364, 88.71709222, 130.6721541, 172.5570958, 281.6709401, 390.7489139, 959.3936235", \
                  "66.40947473, 67.63927013, 68.90619104, 71.35281407, 83.91341798, 116.2654191, 158.2401941, 200.1335544, 309.2950344, 418.4020288, 987.1676839", \
                  "151.0799916, 152.3328466, 153.5470598, 156.0025197, 168.5110433, 200.8410829, 242.8121453, 284.7158067, 393.8759272, 503.0028438, 1071.853574", \
                  "270.0732463, 271.349527, 272.6012317, 275.0465998, 287.4256025, 319.3589743, 361.0990743, 402.9115952, 511.9955299, 621.0830204, 1189.906926", \
                  "325.2992642, 326.623076, 327.9199065, 330.4247277, 342.8649613, 374.7461483, 416.3054836, 458.0299491, 567.0303776, 676.0543886, 1244.81973", \
                  "378.3750356, 379.7792686, 381.1245191, 383.7097091, 396.2797251, 428.1331464, 469.6250807, 511.2104039, 620.0518725, 729.043987, 1297.7356", \
                  "457.5858025, 459.1347727, 460.5989817, 463.3592891, 476.2537088, 508.1308695, 549.5374674, 591.0050871, 699.584115, 808.4638072, 1376.980774", \
                  "533.3564993, 535.0794365, 536.6841995, 539.6657435, 553.0471348, 585.0242206, 626.3705288, 667.7952712, 776.1008253, 884.8314926, 1453.141393", \
                  "676.7801661, 678.8733125, 680.8069761, 684.3145519, 699.0434422, 731.5021137, 772.8118193, 814.1366888, 922.1551739, 1030.543345, 1598.260806", \
                  "939.6878241, 942.6379944, 945.2629244, 950.0071456, 968.2828287, 1002.92563, 1044.445017, 1085.686746, 1193.312014, 1301.302786, 1867.571829");
        }
        cell_fall ("del_1_12_11") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
          values ("84.45437513, 85.33172191, 86.13085355, 87.55055908, 92.91149167, 101.8548792, 111.0622577, 119.5972344, 141.113086, 162.3715139, 272.6938043", \
                  "87.45441716, 88.33424885, 89.13219719, 90.54977282, 95.88526477, 104.8280015, 114.0366225, 122.5713625, 144.085735, 165.3425654, 275.6619568", \
                  "96.89389704, 97.76917308, 98.56552399, 99.97913561, 105.324508, 114.2848757, 123.5000047, 132.0372297, 153.5523713, 174.8081959, 285.1262265", \
                  "127.1581308, 128.0299161, 128.8230722, 130.2301166, 135.5562014, 144.5163916, 153.739922, 162.2833, 183.8052455, 205.0633775, 315.3808756", \
                  "221.4982026, 222.3766735, 223.1718412, 224.5910734, 229.9603481, 238.9474581, 248.1843596, 256.7352514, 278.2713372, 299.5382847, 409.8658999", \
                  "368.8417583, 369.7299322, 370.5392992, 371.9768724, 377.3968509, 386.4198736, 395.6670104, 404.2227538, 425.7668267, 447.0382116, 557.3806178", \
                  "442.3748847, 443.2821686, 444.1076284, 445.5685122, 451.0474775, 460.1105544, 469.3678083, 477.9262733, 499.4701095, 520.7427368, 631.0897579", \
                  "515.0087736, 516.0211332, 516.926228, 518.5225389, 524.3005203, 533.512277, 542.783257, 551.3345631, 572.8619517, 594.126296, 704.4640874", \
                  "623.7717308, 625.0189133, 626.1406677, 628.098413, 635.0703291, 645.4447818, 655.0702149, 663.6401577, 685.011471, 706.176301, 816.3567155", \
                  "728.046369, 729.5355334, 730.8566713, 733.171177, 741.3530023, 753.0976992, 763.408846, 772.2894012, 793.8387989, 814.8338275, 924.5906259", \
                  "926.2921899, 928.2209447, 929.9686569, 933.0079249, 943.5983271, 958.190008, 970.061908, 979.6802415, 1001.940794, 1023.15473, 1132.212798", \
                  "1293.217085, 1296.137433, 1298.67203, 1303.146623, 1318.531105, 1339.004305, 1354.431385, 1365.925817, 1390.290842, 1412.216524, 1521.742582");
        }
        rise_transition ("del_1_12_11") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
          values ("16.14630704, 18.16278134, 20.18389802, 24.23096495, 45.39926383, 100.6805596, 172.7738219, 244.872581, 432.8880064, 620.9008626, 1601.445014", \
                  "16.14532121, 18.16254832, 20.18404141, 24.23085143, 45.39774624, 100.6799621, 172.7848752, 244.8724615, 432.8861542, 620.9008626, 1601.443222", \
                  "16.15392486, 18.15854523, 20.16698348, 24.21851356, 45.3919806, 100.6802011, 172.7741804, 244.8726408, 432.8955346, 620.9008626, 1601.441429", \
                  "16.16119016, 18.16344453, 20.13490501, 24.19469221, 45.37737232, 100.6695063, 172.7632466, 244.8690559, 432.8783273, 620.9002652, 1601.437247", \
                  "16.3244683, 18.22997345, 20.21546863, 24.24476067, 45.38499611, 100.7226816, 172.7382124, 244.8465311, 432.8783273, 620.8960828, 1601.444417", \
                  "19.16866742, 20.87320566, 22.66871554, 26.33418076, 46.39144979, 100.897981, 172.8076988, 244.8765841, 432.8895001, 620.9068374, 1601.438442", \
                  "21.12755103, 22.74891469, 24.42157761, 27.91852483, 47.46351227, 101.3244591, 172.9845516, 244.9565861, 432.8848995, 620.9157995, 1601.437247", \
                  "23.27193889, 24.80643556, 26.41047243, 29.75444796, 48.70213901, 102.0279866, 173.2589721, 245.0889867, 432.8915315, 620.8954854, 1601.433662", \
                  "26.97255958, 28.39636194, 29.85310314, 32.97241588, 50.98718458, 103.2862703, 173.9841283, 245.5274143, 433.046218, 620.8972778, 1601.436052", \
                  "30.9581164, 32.27534704, 33.6568063, 36.52136739, 53.64508482, 104.845144, 174.9730102, 246.1771093, 433.2739757, 621.0227477, 1601.441429", \
                  "39.3515796, 40.60415739, 41.84573566, 44.40223234, 59.89615573, 108.5585746, 177.4608988, 248.006281, 434.1715036, 621.4732443, 1601.43187", \
                  "56.97184111, 58.15672491, 59.33830468, 61.67537842, 74.82635489, 118.4265419, 184.0092915, 253.0758618, 437.2581224, 623.4281846, 1601.6613");
        }
        fall_transition ("del_1_12_11") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
          values ("4.006370313, 4.097214788, 4.184125559, 4.345604767, 5.068700291, 6.908709997, 9.519381905, 12.2884196, 19.82178385, 27.51638347, 68.03744495", \
                  "4.002762186, 4.09510206, 4.178983977, 4.342420876, 5.062659496, 6.899110405, 9.51784845, 12.29068314, 19.82227715, 27.51674992, 68.03750133", \
                  "3.994263354, 4.087038741, 4.173988976, 4.335975577, 5.059830781, 6.896956804, 9.515317123, 12.28943861, 19.82181204, 27.51638347, 68.03751542", \
                  "3.992934267, 4.086427051, 4.172524583, 4.335940341, 5.064662289, 6.899682631, 9.515965459, 12.28987836, 19.82114961, 27.51698952, 68.03824832", \
                  "4.022946558, 4.118440726, 4.201491082, 4.370364132, 5.090065762, 6.916828284, 9.521659535, 12.29128355, 19.82186841, 27.51628481, 68.03700803", \
                  "4.058931992, 4.148369861, 4.235048076, 4.399312308, 5.112623605, 6.93087743, 9.529714398, 12.29315527, 19.82240399, 27.51627072, 68.03712078", \
                  "4.153590371, 4.244413704, 4.321985626, 4.475088623, 5.155616699, 6.949005452, 9.537732615, 12.29990078, 19.824349, 27.51715866, 68.0370644", \
                  "4.65668596, 4.724553992, 4.781545493, 4.89385128, 5.445335241, 7.073265979, 9.596605698, 12.3323711, 19.83310153, 27.52206345, 68.03699393", \
                  "5.78217931, 5.841589384, 5.905774589, 6.016858404, 6.497579375, 7.85160109, 10.09479931, 12.65268121, 19.94888578, 27.56196427, 68.03724763", \
                  "6.881929516, 6.955683306, 7.023910742, 7.142045909, 7.623862003, 8.875481959, 10.93863039, 13.32521362, 20.30748573, 27.7696853, 68.04325178", \
                  "9.126776762, 9.208795419, 9.29974842, 9.432514826, 9.918335096, 11.02804712, 12.81702437, 14.97451829, 21.5077096, 28.61689054, 68.24673044", \
                  "13.59104382, 13.67448318, 13.74454146, 13.94753809, 14.47704771, 15.43198939, 16.85660778, 18.62691579, 24.39212563, 31.02005847, 69.31663889");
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
      max_capacitance : 0.0961404;
      max_transition : 3277.802;
      power_down_function : "(!VPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        cell_rise ("del_1_12_13") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("27.78625977, 29.94969881, 32.09081746, 36.32274762, 46.34932835, 56.2658577, 79.89615286, 103.4041572, 159.7083918, 215.9450934, 350.9759917, 486.0109594, 1134.907243", \
                  "30.58419935, 32.74303316, 34.87892844, 39.10442468, 49.10811325, 59.01503036, 82.63986518, 106.1675989, 162.5244277, 218.8011031, 353.8888711, 488.9392927, 1137.806884", \
                  "39.25902926, 41.40227538, 43.52096033, 47.71527603, 57.68451301, 67.56667834, 91.18620738, 114.707399, 171.0984837, 227.4131753, 362.5917084, 497.6972484, 1146.674768", \
                  "66.37163897, 68.47541103, 70.61529338, 74.79842056, 84.71628409, 94.59860396, 118.2173603, 141.7573025, 198.1555989, 254.4952226, 389.7229502, 524.8653731, 1173.993927", \
                  "146.7613335, 148.8704113, 150.9653232, 155.1170277, 164.9769912, 174.8313397, 198.4137282, 221.9410498, 278.3392948, 334.6672251, 469.8945406, 605.0652439, 1254.276218", \
                  "257.0439599, 259.1509258, 261.2346595, 265.3917728, 275.1319696, 284.8854051, 308.2407778, 331.6078954, 387.8360459, 444.1001007, 579.2584925, 714.3964853, 1363.573461", \
                  "308.0696532, 310.2184987, 312.3267524, 316.4769115, 326.2423494, 335.9771889, 359.3038692, 382.6072142, 438.6893782, 494.8806458, 629.962799, 765.0698843, 1414.209256", \
                  "357.0932086, 359.2653893, 361.4125349, 365.5965893, 375.3906682, 385.1191201, 408.4083508, 431.6858881, 487.6439584, 543.7452335, 678.7348702, 813.8012606, 1462.880878", \
                  "430.1437057, 432.4377136, 434.6420896, 438.9211847, 448.8129313, 458.5452467, 481.8089271, 505.0440181, 560.8968482, 616.8507975, 751.6637462, 886.6358687, 1535.591856", \
                  "499.9164085, 502.348779, 504.6675129, 509.0862585, 519.1325427, 528.9085922, 552.1721696, 575.3677505, 631.1553143, 687.0113897, 821.5920169, 956.4734773, 1605.266685", \
                  "631.6364414, 634.4423293, 637.045773, 641.8869214, 652.4567791, 662.4038502, 685.7483023, 708.931005, 764.5892723, 820.3248084, 954.578331, 1089.182654, 1737.548307", \
                  "871.8471341, 875.4998882, 878.8708687, 884.8514743, 897.1027013, 907.8806697, 931.8772705, 955.1686647, 1010.740391, 1066.306966, 1200.104602, 1334.280856, 1981.512203");
        }
        cell_fall ("del_1_12_13") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("171.4148795, 173.1497654, 174.6818029, 177.3037167, 182.1323198, 185.8094687, 192.3706051, 197.3774136, 206.7830148, 214.5355399, 230.6534287, 245.4133685, 312.6649286", \
                  "172.990792, 174.7266778, 176.2677726, 178.8919213, 183.7319931, 187.3992024, 193.9581039, 198.9675002, 208.3766303, 216.1312727, 232.25122, 247.011689, 314.264896", \
                  "180.3076842, 182.0420408, 183.5714905, 186.1911106, 191.0163025, 194.679983, 201.2415311, 206.2529271, 215.6648214, 223.4202872, 239.5408814, 254.3015858, 321.5547339", \
                  "206.27063, 208.0045161, 209.534554, 212.1527625, 216.9734258, 220.6325188, 227.1885973, 232.1971702, 241.6075941, 249.3631776, 265.4850069, 280.2455348, 347.4992122", \
                  "290.921335, 292.6522804, 294.1805538, 296.793528, 301.6086627, 305.2677558, 311.8255986, 316.8306427, 326.240655, 333.9980028, 350.1240079, 364.8873588, 432.1425655", \
                  "423.6801004, 425.422338, 426.9445537, 429.5736428, 434.3878365, 438.0496938, 444.593539, 449.6039939, 459.0170645, 466.7771766, 482.9070045, 497.6734726, 564.9324433", \
                  "490.4320972, 492.1622192, 493.688493, 496.3074073, 501.1286586, 504.7913981, 511.3585924, 516.3684004, 525.7838235, 533.543818, 549.6738812, 564.4409962, 631.7059659", \
                  "557.4627532, 559.1951689, 560.7123854, 563.3456502, 568.1714891, 571.8356989, 578.4066572, 583.418112, 592.8354171, 600.5958821, 616.7267099, 631.4942366, 698.7600297", \
                  "661.8685613, 663.6576734, 665.2150596, 667.8957871, 672.7861445, 676.5019928, 683.0991232, 688.1253402, 697.55729, 705.3242244, 721.4585811, 736.2261078, 803.488372", \
                  "763.9238219, 765.9558345, 767.7414178, 770.730329, 776.1611841, 780.1740415, 787.1875727, 792.4037579, 802.0062673, 809.8261341, 825.9881332, 840.7515429, 907.9832241", \
                  "957.5766828, 960.1109642, 962.3635282, 966.0840815, 972.8547123, 977.8080003, 986.285404, 992.4055555, 1003.231978, 1011.699971, 1028.606551, 1043.671087, 1110.866304", \
                  "1314.197544, 1317.74048, 1320.898774, 1326.150836, 1335.601606, 1342.476337, 1354.056162, 1362.212443, 1375.958376, 1386.053156, 1404.95058, 1420.945548, 1489.375852");
        }
        rise_transition ("del_1_12_13") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("21.52035572, 24.87478316, 28.22978183, 34.9386876, 51.06577629, 67.19391696, 105.9600581, 144.7333822, 237.8623769, 331.0209516, 554.7781741, 778.5506107, 1853.756784", \
                  "21.52768004, 24.88250338, 28.23203851, 34.93760168, 51.06116678, 67.19357761, 105.9606803, 144.7228623, 237.8631687, 331.017049, 554.7768167, 778.5511763, 1853.756218", \
                  "21.50953045, 24.84664536, 28.20884391, 34.91461069, 51.05078831, 67.20980987, 105.9585876, 144.7435627, 237.8639605, 331.0090178, 554.7773257, 778.5528731, 1853.755087", \
                  "21.42745291, 24.82613728, 28.13595711, 34.88047205, 51.03853776, 67.16999276, 105.9560425, 144.7138696, 237.8697295, 331.0137687, 554.7734231, 778.5517419, 1853.751128", \
                  "21.78042253, 24.98269657, 28.28161194, 34.9586923, 51.06272779, 67.17825028, 105.9402627, 144.7233148, 237.8462012, 330.9984413, 554.7725182, 778.5443893, 1853.752825", \
                  "23.77339328, 26.85145377, 29.9998616, 36.38776455, 52.01395514, 67.84908939, 106.2231112, 144.8653895, 237.8805887, 331.0126375, 554.78202, 778.5664471, 1853.75339", \
                  "25.19369897, 28.16192307, 31.2196791, 37.46782626, 52.86912936, 68.5448142, 106.6356481, 145.1318361, 238.0034901, 331.0352608, 554.7854701, 778.5500452, 1853.751694", \
                  "26.90069917, 29.71382884, 32.64375159, 38.7164433, 53.84945035, 69.35410825, 107.2376557, 145.5106642, 238.1739571, 331.1282428, 554.791239, 778.5545698, 1853.755087", \
                  "29.78975282, 32.45245413, 35.22050111, 41.0217804, 55.64425179, 70.85375406, 108.3308729, 146.3458054, 238.6142642, 331.4124488, 554.8453089, 778.5460861, 1853.752825", \
                  "33.00703181, 35.53923594, 38.17029283, 43.66474283, 57.75663993, 72.59518701, 109.5787773, 147.4012982, 239.224303, 331.7743659, 555.0186603, 778.60321, 1853.752825", \
                  "40.20336913, 42.50399491, 44.84989004, 49.81357345, 62.83145493, 76.87829761, 112.6910726, 149.8054824, 240.9117792, 332.9737998, 555.5491215, 778.886002, 1853.74321", \
                  "56.12202317, 58.1435559, 60.15562076, 64.3648661, 75.56438957, 88.00033608, 120.9522744, 156.3991731, 245.3902425, 336.4825129, 557.6058109, 780.1472542, 1853.887999");
        }
        fall_transition ("del_1_12_13") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("25.46181937, 25.89892817, 26.30178917, 27.02922503, 28.39480783, 29.58497882, 32.2502033, 34.87966457, 41.35029829, 48.08036136, 65.22016268, 83.22635029, 174.3867409", \
                  "25.45790641, 25.88091668, 26.26367711, 26.96334346, 28.36651874, 29.57316961, 32.24699392, 34.84898334, 41.32061289, 48.08085386, 65.21940498, 83.22597145, 174.3847385", \
                  "25.38482674, 25.81520829, 26.22276159, 26.91182561, 28.32820644, 29.53549593, 32.20718246, 34.83034404, 41.3069852, 48.06561878, 65.21063737, 83.22099231, 174.3844678", \
                  "25.33088427, 25.7773939, 26.18175405, 26.89064263, 28.2993978, 29.5099562, 32.18590747, 34.81366393, 41.29354694, 48.05439948, 65.20316866, 83.21644614, 174.3830607", \
                  "25.37667069, 25.80828621, 26.23303376, 26.94578658, 28.36651333, 29.57456052, 32.25238438, 34.88103924, 41.33673555, 48.07761742, 65.21464233, 83.22781156, 174.3928566", \
                  "25.60763776, 26.04348014, 26.416331, 27.17293271, 28.57709841, 29.75019962, 32.41617096, 35.00214055, 41.41425857, 48.13685293, 65.24890097, 83.24323607, 174.3878234", \
                  "25.495093, 25.94711757, 26.35649475, 27.06171391, 28.4707018, 29.67105838, 32.31862856, 34.92403302, 41.35799431, 48.09339913, 65.22059565, 83.22840689, 174.3850091", \
                  "25.58970204, 26.03958883, 26.4436892, 27.13772695, 28.52905514, 29.71865786, 32.35105791, 34.94679093, 41.37219027, 48.10181495, 65.22622424, 83.22624205, 174.3870657", \
                  "26.75647109, 27.05132267, 27.39879616, 27.95786138, 29.11986236, 30.19490703, 32.70575115, 35.21922556, 41.5413619, 48.21124234, 65.28180658, 83.26109602, 174.387661", \
                  "30.45747539, 30.7315553, 30.94638888, 31.35696754, 32.15616794, 32.96880119, 34.84785762, 36.98033594, 42.69932545, 49.02187311, 65.68657804, 83.49408722, 174.4138556", \
                  "38.67385994, 38.94117472, 39.17916129, 39.58768335, 40.335052, 40.97795076, 42.43255188, 44.13563907, 48.85726929, 54.42771812, 69.7935553, 86.59246425, 175.4057324", \
                  "55.4713888, 55.88427842, 56.10758195, 56.27227236, 57.09188182, 57.63347135, 58.64623889, 59.71323575, 63.0505573, 67.36682073, 80.52689966, 95.89749949, 180.9863722");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_1_12_13") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("25.62283679, 27.59243598, 29.5399769, 33.39228072, 42.51224103, 51.52900059, 73.0039301, 94.37247625, 145.5519516, 196.6657622, 319.3977579, 442.1185209, 1031.772554", \
                  "28.15854709, 30.12511813, 32.06926582, 35.91586435, 45.0171596, 54.02851809, 75.5065366, 96.89445922, 148.1135767, 199.2530354, 322.0180741, 444.7417388, 1034.371528", \
                  "36.03941039, 37.99256299, 39.92277273, 43.7454315, 52.82146713, 61.81373933, 83.28698393, 104.6738301, 155.9329642, 207.1038278, 329.9382754, 452.706637, 1042.398721", \
                  "60.63837405, 62.61468012, 64.50720872, 68.31566743, 77.37299589, 86.36882512, 107.8461416, 129.2353747, 180.5059756, 231.7074951, 354.5936601, 477.3954392, 1067.21464", \
                  "134.1064969, 136.0199933, 137.9355022, 141.7280479, 150.6988374, 159.6678953, 181.1169895, 202.4948495, 253.7577747, 304.9508229, 427.8499991, 550.6778007, 1140.573759", \
                  "235.1848222, 237.1094109, 238.9967443, 242.7837673, 251.6539303, 260.5284928, 281.7699218, 303.0269831, 354.1492651, 405.28629, 528.118257, 650.9201297, 1240.79175", \
                  "282.0285087, 283.9627388, 285.8830685, 289.6666279, 298.5577587, 307.4201056, 328.6393032, 349.8292489, 400.8239925, 451.9005947, 574.6699861, 697.4447129, 1287.284039", \
                  "327.0291843, 329.0108259, 330.9333085, 334.7280071, 343.6713701, 352.5316576, 373.729045, 394.8940914, 445.7814221, 496.777055, 619.4661322, 742.2071609, 1331.998748", \
                  "394.1716394, 396.2425344, 398.243927, 402.1257729, 411.1154709, 419.9823577, 441.1651893, 462.2966311, 513.0921342, 563.9628497, 686.5012211, 809.1654928, 1398.845221", \
                  "458.3735517, 460.5591143, 462.6388551, 466.6340581, 475.7620123, 484.655062, 505.8399998, 526.9584772, 577.7023564, 628.481806, 750.8175201, 873.4026946, 1462.949034", \
                  "579.7523305, 582.2422534, 584.5650893, 588.901861, 598.4431331, 607.4756559, 628.7317343, 649.8436593, 700.4887841, 751.1914766, 873.2393519, 995.5802144, 1584.769446", \
                  "801.6236474, 804.857739, 807.80914, 813.1105228, 824.0231246, 833.7197829, 855.4920991, 876.6915458, 927.2992281, 977.8867851, 1099.578489, 1221.560372, 1809.767208");
        }
        cell_fall ("del_1_12_13") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("177.6870621, 179.4148363, 180.9393015, 183.5486864, 188.3593149, 192.0119615, 198.5481964, 203.5358267, 212.9063752, 220.6295356, 236.6851973, 251.3878295, 318.3832113", \
                  "180.2115494, 181.9427218, 183.4664253, 186.0738767, 190.9007348, 194.5498074, 201.0835229, 206.073907, 215.447385, 223.1724203, 239.2297811, 253.9335851, 320.9297872", \
                  "188.8468461, 190.574093, 192.0989098, 194.7092907, 199.508787, 203.1641288, 209.7001293, 214.6923297, 224.0682099, 231.7941827, 247.8531254, 262.5570466, 329.5545377", \
                  "217.5042032, 219.2319773, 220.7552122, 223.3638353, 228.1676674, 231.8147479, 238.3453581, 243.3350977, 252.7094545, 260.4352515, 276.494956, 291.1995802, 358.1953722", \
                  "306.9519776, 308.6783456, 310.1988267, 312.8054578, 317.6028449, 321.2524448, 327.7823519, 332.7667598, 342.1380699, 349.8640427, 365.9260908, 380.6329414, 447.6294365", \
                  "444.2804642, 446.0195463, 447.5343442, 450.1549784, 454.9475611, 458.5937627, 465.1130063, 470.103449, 479.4804425, 487.2106923, 503.2778378, 517.9884382, 584.9876284", \
                  "512.7001802, 514.4249663, 515.9466192, 518.5548908, 523.3600118, 527.0075611, 533.5502409, 538.5414452, 547.9210166, 555.6517938, 571.720697, 586.4301842, 653.437167", \
                  "581.0444317, 582.7706239, 584.2942103, 586.9041811, 591.7132862, 595.364058, 601.9097845, 606.9028637, 616.2849545, 624.0171379, 640.08733, 654.7993952, 721.8081357", \
                  "687.1178945, 688.8422118, 690.3755242, 692.9904166, 697.8124117, 701.4708002, 708.0036368, 712.996716, 722.3817363, 730.1162633, 746.1887991, 760.9014502, 827.9096047", \
                  "792.3112114, 794.1046654, 795.6702026, 798.3600907, 803.2693856, 806.9810914, 813.5731044, 818.5907916, 827.9986622, 835.7413919, 851.8215444, 866.5353673, 933.5458655", \
                  "995.0043314, 997.1305793, 999.0283244, 1002.184593, 1007.943449, 1012.212936, 1019.687322, 1025.246385, 1035.390737, 1043.516649, 1059.979397, 1074.765286, 1141.673251", \
                  "1371.731047, 1374.600808, 1377.125471, 1381.388513, 1389.020506, 1394.653979, 1404.325507, 1411.359292, 1423.768752, 1433.297905, 1451.681249, 1467.47255, 1535.497249");
        }
        rise_transition ("del_1_12_13") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("21.46329209, 24.80145925, 28.13291856, 34.79969672, 50.82620245, 66.85570256, 105.3685994, 143.8888557, 236.3907966, 328.9152656, 551.1818784, 773.4573675, 1841.462994", \
                  "21.46861792, 24.80280194, 28.13395788, 34.8073821, 50.82556762, 66.85564638, 105.364105, 143.8865523, 236.3928753, 328.9165016, 551.1815413, 773.4556821, 1841.460185", \
                  "21.44191573, 24.78159974, 28.11281748, 34.77755632, 50.81778112, 66.86491602, 105.3742735, 143.8859344, 236.3926506, 328.9165577, 551.1795188, 773.4573675, 1841.461309", \
                  "21.44476404, 24.70868978, 28.05615467, 34.73103394, 50.79298342, 66.83744417, 105.3633747, 143.8622827, 236.3925944, 328.9045915, 551.1732829, 773.4556821, 1841.457376", \
                  "21.6087356, 24.82421763, 28.12630621, 34.77833721, 50.80017442, 66.830197, 105.3605095, 143.8766085, 236.3567518, 328.8866702, 551.1679458, 773.4472552, 1841.456252", \
                  "23.51817542, 26.58054541, 29.72518488, 36.09392996, 51.65393105, 67.40530815, 105.5658461, 143.9641926, 236.378718, 328.8989173, 551.1753615, 773.4629855, 1841.456814", \
                  "24.86784675, 27.81366642, 30.86583418, 37.10455144, 52.46582823, 68.0624416, 105.9595532, 144.2145854, 236.4965829, 328.9098724, 551.1737885, 773.4461316, 1841.456814", \
                  "26.37733797, 29.23338254, 32.18944376, 38.27771752, 53.379978, 68.8509231, 106.5298891, 144.5732363, 236.6425377, 328.9924003, 551.173002, 773.4472552, 1841.451196", \
                  "29.07858512, 31.77604014, 34.55465229, 40.3989715, 55.06074976, 70.24434714, 107.5779206, 145.3673357, 237.0693345, 329.2654896, 551.2186199, 773.4427608, 1841.455129", \
                  "32.08132601, 34.64138806, 37.26574773, 42.8442866, 57.02459957, 71.88591674, 108.7743787, 146.3881201, 237.6857377, 329.6104327, 551.36626, 773.4865809, 1841.449511", \
                  "38.70408741, 41.03431286, 43.44517298, 48.50070171, 61.68885946, 75.83793092, 111.640721, 148.7253062, 239.346577, 330.7906549, 551.9027757, 773.7455692, 1841.445017", \
                  "53.47612386, 55.47952978, 57.597295, 61.93666793, 73.30540814, 85.9557187, 119.3092443, 154.7977654, 243.6113433, 334.1878388, 553.9085019, 774.9843306, 1841.573668");
        }
        fall_transition ("del_1_12_13") {
          index_1 ("3.600164, 11.20810928, 34.89333086, 108.6306806, 338.1914098, 695.5281506, 874.196521, 1052.864891, 1330.98203, 1609.099169, 2165.333446, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("25.42696524, 25.87890515, 26.28450225, 26.97078619, 28.36266718, 29.56309453, 32.2353989, 34.86317324, 41.33886825, 48.06931891, 65.208311, 83.21301666, 174.3604287", \
                  "25.43201944, 25.87519297, 26.23600571, 26.96220919, 28.34936608, 29.55476105, 32.24641641, 34.8677783, 41.31182231, 48.06714355, 65.20663348, 83.21274609, 174.3610239", \
                  "25.3756061, 25.79404974, 26.20934397, 26.91357196, 28.31972269, 29.52875409, 32.19840689, 34.82006641, 41.29478197, 48.0522515, 65.19846234, 83.20755119, 174.3591841", \
                  "25.32791585, 25.77365435, 26.17489531, 26.88643403, 28.2953716, 29.50376446, 32.17708616, 34.80278255, 41.28651883, 48.04452409, 65.19283454, 83.20143636, 174.3586971", \
                  "25.36497279, 25.79707468, 26.21322391, 26.92583408, 28.33822951, 29.54499897, 32.23386207, 34.8386057, 41.33225558, 48.06377768, 65.20241263, 83.21361191, 174.3684375", \
                  "25.56491685, 26.01563921, 26.37066721, 27.13569715, 28.53905021, 29.69952013, 32.37733326, 34.96645972, 41.38658015, 48.11995293, 65.2347184, 83.22768142, 174.3636755", \
                  "25.42037962, 25.88553947, 26.28988113, 27.00804876, 28.4156822, 29.62662922, 32.28780243, 34.89731346, 41.34069188, 48.07706797, 65.20679582, 83.21193439, 174.3598876", \
                  "25.45566705, 25.91660064, 26.32075831, 27.0362419, 28.43924323, 29.64674322, 32.30203429, 34.9100085, 41.34545387, 48.07753875, 65.20847334, 83.21323311, 174.3616192", \
                  "25.71202987, 26.09303778, 26.50978767, 27.22126145, 28.61696286, 29.79834225, 32.43952593, 35.02964267, 41.43417299, 48.13090551, 65.23964273, 83.23314689, 174.3654613", \
                  "26.73363908, 27.11546951, 27.40798558, 28.02140025, 29.13564099, 30.21365813, 32.73112206, 35.2340511, 41.54229181, 48.20947294, 65.27552, 83.25224896, 174.367734", \
                  "32.20187557, 32.58516165, 32.8580291, 33.32268028, 34.24693926, 35.23123178, 37.2367439, 39.36309152, 44.94226073, 50.99503149, 67.07068203, 84.45600429, 174.565086", \
                  "44.31208169, 44.74698667, 45.03384245, 45.29089251, 46.23594732, 46.8861159, 48.67253859, 50.54340544, 55.54098414, 61.05829077, 75.84567689, 92.03655135, 178.3146121");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
