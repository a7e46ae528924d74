library ("palsub_lpflow__ss_n40C_1v28__n3") {
  technology ("cmos");
  comment : "palsub run of configuration ci, revision dd968fc, seeds 1001,1002";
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
  lu_table_template ("del_1_8_9") {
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
        cell_rise ("del_1_8_9") {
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
        cell_fall ("del_1_8_9") {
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
        rise_transition ("del_1_8_9") {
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
        fall_transition ("del_1_8_9") {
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
        cell_rise ("del_1_8_9") {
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
        cell_fall ("del_1_8_9") {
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
        rise_transition ("del_1_8_9") {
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
        fall_transition ("del_1_8_9") {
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
}
