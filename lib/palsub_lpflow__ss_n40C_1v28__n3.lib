library ("palsub_lpflow__ss_n40C_1v28__n3") {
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
    index_2 ("0.0005, 0.00119479, 0.00285504, 0.00682234, 0.0163025, 0.0389561, 0.0930886");
  }
  lu_table_template ("del_2_8_9") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
    index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
  }
  lu_table_template ("vio_3_3_1") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("0.01074435, 3.239289175, 6.467834");
    index_2 ("0.01074435, 3.239289175, 6.467834");
  }
  lu_table_template ("constraint_3_0_1") {
    variable_1 : "related_pin_transition";
    index_1 ("0.01074435, 3.239289175, 6.467834");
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
  cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
    /* Leakage of the kit's plain netlist. It includes the device models' fixed junction current for diffusions given no area or perimeter, see the leakage floor report. */
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 2.563031961e-05;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 2.582378755e-05;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.357834475e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 3.852029806e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.357515436e-05;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.401241218e-05;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.357824814e-05;
      when : "A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.406781491e-05;
      when : "A&SLEEP";
    }
    area : 6.256;
    cell_footprint : "sky130_fd_sc_hd__inputiso1p";
    cell_leakage_power : 5.469659489e-05;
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
      max_capacitance : 0.07008834904;
      max_transition : 6.467834;
      power_down_function : "(!VPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        cell_rise ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.2005072366, 0.2240510894, 0.2474849908, 0.3027988301, 0.3571665108, 0.6258997978, 1.269117662, 2.824644813, 6.557948575", \
                  "0.2129144318, 0.2363039749, 0.2595341669, 0.3143689186, 0.3683851214, 0.6358788862, 1.27775809, 2.832795809, 6.565410484", \
                  "0.2541688115, 0.2770066664, 0.2997295852, 0.35358838, 0.4069457986, 0.6732440985, 1.315316144, 2.871665108, 6.604232427", \
                  "0.3741900967, 0.3953272638, 0.4166840593, 0.4677868223, 0.5187847504, 0.7714841176, 1.410611279, 2.97015215, 6.70248879", \
                  "0.7602499302, 0.7795979344, 0.8003398018, 0.8519508027, 0.9043899116, 1.151819843, 1.775077128, 3.26359138, 6.940362634", \
                  "1.742574239, 1.752290563, 1.767235516, 1.811237601, 1.860190802, 2.063548242, 2.624182482, 3.996339607, 7.620141212", \
                  "3.087671278, 3.094208879, 3.107640477, 3.150417291, 3.199775341, 3.392250843, 3.886959562, 5.220329796, 8.665980278", \
                  "4.370289896, 4.376746653, 4.390458019, 4.433930449, 4.483999506, 4.66411448, 5.068386775, 6.331473748, 9.607165069");
        }
        cell_fall ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("1.353488045, 1.373887828, 1.391257767, 1.425267552, 1.452839401, 1.541492026, 1.666647058, 1.894341159, 2.354121217", \
                  "1.34269103, 1.363342704, 1.380710377, 1.414969579, 1.442489169, 1.53147871, 1.657215797, 1.885132976, 2.345898984", \
                  "1.361764672, 1.38222508, 1.39950798, 1.433491513, 1.460923204, 1.549758712, 1.67552464, 1.903195886, 2.364359278", \
                  "1.457721645, 1.478327007, 1.495633743, 1.52939196, 1.556582375, 1.641176596, 1.769507749, 1.999147858, 2.460141544", \
                  "1.769126039, 1.789581887, 1.806558633, 1.839372435, 1.865669426, 1.950127087, 2.077253998, 2.302005772, 2.757354304", \
                  "2.782745086, 2.804285537, 2.821760962, 2.854890444, 2.881119041, 2.969535172, 3.099153574, 3.322913252, 3.779832608", \
                  "4.304787883, 4.323866624, 4.33960121, 4.369894794, 4.394106364, 4.476329308, 4.601439579, 4.817575265, 5.265122124", \
                  "5.787783638, 5.806342166, 5.821920403, 5.852103766, 5.876209705, 5.957217104, 6.082553317, 6.295184415, 6.739840427");
        }
        rise_transition ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1030890155, 0.1350244419, 0.166833024, 0.2438436128, 0.3209458469, 0.6909224627, 1.57948948, 3.715702845, 8.846906024", \
                  "0.1031122631, 0.1350009351, 0.1668685537, 0.2438025154, 0.3209441918, 0.690911341, 1.579493662, 3.715702844, 8.846905805", \
                  "0.1030868018, 0.1349620004, 0.1668520031, 0.2438463511, 0.3209458124, 0.6909223865, 1.579493736, 3.715702843, 8.846905586", \
                  "0.1030773544, 0.1350289545, 0.1668776834, 0.2438397779, 0.3209447131, 0.6818322451, 1.56905718, 3.715703117, 8.846905595", \
                  "0.1039650885, 0.1356663563, 0.1673820164, 0.2437856784, 0.3210665949, 0.6853398679, 1.572894857, 3.715590676, 8.846904087", \
                  "0.1121705795, 0.1427634425, 0.1735639814, 0.2494324519, 0.3268470853, 0.6951201581, 1.579829731, 3.715549483, 8.846905319", \
                  "0.1225204344, 0.1511870394, 0.1803916552, 0.2534277872, 0.3297039042, 0.6982320749, 1.581265137, 3.717218435, 8.84579392", \
                  "0.1405541987, 0.1681838907, 0.1957115244, 0.2654507989, 0.3393678775, 0.7040229076, 1.583201999, 3.719724288, 8.847293527");
        }
        fall_transition ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1803588819, 0.1857567596, 0.1912124501, 0.2033841098, 0.2144331001, 0.2544805404, 0.3508972451, 0.5778612123, 1.228956178", \
                  "0.1803558899, 0.1858117987, 0.191188957, 0.203413138, 0.2144330949, 0.2544846264, 0.3509016316, 0.5778712808, 1.228961328", \
                  "0.1803594367, 0.1858042074, 0.191187336, 0.2034550146, 0.2144352388, 0.2544967636, 0.3509045889, 0.5778592498, 1.228947644", \
                  "0.1803603374, 0.1858546641, 0.1912886059, 0.2034557014, 0.2144369978, 0.2539895068, 0.3505682522, 0.5778523907, 1.228941519", \
                  "0.1802250555, 0.1856270203, 0.191057424, 0.2031920794, 0.2141724174, 0.2541594151, 0.3505964253, 0.5778329062, 1.228910883", \
                  "0.1802047514, 0.1857414724, 0.1911447548, 0.2033857263, 0.2143636888, 0.2546515858, 0.3509731852, 0.5779119567, 1.228892619", \
                  "0.1568359487, 0.163108397, 0.1687713739, 0.1811894493, 0.1919288061, 0.2348808164, 0.3354416947, 0.5728379196, 1.227285671", \
                  "0.1685523963, 0.1741004481, 0.1792213787, 0.1899801356, 0.1993863358, 0.239074575, 0.3363046638, 0.5743581756, 1.227663672");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.2048482788, 0.2283089945, 0.2516329101, 0.3066847576, 0.3608771642, 0.6291912457, 1.272673323, 2.829010585, 6.562937256", \
                  "0.2164962068, 0.2397775483, 0.2629506294, 0.3175930267, 0.3714447666, 0.63853229, 1.28040003, 2.836385138, 6.569748047", \
                  "0.2568249191, 0.2797135399, 0.3024959229, 0.3562428447, 0.4094738007, 0.6755042476, 1.317139094, 2.874286336, 6.60767742", \
                  "0.3734052116, 0.3948431062, 0.4163428361, 0.4675662923, 0.5185296489, 0.773098861, 1.411503456, 2.970591324, 6.703505636", \
                  "0.7487632229, 0.7684105259, 0.7891631157, 0.8404421816, 0.8922103602, 1.13938041, 1.76021249, 3.245297989, 6.922664128", \
                  "1.693545836, 1.704163782, 1.719340207, 1.763113153, 1.811166464, 2.014695586, 2.579766697, 3.954218536, 7.585109341", \
                  "2.986273562, 2.993895783, 3.007700962, 3.05027471, 3.098674138, 3.291590695, 3.793962679, 5.12084948, 8.571454899", \
                  "4.215703714, 4.222983862, 4.236836159, 4.279724152, 4.328655654, 4.509053572, 4.925910183, 6.179833755, 9.468427039");
        }
        cell_fall ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("1.374625416, 1.395292772, 1.41273614, 1.446835756, 1.474328479, 1.563437962, 1.69180452, 1.922758404, 2.385045694", \
                  "1.370848927, 1.391630991, 1.409179861, 1.443340213, 1.470923136, 1.560293951, 1.689191539, 1.920303495, 2.383803984", \
                  "1.399049637, 1.419765127, 1.437136056, 1.471164791, 1.498536321, 1.587754328, 1.71672344, 1.947620814, 2.41182233", \
                  "1.504929288, 1.525745209, 1.54312576, 1.5768873, 1.604008409, 1.68907901, 1.820341002, 2.05275211, 2.517202383", \
                  "1.831937853, 1.85246101, 1.869439146, 1.902158612, 1.92833761, 2.012922769, 2.142460816, 2.36927883, 2.827797174", \
                  "2.841315343, 2.862613781, 2.879887637, 2.912689068, 2.938640982, 3.026425695, 3.15816746, 3.383499241, 3.844360731", \
                  "4.3507576, 4.370259484, 4.386269631, 4.416944728, 4.441366885, 4.524230501, 4.651362936, 4.869192604, 5.319107886", \
                  "5.825507192, 5.844276683, 5.859885237, 5.889946053, 5.913934518, 5.994704277, 6.119961345, 6.33328881, 6.777716003");
        }
        rise_transition ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1036089079, 0.1356315892, 0.1675861555, 0.244480235, 0.3216130153, 0.6916390922, 1.580091048, 3.716381618, 8.847512975", \
                  "0.103662482, 0.1356189606, 0.1675002103, 0.2445006444, 0.3216200738, 0.6916200994, 1.580090492, 3.716380867, 8.847512702", \
                  "0.1035916734, 0.1355725949, 0.1675075489, 0.2444901422, 0.3216069406, 0.6916346141, 1.580080355, 3.716380115, 8.847512428", \
                  "0.1035260567, 0.1354972437, 0.1673788288, 0.2444033863, 0.3215737659, 0.6825544864, 1.569709624, 3.716374543, 8.847509969", \
                  "0.1042309448, 0.1359477126, 0.1676761833, 0.2441995267, 0.3214826498, 0.6861123452, 1.573740774, 3.71625537, 8.847502595", \
                  "0.11203768, 0.1427541606, 0.1737143572, 0.2497642996, 0.3272169863, 0.6957357184, 1.5805981, 3.716219769, 8.847522628", \
                  "0.1214092756, 0.1505227462, 0.1799095862, 0.2536169457, 0.3301652178, 0.6990468261, 1.582259831, 3.717879486, 8.846653031", \
                  "0.1379269836, 0.1659380867, 0.1938738303, 0.2644325487, 0.3391896209, 0.7045523144, 1.584446235, 3.720408757, 8.848081473");
        }
        fall_transition ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1803593195, 0.1858592224, 0.1912702712, 0.2034638709, 0.2144341638, 0.254483668, 0.3509071936, 0.5778513835, 1.22893483", \
                  "0.1803771712, 0.1857995627, 0.1912058709, 0.2034275653, 0.2144428627, 0.2545057069, 0.3508926518, 0.5778532067, 1.228933772", \
                  "0.1803595393, 0.185775977, 0.191217898, 0.2034028952, 0.2144351728, 0.2544959233, 0.3508877255, 0.57785347, 1.228929827", \
                  "0.1803605857, 0.1858198537, 0.1912034133, 0.2034442282, 0.2144372744, 0.2539965395, 0.350535699, 0.5778530472, 1.228934738", \
                  "0.1802436292, 0.1856919471, 0.1911341034, 0.2033165444, 0.2143044672, 0.2541545507, 0.3506062991, 0.5778415937, 1.228908983", \
                  "0.1802917232, 0.1857226628, 0.1912016245, 0.2033721112, 0.2143869038, 0.2545820807, 0.3508726101, 0.5778833097, 1.228880616", \
                  "0.170154338, 0.1761631496, 0.1817628186, 0.1942650865, 0.2052483247, 0.2464703848, 0.3442275056, 0.5747970148, 1.227785557", \
                  "0.1791942686, 0.1846915376, 0.1899451146, 0.2014238691, 0.2116922814, 0.2504778398, 0.3456617894, 0.575365949, 1.227835007");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
  cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
    /* Leakage of the kit's plain netlist. It includes the device models' fixed junction current for diffusions given no area or perimeter, see the leakage floor report. */
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 6.41039332e-05;
      when : "!D&SLEEP_B&!Q";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 8.32474431e-05;
      when : "!D&SLEEP_B&!Q";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 6.416554156e-05;
      when : "!D&!SLEEP_B&!Q";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 8.327567671e-05;
      when : "!D&!SLEEP_B&!Q";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 6.414335349e-05;
      when : "D&!SLEEP_B&!Q";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 8.329652248e-05;
      when : "D&!SLEEP_B&!Q";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 3.902555608e-05;
      when : "D&SLEEP_B&Q";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 0.0001140094272;
      when : "D&SLEEP_B&Q";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 3.902717469e-05;
      when : "D&!SLEEP_B&Q";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 0.0001141783386;
      when : "D&!SLEEP_B&Q";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 3.902700647e-05;
      when : "!D&!SLEEP_B&Q";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 0.0001141568832;
      when : "!D&!SLEEP_B&Q";
    }
    area : 13.7632;
    cell_footprint : "sky130_fd_sc_hd__inputisolatch";
    cell_leakage_power : 0.0001502761428;
    driver_waveform_fall : "ramp";
    driver_waveform_rise : "ramp";
    is_isolation_cell : "true";
    latch ("IQ","IQ_N") {
      data_in : "D";
      enable : "SLEEP_B";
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
    pin ("D") {
      capacitance : 0.001022839844;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.001018554687;
      isolation_cell_data_pin : "true";
      max_transition : 6.467834;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.001027125;
      timing () {
        related_pin : "SLEEP_B";
        timing_type : "setup_falling";
        rise_constraint ("vio_3_3_1") {
          index_1 ("0.01074435, 3.239289175, 6.467834");
          index_2 ("0.01074435, 3.239289175, 6.467834");
          values ("1.074017765, 2.58169666, 3.866931127", \
                  "-1.088636387, 0.3572523888, 1.617770809", \
                  "-3.127710302, -1.669463502, -0.4336611294");
        }
        fall_constraint ("vio_3_3_1") {
          index_1 ("0.01074435, 3.239289175, 6.467834");
          index_2 ("0.01074435, 3.239289175, 6.467834");
          values ("1.995403686, 4.108625743, 6.209489777", \
                  "0.5124408384, 2.551514753, 4.578230645", \
                  "-0.8098677009, 1.08090993, 3.132341869");
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_type : "hold_falling";
        rise_constraint ("vio_3_3_1") {
          index_1 ("0.01074435, 3.239289175, 6.467834");
          index_2 ("0.01074435, 3.239289175, 6.467834");
          values ("1.11346193, -0.3942169644, -1.654735384", \
                  "3.313190154, 1.830227307, 0.5944249338", \
                  "5.327548022, 3.856943198, 2.633498849");
        }
        fall_constraint ("vio_3_3_1") {
          index_1 ("0.01074435, 3.239289175, 6.467834");
          index_2 ("0.01074435, 3.239289175, 6.467834");
          values ("-0.3031509348, -2.428731016, -4.52959505", \
                  "1.340466221, -0.7974718843, -2.848903822", \
                  "2.823429068, 0.7102070109, -1.365940975");
        }
      }
    }
    pin ("SLEEP_B") {
      capacitance : 0.001023871094;
      clock : "true";
      direction : "input";
      fall_capacitance : 0.001023890625;
      isolation_cell_enable_pin : "true";
      max_transition : 6.467834;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.001023851563;
      timing () {
        related_pin : "SLEEP_B";
        related_output_pin : "Q";
        timing_type : "min_pulse_width";
        rise_constraint ("constraint_3_0_1") {
          index_1 ("0.01074435, 3.239289175, 6.467834");
          values ("1.088953594, 5.404213528, 10.7905019");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.07027412681;
      max_transition : 6.467834;
      power_down_function : "(!VPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        cell_rise ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00119479, 0.00285504, 0.00682234, 0.0163025, 0.0389561, 0.0930886");
          values ("0.4771378292, 0.5271486943, 0.6418159349, 0.8898067413, 1.509972316, 2.996264948, 6.581571947", \
                  "0.4914588914, 0.5413221191, 0.6557135654, 0.9027214623, 1.521898292, 3.005622364, 6.589900617", \
                  "0.5324604311, 0.5818138786, 0.6955829777, 0.9412093017, 1.559865528, 3.041601203, 6.625399273", \
                  "0.6494179006, 0.6971389802, 0.8092724163, 1.041550669, 1.65793251, 3.13307035, 6.712948066", \
                  "1.04465312, 1.089198309, 1.201189271, 1.430830826, 2.026147422, 3.440381555, 6.954346947", \
                  "2.11805254, 2.152958166, 2.258794782, 2.464651143, 2.997085306, 4.311155839, 7.761840823", \
                  "3.663968536, 3.69590435, 3.805624016, 4.005577683, 4.478081326, 5.761716817, 9.035143407", \
                  "5.1473586, 5.17811138, 5.291486033, 5.483828429, 5.87426621, 7.097805486, 10.19111101");
        }
        cell_fall ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00119479, 0.00285504, 0.00682234, 0.0163025, 0.0389561, 0.0930886");
          values ("2.04605922, 2.116612684, 2.237145646, 2.371681123, 2.543953198, 2.810603243, 3.271099783", \
                  "2.048112274, 2.118880447, 2.239416066, 2.374206575, 2.546853996, 2.813709919, 3.274754318", \
                  "2.087462688, 2.158259627, 2.278607205, 2.4132554, 2.585873339, 2.852511805, 3.31337508", \
                  "2.196335479, 2.267517305, 2.387429219, 2.506459897, 2.686856651, 2.961711725, 3.423354446", \
                  "2.491038614, 2.561942639, 2.67901866, 2.804184076, 2.981412351, 3.249848864, 3.711536671", \
                  "3.481703504, 3.554559087, 3.671143606, 3.805812687, 3.981878356, 4.246044948, 4.711579557", \
                  "4.909265418, 4.980162837, 5.092853552, 5.223568719, 5.396857262, 5.654909174, 6.115793816", \
                  "6.315276416, 6.385707407, 6.496802834, 6.62650268, 6.800361509, 7.057107838, 7.52106042");
        }
        rise_transition ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00119479, 0.00285504, 0.00682234, 0.0163025, 0.0389561, 0.0930886");
          values ("0.1319606335, 0.1972685116, 0.341005223, 0.6886004125, 1.53985054, 3.614147682, 8.544578325", \
                  "0.1319633373, 0.197272186, 0.3410059702, 0.6885983933, 1.539843555, 3.614144627, 8.544579058", \
                  "0.131962387, 0.1972775871, 0.3410064539, 0.6885997296, 1.539833864, 3.614147031, 8.544578425", \
                  "0.1319618351, 0.1972558342, 0.3410203067, 0.6938798989, 1.545711635, 3.614148827, 8.544577613", \
                  "0.1297744491, 0.1949924953, 0.3388371305, 0.6898782638, 1.541089655, 3.614119577, 8.544570777", \
                  "0.1383516532, 0.2033113349, 0.3452639548, 0.6902697689, 1.53740103, 3.614202208, 8.54461308", \
                  "0.1496092537, 0.2143543452, 0.3531155061, 0.6929910152, 1.534073327, 3.614919496, 8.544223942", \
                  "0.1621540822, 0.2268418004, 0.3632225727, 0.6979409009, 1.532786969, 3.616591774, 8.544899382");
        }
        fall_transition ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00119479, 0.00285504, 0.00682234, 0.0163025, 0.0389561, 0.0930886");
          values ("0.3087615668, 0.3364055904, 0.3615263629, 0.3960523993, 0.4431419424, 0.6103843029, 1.183957821", \
                  "0.3087365215, 0.3364015879, 0.3615079652, 0.3960578247, 0.4431421739, 0.6104039327, 1.183962668", \
                  "0.3087592901, 0.3364004823, 0.3615207838, 0.3960533609, 0.4431353131, 0.6103868625, 1.183974069", \
                  "0.3087526701, 0.3363949219, 0.3615094205, 0.3944468428, 0.4422138628, 0.6104102532, 1.18395561", \
                  "0.3087214518, 0.3363177509, 0.3613996494, 0.3951179228, 0.4425905669, 0.6104272725, 1.183946637", \
                  "0.308699392, 0.3362497181, 0.3613980857, 0.3960489658, 0.4431367156, 0.6104570582, 1.183939893", \
                  "0.3067366842, 0.3348034041, 0.3606141074, 0.3959341733, 0.4429661948, 0.6103314571, 1.183863047", \
                  "0.3062030413, 0.3343928612, 0.3605003397, 0.3960595794, 0.4429838108, 0.6103438986, 1.183911786");
        }
        related_pin : "D";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00119479, 0.00285504, 0.00682234, 0.0163025, 0.0389561, 0.0930886");
          values ("0.7779515385, 0.8256822447, 0.9356117179, 1.174606059, 1.788614239, 3.256181352, 6.835075323", \
                  "0.7876947395, 0.8355651029, 0.9453906523, 1.184281938, 1.797848953, 3.264267337, 6.842429887", \
                  "0.8237874873, 0.8716404767, 0.9811947683, 1.219791472, 1.83362624, 3.299643398, 6.87791163", \
                  "0.9288775726, 0.9766004477, 1.085270607, 1.326041757, 1.938134873, 3.395862178, 6.972045785", \
                  "1.307319705, 1.352566517, 1.46188847, 1.696088749, 2.286672216, 3.688164651, 7.202814434", \
                  "2.19958306, 2.23491506, 2.337737326, 2.545436472, 3.086958491, 4.406662962, 7.864722582", \
                  "3.52668987, 3.556246922, 3.660037603, 3.860873838, 4.344626883, 5.629173971, 8.912765787", \
                  "4.796035684, 4.818860999, 4.920234086, 5.106332119, 5.50992411, 6.731648024, 9.850997906");
        }
        cell_fall ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00119479, 0.00285504, 0.00682234, 0.0163025, 0.0389561, 0.0930886");
          values ("1.926943316, 1.99699673, 2.117076663, 2.25094543, 2.419743494, 2.681918475, 3.138032957", \
                  "1.936554152, 2.006822016, 2.126947461, 2.261191373, 2.430380179, 2.692822305, 3.149249965", \
                  "1.973570109, 2.043802859, 2.163763383, 2.298064222, 2.467320883, 2.729701445, 3.185869832", \
                  "2.061588945, 2.131976214, 2.251333063, 2.370530321, 2.547624387, 2.818542022, 3.274636887", \
                  "2.359540766, 2.427275159, 2.543286258, 2.669270247, 2.841491957, 3.106736452, 3.556410849", \
                  "3.116331668, 3.179182381, 3.289647256, 3.422375349, 3.585515021, 3.840867766, 4.276495716", \
                  "4.382672284, 4.439256969, 4.546318734, 4.675898358, 4.830113814, 5.081273405, 5.500412284", \
                  "5.55803133, 5.606671746, 5.707519629, 5.830810655, 5.972627081, 6.214479184, 6.609948846");
        }
        rise_transition ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00119479, 0.00285504, 0.00682234, 0.0163025, 0.0389561, 0.0930886");
          values ("0.1319136769, 0.1969584244, 0.3410331114, 0.6888085285, 1.539718852, 3.614143537, 8.544575038", \
                  "0.1319141017, 0.1969312606, 0.3409473945, 0.688753881, 1.539653628, 3.614134741, 8.544582976", \
                  "0.1319117706, 0.1969197635, 0.3410350364, 0.688811514, 1.539566761, 3.614143682, 8.5445759", \
                  "0.1319105722, 0.1969543636, 0.3410381624, 0.6940790349, 1.545601089, 3.61414387, 8.544576086", \
                  "0.1319046065, 0.1969428409, 0.3411314202, 0.6915446681, 1.542589068, 3.614128434, 8.544577348", \
                  "0.131891203, 0.1968888409, 0.3410229504, 0.6888448653, 1.539592386, 3.614143016, 8.544575879", \
                  "0.1318240083, 0.1968221924, 0.3409574096, 0.6887787298, 1.539750705, 3.614169368, 8.544596057", \
                  "0.1317704722, 0.1967637361, 0.3409945993, 0.6888534072, 1.539759889, 3.614137644, 8.544570926");
        }
        fall_transition ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00119479, 0.00285504, 0.00682234, 0.0163025, 0.0389561, 0.0930886");
          values ("0.308671783, 0.3363529612, 0.360942511, 0.3953383054, 0.4430548454, 0.6103318847, 1.183968841", \
                  "0.3086544102, 0.3363440647, 0.3609600049, 0.3953247977, 0.4430607796, 0.6103295557, 1.183975151", \
                  "0.3086669315, 0.3363374831, 0.3609435817, 0.3953406933, 0.4430682613, 0.6103406036, 1.18396888", \
                  "0.3086595666, 0.3363231584, 0.3609185374, 0.3937213075, 0.4421749525, 0.6103573364, 1.183967166", \
                  "0.3086302793, 0.3362871436, 0.3608603324, 0.394473581, 0.4425805337, 0.6103360042, 1.184002535", \
                  "0.3086011476, 0.3362049866, 0.3608071335, 0.3952351493, 0.4430010568, 0.6103388499, 1.183982726", \
                  "0.3088756109, 0.336574262, 0.3612515272, 0.3956773907, 0.4432752262, 0.61049356, 1.183999429", \
                  "0.3087768024, 0.3363875349, 0.3611297817, 0.3957050293, 0.4433581888, 0.610542632, 1.18404541");
        }
        related_pin : "SLEEP_B";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
      }
    }
  }
}
