library ("palsub_lpflow__tt_025C_0v60__n3_early") {
  technology ("cmos");
  comment : "palsub run of configuration ci, revision 7f5693d, seeds 1001,1002";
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
          values ("3.966587023, 4.690921732, 5.401029597, 6.806477891, 11.5935249, 16.97779428, 34.29038764, 55.79145439, 109.9789984, 174.2354943, 304.7200611, 442.5260033, 1032.084141", \
                  "5.364399897, 6.21831511, 7.047595656, 8.6647779, 14.02179756, 19.86946238, 38.21281167, 60.33118044, 115.6155005, 180.0998123, 311.2193016, 448.8724232, 1038.493544", \
                  "8.455153877, 9.533302027, 10.55187781, 12.49876689, 18.79889764, 25.3773002, 45.41922886, 68.64236947, 125.7211845, 190.9384579, 322.9733733, 460.6740752, 1050.377046", \
                  "25.97555492, 27.71205648, 29.30447638, 32.24308096, 41.32243641, 49.97668758, 77.31451747, 106.493528, 166.3467966, 229.6041922, 364.1718189, 501.7825414, 1091.801641", \
                  "107.304006, 109.7343094, 111.9745027, 116.140299, 128.709714, 140.0599468, 171.4827595, 201.4997329, 271.2465008, 341.4922612, 480.9946397, 620.6227388, 1212.383114", \
                  "221.6279367, 224.542767, 227.1511454, 232.0002236, 246.3692824, 259.0628978, 294.0834944, 326.3951477, 402.9427139, 477.8722122, 627.18983, 776.6322433, 1382.662944", \
                  "279.8460851, 282.8384245, 285.5625861, 290.5725818, 305.1231153, 317.9995388, 353.6525809, 386.2898542, 465.0418398, 541.4870039, 694.277147, 847.1316625, 1455.874022", \
                  "319.3833978, 322.5957541, 325.4122695, 330.5853992, 345.4857237, 358.4922762, 394.5237531, 427.1471507, 506.3723474, 582.5912849, 737.9702859, 893.2786357, 1518.289469", \
                  "377.3036099, 380.77123, 383.8462797, 389.3254382, 404.7406484, 417.992336, 454.5486113, 487.2145922, 567.4641546, 643.6559542, 803.4117582, 962.6110454, 1610.199363", \
                  "431.6466215, 435.4377103, 438.7553612, 444.5786258, 460.5321233, 474.0215033, 511.0582892, 543.7792998, 625.2186884, 701.6838755, 866.1285381, 1029.263922, 1697.319001", \
                  "532.0642175, 536.5465457, 540.3985614, 546.9898832, 564.060613, 578.0700894, 615.926143, 648.7637959, 732.7815149, 810.155321, 984.7317471, 1155.843876, 1861.179931", \
                  "709.5194839, 715.4392575, 720.4403644, 728.7639445, 748.1857117, 763.4103238, 802.6667519, 835.6832563, 925.0431958, 1004.870689, 1201.135444, 1388.689739, 2161.328234");
        }
        cell_fall ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("140.0157155, 141.6446046, 142.8917753, 145.176438, 149.602766, 152.9246332, 159.203084, 163.9258592, 171.7040896, 178.1172552, 182.3076634, 187.8749038, 180.810545", \
                  "144.6060164, 146.2396407, 147.4703661, 149.7605432, 154.1570608, 157.4749893, 163.7116114, 168.4174509, 176.1041691, 182.4708939, 186.3958647, 191.8268547, 184.0363536", \
                  "154.2875792, 155.8843382, 157.1326928, 159.4197114, 163.7879258, 167.0939152, 173.2959577, 177.9889157, 185.5587993, 191.8665202, 195.2580047, 200.3924447, 190.7264161", \
                  "192.1600738, 193.7516316, 194.9422541, 197.2136211, 201.5273182, 204.8189948, 213.7439698, 220.3547517, 224.7427546, 228.9601074, 230.9868536, 235.4478233, 219.9559617", \
                  "318.6227087, 320.109643, 321.226748, 323.4457026, 327.5404044, 330.7451264, 336.4453172, 340.9113185, 347.2683505, 353.0309754, 351.29939, 353.9294604, 321.4456309", \
                  "523.9281421, 525.3171911, 526.5199289, 528.7194543, 532.7686831, 535.95571, 541.5707758, 546.0078188, 551.6676983, 557.1369462, 551.9823334, 553.0276625, 501.0101036", \
                  "630.3594336, 631.598778, 632.7913124, 635.0030082, 638.846452, 641.9993193, 647.3226336, 651.6875491, 656.708271, 661.9170881, 654.8142947, 654.9157738, 592.3986267", \
                  "718.6326268, 719.9878472, 721.2913394, 723.6396095, 727.7715481, 731.1217708, 736.8052228, 741.4065717, 746.8177945, 752.3068195, 745.3593923, 745.670699, 680.360424", \
                  "856.3764688, 858.0143614, 859.5209208, 862.1997114, 866.9452914, 870.6772556, 877.0342813, 882.0821032, 888.2380409, 894.2512651, 887.9006523, 888.7357196, 820.2437574", \
                  "991.442743, 993.6396164, 995.6104674, 999.0073439, 1005.011449, 1009.557795, 1017.161511, 1022.932024, 1030.18835, 1036.875612, 1031.60276, 1033.222321, 963.1244021", \
                  "1248.676908, 1252.148153, 1255.173273, 1260.252725, 1269.386933, 1276.088285, 1287.269707, 1295.338758, 1306.409256, 1315.430081, 1314.589576, 1319.009629, 1251.163479", \
                  "1725.23855, 1731.534273, 1736.844673, 1745.597298, 1761.636735, 1773.072829, 1792.416297, 1805.863177, 1826.504517, 1841.486642, 1854.418297, 1867.577764, 1824.175427");
        }
        rise_transition ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("10.43424863, 13.33936275, 16.37234634, 22.78496046, 37.2325908, 52.67536287, 85.15470849, 118.2026558, 193.0792099, 267.6066156, 445.9161168, 623.4176158, 1478.90139", \
                  "10.43809332, 13.35429028, 16.37934225, 22.78289722, 37.23514658, 52.67630921, 85.15651338, 118.2041857, 193.0771949, 267.6026399, 445.9126034, 623.4143805, 1478.905015", \
                  "10.43385536, 13.34655566, 16.37220076, 22.78448062, 37.22967384, 52.67565905, 85.15859106, 118.2062699, 193.0779344, 267.5994872, 445.9081809, 623.4115982, 1478.909091", \
                  "10.43547684, 13.34767586, 16.38828933, 22.78095155, 37.23806194, 52.67497864, 85.97120513, 120.0749353, 194.2769991, 267.6014938, 445.9117094, 623.4132249, 1478.916763", \
                  "10.79966405, 13.69914209, 16.70636595, 23.05151028, 37.44008791, 52.7911836, 85.24797588, 118.2479276, 193.1088394, 267.6075931, 445.913454, 623.411883, 1478.837952", \
                  "13.45835814, 16.33325281, 19.26700879, 25.35437198, 39.34857527, 54.13911968, 86.19323451, 118.7723305, 193.4534392, 267.7721339, 446.0243444, 623.4182512, 1478.843742", \
                  "14.86054607, 17.69916253, 20.59920264, 26.56441055, 40.39243921, 54.97455255, 86.75868686, 119.1243723, 193.6477229, 267.8441392, 446.0595158, 623.4210106, 1478.845722", \
                  "17.6065788, 20.5552282, 23.53897192, 29.63933644, 43.46069264, 57.9456172, 89.33138575, 121.003696, 195.123995, 268.6664863, 446.6845299, 623.7370417, 1478.926908", \
                  "22.32863208, 25.36260095, 28.36276117, 34.57371076, 48.13775357, 62.31448621, 93.01096275, 123.7102953, 197.169462, 269.8224799, 447.5325636, 624.1370936, 1479.029246", \
                  "27.61595587, 30.59692648, 33.62718676, 39.79407777, 52.83244532, 66.56956708, 96.42076464, 126.2338528, 199.0618148, 270.9126599, 448.3018721, 624.5048615, 1479.112098", \
                  "39.82898841, 42.62799458, 45.45138018, 51.24892835, 62.7017747, 75.20017452, 102.9855168, 131.0070819, 202.6618087, 273.0874541, 449.7581101, 625.2444563, 1479.24174", \
                  "70.43751224, 72.16065624, 74.15789407, 78.4463096, 85.03385947, 94.07031221, 116.5234742, 140.7222909, 209.5688491, 277.6706326, 452.8345672, 626.9659143, 1479.535186");
        }
        fall_transition ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("22.71782029, 23.27143093, 23.74956463, 24.55447336, 25.62447846, 26.59387856, 25.55092715, 25.47540153, 22.60421652, 21.77749992, 22.6358385, 24.29873533, 40.87393181", \
                  "22.74190605, 23.26738625, 23.74863192, 24.56142526, 25.64735643, 26.5825475, 25.56970924, 25.47052297, 22.59847312, 21.7784464, 22.63514292, 24.29922838, 40.87443304", \
                  "22.72857777, 23.27293538, 23.75217999, 24.5627125, 25.65147253, 26.59883741, 25.57071268, 25.47469033, 22.59528949, 21.77466198, 22.63510478, 24.29976884, 40.87469324", \
                  "22.74027643, 23.27810743, 23.7513463, 24.57717548, 25.65591162, 26.61827646, 26.03676656, 26.23987177, 22.87145532, 21.77829082, 22.63586099, 24.300169, 40.87465775", \
                  "22.77266552, 23.32027849, 23.78800273, 24.63746807, 25.71953009, 26.6872679, 25.63272276, 25.53302723, 22.63411185, 21.7857128, 22.63843136, 24.30146663, 40.87511132", \
                  "23.32512428, 23.84741424, 24.30235852, 25.09663136, 26.06319135, 26.96507081, 25.80963813, 25.63021322, 22.67882307, 21.80520412, 22.64792652, 24.30403519, 40.87520129", \
                  "23.52501972, 24.02727366, 24.47594268, 25.23324802, 26.19814855, 27.0617892, 25.84690198, 25.67143503, 22.69390093, 21.81472984, 22.650266, 24.30497031, 40.8746441", \
                  "25.36224559, 25.93216582, 26.41127138, 27.26293714, 28.32336506, 29.31660093, 28.01225445, 27.79579691, 24.38066506, 23.32330819, 23.75143221, 25.16883492, 41.33920942", \
                  "28.95866234, 29.47474677, 29.9532864, 30.72732329, 31.81444088, 32.83608667, 31.19997666, 30.8776971, 26.74784599, 25.41079517, 25.2311215, 26.30856125, 41.9315963", \
                  "35.4958685, 36.03027763, 36.46027698, 37.21186052, 37.99287253, 38.7716776, 36.00479763, 35.09984869, 29.54566883, 27.64524748, 26.63970065, 27.33503031, 42.42472832", \
                  "50.44029011, 51.17732893, 51.74463579, 52.72252095, 53.66996553, 54.52476823, 49.62175867, 47.40912576, 37.86510129, 34.12360974, 30.52058057, 29.96550302, 43.43700149", \
                  "84.46534702, 85.60197858, 86.59351801, 88.05536322, 89.64279937, 90.75308223, 81.24573839, 76.15804104, 57.08829597, 48.8895442, 39.09218079, 35.843808, 45.95639505");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("1.813781973, 2.195072555, 2.571117365, 3.325095343, 6.104841044, 9.38646755, 21.29743022, 37.38218179, 83.10299258, 142.3839048, 268.6156418, 409.8235225, 1005.189346", \
                  "2.563290161, 3.034914758, 3.49330212, 4.397393099, 7.628137851, 11.30591814, 24.23200077, 41.05153869, 88.14934815, 147.8789878, 275.0044117, 416.0733678, 1011.574384", \
                  "4.216886451, 4.845443854, 5.44080041, 6.584828754, 10.55807554, 14.85604975, 29.39808584, 47.42808241, 96.72337448, 157.5469001, 286.1103539, 427.4299924, 1023.301227", \
                  "15.24533808, 16.4539535, 17.55307284, 19.56916432, 26.16582841, 32.52757518, 55.64962697, 81.82510194, 135.055573, 193.2166728, 326.0157057, 467.6702615, 1064.710491", \
                  "80.35065365, 82.38302295, 84.22029587, 87.59523897, 98.41351598, 108.04392, 136.3554918, 163.3940052, 230.3234146, 298.7742084, 439.5283202, 583.3997958, 1183.880663", \
                  "187.6410352, 190.187353, 192.4794655, 196.6891545, 209.9374662, 221.4740451, 254.9121432, 285.4446888, 360.8813848, 434.6127552, 585.7098514, 737.8478933, 1351.908743", \
                  "246.3708836, 248.9500013, 251.305106, 255.6586285, 269.1083476, 280.8826821, 315.0713529, 346.0403748, 423.6338682, 498.6127474, 652.9286076, 807.6520655, 1424.230082", \
                  "284.1829254, 286.9860144, 289.4437157, 293.9970385, 307.9222214, 319.9666629, 354.8822242, 386.1549237, 464.7960894, 540.0194827, 697.2907804, 854.6004082, 1486.781423", \
                  "340.252052, 343.3347137, 346.0703572, 350.9528284, 365.5659053, 377.9999229, 413.8780089, 445.550155, 525.900025, 601.6187764, 763.6876048, 925.0016958, 1578.872017", \
                  "393.5308586, 396.9483446, 399.9403229, 405.1960551, 420.4543118, 433.2494007, 469.9252963, 501.9293414, 583.9548774, 660.3156348, 827.3248604, 992.6319563, 1666.172385", \
                  "493.5476303, 497.7246926, 501.2180127, 507.2832132, 523.8072097, 537.2781254, 575.1848875, 607.6840148, 692.8752222, 770.6152453, 947.9370226, 1121.185738, 1830.517304", \
                  "674.4769495, 680.1385114, 684.8402572, 692.6954354, 711.6835778, 726.5047508, 766.063868, 799.036222, 889.8745277, 970.3311424, 1169.049118, 1358.254946, 2131.960011");
        }
        cell_fall ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("145.7206114, 147.3689929, 148.6058422, 150.8925912, 155.3266492, 158.657259, 164.9692754, 169.7170529, 177.833361, 184.48415, 189.0905911, 194.9747827, 187.7865812", \
                  "151.0670453, 152.7296169, 153.9536639, 156.2530636, 160.7231935, 164.0848187, 170.382092, 175.1249286, 183.1611274, 189.7728015, 194.1426953, 199.9117934, 191.9755198", \
                  "161.780031, 163.4432875, 164.6708553, 166.9659776, 171.4899649, 174.8755551, 181.1775729, 185.9134553, 193.8637277, 200.4139789, 204.2972684, 209.7826792, 199.9097243", \
                  "203.4720045, 205.0776667, 206.2988315, 208.5993864, 212.9728881, 216.3015504, 225.717225, 232.6575117, 237.0994143, 241.3606325, 243.8620738, 248.6924521, 232.6821337", \
                  "335.3954322, 336.9084654, 338.0728088, 340.3450099, 344.5366451, 347.8111408, 353.7778797, 358.4208011, 365.3355446, 371.4808821, 370.6738118, 373.9570721, 341.3598024", \
                  "544.856615, 546.2438551, 547.5064528, 549.831444, 553.9878414, 557.3293478, 563.1978293, 567.8851082, 574.2977476, 580.3366497, 576.6934257, 578.8015744, 527.9650411", \
                  "652.1491035, 653.4688333, 654.7169133, 657.0239575, 661.074802, 664.3531456, 670.0202932, 674.6039134, 680.5678917, 686.3865377, 681.199579, 682.5351429, 622.0660049", \
                  "742.5151605, 743.9154282, 745.2980191, 747.7241262, 752.0426678, 755.5104645, 761.5184713, 766.3284354, 772.6893284, 778.7939596, 773.8686483, 775.4846638, 712.5385093", \
                  "883.0060191, 884.6437588, 886.1512993, 888.8325336, 893.6489826, 897.4515462, 904.0341582, 909.2435877, 916.3233304, 922.9383403, 918.7541216, 920.9873299, 855.3995975", \
                  "1023.028613, 1024.956022, 1026.695531, 1029.723873, 1035.179346, 1039.389154, 1046.702867, 1052.377557, 1060.32299, 1067.526472, 1064.4876, 1067.57433, 1000.860164", \
                  "1294.10925, 1297.013564, 1299.561804, 1303.845195, 1311.660111, 1317.460976, 1327.430956, 1334.809442, 1345.744674, 1354.814973, 1355.694345, 1361.270557, 1296.85602", \
                  "1802.498687, 1807.662543, 1812.031687, 1819.214685, 1832.549884, 1842.108868, 1858.606467, 1870.324609, 1889.419612, 1903.795479, 1917.885333, 1931.997542, 1890.958039");
        }
        rise_transition ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("7.799392512, 10.33344648, 13.03308469, 18.88832426, 32.83171723, 48.36271679, 80.85511498, 114.722052, 189.6875014, 265.0099176, 443.4468776, 621.6793196, 1477.668611", \
                  "7.802210911, 10.34767909, 13.03359598, 18.88728415, 32.8318693, 48.36233286, 80.85555666, 114.7226439, 189.6882219, 265.0100615, 443.4457319, 621.6761771, 1477.662328", \
                  "7.800617755, 10.34728397, 13.03348954, 18.88859634, 32.83104841, 48.36044503, 80.85617079, 114.7238629, 189.689213, 265.0109298, 443.4441795, 621.6730346, 1477.656495", \
                  "7.797051541, 10.33231971, 13.03234465, 18.88093722, 32.82759308, 48.35735145, 82.05061389, 117.5400746, 191.513696, 265.0167771, 443.4462465, 621.6680564, 1477.663457", \
                  "8.102365729, 10.64700713, 13.32719614, 19.11566993, 33.01442401, 48.44851072, 80.91507823, 114.7232591, 189.694087, 265.0143265, 443.4428754, 621.656747, 1477.629226", \
                  "10.27112125, 12.85383705, 15.52081197, 21.14219231, 34.81816574, 49.77781722, 81.91180028, 115.3106859, 190.0886002, 265.1750895, 443.5502474, 621.659145, 1477.622936", \
                  "11.37853213, 13.96710739, 16.62434627, 22.18380954, 35.77777741, 50.56818181, 82.47697835, 115.6686857, 190.2882397, 265.2401025, 443.5842774, 621.6597181, 1477.62092", \
                  "13.66423129, 16.39216254, 19.15110347, 24.88305868, 38.58731486, 53.31273901, 84.91900598, 117.4648373, 191.7393241, 266.0912381, 444.2519232, 622.0142658, 1477.720866", \
                  "17.60562821, 20.45036297, 23.31941447, 29.19711047, 42.83474141, 57.31781989, 88.4111133, 120.049382, 193.7501629, 267.2806238, 445.1410973, 622.46247, 1477.846853", \
                  "22.0289092, 24.91736101, 27.81407852, 33.71660879, 47.0622591, 61.1879083, 91.62420263, 122.4608495, 195.6056695, 268.3981439, 445.9455858, 622.8595605, 1477.948853", \
                  "32.35657366, 35.16015035, 37.93514046, 43.59476833, 55.83400529, 68.93739646, 97.74067473, 126.9816622, 199.1248484, 270.600947, 447.4575211, 623.6493942, 1478.109361", \
                  "58.78658862, 60.66735936, 62.74043548, 67.04082269, 75.47946632, 85.62767113, 110.1173184, 136.0027729, 205.798841, 275.188224, 450.5955679, 625.4392805, 1478.431491");
        }
        fall_transition ("del_1_12_13") {
          index_1 ("3.600191, 11.20818161, 34.89351952, 108.6311542, 338.1925304, 695.5299043, 874.1985912, 1052.867278, 1330.984618, 1609.101959, 2165.336639, 3277.806");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("22.72665686, 23.26028509, 23.73801333, 24.56490391, 25.64999987, 26.60634622, 25.57696619, 25.47232759, 22.59595103, 21.77113583, 22.63238497, 24.29812618, 40.873507", \
                  "22.73090954, 23.25748348, 23.73764074, 24.56621797, 25.64855996, 26.60587648, 25.57111207, 25.47302051, 22.59534877, 21.77363489, 22.6321757, 24.29732455, 40.87385829", \
                  "22.72625049, 23.27165094, 23.73836489, 24.5627866, 25.64841702, 26.59939832, 25.56653388, 25.47026603, 22.59434391, 21.77358754, 22.63260501, 24.29582775, 40.87461552", \
                  "22.73355426, 23.27835247, 23.74546315, 24.57382755, 25.66238832, 26.60639696, 26.02466322, 26.21373429, 22.84760212, 21.76891682, 22.63051958, 24.29632482, 40.87334608", \
                  "22.73634631, 23.2691157, 23.75745636, 24.5891303, 25.68395438, 26.64503204, 25.59722805, 25.48302245, 22.60145844, 21.76716935, 22.62893741, 24.29468427, 40.87376209", \
                  "22.97215037, 23.52928922, 23.98768356, 24.81563056, 25.83805291, 26.76614795, 25.66712488, 25.52995818, 22.62300757, 21.77353636, 22.62840505, 24.29232401, 40.87348458", \
                  "23.08277027, 23.62391661, 24.09758795, 24.88911481, 25.92152267, 26.8270453, 25.68806111, 25.55051146, 22.62737448, 21.7769523, 22.62822018, 24.29266863, 40.8733672", \
                  "24.79868523, 25.39511482, 25.89713266, 26.7739319, 27.78439458, 28.71855049, 27.41262927, 27.15523637, 23.87225016, 22.86156011, 23.42652546, 24.92054109, 41.22136414", \
                  "27.29284785, 27.87806955, 28.44209042, 29.34693953, 30.40779507, 31.36676005, 29.72016506, 29.36946996, 25.55644725, 24.31581924, 24.47401768, 25.73621922, 41.66428446", \
                  "30.57257453, 31.14451428, 31.61278387, 32.44597818, 33.25366354, 34.12101038, 32.01575581, 31.43782307, 27.068689, 25.59633161, 25.36940031, 26.42271369, 42.0267978", \
                  "41.1666975, 41.78964826, 42.26808371, 43.14506477, 43.58939563, 44.11095522, 40.24535289, 38.6385757, 31.84573971, 29.23570062, 27.53432691, 27.91246787, 42.64614197", \
                  "66.0728621, 66.75786663, 67.39086552, 68.3575232, 68.04272837, 68.14014671, 60.40637816, 56.68754102, 44.24652276, 38.9555744, 33.60582214, 32.17850428, 44.38763954");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
