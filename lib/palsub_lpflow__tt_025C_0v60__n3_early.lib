library ("palsub_lpflow__tt_025C_0v60__n3_early") {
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
      max_capacitance : 0.0961404;
      max_transition : 3277.802;
      power_down_function : "(!VPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        cell_rise ("del_1_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("3.965915649, 4.692785674, 5.401782388, 6.805666013, 11.59234749, 16.97663262, 34.28800171, 55.78912383, 109.9714382, 174.2232037, 304.7100877, 442.5259, 1032.053972", \
                  "5.36220228, 6.220215584, 7.046942391, 8.663064206, 14.01953678, 19.86576301, 38.20830411, 60.32362837, 115.6010482, 180.0753165, 311.1973593, 448.854786, 1038.444792", \
                  "8.454590081, 9.535334461, 10.55345608, 12.4980911, 18.79838657, 25.37561198, 45.42021323, 68.63894607, 125.7130226, 190.9238911, 322.9616022, 460.6652653, 1050.335213", \
                  "25.98263984, 27.70888621, 29.31070913, 32.25041577, 41.31777084, 49.98311017, 77.31980485, 106.4999434, 166.3352298, 229.5847539, 364.1558029, 501.7799062, 1091.76074", \
                  "107.3363027, 109.7734108, 112.0179265, 116.1731772, 128.7330861, 140.0983233, 171.522152, 201.5384878, 271.2843808, 341.4965893, 480.9963134, 620.6202446, 1212.311877", \
                  "221.6896493, 224.5692226, 227.2024338, 232.0789021, 246.4029273, 259.1207074, 294.1375286, 326.4426491, 402.9930596, 477.9272036, 627.2045934, 776.610824, 1382.557731", \
                  "279.9675567, 282.931466, 285.66434, 290.682178, 305.2248385, 318.1170007, 353.7759226, 386.4183626, 465.1780792, 541.6334014, 694.3659501, 847.1649607, 1455.816361", \
                  "319.5341168, 322.6729426, 325.5284624, 330.7038383, 345.5943424, 358.6280676, 394.6529834, 427.2913364, 506.5100489, 582.7440331, 738.0695848, 893.3416302, 1518.241942", \
                  "377.4925949, 380.9440375, 383.9989747, 389.4675488, 404.8923292, 418.1435161, 454.7008099, 487.3754358, 567.6275388, 643.8301355, 803.561337, 962.7174644, 1610.172157", \
                  "431.8728634, 435.6435738, 438.9466667, 444.7466126, 460.7020309, 474.1905001, 511.2257821, 543.9450584, 625.4053589, 701.8595856, 866.2789896, 1029.398556, 1697.284435", \
                  "532.3934414, 536.8628364, 540.6947948, 547.2668629, 564.3352049, 578.3164911, 616.1703428, 649.0059065, 733.0289779, 810.4370167, 985.0072439, 1156.111659, 1861.218074", \
                  "710.0022419, 715.9051765, 720.8699225, 729.1770162, 748.5903485, 763.7705682, 803.0250647, 836.0444307, 925.4224522, 1005.266774, 1201.566213, 1389.147808, 2161.46498");
        }
        cell_fall ("del_1_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("140.0210978, 141.561605, 142.9065671, 145.194413, 149.6105629, 152.9343839, 159.1994327, 163.920977, 171.6920837, 178.1024982, 182.3018773, 187.8746166, 180.8173255", \
                  "144.774251, 146.3069616, 147.6420637, 149.9409991, 154.3503934, 157.6636041, 163.861764, 168.5497343, 176.1537877, 182.4631237, 186.3921621, 191.8246476, 184.0331016", \
                  "154.6848457, 156.2002596, 157.5334913, 159.8137584, 164.1939729, 167.5021022, 173.6480307, 178.307094, 185.7097481, 191.8952064, 195.2857639, 200.4127592, 190.7355098", \
                  "192.700316, 194.1769434, 195.4946992, 197.7697349, 202.0921979, 205.3889643, 214.3207686, 220.9454157, 225.267252, 229.4443859, 231.2052026, 235.4951178, 219.9395333", \
                  "319.12849, 320.4822358, 321.7348562, 323.9638762, 328.0536592, 331.2879814, 337.0888499, 341.635049, 348.036885, 353.8442242, 351.9719136, 354.525846, 321.5417439", \
                  "524.6066641, 525.9185309, 527.1510635, 529.4213122, 533.4262622, 536.6644121, 542.287014, 546.8172947, 552.5732286, 558.1873843, 552.9487448, 554.015423, 501.4512087", \
                  "631.0097286, 632.2443821, 633.4424328, 635.6579905, 639.5076333, 642.6648092, 648.0469531, 652.4495452, 657.6682044, 663.0093994, 655.9226107, 656.0433611, 592.985659", \
                  "719.4402394, 720.7956064, 722.0739905, 724.448737, 728.5918868, 731.9453666, 737.6756584, 742.3163488, 747.9240708, 753.5492206, 746.6346508, 746.9777313, 681.0969932", \
                  "857.4654175, 859.108848, 860.606183, 863.2960533, 868.0447687, 871.8040369, 878.1796889, 883.2536964, 889.6032072, 895.7479089, 889.4605443, 890.3466331, 821.2414968", \
                  "992.7690786, 994.9603569, 996.9745307, 1000.330842, 1006.380923, 1010.951924, 1018.56209, 1024.353984, 1031.802716, 1038.620076, 1033.447474, 1035.139603, 964.4004361", \
                  "1250.47746, 1253.954489, 1256.953069, 1262.062236, 1271.223058, 1277.947218, 1289.142014, 1297.218056, 1308.461813, 1317.604334, 1316.938282, 1321.484644, 1252.976084", \
                  "1728.069757, 1734.402178, 1739.650622, 1748.428378, 1764.445474, 1775.910927, 1795.239766, 1808.650657, 1829.425199, 1844.498557, 1857.7895, 1871.191604, 1827.186218");
        }
        rise_transition ("del_1_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("10.4311617, 13.3476109, 16.37819906, 22.78064328, 37.22818029, 52.66965641, 85.14941003, 118.2033847, 193.0682297, 267.6051916, 445.9301821, 623.4620385, 1479.13327", \
                  "10.43767453, 13.35556415, 16.38432854, 22.78979694, 37.22739158, 52.66254174, 85.14356607, 118.1910063, 193.0655887, 267.6044544, 445.9279496, 623.4631175, 1479.140569", \
                  "10.43129727, 13.34325595, 16.37685654, 22.78019271, 37.22180274, 52.66930069, 85.13672276, 118.2029696, 193.0629937, 267.6048145, 445.92649, 623.4628378, 1479.133426", \
                  "10.43703722, 13.37226377, 16.37235139, 22.78286609, 37.24205549, 52.66887607, 85.96591604, 120.0671816, 194.2731762, 267.6044337, 445.9310739, 623.4620445, 1479.134265", \
                  "10.82142111, 13.68191126, 16.69053309, 23.07371546, 37.46868913, 52.80077503, 85.22726192, 118.2269174, 193.0718491, 267.6043383, 445.9355142, 623.4594265, 1479.130666", \
                  "13.48762252, 16.35924999, 19.30395581, 25.40688008, 39.39544596, 54.1759797, 86.1840418, 118.7666341, 193.435321, 267.7411785, 446.0256363, 623.4809516, 1479.127765", \
                  "14.9386437, 17.75744072, 20.64852365, 26.63212669, 40.44974023, 55.00651654, 86.76008151, 119.1254162, 193.6420193, 267.7986344, 446.0550756, 623.4697371, 1479.125205", \
                  "17.71375824, 20.60306709, 23.56408463, 29.69504186, 43.4978698, 57.93554995, 89.33741057, 120.9852963, 195.0970419, 268.6185553, 446.6783452, 623.7718165, 1479.18765", \
                  "22.39408675, 25.38197905, 28.40072422, 34.61677936, 48.13854044, 62.29374436, 92.9898913, 123.680682, 197.1346505, 269.7945782, 447.5047293, 624.1439147, 1479.260694", \
                  "27.64402219, 30.64471884, 33.65824452, 39.81318012, 52.81464463, 66.50826556, 96.36529184, 126.2264699, 199.0095672, 270.8567202, 448.2659379, 624.4878175, 1479.321655", \
                  "39.87080001, 42.7012564, 45.49739779, 51.28074787, 62.66893847, 75.12953633, 102.897264, 130.9928684, 202.6278758, 273.0567315, 449.6992152, 625.1995015, 1479.411174", \
                  "70.45807357, 72.24955795, 74.165088, 78.44133627, 85.05464996, 94.05487678, 116.449723, 140.7116879, 209.4997662, 277.6389861, 452.7602949, 626.8833417, 1479.658592");
        }
        fall_transition ("del_1_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("22.68455085, 23.21488855, 23.71589154, 24.51485997, 25.62563557, 26.53580007, 25.49318156, 25.38617465, 22.54912673, 21.71925276, 22.61224461, 24.29889198, 40.8750507", \
                  "22.6951808, 23.26293175, 23.75406934, 24.49373354, 25.5856938, 26.55173893, 25.52406787, 25.41922404, 22.53234824, 21.72469161, 22.6146484, 24.29948947, 40.8750744", \
                  "22.68879934, 23.25055769, 23.73104639, 24.51835039, 25.58568675, 26.53838003, 25.49137163, 25.38688515, 22.53297965, 21.72124717, 22.61299882, 24.29814337, 40.87495856", \
                  "22.69726881, 23.23807253, 23.7139123, 24.52879225, 25.60464333, 26.55842376, 25.96518561, 26.15884772, 22.81102817, 21.73496611, 22.62068008, 24.30032811, 40.87538926", \
                  "22.75184289, 23.31396816, 23.78016878, 24.61677239, 25.69411709, 26.65970809, 25.60543396, 25.49781388, 22.61480249, 21.7777211, 22.63609698, 24.30163953, 40.87439456", \
                  "23.47437623, 23.93228765, 24.43052782, 25.21417638, 26.19853789, 27.05259378, 25.89474199, 25.70155934, 22.70592377, 21.82493738, 22.65955422, 24.31082692, 40.87300041", \
                  "23.51080742, 24.01304748, 24.45870932, 25.21609794, 26.1764945, 27.04412566, 25.84911753, 25.66000679, 22.6792285, 21.80819035, 22.65039072, 24.30613781, 40.87195878", \
                  "25.31949826, 25.87276262, 26.35907883, 27.18136923, 28.27625934, 29.25495443, 27.94912983, 27.7373542, 24.33232461, 23.2852584, 23.72866469, 25.15154073, 41.32826958", \
                  "28.93108462, 29.40483223, 29.87821303, 30.6694215, 31.72532112, 32.75278769, 31.13802519, 30.80889261, 26.68553973, 25.34216304, 25.18014369, 26.26606116, 41.9115555", \
                  "35.38605539, 35.92170226, 36.29889467, 37.06174378, 37.8698331, 38.71000686, 35.94372054, 35.04640944, 29.46790726, 27.55279746, 26.56770722, 27.27588044, 42.39373977", \
                  "50.2731842, 50.94019736, 51.51443505, 52.38805, 53.43853495, 54.23464749, 49.45011343, 47.18557056, 37.65999465, 33.93765765, 30.39571313, 29.86602594, 43.39456262", \
                  "84.26065116, 85.37069167, 86.48040836, 87.81936678, 89.59749331, 90.4322729, 80.94727524, 75.77229878, 56.80574656, 48.60430347, 38.89304813, 35.69176451, 45.89589763");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_1_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("1.813472904, 2.195332258, 2.571278643, 3.32466823, 6.10428131, 9.385628832, 21.2954975, 37.37921718, 83.09732172, 142.3800601, 268.605787, 409.8134883, 1005.160847", \
                  "2.562195456, 3.034620366, 3.492890025, 4.396510012, 7.626237174, 11.30360638, 24.22750289, 41.04389554, 88.13962132, 147.865556, 274.9875254, 416.0550937, 1011.537581", \
                  "4.216014848, 4.845589593, 5.441021081, 6.583677833, 10.5574219, 14.85454637, 29.39782556, 47.42161135, 96.71824574, 157.5392508, 286.1002613, 427.4177519, 1023.276523", \
                  "15.24969242, 16.44815307, 17.55572378, 19.57318264, 26.16195774, 32.53113791, 55.65078578, 81.82899893, 135.0456926, 193.2002837, 325.9990329, 467.6546718, 1064.682162", \
                  "80.38773426, 82.41105, 84.25356333, 87.63354569, 98.44242274, 108.0889975, 136.4021884, 163.4344678, 230.3553369, 298.7930617, 439.5393578, 583.3945685, 1183.82822", \
                  "187.7198856, 190.2597947, 192.5410092, 196.747053, 209.9922381, 221.5483215, 254.9967492, 285.536559, 360.9678278, 434.7006788, 585.7437872, 737.8323538, 1351.819352", \
                  "246.5128096, 249.0835512, 251.4340752, 255.7910703, 269.2330165, 281.0253982, 315.2376576, 346.2147561, 423.8155717, 498.7990132, 653.0442196, 807.6929291, 1424.190536", \
                  "284.3588236, 287.1203294, 289.6092025, 294.1536275, 308.0759071, 320.1348924, 355.070697, 386.3609529, 465.0086145, 540.2255828, 697.4402495, 854.6833408, 1486.768549", \
                  "340.4931784, 343.564227, 346.2885693, 351.1687003, 365.7722706, 378.2089634, 414.105841, 445.7973678, 526.1447799, 601.872871, 763.9002168, 925.154439, 1578.911685", \
                  "393.8364763, 397.2384787, 400.2127505, 405.4550612, 420.7138001, 433.4976941, 470.1832817, 502.2137432, 584.2521855, 660.6008138, 827.568977, 992.8435099, 1666.247533", \
                  "493.9844683, 498.0910622, 501.6208627, 507.6717153, 524.1811828, 537.6276177, 575.5422739, 608.0473782, 693.2475561, 771.0171248, 948.2966781, 1121.536352, 1830.691897", \
                  "675.1133718, 680.6972564, 685.4123856, 693.2621453, 712.2189007, 727.0099247, 766.547672, 799.5356066, 890.3758633, 970.8852857, 1169.596978, 1358.835442, 2132.280872");
        }
        cell_fall ("del_1_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("145.7316857, 147.2695901, 148.6152839, 150.9006393, 155.3276556, 158.6637625, 164.9659564, 169.7145989, 177.8288518, 184.4823776, 189.0891074, 194.9759532, 187.7872042", \
                  "151.143003, 152.6784432, 154.0262712, 156.3158746, 160.7947468, 164.1477652, 170.4183, 175.154334, 183.1680629, 189.7714486, 194.1400547, 199.9110428, 191.9789774", \
                  "161.9479714, 163.4580345, 164.8253918, 167.1246198, 171.6236812, 175.0034481, 181.2643468, 185.9954416, 193.8955607, 200.4300832, 204.3007353, 209.7951672, 199.9298924", \
                  "203.703042, 205.1966659, 206.5278784, 208.8235778, 213.1952301, 216.5249097, 225.924362, 232.869421, 237.2556947, 241.4877578, 243.9481125, 248.7585515, 232.6746362", \
                  "335.6832213, 337.0774621, 338.3567119, 340.6273443, 344.8183884, 348.0985461, 354.0730472, 358.7293485, 365.6000268, 371.7248599, 370.8580406, 374.1100606, 341.4370779", \
                  "545.2218151, 546.5805693, 547.8771748, 550.1886004, 554.3517571, 557.6788944, 563.540366, 568.2205994, 574.6227231, 580.6554286, 576.9437757, 579.0061449, 528.0758031", \
                  "652.5673907, 653.8802515, 655.1361428, 657.4297748, 661.4665107, 664.7396358, 670.4055454, 674.9852093, 680.9564231, 686.7795274, 681.5127414, 682.7988099, 622.2268174", \
                  "743.0065164, 744.4302899, 745.7737556, 748.2002856, 752.5116832, 755.9678462, 761.9705156, 766.7817586, 773.1432058, 779.2521865, 774.244697, 775.8107866, 712.7471863", \
                  "883.8276688, 885.4462054, 886.9477669, 889.6136239, 894.4088306, 898.1939164, 904.7545899, 909.9589085, 917.0299874, 923.6420818, 919.3699021, 921.5500551, 855.7999745", \
                  "1023.980188, 1025.895567, 1027.632644, 1030.646005, 1036.116479, 1040.317591, 1047.613667, 1053.28696, 1061.220386, 1068.417232, 1065.287367, 1068.320033, 1001.415466", \
                  "1295.496238, 1298.447033, 1300.956947, 1305.253534, 1313.038145, 1318.817317, 1328.779203, 1336.166045, 1347.074639, 1356.133398, 1356.922794, 1362.446587, 1297.774674", \
                  "1804.63227, 1809.839922, 1814.161718, 1821.362447, 1834.66104, 1844.229856, 1860.74867, 1872.500112, 1891.547847, 1905.899681, 1919.924642, 1933.9998, 1892.62084");
        }
        rise_transition ("del_1_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("7.801333633, 10.34370133, 13.03983776, 18.8887032, 32.83496579, 48.36091029, 80.85233316, 114.7217962, 189.6777365, 265.0104541, 443.4580968, 621.706072, 1477.824668", \
                  "7.805760665, 10.34725155, 13.04381828, 18.89742329, 32.83415992, 48.3536698, 80.8457016, 114.7151452, 189.6774624, 265.0090812, 443.4555731, 621.7042069, 1477.830685", \
                  "7.798729125, 10.34081141, 13.03729536, 18.88563587, 32.82895897, 48.35943072, 80.83872576, 114.7204534, 189.6748441, 265.0095641, 443.4528686, 621.7055028, 1477.825431", \
                  "7.795302372, 10.34244008, 13.01421192, 18.87820608, 32.82743047, 48.34969743, 82.05339444, 117.5359729, 191.5127537, 265.0056867, 443.4515759, 621.7040472, 1477.82185", \
                  "8.115424582, 10.636363, 13.31516463, 19.13685976, 33.04478384, 48.46203013, 80.92956846, 114.7172066, 189.6519682, 264.9908322, 443.4432566, 621.6960847, 1477.816378", \
                  "10.30870856, 12.86573122, 15.54540468, 21.20625484, 34.8835872, 49.83101032, 81.94029508, 115.3234621, 190.0849249, 265.1484579, 443.5464615, 621.7079009, 1477.813268", \
                  "11.4291427, 13.99851743, 16.66314987, 22.24831667, 35.84205959, 50.63229855, 82.5135934, 115.6927631, 190.2956148, 265.2031739, 443.5771605, 621.6915471, 1477.809313", \
                  "13.67821202, 16.40089746, 19.1805694, 24.94452542, 38.64708943, 53.34288642, 84.94457893, 117.4757873, 191.7359132, 266.0554831, 444.2521461, 622.0383666, 1477.876924", \
                  "17.62521731, 20.46610419, 23.33033425, 29.23970052, 42.86230362, 57.3434581, 88.42995346, 120.0434893, 193.7425092, 267.2697585, 445.1246301, 622.4725125, 1477.97144", \
                  "22.05233265, 24.95042428, 27.81946519, 33.75496088, 47.08387229, 61.19450305, 91.62761583, 122.4731668, 195.5797673, 268.3599215, 445.9325776, 622.8634859, 1478.040529", \
                  "32.39303442, 35.21926672, 37.97546852, 43.68059133, 55.85518022, 68.91749104, 97.69810232, 126.99742, 199.1245435, 270.5654017, 447.428973, 623.6236314, 1478.148926", \
                  "58.77072115, 60.7530598, 62.74513598, 67.06116832, 75.5687767, 85.68541347, 110.1213543, 136.0328074, 205.7885539, 275.1794674, 450.5614319, 625.398162, 1478.415742");
        }
        fall_transition ("del_1_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("22.69008115, 23.21363776, 23.70763489, 24.52355437, 25.60342992, 26.54510525, 25.48720056, 25.38191503, 22.53521164, 21.71542598, 22.61008281, 24.29695741, 40.87360658", \
                  "22.73269924, 23.23852911, 23.73116637, 24.54909017, 25.59529962, 26.55605041, 25.49227826, 25.39547073, 22.53055998, 21.71965651, 22.61149473, 24.29760191, 40.87438057", \
                  "22.68974013, 23.26090032, 23.70476358, 24.5197976, 25.60062591, 26.54979295, 25.49443973, 25.38610503, 22.53128627, 21.71881332, 22.61106756, 24.29687174, 40.87481205", \
                  "22.69767024, 23.23740688, 23.71058427, 24.52639948, 25.60182538, 26.55289126, 25.95802494, 26.1507, 22.80397699, 21.72908438, 22.61710295, 24.2972472, 40.87342327", \
                  "22.72303101, 23.27419929, 23.75237122, 24.57169943, 25.6614257, 26.61611235, 25.56935757, 25.46171554, 22.58536505, 21.75928275, 22.62507264, 24.29399337, 40.87324981", \
                  "23.11822236, 23.6540774, 24.14528287, 24.88390951, 25.93812348, 26.9085387, 25.77049187, 25.62098433, 22.65322725, 21.79007474, 22.63929353, 24.30033318, 40.87395254", \
                  "23.08022544, 23.6163174, 24.07993905, 24.88268897, 25.90931528, 26.82283805, 25.69668945, 25.55004456, 22.62865287, 21.77109776, 22.62904612, 24.29404757, 40.87362433", \
                  "24.75255644, 25.32956418, 25.82548101, 26.68329534, 27.73564539, 28.69045249, 27.37183925, 27.13650348, 23.84348058, 22.83820233, 23.41492718, 24.91378634, 41.21838427", \
                  "27.25294248, 27.81753283, 28.39144257, 29.27874722, 30.39415762, 31.36291519, 29.74029716, 29.35804803, 25.53126479, 24.2890448, 24.45614517, 25.72431749, 41.65656956", \
                  "30.44599462, 30.99003697, 31.43596376, 32.3515484, 33.13256498, 34.0449871, 31.97655899, 31.3826547, 27.00585541, 25.54084919, 25.33484984, 26.39942374, 42.01679823", \
                  "41.04055131, 41.57129871, 42.03556904, 42.97484832, 43.50314255, 43.96564649, 40.12032417, 38.50272818, 31.74911093, 29.16768216, 27.48994911, 27.87891663, 42.63170422", \
                  "65.93211928, 66.36314334, 67.11228548, 68.18861416, 67.97959719, 67.96039147, 60.28771909, 56.50240183, 44.10586861, 38.84529236, 33.53942647, 32.13099482, 44.36688915");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
