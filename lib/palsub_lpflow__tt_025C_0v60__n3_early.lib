library ("palsub_lpflow__tt_025C_0v60__n3_early") {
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
      value : 2.106935712e-06;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 5.998356328e-06;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.53960335e-06;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 1.801446277e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.547399608e-06;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 6.016228996e-06;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.455185158e-06;
      when : "A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 5.70634789e-06;
      when : "A&SLEEP";
    }
    area : 6.256;
    cell_footprint : "sky130_fd_sc_hd__inputiso1p";
    cell_leakage_power : 1.059612995e-05;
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
      max_capacitance : 0.0961404;
      max_transition : 3277.806;
      power_down_function : "(!VPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        cell_rise ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("3.965915251, 4.690207803, 5.400278778, 6.805665854, 11.59249882, 16.97663132, 34.28859233, 55.78911837, 109.9724685, 174.2231684, 304.7115681, 442.525993, 1032.053906", \
                  "5.363769452, 6.217653626, 7.046906282, 8.664041258, 14.02074681, 19.86810351, 38.21071418, 60.32839794, 115.6082479, 180.0865716, 311.2084919, 448.8681413, 1038.457667", \
                  "8.454598477, 9.532724715, 10.55128038, 12.49813287, 18.79774397, 25.37556741, 45.41662074, 68.63891191, 125.712876, 190.9238903, 322.9599392, 460.6652971, 1050.335242", \
                  "25.98263491, 27.71916503, 29.31163227, 32.25036022, 41.32936861, 49.98318877, 77.32125409, 106.4998361, 166.342121, 229.5847134, 364.1585517, 501.7800387, 1091.761357", \
                  "107.3360877, 109.7665901, 112.007029, 116.1733942, 128.7456063, 140.0984496, 171.52133, 201.5385138, 271.2690802, 341.4964638, 480.9959379, 620.6205408, 1212.313946", \
                  "221.7167028, 224.6291831, 227.235833, 232.0825459, 246.4555458, 259.1528151, 294.1769779, 326.4927105, 403.0410217, 477.9717495, 627.2525909, 776.6553672, 1382.60267", \
                  "279.9671792, 282.9554089, 285.6765074, 290.6821262, 305.2368468, 318.1171911, 353.7754247, 386.4183594, 465.1790015, 541.6334459, 694.3680573, 847.1658346, 1455.816769", \
                  "319.5326521, 322.7394829, 325.5518106, 330.7188902, 345.6211697, 358.6300836, 394.6663882, 427.2952349, 506.5297425, 582.7588039, 738.0901254, 893.3510869, 1518.251612", \
                  "377.4963885, 380.9562034, 384.0253338, 389.4958042, 404.909174, 418.1606197, 454.7210721, 487.3921085, 567.6519003, 643.8549028, 803.5740727, 962.7385878, 1610.188422", \
                  "431.8824081, 435.6634279, 438.9734059, 444.7853318, 460.7329516, 474.2193253, 511.2595855, 543.985203, 625.4356761, 701.9130018, 866.3313191, 1029.443117, 1697.332393", \
                  "532.3842548, 536.8520297, 540.6928984, 547.2676179, 564.3239743, 578.324654, 616.1826895, 649.0239703, 733.054417, 810.4419825, 985.0117433, 1156.120351, 1861.23738", \
                  "710.0010076, 715.8975323, 720.8807599, 729.1775363, 748.5672467, 763.7710721, 803.0264574, 836.0445075, 925.4204608, 1005.264553, 1201.561201, 1389.148157, 2161.464298");
        }
        cell_fall ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("140.022611, 141.6548835, 142.9047037, 145.1934612, 149.6154034, 152.9342946, 159.2033538, 163.9195908, 171.6934755, 178.1035169, 182.300619, 187.8723415, 180.8113821", \
                  "144.7955489, 146.4304592, 147.6621285, 149.9542781, 154.3526019, 157.6721637, 163.8790839, 168.5646764, 176.1660262, 182.4730354, 186.4015551, 191.8350524, 184.0395531", \
                  "154.6846702, 156.2800691, 157.5273593, 159.8136993, 164.1898346, 167.5020314, 173.6503987, 178.3070552, 185.7006578, 191.8858242, 195.2774723, 200.4123058, 190.7321648", \
                  "192.7000439, 194.2966933, 195.4911437, 197.76963, 202.0909659, 205.3888632, 214.3255284, 220.9454972, 225.2685071, 229.4449467, 231.2081968, 235.4963082, 219.9362392", \
                  "319.1287555, 320.6196661, 321.7397953, 323.9641675, 328.0726124, 331.2872508, 337.0955463, 341.6351969, 348.0433026, 353.8436017, 351.9784342, 354.5288042, 321.5307455", \
                  "524.5390593, 525.9304731, 527.1351885, 529.3381453, 533.3957104, 536.5888392, 542.2828232, 546.7730428, 552.5789057, 558.1477668, 552.9505327, 553.9760454, 501.4193894", \
                  "631.0100897, 632.2508834, 633.4447799, 635.6589559, 639.5076139, 642.6645563, 648.0469548, 652.4517869, 657.6722851, 663.0157194, 655.925723, 656.0433473, 592.9863192", \
                  "719.4361418, 720.7923373, 722.0968704, 724.4471396, 728.5836072, 731.9375147, 737.6761325, 742.314834, 747.9276481, 753.5524272, 746.6369329, 746.9770004, 681.0978899", \
                  "857.426749, 859.0649038, 860.5719642, 863.252015, 868.0010383, 871.736015, 878.1406572, 883.2209053, 889.5783945, 895.7273231, 889.4411694, 890.3264134, 821.2278493", \
                  "992.7456085, 994.942312, 996.913395, 1000.311188, 1006.318293, 1010.867395, 1018.510115, 1024.307315, 1031.761999, 1038.582797, 1033.410155, 1035.103401, 964.3702295", \
                  "1250.489143, 1253.959534, 1256.984496, 1262.064468, 1271.201523, 1277.905739, 1289.10606, 1297.188565, 1308.442725, 1317.587384, 1316.92777, 1321.474488, 1252.965483", \
                  "1728.073055, 1734.367035, 1739.676812, 1748.429718, 1764.472811, 1775.912692, 1795.225342, 1808.652853, 1829.421494, 1844.490033, 1857.7856, 1871.193257, 1827.176566");
        }
        rise_transition ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("10.43119225, 13.33592838, 16.36857685, 22.7806423, 37.22736808, 52.66965896, 85.15138733, 118.2033655, 193.0790387, 267.6051805, 445.9344469, 623.4620608, 1479.13323", \
                  "10.43522457, 13.35102534, 16.37571942, 22.77865206, 37.22982294, 52.67026148, 85.15212245, 118.202947, 193.0772533, 267.6045948, 445.9346383, 623.4622392, 1479.133383", \
                  "10.43117645, 13.34346578, 16.36872774, 22.78030779, 37.22425045, 52.66926768, 85.15313031, 118.2030828, 193.0782224, 267.6048323, 445.9339204, 623.4628705, 1479.133988", \
                  "10.43718278, 13.34949067, 16.39017136, 22.78284805, 37.23670613, 52.66896702, 85.96396231, 120.0671498, 194.2733141, 267.6043916, 445.9347739, 623.4620313, 1479.134452", \
                  "10.82131704, 13.72172847, 16.72934213, 23.07378954, 37.45845933, 52.8007781, 85.245035, 118.227242, 193.0941233, 267.6043626, 445.9319294, 623.4593798, 1479.129178", \
                  "13.51884605, 16.39396505, 19.3271333, 25.41089213, 39.39467688, 54.16539111, 86.20781663, 118.7680455, 193.4352157, 267.7368003, 446.0221654, 623.4666667, 1479.126059", \
                  "14.93908561, 17.77657547, 20.67489708, 26.63427283, 40.44848888, 55.00652109, 86.77896845, 119.12532, 193.6283762, 267.7986156, 446.0507857, 623.4697174, 1479.125214", \
                  "17.68713781, 20.63284691, 23.61341863, 29.70590849, 43.51145044, 57.97274689, 89.3476115, 121.0031569, 195.1042794, 268.6224855, 446.6688982, 623.7673949, 1479.184454", \
                  "22.41084157, 25.43927758, 28.43417308, 34.63464529, 48.18064495, 62.33476157, 93.02174509, 123.7078091, 197.1492578, 269.7803945, 447.5082021, 624.1442872, 1479.259128", \
                  "27.69766836, 30.67079167, 33.69430801, 39.84864006, 52.86768021, 66.58353121, 96.4268135, 126.2297173, 199.0411862, 270.8721152, 448.2704137, 624.4932844, 1479.319583", \
                  "39.90182951, 42.69031234, 45.50502278, 51.28783275, 62.72161304, 75.20234907, 102.9834071, 131.0001944, 202.6404399, 273.0492822, 449.7154752, 625.2034562, 1479.414176", \
                  "70.45532996, 72.17030251, 74.1610158, 78.4388692, 85.01915832, 94.04928062, 116.5075474, 140.7109993, 209.5462219, 277.6356511, 452.7760711, 626.8836227, 1479.658681");
        }
        fall_transition ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("22.68473939, 23.23627328, 23.71268897, 24.51480858, 25.57427683, 26.53584145, 25.47465809, 25.38608503, 22.53631232, 21.71918245, 22.61243295, 24.29959145, 40.87450266", \
                  "22.70549706, 23.22930482, 23.70911144, 24.51954473, 25.59550058, 26.52333305, 25.49337241, 25.38195151, 22.53287665, 21.72336417, 22.6125718, 24.29920968, 40.87461694", \
                  "22.68889953, 23.23191466, 23.71000722, 24.51862533, 25.59799879, 26.53838393, 25.49436113, 25.38683247, 22.53199265, 21.72282703, 22.61336744, 24.29887533, 40.87449018", \
                  "22.69764199, 23.2338099, 23.70563525, 24.52908129, 25.60185917, 26.55960402, 25.96502369, 26.15817828, 22.81561816, 21.73463379, 22.61778957, 24.29982778, 40.87562565", \
                  "22.75205787, 23.29954712, 23.76714682, 24.61631852, 25.69853087, 26.66620596, 25.60497925, 25.50053113, 22.61812364, 21.77834178, 22.63565373, 24.30188956, 40.87550244", \
                  "23.31016708, 23.83083874, 24.28446258, 25.07659973, 26.04347391, 26.94540071, 25.79159173, 25.61279597, 22.6700045, 21.8008438, 22.64675754, 24.30512302, 40.87487542", \
                  "23.51190155, 24.01205072, 24.45900827, 25.21358943, 26.17882699, 27.04256125, 25.83197034, 25.65881983, 22.68736186, 21.81132484, 22.64960742, 24.306269, 40.8740909", \
                  "25.34149766, 25.90900483, 26.38616004, 27.23466604, 28.29247109, 29.2835995, 27.9804741, 27.7641028, 24.35588783, 23.30148402, 23.73474393, 25.15496234, 41.33081833", \
                  "28.92546881, 29.43878115, 29.91503541, 30.68547382, 31.76557927, 32.7819481, 31.14269583, 30.81725445, 26.69613485, 25.36206842, 25.19198915, 26.2740246, 41.91307421", \
                  "35.44575437, 35.97677541, 36.40408996, 37.15139228, 37.92083847, 38.69134309, 35.91826434, 35.00793691, 29.4666334, 27.57028217, 26.58010267, 27.28230512, 42.39779076", \
                  "50.3481236, 51.08014576, 51.64352626, 52.61515969, 53.53797815, 54.37570629, 49.45847359, 47.23598431, 37.71990856, 33.98872127, 30.41955936, 29.87884124, 43.39629216", \
                  "84.26203552, 85.38995802, 86.37440213, 87.82549348, 89.35188612, 90.42116836, 80.8778414, 75.77013229, 56.77709045, 48.61167248, 38.9043028, 35.69199028, 45.89393446");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("1.813474245, 2.194732563, 2.570748293, 3.324674448, 6.104188917, 9.385585354, 21.29561053, 37.37919526, 83.09904849, 142.3801468, 268.608968, 409.8137527, 1005.160847", \
                  "2.562812752, 3.034381944, 3.492717497, 4.396711139, 7.627223231, 11.30482093, 24.22950746, 41.04715887, 88.14364222, 147.8734463, 274.9958996, 416.0622516, 1011.547856", \
                  "4.216031115, 4.844493012, 5.439760321, 6.583619887, 10.55667153, 14.85456253, 29.39454792, 47.42175128, 96.71544317, 157.5392506, 286.0997505, 427.4173425, 1023.276567", \
                  "15.2497005, 16.45821225, 17.55724787, 19.57320501, 26.16962331, 32.53099447, 55.65355041, 81.82903097, 135.0511789, 193.2002771, 325.998241, 467.6547128, 1064.682192", \
                  "80.38792999, 82.42050339, 84.25803226, 87.63358556, 98.45550975, 108.0892468, 136.3984857, 163.434465, 230.3546306, 298.7929505, 439.5368433, 583.3946861, 1183.828423", \
                  "187.7439169, 190.288415, 192.5792464, 196.7872988, 210.0407151, 221.5819357, 255.0293705, 285.5709004, 361.0098269, 434.7430934, 585.7920263, 737.8749334, 1351.866103", \
                  "246.5125574, 249.0883219, 251.4409864, 255.7911598, 269.2462524, 281.0255368, 315.2306898, 346.2147271, 423.8142519, 498.7997806, 653.045247, 807.6932921, 1424.190846", \
                  "284.3611017, 287.1594328, 289.6135733, 294.1619038, 308.0900444, 320.137776, 355.0690424, 386.3561074, 465.0049423, 540.2370056, 697.4453862, 854.6893878, 1486.777756", \
                  "340.4876575, 343.5632408, 346.2935746, 351.1683813, 365.7801517, 378.214551, 414.106686, 445.7919107, 526.1519405, 601.8821168, 763.8984062, 925.159889, 1578.918044", \
                  "393.824214, 397.2322684, 400.2171193, 405.4624481, 420.7146996, 433.5069792, 470.1948701, 502.2104687, 584.2486309, 660.623332, 827.589602, 992.8554787, 1666.263606", \
                  "493.9564733, 498.1193709, 501.6018329, 507.6510515, 524.1588418, 537.620021, 575.5338595, 608.0410073, 693.2498118, 771.0084216, 948.3055726, 1121.533228, 1830.690836", \
                  "675.1137876, 680.7516397, 685.4351598, 693.2631831, 712.2130128, 727.0094896, 766.5640167, 799.5361681, 890.4023331, 970.8861451, 1169.61595, 1358.836672, 2132.28136");
        }
        cell_fall ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("145.7315513, 147.37919, 148.6154539, 150.9013321, 155.3346862, 158.6648309, 164.9726211, 169.7174695, 177.8321118, 184.4817182, 189.0897948, 194.9750977, 187.7872279", \
                  "151.1510927, 152.8119733, 154.0346556, 156.3321917, 160.792949, 164.1483171, 170.4302356, 175.162535, 183.1781246, 189.7753825, 194.1460221, 199.9156782, 191.9855637", \
                  "161.947938, 163.6082812, 164.8334989, 167.1254457, 171.6299735, 175.0025779, 181.276299, 185.9928536, 193.9010724, 200.4220722, 204.3051306, 209.7904937, 199.9299543", \
                  "203.7031425, 205.3063998, 206.52566, 208.823805, 213.1966195, 216.5252214, 225.9337416, 232.8693775, 237.2604442, 241.4882746, 243.9521865, 248.7586165, 232.6742961", \
                  "335.6832729, 337.1944382, 338.3573302, 340.6277704, 344.8221555, 348.0988843, 354.0777723, 358.7293761, 365.6065373, 371.7276817, 370.8631363, 374.1107659, 341.4336543", \
                  "545.2347742, 546.6183596, 547.8782692, 550.1995022, 554.3492863, 557.6868332, 563.557582, 568.2468745, 574.6491246, 580.6822209, 576.9688968, 579.0337709, 528.0931902", \
                  "652.5677874, 653.8830364, 655.1278085, 657.430149, 661.4691775, 664.7401291, 670.403902, 674.9857807, 680.9562538, 686.7802634, 681.517824, 682.8068274, 622.2221972", \
                  "743.0485466, 744.444437, 745.8238698, 748.2454754, 752.551317, 756.0112069, 762.0173632, 766.8266659, 773.1910663, 779.2992502, 774.2952398, 775.863004, 712.7803145", \
                  "883.725305, 885.3590001, 886.8636223, 889.5408063, 894.3432921, 898.1371983, 904.7205414, 909.9311183, 917.0092363, 923.6246325, 919.3579385, 921.5409416, 855.7850669", \
                  "1023.941668, 1025.865525, 1027.602522, 1030.627458, 1036.067912, 1040.268416, 1047.585802, 1053.263637, 1061.201845, 1068.402198, 1065.27852, 1068.313925, 1001.401349", \
                  "1295.422023, 1298.324512, 1300.871656, 1305.153857, 1312.953136, 1318.7444, 1328.72579, 1336.112582, 1347.02923, 1356.089053, 1356.883633, 1362.408898, 1297.740076", \
                  "1804.634103, 1809.801127, 1814.173168, 1821.361246, 1834.682527, 1844.233273, 1860.761832, 1872.501363, 1891.55476, 1905.905097, 1919.927406, 1934.000231, 1892.619402");
        }
        rise_transition ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("7.801376444, 10.33523759, 13.03453278, 18.88866545, 32.83122034, 48.360942, 80.85384029, 114.7218033, 189.6875911, 265.0104976, 443.4587606, 621.7059161, 1477.824678", \
                  "7.802264703, 10.34748222, 13.03308861, 18.88598675, 32.83037879, 48.36086904, 80.85381686, 114.7208275, 189.686867, 265.0096645, 443.4581975, 621.7056096, 1477.824831", \
                  "7.798741551, 10.34509712, 13.03102696, 18.88566031, 32.82856436, 48.3592922, 80.85396588, 114.7204788, 189.6864133, 265.0095556, 443.4572276, 621.7053031, 1477.825436", \
                  "7.795243962, 10.33023414, 13.03001409, 18.87821078, 32.82252825, 48.34958011, 82.04367893, 117.5359571, 191.5061943, 265.0056837, 443.4544967, 621.7040393, 1477.821881", \
                  "8.115714916, 10.66259277, 13.34482542, 19.13692485, 33.03420623, 48.46141284, 80.92095155, 114.7171529, 189.6798396, 264.9906552, 443.4442464, 621.6959882, 1477.816369", \
                  "10.30993997, 12.89667364, 15.5672135, 21.19456081, 34.87379013, 49.82892728, 81.95210059, 115.3273817, 190.084902, 265.1416439, 443.5427702, 621.6927922, 1477.811112", \
                  "11.42923845, 14.0219403, 16.68284287, 22.24836859, 35.84626822, 50.63230281, 82.52852809, 115.6926967, 190.2878956, 265.2035534, 443.5739938, 621.6915916, 1477.809424", \
                  "13.71601878, 16.44744296, 19.20954875, 24.9470724, 38.65399585, 53.37564103, 84.96930496, 117.4896054, 191.7408615, 266.0583191, 444.2396257, 622.0358505, 1477.880576", \
                  "17.65757844, 20.50507072, 23.37686312, 29.25980266, 42.8987065, 57.37908001, 88.4598365, 120.0751901, 193.7541163, 267.2523024, 445.1262513, 622.4710698, 1477.970265", \
                  "22.07895667, 24.96996346, 27.86936184, 33.77739912, 47.12359516, 61.24780258, 91.67163931, 122.4875849, 195.6116222, 268.3735611, 445.928666, 622.8576348, 1478.042875", \
                  "32.39574565, 35.20336744, 37.98230777, 43.64989955, 55.89017898, 68.99517843, 97.78617555, 127.0100478, 199.1340324, 270.582247, 447.4373304, 623.6309686, 1478.157393", \
                  "58.77074775, 60.66729278, 62.75329867, 67.07523793, 75.52408953, 85.68262416, 110.1605538, 136.0341672, 205.8128417, 275.177848, 450.5707169, 625.3976991, 1478.415286");
        }
        fall_transition ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("22.68989248, 23.22213292, 23.69866653, 24.52355038, 25.59831494, 26.54700557, 25.4991729, 25.38143943, 22.52916726, 21.71545664, 22.60923783, 24.29752878, 40.87360347", \
                  "22.69459124, 23.2194048, 23.69805565, 24.52413646, 25.59992342, 26.55225756, 25.49758525, 25.38555485, 22.53024841, 21.71871995, 22.60961468, 24.29720578, 40.87402241", \
                  "22.69039252, 23.23361799, 23.69853968, 24.51998531, 25.60282658, 26.55151298, 25.49726884, 25.38623488, 22.53092814, 21.71944338, 22.61062949, 24.29618759, 40.8748473", \
                  "22.69761179, 23.23869982, 23.70278364, 24.52620649, 25.61064872, 26.55140117, 25.96570043, 26.15096144, 22.80026431, 21.72837901, 22.61445802, 24.29728615, 40.8735347", \
                  "22.72275104, 23.25456852, 23.74210736, 24.57247548, 25.6599988, 26.61576099, 25.57268507, 25.46090232, 22.58803455, 21.75811727, 22.6250369, 24.29433987, 40.87308615", \
                  "22.9665635, 23.52184803, 23.97875195, 24.80430929, 25.8272852, 26.75567984, 25.65929277, 25.5235934, 22.61702837, 21.76756968, 22.62695184, 24.29407521, 40.87321958", \
                  "23.07975356, 23.61875998, 24.09070733, 24.87950522, 25.91496246, 26.82257407, 25.68554918, 25.54915626, 22.62375973, 21.77196408, 22.627543, 24.29508437, 40.87323249", \
                  "24.7884115, 25.3822543, 25.88218597, 26.75564703, 27.76817069, 28.70362833, 27.39861456, 27.14150053, 23.85879809, 22.84782113, 23.41922896, 24.91746661, 41.21832329", \
                  "27.27178784, 27.85383, 28.41522353, 29.31592084, 30.37736362, 31.33651373, 29.68948901, 29.33786094, 25.52904606, 24.28981253, 24.45771268, 25.72581792, 41.65751023", \
                  "30.54014247, 31.1082837, 31.57352106, 32.40186289, 33.20916641, 34.07583008, 31.96921569, 31.389478, 27.02852474, 25.55925003, 25.34521537, 26.40603056, 42.01694296", \
                  "41.10440689, 41.72182985, 42.19592807, 43.06597706, 43.50807148, 44.02772334, 40.16032262, 38.55127113, 31.7779891, 29.17601081, 27.49571436, 27.88492269, 42.63134487", \
                  "65.93117516, 66.60671206, 67.23207813, 68.187055, 67.86568534, 67.95806314, 60.22319571, 56.50237274, 44.1126501, 38.84380605, 33.53763446, 32.13078399, 44.36526687");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
