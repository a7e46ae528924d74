library ("palsub_lpflow__ss_n40C_1v28__n3_early") {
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
      value : 2.558701594e-05;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 2.582378755e-05;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.226843888e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 3.852029806e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.226628192e-05;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.394889091e-05;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.226918508e-05;
      when : "A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.38331724e-05;
      when : "A&SLEEP";
    }
    area : 6.256;
    cell_footprint : "sky130_fd_sc_hd__inputiso1p";
    cell_leakage_power : 5.362926769e-05;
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
          values ("0.1147180944, 0.1299400871, 0.1448016718, 0.1795862597, 0.2137067564, 0.3651580546, 0.7205683786, 1.560753808, 3.581766008", \
                  "0.1257610139, 0.1411102591, 0.1560864838, 0.1911423739, 0.225581066, 0.3783736012, 0.7349958726, 1.575220592, 3.596237496", \
                  "0.154989489, 0.1703214131, 0.1852876262, 0.2204011316, 0.2550293558, 0.408591501, 0.7665303603, 1.606998426, 3.62799021", \
                  "0.2380719814, 0.2542660889, 0.2698992344, 0.3063080521, 0.342106019, 0.5017703277, 0.8616891027, 1.70406921, 3.726296809", \
                  "0.401163331, 0.4182912064, 0.4340975474, 0.4698623266, 0.5042160546, 0.666182712, 1.036641363, 1.924463077, 3.982035793", \
                  "0.7626143478, 0.7843150624, 0.8026486844, 0.8413509945, 0.8768108196, 1.061339296, 1.465120666, 2.422040866, 4.511985175", \
                  "1.1716566, 1.194917034, 1.213857606, 1.252344668, 1.286542435, 1.467948123, 1.89369892, 2.863366704, 5.060966604", \
                  "1.52370581, 1.548401075, 1.568053314, 1.606871064, 1.640501536, 1.821595687, 2.277374644, 3.273040959, 5.564872788");
        }
        cell_fall ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.7066196166, 0.7201299334, 0.7311219598, 0.7519811274, 0.7685122411, 0.8271012565, 0.9244747397, 1.086284554, 1.414883599", \
                  "0.7117129297, 0.7252845937, 0.7362559558, 0.7572651587, 0.7738134067, 0.8325085927, 0.9297230368, 1.091473698, 1.419719001", \
                  "0.7328723455, 0.7463215968, 0.7572610458, 0.7781912238, 0.7947702185, 0.8534974149, 0.9507108825, 1.112604083, 1.440813453", \
                  "0.8305270354, 0.8438238905, 0.8547273294, 0.8756353179, 0.8922726983, 0.9581424084, 1.052124713, 1.210597208, 1.538560468", \
                  "1.149645876, 1.163062454, 1.17417681, 1.195631259, 1.212808573, 1.277501165, 1.373833694, 1.537082346, 1.870044228", \
                  "2.062551847, 2.075123016, 2.085838887, 2.106881712, 2.12398201, 2.182782714, 2.279908743, 2.446502727, 2.779948183", \
                  "3.372942054, 3.387234798, 3.399133336, 3.422198925, 3.44072688, 3.50415247, 3.60554924, 3.778530712, 4.119218026", \
                  "4.686985505, 4.705127002, 4.719779097, 4.747389108, 4.768994046, 4.841014797, 4.948047824, 5.126387165, 5.470071863");
        }
        rise_transition ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.05648489074, 0.07356329713, 0.09055776594, 0.1316085077, 0.1725834818, 0.3698794615, 0.844244105, 1.982954137, 4.719353101", \
                  "0.05650088877, 0.07355350242, 0.0905797756, 0.1315880798, 0.1725830139, 0.36987377, 0.8442466657, 1.982954258, 4.719353206", \
                  "0.05649019659, 0.07353530079, 0.09057351543, 0.131613493, 0.1725843074, 0.3698799455, 0.8442470308, 1.982954379, 4.719353311", \
                  "0.05654461114, 0.07362631965, 0.09063615346, 0.1316394305, 0.1725872413, 0.3724175813, 0.847131884, 1.982955125, 4.719354109", \
                  "0.06034709546, 0.07716189848, 0.09395041687, 0.1340787746, 0.1742633869, 0.3717292057, 0.8462987009, 1.983148078, 4.719357551", \
                  "0.06889515702, 0.08469783541, 0.1006783832, 0.1397575254, 0.1790557253, 0.3744110161, 0.847122055, 1.983379082, 4.719362456", \
                  "0.08965038443, 0.1029665275, 0.1172617723, 0.1533317944, 0.1903972295, 0.3800404425, 0.8527601383, 1.98624335, 4.719929412", \
                  "0.114111984, 0.1243214424, 0.136120781, 0.1680994969, 0.2022085671, 0.3855787748, 0.8567119689, 1.988755692, 4.72141845");
        }
        fall_transition ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.09502675902, 0.1000239596, 0.1044274185, 0.1135184354, 0.1213892279, 0.1549556574, 0.2133756102, 0.3509136982, 0.664590175", \
                  "0.09502579899, 0.1000543681, 0.1044154768, 0.1135357432, 0.121390504, 0.154954381, 0.2133771331, 0.3509245728, 0.664601648", \
                  "0.09502828412, 0.1000510522, 0.1044154803, 0.1135602227, 0.1213929967, 0.1549580069, 0.2133777869, 0.3509220272, 0.6646029356", \
                  "0.0950321521, 0.1000838712, 0.1044780925, 0.1135709013, 0.1214066332, 0.1558912489, 0.214030154, 0.3509261371, 0.6646169102", \
                  "0.09515224703, 0.1001895483, 0.104608301, 0.1137329538, 0.1216085402, 0.1556924347, 0.2139028256, 0.3511228067, 0.6647493021", \
                  "0.09533326652, 0.1004802491, 0.1049133399, 0.1141516912, 0.1220701835, 0.155690832, 0.2139881047, 0.3513794969, 0.6648884145", \
                  "0.1096268387, 0.1147229231, 0.1191868006, 0.1287552308, 0.1369391497, 0.1702038806, 0.2252669219, 0.3565091135, 0.6666858813", \
                  "0.1390092558, 0.143106881, 0.146997444, 0.1553030582, 0.1626396947, 0.1916354668, 0.2391823197, 0.3624371587, 0.668480199");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1145231774, 0.129922962, 0.1448548644, 0.1797047814, 0.2139092592, 0.3660158788, 0.7214956886, 1.562971016, 3.584494926", \
                  "0.1256645536, 0.1411321769, 0.1561797802, 0.1912830797, 0.2257526724, 0.3789629266, 0.7355008282, 1.57698053, 3.598561088", \
                  "0.1547750997, 0.1702886288, 0.1853766659, 0.2205412865, 0.2551721364, 0.4090143566, 0.7666370817, 1.608184748, 3.629772829", \
                  "0.2385461853, 0.254858485, 0.2705435721, 0.3069811723, 0.3427312618, 0.5041420961, 0.8634854947, 1.704791225, 3.72737489", \
                  "0.4018575763, 0.419187594, 0.4350964954, 0.4709926014, 0.505332449, 0.6689599865, 1.038809578, 1.925151355, 3.980465469", \
                  "0.7635898835, 0.785718584, 0.8042911842, 0.8433816096, 0.8790186539, 1.065011487, 1.468753874, 2.424671858, 4.510056145", \
                  "1.167717074, 1.19136179, 1.210535619, 1.249340431, 1.283670816, 1.466832178, 1.894670863, 2.865819373, 5.059438337", \
                  "1.51479091, 1.539777534, 1.55958396, 1.598596265, 1.632317286, 1.815610557, 2.275764286, 3.275827468, 5.56470413");
        }
        cell_fall ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.7294990847, 0.7431240753, 0.7541669436, 0.7751420027, 0.7917111116, 0.8506535061, 0.9498818943, 1.11401624, 1.445080278", \
                  "0.739340119, 0.7529481118, 0.7640254915, 0.7850483558, 0.8017115458, 0.8607047832, 0.9596459362, 1.123534294, 1.453933433", \
                  "0.7668352961, 0.7803733519, 0.7913603558, 0.8123714986, 0.8289934633, 0.887987485, 0.9868364226, 1.150722288, 1.480805455", \
                  "0.8757198087, 0.8890871273, 0.9000402954, 0.9210315644, 0.9377321881, 1.004686464, 1.099655109, 1.259399178, 1.589389426", \
                  "1.208797271, 1.222325575, 1.233519346, 1.255094565, 1.272358814, 1.337948124, 1.435056642, 1.599249853, 1.933836971", \
                  "2.125963607, 2.138829157, 2.149731282, 2.171099411, 2.188403546, 2.24788327, 2.345544736, 2.512693266, 2.847443743", \
                  "3.415419718, 3.429729453, 3.441642529, 3.464701667, 3.483199315, 3.546719147, 3.648437392, 3.821450317, 4.163983131", \
                  "4.70530727, 4.722296438, 4.7361, 4.762240242, 4.78283909, 4.852504476, 4.958582701, 5.136282186, 5.483102344");
        }
        rise_transition ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.05678616106, 0.07392644922, 0.0910152226, 0.1320423492, 0.1730772588, 0.3704341508, 0.8448010458, 1.983505818, 4.719857958", \
                  "0.05681069327, 0.07391468607, 0.09096366416, 0.1320487956, 0.1730771962, 0.3704216554, 0.8447979754, 1.983504832, 4.719857854", \
                  "0.0567670606, 0.07388453815, 0.09096276751, 0.1320385475, 0.1730662677, 0.370427106, 0.8447897821, 1.983503847, 4.719857749", \
                  "0.05673539231, 0.07384376735, 0.09088900197, 0.131976629, 0.1730206155, 0.3730190112, 0.8477585602, 1.983497078, 4.719855121", \
                  "0.06021491732, 0.07706174384, 0.09388271917, 0.1341586354, 0.1744531104, 0.3722037116, 0.8468616471, 1.983712007, 4.719861717", \
                  "0.06822987204, 0.08416649567, 0.1002890376, 0.1396008872, 0.1790857191, 0.3746464236, 0.8474754538, 1.983971573, 4.719882934", \
                  "0.08728226036, 0.1010564801, 0.1155358399, 0.1520998209, 0.1894009622, 0.3800193681, 0.8528058636, 1.986737997, 4.720506427", \
                  "0.1094233242, 0.1203376418, 0.1326290262, 0.1653595114, 0.2000879102, 0.38517685, 0.8566347681, 1.989207604, 4.721914478");
        }
        fall_transition ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.09502699138, 0.1000788318, 0.1044584775, 0.1135620464, 0.1213886215, 0.1549421083, 0.2133692348, 0.3509018593, 0.6645983964", \
                  "0.09503719253, 0.1000480982, 0.1044251339, 0.1135443981, 0.1213967786, 0.1549614822, 0.2133660147, 0.3509079725, 0.6646043793", \
                  "0.09502869805, 0.1000367889, 0.10443353, 0.1135332435, 0.121395658, 0.1549614808, 0.2133686413, 0.3509131386, 0.6646088009", \
                  "0.0950328538, 0.100066199, 0.1044330026, 0.1135665995, 0.1214094099, 0.1558999212, 0.2140117739, 0.3509216315, 0.6646158916", \
                  "0.09507050174, 0.1001246062, 0.1045434675, 0.1136824159, 0.1215521799, 0.1555929137, 0.2138391503, 0.3511170255, 0.6647462845", \
                  "0.09519527229, 0.1002686375, 0.1047289835, 0.1139009372, 0.1218173754, 0.1554510223, 0.2137859035, 0.3513448544, 0.6648752898", \
                  "0.1018973763, 0.1069814704, 0.111389339, 0.1207276744, 0.1287172562, 0.1625602987, 0.2197292975, 0.355099094, 0.6662881642", \
                  "0.1156404088, 0.1202752428, 0.1244282657, 0.1331513528, 0.1407671578, 0.1729416483, 0.2268270106, 0.3588398604, 0.66750855");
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
      value : 6.40523727e-05;
      when : "!D&SLEEP_B&!Q";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 8.320075129e-05;
      when : "!D&SLEEP_B&!Q";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 6.39402052e-05;
      when : "!D&!SLEEP_B&!Q";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 8.324889712e-05;
      when : "!D&!SLEEP_B&!Q";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 6.40212494e-05;
      when : "D&!SLEEP_B&!Q";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 8.319503668e-05;
      when : "D&!SLEEP_B&!Q";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 3.81305216e-05;
      when : "D&SLEEP_B&Q";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 0.0001139278993;
      when : "D&SLEEP_B&Q";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 3.813349617e-05;
      when : "D&!SLEEP_B&Q";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 0.0001140497966;
      when : "D&!SLEEP_B&Q";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 3.813339724e-05;
      when : "!D&!SLEEP_B&Q";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 0.000114079758;
      when : "!D&!SLEEP_B&Q";
    }
    area : 13.7632;
    cell_footprint : "sky130_fd_sc_hd__inputisolatch";
    cell_leakage_power : 0.0001496855635;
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
      max_capacitance : 0.0930886;
      max_transition : 6.467834;
      power_down_function : "(!VPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        cell_rise ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00119479, 0.00285504, 0.00682234, 0.0163025, 0.0389561, 0.0930886");
          values ("0.2819927708, 0.3205986513, 0.4016737505, 0.5729076728, 0.9353521313, 1.78567969, 3.788281795", \
                  "0.2920998619, 0.3308501883, 0.4121176443, 0.5840561426, 0.9471125358, 1.799142148, 3.802223992", \
                  "0.3182596091, 0.3573606642, 0.4390359363, 0.6119260183, 0.9752431658, 1.82869406, 3.831925683", \
                  "0.3857541515, 0.4259069522, 0.5085095091, 0.6847780052, 1.050257434, 1.912311173, 3.917752038", \
                  "0.5565089498, 0.5974980424, 0.6785321372, 0.8555350727, 1.233727199, 2.13330664, 4.179755403", \
                  "1.011929997, 1.060472194, 1.147071237, 1.340247841, 1.75414861, 2.715805446, 4.804299826", \
                  "1.523826468, 1.576140306, 1.664141987, 1.857208479, 2.294401639, 3.262206083, 5.460931846", \
                  "1.971549607, 2.027141608, 2.117287074, 2.3129848, 2.781117875, 3.771957346, 6.073203099");
        }
        cell_fall ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00119479, 0.00285504, 0.00682234, 0.0163025, 0.0389561, 0.0930886");
          values ("1.036570103, 1.077407536, 1.144171179, 1.246629057, 1.380482191, 1.57457007, 1.921173683", \
                  "1.05025196, 1.091057625, 1.157917228, 1.260361014, 1.394098366, 1.588113793, 1.934515373", \
                  "1.083472076, 1.124210256, 1.191127286, 1.29382415, 1.42778987, 1.622070006, 1.968723334", \
                  "1.195176894, 1.235660384, 1.302848802, 1.40219502, 1.537875625, 1.734397223, 2.081437901", \
                  "1.541294073, 1.582285951, 1.651588432, 1.754083718, 1.890178947, 2.088243425, 2.4374434", \
                  "2.449448825, 2.488103059, 2.556760496, 2.661873096, 2.796230846, 2.993744407, 3.342077411", \
                  "3.776387115, 3.815625934, 3.886383876, 3.99489312, 4.131602282, 4.33354126, 4.685253204", \
                  "5.122468928, 5.162132015, 5.23423124, 5.343893781, 5.479868319, 5.682370646, 6.03125847");
        }
        rise_transition ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00119479, 0.00285504, 0.00682234, 0.0163025, 0.0389561, 0.0930886");
          values ("0.07605821043, 0.1151278934, 0.2015138435, 0.39178988, 0.8613270437, 1.987462663, 4.694386186", \
                  "0.07605987169, 0.1151301024, 0.2015142384, 0.3917888455, 0.861323313, 1.987461216, 4.694386654", \
                  "0.0760594269, 0.115133319, 0.2015144775, 0.3917897201, 0.8613180684, 1.987462771, 4.694386372", \
                  "0.07606353837, 0.1151243689, 0.2015240394, 0.3893516221, 0.8586257417, 1.98746369, 4.694387948", \
                  "0.07706708127, 0.1161582711, 0.2024770286, 0.3912886695, 0.8606839651, 1.987509959, 4.69440097", \
                  "0.08464778724, 0.1236199806, 0.2086287467, 0.3957407683, 0.8632634485, 1.987617757, 4.694440991", \
                  "0.09620554469, 0.1361091455, 0.2214038602, 0.4045942178, 0.8694948543, 1.989062103, 4.694837912", \
                  "0.1073990217, 0.1477940198, 0.2327919516, 0.4119090003, 0.8736068874, 1.990606148, 4.695571717");
        }
        fall_transition ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00119479, 0.00285504, 0.00682234, 0.0163025, 0.0389561, 0.0930886");
          values ("0.1232252273, 0.1510007916, 0.1825137089, 0.2175822627, 0.2717363545, 0.4177749002, 0.6941204973", \
                  "0.123218799, 0.1510024874, 0.1825075795, 0.217582285, 0.271734018, 0.4177863948, 0.6941177836", \
                  "0.1232314535, 0.1510054836, 0.1825172097, 0.2175768745, 0.2717273325, 0.4177727704, 0.6941189121", \
                  "0.1232445561, 0.1510183675, 0.182525332, 0.2168333263, 0.2712395332, 0.4177587882, 0.6941451754", \
                  "0.1232870909, 0.1510639521, 0.1825823974, 0.2172681312, 0.2715200532, 0.4177959203, 0.6943212466", \
                  "0.123333298, 0.1511136492, 0.1826941649, 0.2178461723, 0.271904636, 0.4178417937, 0.6944986694", \
                  "0.1250544662, 0.1527038709, 0.1840049318, 0.218737221, 0.2725117124, 0.4181145495, 0.6948565079", \
                  "0.1263459296, 0.1538608055, 0.1849676643, 0.2193751934, 0.2729460113, 0.4183362103, 0.6951244595");
        }
        related_pin : "D";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00119479, 0.00285504, 0.00682234, 0.0163025, 0.0389561, 0.0930886");
          values ("0.5128688429, 0.5534702098, 0.6376824593, 0.8154181482, 1.179818864, 2.040881215, 4.045187687", \
                  "0.5248769583, 0.5654448408, 0.6497280683, 0.8275961896, 1.1921331, 2.053834325, 4.058392795", \
                  "0.554830778, 0.5954920799, 0.6799657771, 0.8580729473, 1.222236512, 2.084093699, 4.088355612", \
                  "0.6426415115, 0.6836467261, 0.7687008623, 0.9442818589, 1.309588203, 2.177243996, 4.181850128", \
                  "0.7836540033, 0.8256320627, 0.9087146026, 1.087383585, 1.468022736, 2.371012459, 4.412555457", \
                  "1.142392036, 1.189602966, 1.275272269, 1.469217914, 1.882945565, 2.840533135, 4.920974053", \
                  "1.488214255, 1.53544899, 1.616867021, 1.805564489, 2.241504488, 3.203993148, 5.39225266", \
                  "1.789121364, 1.837464921, 1.917686718, 2.107518209, 2.573692164, 3.558616168, 5.842027211");
        }
        cell_fall ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00119479, 0.00285504, 0.00682234, 0.0163025, 0.0389561, 0.0930886");
          values ("0.978285056, 1.019192828, 1.086170764, 1.188498795, 1.320001535, 1.511548264, 1.853843487", \
                  "0.9932188471, 1.03415313, 1.101269063, 1.203581605, 1.335069693, 1.526612924, 1.86895491", \
                  "1.022555035, 1.063437536, 1.130632841, 1.233118533, 1.364834445, 1.55661489, 1.89930995", \
                  "1.107840009, 1.14866235, 1.216143548, 1.31769125, 1.450218462, 1.64305629, 1.986633831", \
                  "1.280351479, 1.323012915, 1.392462993, 1.494323554, 1.627928836, 1.821504704, 2.16938882", \
                  "1.707544966, 1.753055059, 1.825496799, 1.92958398, 2.067433188, 2.264921714, 2.622915543", \
                  "2.067167536, 2.115155497, 2.188201043, 2.291689483, 2.431726582, 2.627826104, 2.988862014", \
                  "2.398338873, 2.449435121, 2.524523775, 2.629624809, 2.774204887, 2.972940165, 3.34261925");
        }
        rise_transition ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00119479, 0.00285504, 0.00682234, 0.0163025, 0.0389561, 0.0930886");
          values ("0.07608872685, 0.1149747299, 0.2014752557, 0.3918336512, 0.861170493, 1.987456357, 4.694383377", \
                  "0.07609031275, 0.114959578, 0.2014235368, 0.3918025157, 0.8611339812, 1.987451621, 4.694387975", \
                  "0.07609030908, 0.1149535714, 0.201474234, 0.3918352518, 0.8610853644, 1.987456638, 4.694384325", \
                  "0.07609219102, 0.1149752092, 0.2014743131, 0.3893808083, 0.8584725233, 1.9874572, 4.694383829", \
                  "0.07609142551, 0.1149708504, 0.2015306207, 0.390662189, 0.8597808564, 1.987455792, 4.694389532", \
                  "0.07608636907, 0.1149416936, 0.2014677533, 0.3918484143, 0.8610964799, 1.98747089, 4.694393736", \
                  "0.07608966088, 0.114925739, 0.2013981444, 0.3918060689, 0.8611824058, 1.987497243, 4.694417054", \
                  "0.07608373009, 0.1149052328, 0.2014017721, 0.3918457432, 0.8611859856, 1.98748684, 4.694410509");
        }
        fall_transition ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00119479, 0.00285504, 0.00682234, 0.0163025, 0.0389561, 0.0930886");
          values ("0.1233977404, 0.1511330143, 0.1822870464, 0.2172160766, 0.2717093807, 0.4177700731, 0.6941130788", \
                  "0.1233937123, 0.1511316527, 0.1822979307, 0.2172086227, 0.2717119827, 0.4177653515, 0.6941222988", \
                  "0.1234016352, 0.1511313312, 0.1822916856, 0.2172173243, 0.2717155338, 0.4177697862, 0.6941241422", \
                  "0.1234045235, 0.1511317469, 0.1822869516, 0.2164853586, 0.2712631601, 0.4177706909, 0.6941338887", \
                  "0.1234292108, 0.1511551192, 0.1822992105, 0.2168734923, 0.2714896493, 0.4177365047, 0.6942077205", \
                  "0.1234539642, 0.1511577478, 0.1823139951, 0.2172666412, 0.2717252644, 0.4177188682, 0.6942492045", \
                  "0.1237238752, 0.1514571196, 0.182623747, 0.2175919883, 0.2719906464, 0.4179655541, 0.6941689074", \
                  "0.1237794287, 0.1514522764, 0.1826127898, 0.2176560344, 0.2720992979, 0.4180827781, 0.6941423793");
        }
        related_pin : "SLEEP_B";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
      }
    }
  }
}
