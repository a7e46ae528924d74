library ("palsub_lpflow__ss_n40C_1v28__n3_early") {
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
          values ("0.114718097, 0.1299727116, 0.1448108725, 0.1795974353, 0.2137067331, 0.3651580536, 0.720564589, 1.5607538, 3.581765981", \
                  "0.1257457548, 0.1411200847, 0.1560740949, 0.1911531942, 0.2255727921, 0.378370663, 0.7349801143, 1.575218934, 3.59622677", \
                  "0.1549894966, 0.1703578165, 0.1852995626, 0.2204457439, 0.2550298054, 0.4085915064, 0.7665207038, 1.606998426, 3.627990129", \
                  "0.2380724541, 0.254294383, 0.2698758543, 0.3063176209, 0.3421059969, 0.5017702817, 0.8616849704, 1.704069191, 3.726297089", \
                  "0.4011882081, 0.4183381993, 0.4340602724, 0.4698342583, 0.5041933486, 0.6661754092, 1.036667929, 1.924471587, 3.982073673", \
                  "0.7626128712, 0.7842882377, 0.8026483686, 0.8413492817, 0.8768112952, 1.061338836, 1.46510787, 2.422040967, 4.511984546", \
                  "1.171646643, 1.194913609, 1.213860981, 1.252316324, 1.286522661, 1.467912529, 1.893649279, 2.863300583, 5.060887601", \
                  "1.52370524, 1.548416969, 1.568095053, 1.606878222, 1.640505869, 1.821594531, 2.277393855, 3.273041033, 5.564873667");
        }
        cell_fall ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.706620711, 0.7201250834, 0.7310805752, 0.7519996294, 0.7685119087, 0.8271013783, 0.9244819116, 1.086284485, 1.414883085", \
                  "0.7114816599, 0.7249729017, 0.7360218973, 0.7570333363, 0.773621794, 0.8323216166, 0.9295433086, 1.091284308, 1.419525667", \
                  "0.7328723526, 0.7462986537, 0.7572626401, 0.7781747693, 0.7947703454, 0.8534975233, 0.9507168962, 1.112604035, 1.440812909", \
                  "0.8305267946, 0.8438096325, 0.8547219497, 0.8756246491, 0.892272794, 0.9581424369, 1.052122054, 1.210597523, 1.538550318", \
                  "1.149987076, 1.163396521, 1.174521591, 1.195984111, 1.213147096, 1.277806491, 1.374113075, 1.537355706, 1.870315452", \
                  "2.062550712, 2.075142354, 2.085800837, 2.106920276, 2.123981323, 2.182787927, 2.279901038, 2.446502512, 2.779950813", \
                  "3.372811226, 3.387091428, 3.399059184, 3.42211133, 3.44062763, 3.504065066, 3.605453742, 3.778441958, 4.119127691", \
                  "4.686984595, 4.705137698, 4.719785362, 4.747433146, 4.768994763, 4.84102329, 4.94805911, 5.126409982, 5.470076428");
        }
        rise_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.05648490698, 0.07355218688, 0.09065791219, 0.1316336153, 0.1725834808, 0.3698794597, 0.8442462861, 1.982954164, 4.719353178", \
                  "0.05646230398, 0.07355454964, 0.09062700319, 0.1316058418, 0.1725587067, 0.3698572789, 0.8442238095, 1.982950975, 4.719353183", \
                  "0.0564896309, 0.0735068799, 0.09056067725, 0.1315613724, 0.1725842336, 0.3698799258, 0.8442181656, 1.982954366, 4.719353189", \
                  "0.05654461708, 0.07356750797, 0.09064130723, 0.1316414771, 0.1725870151, 0.3724175484, 0.8472229509, 1.982954989, 4.719354407", \
                  "0.06034293344, 0.07706901282, 0.09390976273, 0.1340715603, 0.1742115568, 0.3719791756, 0.8462477397, 1.983171475, 4.719365683", \
                  "0.06890269864, 0.08457048978, 0.100631774, 0.1397512651, 0.1790556899, 0.3744094312, 0.8470880214, 1.983379209, 4.719362338", \
                  "0.08953061321, 0.1028639501, 0.1171792819, 0.1532573333, 0.1903309926, 0.3800390447, 0.8526476518, 1.986225854, 4.719936055", \
                  "0.1141097268, 0.1242912306, 0.1361080521, 0.1680355545, 0.2022075647, 0.3855777834, 0.8564747829, 1.988756989, 4.721420189");
        }
        fall_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.0950267349, 0.1000636799, 0.1044477027, 0.1135512949, 0.1213891803, 0.1549556711, 0.2133545611, 0.3509138019, 0.6645886508", \
                  "0.09504152504, 0.1000779898, 0.10448603, 0.1135894463, 0.1214354553, 0.1549777727, 0.2133921954, 0.3509051991, 0.6645966602", \
                  "0.09502822485, 0.1001514405, 0.1044745545, 0.1135875731, 0.1213932565, 0.1549579558, 0.2133894576, 0.3509220177, 0.6646037775", \
                  "0.09503242641, 0.1000561926, 0.1044586637, 0.1135638013, 0.1214067699, 0.1558905096, 0.214035414, 0.3509276567, 0.6646136283", \
                  "0.0951388916, 0.1001647611, 0.1046077445, 0.1137084845, 0.121559213, 0.1556085689, 0.2138859218, 0.3511386972, 0.6647987493", \
                  "0.09533385693, 0.1004059233, 0.1049537193, 0.1140950299, 0.1220698109, 0.1556907956, 0.2139209247, 0.3513772835, 0.6648987562", \
                  "0.1095711406, 0.114656999, 0.1190741793, 0.1286164897, 0.1367722559, 0.170209462, 0.2251453736, 0.3564840138, 0.6666817274", \
                  "0.1390126161, 0.1431985609, 0.1469335249, 0.1551222417, 0.1626403425, 0.191627675, 0.2391237337, 0.3624382924, 0.6684822471");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1145230663, 0.1299399539, 0.1448494195, 0.1797247378, 0.2139091999, 0.3660155931, 0.7214922073, 1.562971019, 3.584494939", \
                  "0.1256246723, 0.1411512481, 0.156166957, 0.1912925618, 0.225743548, 0.3789461592, 0.7354708181, 1.576956988, 3.598543182", \
                  "0.1547770184, 0.1703293718, 0.1853778681, 0.2205872906, 0.2551736456, 0.4090140194, 0.7666241335, 1.608184732, 3.629772854", \
                  "0.2385461344, 0.2549409566, 0.2705315549, 0.3070018084, 0.3427311506, 0.5041420535, 0.8634730395, 1.704790703, 3.727374878", \
                  "0.4018494769, 0.4192009046, 0.4350641475, 0.470951331, 0.5052953701, 0.6689462452, 1.038816057, 1.925154813, 3.980496559", \
                  "0.7635892197, 0.7856865918, 0.8042898976, 0.8433591791, 0.879016652, 1.065011286, 1.468766079, 2.424672951, 4.510055983", \
                  "1.167705392, 1.191356075, 1.210524234, 1.249291233, 1.283640769, 1.466794262, 1.894644549, 2.865759752, 5.05937414", \
                  "1.514790249, 1.539788619, 1.559616511, 1.598598869, 1.632317592, 1.815610542, 2.275783031, 3.275829023, 5.564703951");
        }
        cell_fall ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.7295002004, 0.7431063534, 0.7541470787, 0.7750953533, 0.7917132418, 0.8506493628, 0.9498949305, 1.114016159, 1.445080338", \
                  "0.7390416188, 0.7526448748, 0.7637362078, 0.7848029052, 0.8014395465, 0.8604362773, 0.9593876929, 1.123258145, 1.453648612", \
                  "0.7668364611, 0.780348807, 0.791368764, 0.812354379, 0.8289941494, 0.8879887631, 0.9868514341, 1.1507252, 1.480805404", \
                  "0.8757208618, 0.8890787967, 0.9000464637, 0.9210306299, 0.9377327844, 1.004687628, 1.099667699, 1.259394909, 1.589389245", \
                  "1.208829547, 1.222364522, 1.233557601, 1.255122052, 1.272393259, 1.337940353, 1.435041879, 1.599224473, 1.933817946", \
                  "2.125965643, 2.138809586, 2.149708763, 2.17112444, 2.188404731, 2.247882328, 2.345544925, 2.512693288, 2.847443798", \
                  "3.415190687, 3.42951213, 3.441475947, 3.464515786, 3.482997136, 3.546520435, 3.648244243, 3.821268895, 4.163822546", \
                  "4.705308032, 4.722297099, 4.736151127, 4.762261709, 4.78283928, 4.852501612, 4.958576504, 5.13627905, 5.48310168");
        }
        rise_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.05678614924, 0.07389469791, 0.09101947466, 0.1320701738, 0.1730771342, 0.3704342162, 0.8447978098, 1.983505818, 4.719857941", \
                  "0.05677235119, 0.07387673967, 0.0909790217, 0.1320427444, 0.1730458381, 0.3704091451, 0.8447874497, 1.983524934, 4.719860764", \
                  "0.05676748336, 0.07384769686, 0.0909408672, 0.1320014951, 0.1730664461, 0.3704270689, 0.8448027037, 1.983503833, 4.719857738", \
                  "0.0567349115, 0.07383256044, 0.09093945372, 0.1320235493, 0.1730205224, 0.3730190345, 0.8478807376, 1.98349696, 4.719855252", \
                  "0.0602032531, 0.07699403914, 0.09383972411, 0.1341527973, 0.1744932023, 0.3723769745, 0.846743409, 1.98371145, 4.719870502", \
                  "0.0682317552, 0.08407671383, 0.1002602376, 0.1395919871, 0.1790870409, 0.3746471895, 0.8472691848, 1.983971307, 4.719882828", \
                  "0.08715135773, 0.1008507528, 0.1154317768, 0.1520445654, 0.189459807, 0.3800731169, 0.8526276451, 1.986713395, 4.72051307", \
                  "0.1094304483, 0.1201833077, 0.1325299324, 0.1653655867, 0.2000881829, 0.3851762669, 0.856518815, 1.989207983, 4.721914633");
        }
        fall_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.09502707783, 0.100072135, 0.1044713892, 0.1135490208, 0.1213888523, 0.1549420437, 0.2132796988, 0.3509018617, 0.6645978692", \
                  "0.09505651135, 0.100168006, 0.1044649099, 0.1135748736, 0.1214328471, 0.154947729, 0.21334932, 0.3508982307, 0.6646022932", \
                  "0.09502860253, 0.1001239711, 0.1045362824, 0.1135409008, 0.1213959051, 0.1549611228, 0.2133823777, 0.350914179, 0.6646087991", \
                  "0.09503290134, 0.1000577778, 0.1044561579, 0.1135664836, 0.1214092676, 0.1558995561, 0.2140579168, 0.3509262684, 0.6646159637", \
                  "0.09507180013, 0.1001112574, 0.1045533904, 0.1135683147, 0.1214474393, 0.155657141, 0.2138733057, 0.3511245953, 0.6647832381", \
                  "0.0951953932, 0.100307318, 0.1047799089, 0.1139377205, 0.1218187922, 0.1554555179, 0.2138230264, 0.3513448451, 0.6648706733", \
                  "0.1019106755, 0.1069916313, 0.1113955755, 0.1206601106, 0.1286685672, 0.1625950146, 0.21967663, 0.3551007578, 0.666284924", \
                  "0.1156416731, 0.1203526738, 0.1244026241, 0.1331873747, 0.1407654528, 0.1729447013, 0.2267452997, 0.3588392613, 0.6675086105");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
