library ("palsub_lpflow__ss_n40C_1v28__n3_early") {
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
  nom_temperature : -40;
  nom_voltage : 1.28;
  operating_conditions ("ss_n40C_1v28") {
    process : 1;
    temperature : -40;
    voltage : 1.28;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "ss_n40C_1v28";
  voltage_map ("VPWR", 1.28);
  voltage_map ("KAPWR", 1.28);
  voltage_map ("VGND", 0);
  voltage_map ("VPB", 1.28);
  voltage_map ("VNB", 0);
  lu_table_template ("del_1_8_7") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
    index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
  }
  lu_table_template ("del_2_8_9") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
    index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
  }
  lu_table_template ("driver_waveform_template") {
    variable_1 : "input_net_transition";
    variable_2 : "normalized_voltage";
    index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
    index_2 ("0, 0.5, 1");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
    index_2 ("0, 0.5, 1");
    values ("0, 0.008953624041, 0.01790724808", \
            "0, 0.02601728499, 0.05203456998", \
            "0, 0.07560057416, 0.1512011483", \
            "0, 0.2196788334, 0.4393576667", \
            "0, 0.6383389327, 1.276677865", \
            "0, 1.854874167, 3.709748334", \
            "0, 3.622367628, 7.244735256", \
            "0, 5.389861089, 10.77972218");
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
      value : 5.156763905e-05;
      when : "!A";
    }
    leakage_power () {
      related_pg_pin : "KAPWR";
      value : 1.272229203e-05;
      when : "!A";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 2.578291091e-05;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "KAPWR";
      value : 2.557831608e-05;
      when : "A";
    }
    always_on : "true";
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
    cell_leakage_power : 5.782557904e-05;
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
      capacitance : 0.001402046875;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.00140140625;
      max_transition : 6.467834;
      related_ground_pin : "VGND";
      related_power_pin : "KAPWR";
      rise_capacitance : 0.0014026875;
    }
    pin ("X") {
      direction : "output";
      function : "A";
      max_capacitance : 0.157176;
      max_transition : 6.467834;
      power_down_function : "(!KAPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "KAPWR";
      timing () {
        cell_rise ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.1282682559, 0.1468254074, 0.1923438169, 0.3060806498, 0.5971660829, 1.353387166, 3.32455656", \
                  "0.1381427752, 0.1566971814, 0.2022258235, 0.3161600702, 0.607448491, 1.363583138, 3.334594468", \
                  "0.1670347457, 0.1854696054, 0.2307138983, 0.3445805102, 0.6363890453, 1.39284581, 3.363776444", \
                  "0.2514109894, 0.2695727309, 0.3144435763, 0.4280892311, 0.7203153053, 1.477693002, 3.449067879", \
                  "0.4779252886, 0.4965239528, 0.5416768181, 0.6548341377, 0.9469018149, 1.704776332, 3.677022227", \
                  "1.013493425, 1.033624979, 1.079907837, 1.193515223, 1.485420677, 2.242302718, 4.214642619", \
                  "1.682108264, 1.704688149, 1.753443464, 1.867617386, 2.158566135, 2.915439856, 4.886506925", \
                  "2.288563946, 2.314269342, 2.366532849, 2.482044494, 2.772265316, 3.527854558, 5.49856307");
        }
        cell_fall ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.260816694, 0.2710332985, 0.2907789772, 0.3284586262, 0.4081857732, 0.6025738739, 1.106910765", \
                  "0.2717709709, 0.2820239412, 0.3018187354, 0.3395603349, 0.4193059643, 0.6136830269, 1.118010506", \
                  "0.3054339376, 0.3156655163, 0.3354464486, 0.3732292058, 0.4530094043, 0.6473690112, 1.15167082", \
                  "0.4075975862, 0.4178075165, 0.4375128932, 0.4752729751, 0.5551196591, 0.7495050217, 1.253778679", \
                  "0.7080525561, 0.71818984, 0.7378265064, 0.7756319389, 0.8556484732, 1.050205569, 1.554544684", \
                  "1.585896403, 1.596332145, 1.616320577, 1.654378175, 1.734549243, 1.929264466, 2.433765303", \
                  "2.788206581, 2.802406411, 2.828690001, 2.873946344, 2.95865417, 3.153798084, 3.657135211", \
                  "3.916800859, 3.934467005, 3.966498125, 4.020002263, 4.111725721, 4.308313148, 4.811185647");
        }
        rise_transition ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.0459387457, 0.06746510701, 0.1240631667, 0.2723105472, 0.659267822, 1.668432376, 4.299930126", \
                  "0.0459615603, 0.06746935726, 0.1240618639, 0.2723085117, 0.6592667635, 1.668429934, 4.299909771", \
                  "0.04601115479, 0.06746626321, 0.1240446023, 0.2723326942, 0.6592669264, 1.668428305, 4.299913842", \
                  "0.04600569948, 0.06752364169, 0.1240693548, 0.2723305772, 0.6592740101, 1.668420977, 4.299926055", \
                  "0.04880445385, 0.06983218332, 0.1253654393, 0.272686231, 0.6593660176, 1.668458432, 4.299907328", \
                  "0.05930396786, 0.07910308771, 0.1325785836, 0.2776204389, 0.6620304899, 1.668815877, 4.299930941", \
                  "0.07705345357, 0.09490859322, 0.1444740143, 0.2844829775, 0.6665323439, 1.671622513, 4.300229762", \
                  "0.09791854146, 0.1141401977, 0.1594394831, 0.2928780519, 0.6705884908, 1.674883487, 4.301729565");
        }
        fall_transition ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.03454263801, 0.03962994794, 0.05185264972, 0.08211833293, 0.1626961622, 0.3854847841, 0.9792273418", \
                  "0.03453995333, 0.0396151898, 0.05180568305, 0.08207935204, 0.1626878958, 0.3854985109, 0.9792303753", \
                  "0.03451218134, 0.03956603899, 0.05179792479, 0.08205720725, 0.1626765959, 0.3854971458, 0.9792470598", \
                  "0.03456460078, 0.03964243092, 0.05187625819, 0.08208830096, 0.1626844831, 0.3854784137, 0.9793206229", \
                  "0.03466069551, 0.0398280452, 0.05216480022, 0.0822700854, 0.1627313512, 0.3855295288, 0.9793494415", \
                  "0.03759226345, 0.04234032585, 0.05397173147, 0.08328495371, 0.1630709551, 0.3856007409, 0.9794116289", \
                  "0.05924721901, 0.06444142304, 0.07607872129, 0.101955664, 0.1739045341, 0.3885539607, 0.9794905008", \
                  "0.07998393943, 0.08561622348, 0.09814706391, 0.1239091116, 0.1892739268, 0.3951533349, 0.9812416074");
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
      value : 2.559441779e-05;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 2.582378755e-05;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.22626709e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 3.852029806e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.226141706e-05;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.393889585e-05;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.226363392e-05;
      when : "A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.38405075e-05;
      when : "A&SLEEP";
    }
    area : 6.256;
    cell_footprint : "sky130_fd_sc_hd__inputiso1p";
    cell_leakage_power : 5.362640716e-05;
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
      capacitance : 0.0009148828125;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0009148984375;
      isolation_cell_data_pin : "true";
      max_transition : 6.467834;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0009148671875;
    }
    pin ("SLEEP") {
      capacitance : 0.000895703125;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0008956015625;
      isolation_cell_enable_pin : "true";
      max_transition : 6.467834;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0008958046875;
    }
    pin ("X") {
      direction : "output";
      function : "A|SLEEP";
      max_capacitance : 0.0961404;
      max_transition : 6.467834;
      power_down_function : "(!VPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        cell_rise ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1255826287, 0.1415956011, 0.1572659321, 0.1941035897, 0.2302435888, 0.3998726466, 0.8015790562, 1.763763999, 4.074427491", \
                  "0.1357190902, 0.1517099214, 0.167354407, 0.2041575478, 0.240298894, 0.410243064, 0.8122434549, 1.774346315, 4.084813651", \
                  "0.1649300716, 0.1807235682, 0.1961794747, 0.2326676717, 0.2686282682, 0.4386277491, 0.8415340772, 1.804281558, 4.114784252", \
                  "0.2496530891, 0.2652505982, 0.2805332477, 0.3167262847, 0.3525116879, 0.5222775497, 0.9258078725, 1.889885509, 4.201262065", \
                  "0.4630564832, 0.4787834721, 0.4940547563, 0.5302681666, 0.5659282994, 0.7349185456, 1.1381841, 2.102841785, 4.415509772", \
                  "0.9688308391, 0.984871004, 1.000357218, 1.036491997, 1.072066933, 1.240963058, 1.643777201, 2.607494517, 4.920490833", \
                  "1.602083549, 1.619090181, 1.635065522, 1.671576618, 1.70710946, 1.875264738, 2.276992868, 3.240625155, 5.552616277", \
                  "2.176486962, 2.194997175, 2.211917937, 2.249419915, 2.28515649, 2.452718249, 2.853415087, 3.816006822, 6.127564381");
        }
        cell_fall ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.7607550502, 0.7737598773, 0.7845213309, 0.8053727419, 0.8219987309, 0.8782295585, 0.9648988198, 1.114451032, 1.416909403", \
                  "0.75985569, 0.7728670365, 0.7837259666, 0.8046446136, 0.8213122324, 0.8776703057, 0.9644188992, 1.114011956, 1.41649232", \
                  "0.7764342368, 0.7893696286, 0.8001179648, 0.8208731561, 0.8374912904, 0.8937857409, 0.9805280507, 1.130126606, 1.432610112", \
                  "0.8551988681, 0.8680883886, 0.878796666, 0.8994717396, 0.9160333203, 0.9721761755, 1.058845437, 1.208419642, 1.510884297", \
                  "1.111492177, 1.124380126, 1.135084476, 1.155751695, 1.172288141, 1.228302179, 1.314924313, 1.464504802, 1.766972599", \
                  "1.871190773, 1.884079508, 1.894713952, 1.91538824, 1.931874415, 1.987819333, 2.07446503, 2.224131921, 2.526664126", \
                  "2.982707299, 2.995548906, 3.006272107, 3.026875703, 3.043394083, 3.099338215, 3.186008262, 3.335722281, 3.638318894", \
                  "4.082486585, 4.096870065, 4.108693706, 4.131321452, 4.149145278, 4.208353813, 4.297140695, 4.447619759, 4.750264285");
        }
        rise_transition ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.06000078532, 0.07839536369, 0.09684016584, 0.141086964, 0.1853848854, 0.3983780246, 0.9100896737, 2.139476753, 5.093034159", \
                  "0.06000965299, 0.07843089745, 0.09683992916, 0.1410870429, 0.185382203, 0.3983635081, 0.9100770507, 2.139477542, 5.093031004", \
                  "0.06007160829, 0.07841307534, 0.09680182345, 0.1410692129, 0.1854335629, 0.3983972747, 0.9100825733, 2.139485431, 5.093027848", \
                  "0.06006983318, 0.07842538278, 0.09684442611, 0.1411388762, 0.1854555742, 0.398347256, 0.9101535777, 2.139513833, 5.093044416", \
                  "0.06236550861, 0.08048737477, 0.09874182197, 0.1424481976, 0.1863544113, 0.3987904814, 0.9101007189, 2.139528034, 5.093064139", \
                  "0.06927988737, 0.08652551167, 0.1041279805, 0.1471439566, 0.1906697443, 0.4023160875, 0.9120012705, 2.139532767, 5.093068084", \
                  "0.08253064527, 0.09825070807, 0.1145368339, 0.1552188158, 0.1972670016, 0.4061687083, 0.9153211216, 2.141697613, 5.093073606", \
                  "0.09990021962, 0.1139694297, 0.1286146434, 0.166307497, 0.2062370687, 0.4107707414, 0.9178433563, 2.143888494, 5.094310661");
        }
        fall_transition ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1048408689, 0.109158272, 0.1131079823, 0.1215855175, 0.1290279874, 0.1583582027, 0.2181663812, 0.3590369565, 0.7220681309", \
                  "0.1047950688, 0.1091091601, 0.1130823762, 0.1215541763, 0.1290005235, 0.1583319505, 0.2181713893, 0.3590287173, 0.7220653037", \
                  "0.1047183315, 0.1091245076, 0.1130028925, 0.1214800239, 0.128879117, 0.1582628869, 0.2181351209, 0.3590464881, 0.7220615072", \
                  "0.1046292354, 0.108946477, 0.1129244589, 0.1214147567, 0.1288691008, 0.1582430159, 0.2181156538, 0.3590170856, 0.7220700695", \
                  "0.1047949072, 0.1090910663, 0.1130967544, 0.1215545802, 0.1289966463, 0.1583411589, 0.2181759128, 0.3590604623, 0.7221707165", \
                  "0.1050582374, 0.109380164, 0.1134819757, 0.1219528873, 0.1295040819, 0.1588103067, 0.218424461, 0.3591318684, 0.7221788749", \
                  "0.1055328779, 0.1099363884, 0.113839087, 0.1224108072, 0.1297938259, 0.1592622491, 0.2186138002, 0.3592030322, 0.722187518", \
                  "0.123599751, 0.1272811229, 0.1305739617, 0.1378071407, 0.1444562275, 0.1703453798, 0.2253585259, 0.3621300359, 0.7229926136");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1295588458, 0.1456714799, 0.1614313427, 0.1984891138, 0.2348537928, 0.405757959, 0.8104829286, 1.779130951, 4.104346156", \
                  "0.139644128, 0.1557538824, 0.1715018872, 0.2085375519, 0.244921627, 0.4160250053, 0.8208984523, 1.78947609, 4.114569328", \
                  "0.1690549324, 0.1849975756, 0.2006070976, 0.237369015, 0.2735843696, 0.444687155, 0.8501944049, 1.819244409, 4.144372374", \
                  "0.254408934, 0.2702273238, 0.2856097676, 0.3221259732, 0.3581820936, 0.5290932052, 0.9351399031, 1.905230012, 4.231070295", \
                  "0.4718609735, 0.4877216281, 0.5031579405, 0.5396674548, 0.5755681526, 0.7458528301, 1.151718696, 2.122361042, 4.449270227", \
                  "0.9871908414, 1.003365814, 1.01896568, 1.055426916, 1.091313893, 1.261533521, 1.667018241, 2.636841548, 4.964069201", \
                  "1.632330603, 1.649367812, 1.665413195, 1.702210686, 1.738063783, 1.907665955, 2.312298603, 3.282003331, 5.608340798", \
                  "2.218067551, 2.236437922, 2.253320132, 2.290962919, 2.326979485, 2.496057371, 2.899789668, 3.868660957, 6.194544437");
        }
        cell_fall ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.7870054462, 0.7999846489, 0.8107520856, 0.8315062431, 0.8481636066, 0.9043767105, 0.9910400844, 1.140575423, 1.443010091", \
                  "0.7906152746, 0.8036306071, 0.8144616635, 0.8353297081, 0.8519792173, 0.90830935, 0.9950434125, 1.144617237, 1.447069969", \
                  "0.8134728092, 0.8264009591, 0.8371464038, 0.8578864236, 0.8744927343, 0.930762389, 1.017494095, 1.167079701, 1.469537932", \
                  "0.9006757723, 0.9135638654, 0.9242747512, 0.9449440825, 0.9614985549, 1.017637829, 1.104297275, 1.253859319, 1.556304982", \
                  "1.168559448, 1.181453039, 1.192146646, 1.212791629, 1.229351599, 1.285378557, 1.371986951, 1.521548994, 1.823994657", \
                  "1.931634465, 1.944486428, 1.955167468, 1.975846224, 1.992359069, 2.048330261, 2.134961432, 2.284576099, 2.587061034", \
                  "3.034111117, 3.046996854, 3.057732088, 3.078366861, 3.094895414, 3.15089174, 3.237580247, 3.387270316, 3.689816514", \
                  "4.124909236, 4.13865973, 4.15005708, 4.171784383, 4.189059093, 4.24686426, 4.334678287, 4.48482626, 4.78744079");
        }
        rise_transition ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.06045574379, 0.07889288517, 0.09735481928, 0.1416632781, 0.1859905169, 0.3990593283, 0.9108609132, 2.140452918, 5.094471427", \
                  "0.06045572012, 0.07889068365, 0.09733075249, 0.1416579124, 0.1859851512, 0.3990440992, 0.9108624913, 2.140470278, 5.094474583", \
                  "0.0604652048, 0.07887663811, 0.09730913183, 0.1416377121, 0.1860355731, 0.3990751887, 0.9108916871, 2.140444238, 5.094471427", \
                  "0.06042388883, 0.07885781078, 0.09730913183, 0.1416743251, 0.1860123743, 0.3990038563, 0.9109556022, 2.140475801, 5.09446827", \
                  "0.06245742997, 0.0806395265, 0.09889130625, 0.1427242684, 0.186791507, 0.3993489978, 0.9108609132, 2.140470278, 5.094489575", \
                  "0.0689535378, 0.08634966823, 0.1040567495, 0.1472369887, 0.1908873589, 0.4028245578, 0.9125558464, 2.140513677, 5.094507724", \
                  "0.08109308685, 0.09706467638, 0.1135632891, 0.1547233384, 0.1970754434, 0.4065938116, 0.9158044685, 2.142536866, 5.094558225", \
                  "0.09695191755, 0.1112964343, 0.1263091398, 0.1647345705, 0.2051373445, 0.4108156788, 0.9184825892, 2.144671314, 5.09569686");
        }
        fall_transition ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1048543814, 0.1091795094, 0.1131449641, 0.1215934088, 0.1290373212, 0.1584511162, 0.2181837871, 0.3590918623, 0.7221856961", \
                  "0.1048130174, 0.1092131177, 0.1130684568, 0.1215530142, 0.1290163968, 0.1583684689, 0.2181916237, 0.3590800671, 0.722181495", \
                  "0.1047084762, 0.1090941961, 0.1130762125, 0.1214486347, 0.1289095128, 0.158293739, 0.2181620549, 0.3590883076, 0.7221795561", \
                  "0.1046489346, 0.1089654182, 0.1129377399, 0.1214317497, 0.1288846297, 0.1582533444, 0.2181554302, 0.3590685143, 0.722187635", \
                  "0.1047766622, 0.1090949232, 0.1131052158, 0.1214815966, 0.1289628336, 0.158399492, 0.2181851606, 0.3590986486, 0.7222825623", \
                  "0.1049979437, 0.1093800281, 0.1134127801, 0.1219248059, 0.1293949748, 0.1585870036, 0.2183519094, 0.3591510808, 0.722290722", \
                  "0.1052814329, 0.10968121, 0.1136251748, 0.1221295256, 0.1295846677, 0.1590334445, 0.2185070245, 0.3591976153, 0.722294923", \
                  "0.1149119036, 0.1189357689, 0.1224986513, 0.1304280257, 0.1373564225, 0.1649813841, 0.2220438928, 0.3607225913, 0.7227116334");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
