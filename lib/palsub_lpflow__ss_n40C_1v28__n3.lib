library ("palsub_lpflow__ss_n40C_1v28__n3") {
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
      max_capacitance : 0.07008835012;
      max_transition : 6.467834;
      power_down_function : "(!VPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        cell_rise ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.200507234, 0.2241073466, 0.247500729, 0.3028177053, 0.3571665224, 0.6258997961, 1.269110983, 2.824644776, 6.557948586", \
                  "0.2128882669, 0.236320038, 0.2595131211, 0.314386143, 0.3683709162, 0.6358739426, 1.277730689, 2.832792824, 6.56539105", \
                  "0.2541680428, 0.2770649505, 0.2997478479, 0.3536586274, 0.4069449259, 0.673244095, 1.315299566, 2.871665126, 6.604232513", \
                  "0.3741897951, 0.3953705807, 0.4166475476, 0.4678014764, 0.5187851282, 0.7714834747, 1.410604058, 2.970152401, 6.702488421", \
                  "0.7602977011, 0.7796859685, 0.8002714126, 0.8519000559, 0.9043491962, 1.151806585, 1.775122087, 3.263605652, 6.940429137", \
                  "1.742578598, 1.752235643, 1.767238063, 1.811234379, 1.860190383, 2.063546613, 2.624158843, 3.996339001, 7.620142197", \
                  "3.087651149, 3.094201295, 3.107647257, 3.150339177, 3.199715993, 3.392170489, 3.886859218, 5.220210486, 8.665844144", \
                  "4.370290531, 4.376787052, 4.390565909, 4.433934242, 4.483990686, 4.664116667, 5.068433577, 6.331477011, 9.60716354");
        }
        cell_fall ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("1.353489344, 1.373877922, 1.391178458, 1.425302211, 1.452838464, 1.541492737, 1.666660255, 1.894341052, 2.354120474", \
                  "1.342254257, 1.362756372, 1.380271032, 1.414536034, 1.442131621, 1.53113488, 1.656895528, 1.884805926, 2.345579869", \
                  "1.361764538, 1.382182365, 1.399510653, 1.433460846, 1.460923024, 1.549758685, 1.675535158, 1.903195896, 2.364358963", \
                  "1.457721979, 1.478302525, 1.495624655, 1.529373379, 1.556582412, 1.641176449, 1.769502833, 1.999147615, 2.460144711", \
                  "1.769652332, 1.790096912, 1.807089952, 1.839915874, 1.866190624, 1.950589313, 2.077674162, 2.302414705, 2.757763022", \
                  "2.782746005, 2.80431387, 2.821711524, 2.854944483, 2.881119728, 2.969530869, 3.099137121, 3.322912892, 3.779830511", \
                  "4.304623414, 4.323685514, 4.339508056, 4.369783852, 4.393980126, 4.476203436, 4.601299209, 4.817438681, 5.264998558", \
                  "5.787784852, 5.80635674, 5.821928875, 5.852157821, 5.876209718, 5.957210969, 6.082535193, 6.29516373, 6.739835531");
        }
        rise_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1030889914, 0.1350040004, 0.1670174788, 0.2438901082, 0.3209458469, 0.6909224747, 1.579493561, 3.715702815, 8.846905976", \
                  "0.1030426318, 0.1350035961, 0.1669562394, 0.2438358983, 0.3208991662, 0.6908805742, 1.579450938, 3.715696665, 8.846905827", \
                  "0.1030873932, 0.1349113643, 0.1668297584, 0.2437507559, 0.3209460279, 0.6909224103, 1.579439808, 3.715702847, 8.846905678", \
                  "0.1030773295, 0.1349211465, 0.1668873146, 0.2438439536, 0.3209449502, 0.6818321659, 1.569225903, 3.715703198, 8.846905127", \
                  "0.10394752, 0.1354936402, 0.1673013031, 0.2437679562, 0.3209714234, 0.6858028212, 1.572802521, 3.715634397, 8.846918907", \
                  "0.1121604565, 0.1425289536, 0.1734663033, 0.2494114621, 0.3268470052, 0.695121483, 1.579770989, 3.715549156, 8.846905279", \
                  "0.1223485063, 0.151029482, 0.1802589764, 0.2533020208, 0.3295902789, 0.6982333519, 1.581060395, 3.717183279, 8.845803038", \
                  "0.1405529929, 0.1681445986, 0.1956948304, 0.2653515244, 0.3393679686, 0.7040247099, 1.582766993, 3.7197232, 8.847291366");
        }
        fall_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1803589633, 0.1858306535, 0.1912497218, 0.2034431176, 0.2144331568, 0.2544805688, 0.3508625715, 0.5778611786, 1.228956873", \
                  "0.1803858665, 0.1858557073, 0.1913181226, 0.2035092312, 0.2145123019, 0.2545231001, 0.3509264139, 0.5778392883, 1.228952109", \
                  "0.1803594551, 0.1859905906, 0.1912953321, 0.2035036352, 0.2144351603, 0.2544967882, 0.3509238642, 0.5778592596, 1.228945695", \
                  "0.1803597979, 0.1858023639, 0.1912522332, 0.2034423395, 0.2144367046, 0.2539905486, 0.3505765769, 0.5778488239, 1.22894364", \
                  "0.1801977839, 0.1855797747, 0.1910555249, 0.2031482055, 0.2140859128, 0.2540239075, 0.3505696053, 0.5778587958, 1.228993462", \
                  "0.1802029757, 0.1856023366, 0.1912173564, 0.2032850986, 0.2143643068, 0.2546520788, 0.3508650644, 0.5779138641, 1.228885881", \
                  "0.156751651, 0.1630112977, 0.1686093714, 0.1809930783, 0.1916947886, 0.2348969938, 0.3352682954, 0.5728028791, 1.227264217", \
                  "0.1685501694, 0.1742072125, 0.1791397048, 0.1897568778, 0.1993862524, 0.2390782938, 0.3362332551, 0.5743651516, 1.227660756");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.2048483809, 0.2283389049, 0.2516233044, 0.306718254, 0.3608761118, 0.6291909764, 1.2726674, 2.829010561, 6.562937233", \
                  "0.2164259314, 0.2398083553, 0.2629273938, 0.3176069712, 0.3714277936, 0.6385041639, 1.280347917, 2.836342815, 6.56971529", \
                  "0.2568240053, 0.2797766819, 0.3024942742, 0.3563137712, 0.4094729812, 0.6755037194, 1.317116892, 2.874286379, 6.607677378", \
                  "0.3734054838, 0.3949712028, 0.4163246554, 0.4675980204, 0.5185297711, 0.7730988642, 1.411483319, 2.97059109, 6.703505605", \
                  "0.7487493247, 0.768436189, 0.7891057676, 0.8403699906, 0.8921464651, 1.139357812, 1.760223834, 3.245302867, 6.922718436", \
                  "1.693548166, 1.704098589, 1.719341933, 1.763071235, 1.811167704, 2.014697878, 2.579788795, 3.954217097, 7.585109599", \
                  "2.986248018, 2.993885185, 3.007676078, 3.050157453, 3.098604125, 3.291507335, 3.793909143, 5.120737987, 8.571345762", \
                  "4.215706, 4.223016554, 4.236925682, 4.279730354, 4.328654459, 4.509053745, 4.925948263, 6.179830142, 9.468425677");
        }
        cell_fall ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("1.37462739, 1.39525953, 1.41269907, 1.446748997, 1.474332878, 1.563445968, 1.691836264, 1.922758434, 2.385045284", \
                  "1.370295404, 1.391070573, 1.408646403, 1.442889146, 1.470424364, 1.559815113, 1.688740531, 1.919829863, 2.383336716", \
                  "1.399051775, 1.419720513, 1.437151387, 1.471133882, 1.498537678, 1.587756857, 1.716748136, 1.947622226, 2.411822178", \
                  "1.504929928, 1.525730148, 1.543135837, 1.576885626, 1.604009641, 1.689081871, 1.820362619, 2.052745801, 2.517202296", \
                  "1.831984984, 1.852518629, 1.869495965, 1.902199499, 1.928389302, 2.012912298, 2.142439584, 2.36924158, 2.827769116", \
                  "2.841314739, 2.862584677, 2.879854831, 2.912720426, 2.938640627, 3.026426482, 3.158168752, 3.383499197, 3.844359853", \
                  "4.350463565, 4.369980661, 4.386055671, 4.416706485, 4.441108065, 4.523981417, 4.651120438, 4.868964553, 5.31890283", \
                  "5.825507312, 5.844276971, 5.859948158, 5.889972562, 5.913934905, 5.994707602, 6.119960358, 6.333291477, 6.777716336");
        }
        rise_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1036089501, 0.1355734229, 0.1675940956, 0.2445319215, 0.3216130112, 0.6916389695, 1.580084715, 3.716381618, 8.84751304", \
                  "0.1035919814, 0.1355488267, 0.1675280155, 0.244489098, 0.3215616521, 0.6915966616, 1.580070718, 3.716418547, 8.847518217", \
                  "0.1035913056, 0.1355038879, 0.167466161, 0.244420682, 0.3216067431, 0.6916346299, 1.580104628, 3.716380123, 8.84751243", \
                  "0.1035263153, 0.1354777601, 0.1674727485, 0.2444910165, 0.3215739397, 0.6825544426, 1.569935824, 3.71637468, 8.847509846", \
                  "0.104208179, 0.1358256909, 0.1675968299, 0.244186559, 0.321554641, 0.6864308023, 1.573520125, 3.716255004, 8.847519071", \
                  "0.1120340055, 0.1425953255, 0.1736581129, 0.2497428319, 0.3272152014, 0.6957353394, 1.580211561, 3.716220269, 8.847522814", \
                  "0.1212160784, 0.1502064186, 0.1797387055, 0.2535188807, 0.3302655996, 0.6991459522, 1.58192945, 3.717833398, 8.846665304", \
                  "0.1379207591, 0.1657123892, 0.1937180114, 0.2644358917, 0.3391890724, 0.7045527406, 1.584233302, 3.720408797, 8.848081254");
        }
        fall_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.180359105, 0.1858463214, 0.191293386, 0.2034398916, 0.2144338392, 0.254483533, 0.3507599329, 0.5778514212, 1.22893557", \
                  "0.1804137626, 0.1860219811, 0.1912783083, 0.2034815442, 0.2145057825, 0.254483848, 0.3508654692, 0.5778364077, 1.228930681", \
                  "0.1803595865, 0.1859378204, 0.1914057776, 0.2034160135, 0.2144347546, 0.2544968227, 0.3509108708, 0.577853636, 1.228929642", \
                  "0.1803604999, 0.1858042312, 0.1912459554, 0.2034443931, 0.2144375632, 0.2539967784, 0.3506085493, 0.5778497921, 1.228934362", \
                  "0.1802455396, 0.1856665574, 0.1911515499, 0.2031116689, 0.2141189, 0.2542564673, 0.3506585842, 0.5778486155, 1.228985276", \
                  "0.1802910253, 0.1857930264, 0.191293059, 0.2034357936, 0.2143870498, 0.2545826074, 0.3509288316, 0.5778833126, 1.228888546", \
                  "0.1701761641, 0.1761800546, 0.1817735552, 0.1941575933, 0.2051724114, 0.2465159088, 0.3441403183, 0.5748006612, 1.227785649", \
                  "0.179196134, 0.184811486, 0.1899078113, 0.2014815599, 0.2116939294, 0.2504747388, 0.3455325344, 0.5753664981, 1.227835016");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
