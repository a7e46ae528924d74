library ("palsub_lpflow__ss_n40C_1v28__n3_early") {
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
        cell_rise ("del_1_8_9") {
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
        cell_fall ("del_1_8_9") {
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
        rise_transition ("del_1_8_9") {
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
        fall_transition ("del_1_8_9") {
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
        cell_rise ("del_1_8_9") {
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
        cell_fall ("del_1_8_9") {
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
        rise_transition ("del_1_8_9") {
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
        fall_transition ("del_1_8_9") {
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
}
