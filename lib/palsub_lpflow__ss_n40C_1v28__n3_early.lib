library ("palsub_lpflow__ss_n40C_1v28__n3_early") {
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
          values ("0.1147326053, 0.1299539493, 0.1448152561, 0.1795995496, 0.2137198213, 0.3651656133, 0.7205790782, 1.560767851, 3.581798484", \
                  "0.1257475491, 0.1410980063, 0.1560749822, 0.1911321572, 0.2255719738, 0.3783621035, 0.7349880157, 1.575234782, 3.596273116", \
                  "0.1549367039, 0.170273671, 0.1852429425, 0.2203612639, 0.2549932091, 0.4085582124, 0.7665025909, 1.60701292, 3.628029184", \
                  "0.2379704323, 0.2541762645, 0.2698167348, 0.306236872, 0.3420428067, 0.5017118967, 0.8616442403, 1.704090216, 3.726335675", \
                  "0.4010265227, 0.4181667636, 0.4339806757, 0.4697562786, 0.5041165099, 0.6660738012, 1.036542976, 1.924412409, 3.982051594", \
                  "0.7624194981, 0.7841254676, 0.8024618366, 0.8411667221, 0.8766266232, 1.061115865, 1.464918841, 2.421883476, 4.511973922", \
                  "1.171378423, 1.194644534, 1.213588177, 1.252078435, 1.286276766, 1.467667514, 1.893437771, 2.863124325, 5.060856623", \
                  "1.523360405, 1.548060544, 1.56771535, 1.606535601, 1.640166259, 1.821268415, 2.277060379, 3.272725685, 5.564688299");
        }
        cell_fall ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.7066069788, 0.7201172233, 0.7311091675, 0.751968147, 0.7684990928, 0.8270979835, 0.9246227315, 1.086636671, 1.41478906", \
                  "0.7114897778, 0.7250667987, 0.7360412043, 0.7570543154, 0.7736046175, 0.832314197, 0.9297678511, 1.091833872, 1.419615894", \
                  "0.7324259443, 0.7458866042, 0.7568325958, 0.7777713703, 0.7943549793, 0.8531022439, 0.9506503547, 1.112977729, 1.440700447", \
                  "0.8300195367, 0.8432997987, 0.8541908941, 0.8750769735, 0.8916979291, 0.9575021934, 1.051727871, 1.210492982, 1.538463354", \
                  "1.149110897, 1.162512561, 1.173615975, 1.195051263, 1.212214371, 1.276854185, 1.373257111, 1.536570607, 1.869332536", \
                  "2.061892641, 2.074449675, 2.085155464, 2.106181124, 2.12326901, 2.182030367, 2.278854982, 2.445084485, 2.778007974", \
                  "3.371685233, 3.385982391, 3.397882879, 3.420949823, 3.439477442, 3.502893588, 3.604038474, 3.776721685, 4.116821677", \
                  "4.685091531, 4.703260878, 4.717930085, 4.745564776, 4.767184573, 4.839233733, 4.946101405, 5.124240079, 5.46726702");
        }
        rise_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.05654007286, 0.07361754703, 0.09061046478, 0.1316535907, 0.172615771, 0.3698988199, 0.8442781289, 1.983010185, 4.71948395", \
                  "0.05655476391, 0.07360756018, 0.09063348841, 0.1316373576, 0.1726231535, 0.3698949647, 0.8442837883, 1.983015016, 4.719487301", \
                  "0.05654273921, 0.0735891603, 0.09062822563, 0.1316669831, 0.1726322982, 0.3699029773, 0.844287252, 1.983019846, 4.719490651", \
                  "0.05657377935, 0.073662942, 0.09068015128, 0.1317009059, 0.1726657726, 0.3724542549, 0.8471895019, 1.983029599, 4.71950238", \
                  "0.06036882699, 0.0771881359, 0.09398113763, 0.1341199249, 0.1743145977, 0.3718355962, 0.8464530595, 1.983303938, 4.719554046", \
                  "0.06890923903, 0.08471330783, 0.1006953545, 0.1397780489, 0.1790794937, 0.3745884753, 0.8473734663, 1.98361635, 4.719607174", \
                  "0.08967032575, 0.1029859593, 0.117281334, 0.1533522041, 0.1904184036, 0.3801426394, 0.8529898074, 1.986779115, 4.720402562", \
                  "0.1141385884, 0.1243453502, 0.1361433474, 0.1681205007, 0.2022284695, 0.3856355246, 0.8569287356, 1.989469404, 4.722027408");
        }
        fall_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.09505263537, 0.1000590714, 0.1044694167, 0.1135730282, 0.1214538147, 0.1550908016, 0.2138791438, 0.3522646298, 0.666027954", \
                  "0.09505594509, 0.1000941255, 0.1044624012, 0.1135958634, 0.1214611019, 0.1550963929, 0.2138896167, 0.3522894152, 0.6660236268", \
                  "0.09506270132, 0.1000954431, 0.1044673358, 0.1136258765, 0.1214696069, 0.1551068912, 0.2138992189, 0.3523007289, 0.6660090925", \
                  "0.09508914748, 0.1001496789, 0.1045507108, 0.113656402, 0.1215025899, 0.1560662126, 0.2145671115, 0.3522937527, 0.6659817756", \
                  "0.09520958231, 0.1002596137, 0.1046880321, 0.1138306467, 0.1217206433, 0.1558472064, 0.2143398282, 0.3522088311, 0.6659221062", \
                  "0.09539097925, 0.1005547183, 0.1050003469, 0.1142618597, 0.1221987618, 0.1558256358, 0.2143256528, 0.3521839777, 0.6658691461", \
                  "0.1097473269, 0.114854069, 0.1193264619, 0.1289117799, 0.1371095703, 0.1703982034, 0.2255244809, 0.3569173147, 0.6672612511", \
                  "0.1392028006, 0.1433046437, 0.1471995907, 0.1555150125, 0.162860564, 0.1918856528, 0.2393941685, 0.3626060863, 0.6688143328");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.114534115, 0.1299342607, 0.1448666582, 0.1797178779, 0.2139236619, 0.3660215544, 0.7215054745, 1.562989178, 3.584530072", \
                  "0.1256350311, 0.1411047653, 0.1561535754, 0.1912587716, 0.2257299533, 0.3789372012, 0.7354802249, 1.576999233, 3.59859697", \
                  "0.1546876119, 0.1702076839, 0.1852993773, 0.2204691703, 0.2551036032, 0.4089524863, 0.7665837338, 1.608204206, 3.629809626", \
                  "0.2384266553, 0.2547507089, 0.2704429044, 0.3068909526, 0.3426479456, 0.5040600441, 0.8634170086, 1.704798275, 3.727406573", \
                  "0.4016793422, 0.4190203098, 0.4349354275, 0.4708391859, 0.5051824426, 0.668804495, 1.038666475, 1.925068445, 3.98045629", \
                  "0.7632951599, 0.7854237442, 0.8039949768, 0.843080049, 0.8787104732, 1.064689732, 1.46846571, 2.424452992, 4.50999701", \
                  "1.16732059, 1.190958904, 1.210127322, 1.248920751, 1.283240742, 1.46639506, 1.894263988, 2.865442558, 5.059187724", \
                  "1.514318344, 1.539290719, 1.559086637, 1.598079802, 1.631785485, 1.815073937, 2.275250506, 3.275316574, 5.564308157");
        }
        cell_fall ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.7294512097, 0.7430769151, 0.7541201433, 0.7750955791, 0.7916648091, 0.8506017552, 0.950001885, 1.114365501, 1.444989057", \
                  "0.7391293548, 0.7527421242, 0.7638221787, 0.7848484737, 0.8015134078, 0.8605216457, 0.9596829237, 1.123860035, 1.453830947", \
                  "0.7664484539, 0.7799959297, 0.7909883236, 0.812006505, 0.8286322146, 0.8876636426, 0.9867878423, 1.151028766, 1.480690172", \
                  "0.8752826682, 0.8886474186, 0.8995978687, 0.9205830712, 0.9372783747, 1.004250942, 1.09948918, 1.25956515, 1.589257588", \
                  "1.208386403, 1.221913545, 1.233105794, 1.254677308, 1.271938139, 1.337529151, 1.434831955, 1.5992499, 1.933460891", \
                  "2.125579676, 2.138445049, 2.149346618, 2.170713103, 2.188015587, 2.247449908, 2.345164174, 2.512362319, 2.846572465", \
                  "3.414694243, 3.429015461, 3.440935523, 3.464004595, 3.482508102, 3.54602352, 3.647770027, 3.820801803, 4.162966135", \
                  "4.704218914, 4.721233205, 4.735052585, 4.761216346, 4.781829879, 4.851543104, 4.957614837, 5.135294682, 5.481964207");
        }
        rise_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.05682640914, 0.07396766428, 0.09105702416, 0.1320830272, 0.1731135806, 0.370450999, 0.8448316892, 1.983559499, 4.720000981", \
                  "0.05685166473, 0.07395745906, 0.09100788361, 0.1320941734, 0.1731206571, 0.3704433115, 0.8448350323, 1.983562882, 4.719994881", \
                  "0.05680870605, 0.07392885757, 0.09100942813, 0.1320886193, 0.1731168649, 0.3704535712, 0.8448332521, 1.983566266, 4.719988782", \
                  "0.05676410346, 0.07388077527, 0.09093426377, 0.1320417069, 0.1731053829, 0.3730594207, 0.847820405, 1.983571603, 4.720000583", \
                  "0.06023484628, 0.07708560228, 0.09391048274, 0.1341954438, 0.1744985537, 0.3723071322, 0.8470125918, 1.983867986, 4.720061288", \
                  "0.06824050939, 0.08417643362, 0.1002984149, 0.1396086596, 0.1790912896, 0.3748140472, 0.8477157471, 1.984209033, 4.720136615", \
                  "0.08730156365, 0.1010740201, 0.1155523216, 0.1521142803, 0.1894131133, 0.3800917977, 0.8529986483, 1.98725758, 4.721008151", \
                  "0.1094517639, 0.1203624934, 0.1326518169, 0.1653790987, 0.2001046732, 0.385191541, 0.8567991841, 1.989895368, 4.722563654");
        }
        fall_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.09505301783, 0.1001148899, 0.1045019772, 0.1136191516, 0.1214564774, 0.1550787699, 0.2138864193, 0.3522942889, 0.6659682755", \
                  "0.0950675433, 0.1000884013, 0.1044728632, 0.1136057754, 0.1214689847, 0.1551039383, 0.2138809811, 0.3522800228, 0.6659824606", \
                  "0.09506336745, 0.1000813432, 0.104485507, 0.1135988955, 0.1214722093, 0.1551097144, 0.2138814038, 0.3522648064, 0.6659950815", \
                  "0.09509248016, 0.1001353411, 0.104509472, 0.113656973, 0.1215110358, 0.1560672717, 0.2145566641, 0.3523326413, 0.665993747", \
                  "0.09512386626, 0.1001886167, 0.1046155995, 0.113769721, 0.1216516879, 0.1557421852, 0.2142824308, 0.352236313, 0.6659768037", \
                  "0.09524241355, 0.1003275609, 0.1047968176, 0.1139852436, 0.1219148582, 0.1555824265, 0.2141279763, 0.3521724132, 0.6659584452", \
                  "0.1019429663, 0.1070325605, 0.1114447155, 0.1207913332, 0.1287876487, 0.1626517003, 0.2198931991, 0.3554292012, 0.6668335893", \
                  "0.1156888663, 0.12032482, 0.1244790022, 0.1332047358, 0.140822969, 0.1730098301, 0.2268812528, 0.3588700194, 0.6677339594");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
