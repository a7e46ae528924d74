library ("palsub_lpflow__ss_n40C_1v28__n3") {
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
      value : 1.288756328e-05;
      when : "!A";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 2.586436602e-05;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "KAPWR";
      value : 2.562158895e-05;
      when : "A";
    }
    always_on : "true";
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
    cell_leakage_power : 5.797057865e-05;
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
      max_capacitance : 0.1534919524;
      max_transition : 6.467834;
      power_down_function : "(!KAPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "KAPWR";
      timing () {
        cell_rise ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.1854861897, 0.2123213198, 0.2781445921, 0.4426171782, 0.8635500699, 1.957106432, 4.807575534", \
                  "0.199765537, 0.2265966971, 0.2924347665, 0.4571928288, 0.8784192571, 1.971850625, 4.822091154", \
                  "0.2415456444, 0.2682039307, 0.3336308085, 0.4982910654, 0.9202696207, 2.014166798, 4.864290633", \
                  "0.3635604628, 0.3898237982, 0.454710641, 0.6190513762, 1.041633726, 2.136862645, 4.987628892", \
                  "0.6911183141, 0.7180134747, 0.7833081408, 0.9469427042, 1.369296, 2.465243361, 5.317269168", \
                  "1.465592811, 1.494704653, 1.561633379, 1.725918776, 2.148037483, 3.242549642, 6.094711391", \
                  "2.432463515, 2.465115841, 2.535619937, 2.700724589, 3.121459825, 4.215959955, 7.066281085", \
                  "3.30944709, 3.346619156, 3.422196381, 3.589235486, 4.008918081, 5.10156075, 7.95136338");
        }
        cell_fall ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.3589011614, 0.3729598903, 0.4001312608, 0.4519809703, 0.5616908405, 0.8291818283, 1.523183018", \
                  "0.3739749767, 0.3880837476, 0.4153227042, 0.4672576616, 0.5769929649, 0.8444687635, 1.538457001", \
                  "0.4202974636, 0.434376798, 0.4615966798, 0.5135882729, 0.6233711455, 0.8908229239, 1.584775838", \
                  "0.560881456, 0.5749310008, 0.602046913, 0.6540073035, 0.7638816646, 1.031368884, 1.72528306", \
                  "0.9743275279, 0.9882771065, 1.015298469, 1.067321265, 1.177429351, 1.445152887, 2.139157138", \
                  "2.182299193, 2.196659469, 2.224164885, 2.276534677, 2.386855413, 2.654796542, 3.349023333", \
                  "3.836758164, 3.856298077, 3.89246605, 3.954741795, 4.071305412, 4.339836448, 5.032461897", \
                  "5.389779142, 5.414088936, 5.458165893, 5.531791155, 5.658008749, 5.928526156, 6.620512245");
        }
        rise_transition ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.07071255889, 0.1038476406, 0.1909678604, 0.41916198, 1.014797291, 2.568183368, 6.618793301", \
                  "0.07074767693, 0.1038541829, 0.1909658551, 0.4191588467, 1.014795662, 2.568179608, 6.618761968", \
                  "0.0708240167, 0.1038494203, 0.1909392847, 0.4191960703, 1.014795912, 2.568177102, 6.618768234", \
                  "0.07081561945, 0.1039377418, 0.1909773857, 0.4191928117, 1.014806816, 2.568165822, 6.618787034", \
                  "0.07512368403, 0.1074912321, 0.1929724217, 0.4197402622, 1.014948441, 2.568223475, 6.618758208", \
                  "0.09128536828, 0.121761743, 0.2040754651, 0.4273353861, 1.019049808, 2.568773682, 6.618794554", \
                  "0.1186067837, 0.14609083, 0.2223858551, 0.4378987496, 1.025979419, 2.573093879, 6.619254523", \
                  "0.1507239809, 0.1756936401, 0.245421891, 0.4508211135, 1.032222962, 2.578113429, 6.62156314");
        }
        fall_transition ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.06275434742, 0.07199657191, 0.094201815, 0.1491861274, 0.2955735889, 0.7003184315, 1.778983203", \
                  "0.06274947011, 0.07196976049, 0.09411648965, 0.14911531, 0.2955585712, 0.7003433692, 1.778988714", \
                  "0.06269901614, 0.07188046716, 0.09410239506, 0.1490750791, 0.2955380424, 0.7003408892, 1.779019025", \
                  "0.06279424766, 0.07201925002, 0.094244705, 0.1491315677, 0.2955523712, 0.7003068582, 1.779152669", \
                  "0.06296882501, 0.07235645943, 0.09476890547, 0.1494618193, 0.2956375175, 0.70039972, 1.779205024", \
                  "0.06829466703, 0.07692057329, 0.09805159602, 0.1513055523, 0.2962544833, 0.7005290927, 1.779318002", \
                  "0.1076356868, 0.1170721081, 0.1382138361, 0.18522503, 0.3159360773, 0.7058942701, 1.77946129", \
                  "0.1453085292, 0.1555408198, 0.1783058649, 0.2251083266, 0.3438579809, 0.717883494, 1.782642563");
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
      value : 2.562279745e-05;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 2.582378755e-05;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.358215036e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 3.852029806e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.357794758e-05;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.402046648e-05;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.358202511e-05;
      when : "A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.406454082e-05;
      when : "A&SLEEP";
    }
    area : 6.256;
    cell_footprint : "sky130_fd_sc_hd__inputiso1p";
    cell_leakage_power : 5.469850336e-05;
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
      max_capacitance : 0.07447436369;
      max_transition : 6.467834;
      power_down_function : "(!VPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        cell_rise ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1785713069, 0.2013408368, 0.2236231501, 0.2760041897, 0.3273931991, 0.568596006, 1.139799518, 2.50797141, 5.793602582", \
                  "0.1929847747, 0.2157228211, 0.2379683837, 0.2903003425, 0.3416912672, 0.5833421457, 1.154963682, 2.523018857, 5.808371107", \
                  "0.2345211175, 0.2569785655, 0.2789559795, 0.3308401061, 0.3819740152, 0.6237035425, 1.19661327, 2.565585058, 5.850987586", \
                  "0.354992397, 0.3771711619, 0.3989022144, 0.4503666405, 0.5012514347, 0.742648769, 1.316445781, 2.687308975, 5.973954084", \
                  "0.6584398036, 0.6808026813, 0.702517573, 0.7540109688, 0.8047176356, 1.045012089, 1.618432616, 2.990120606, 6.278602055", \
                  "1.377621976, 1.400430172, 1.422450681, 1.473832269, 1.52441779, 1.764578408, 2.337357054, 3.707707893, 6.996656207", \
                  "2.278071068, 2.302253525, 2.324969545, 2.376886233, 2.427411899, 2.666519076, 3.237753473, 4.607983406, 7.895502392", \
                  "3.094839829, 3.121160294, 3.145220648, 3.198546313, 3.249361676, 3.487624903, 4.057392862, 5.426143189, 8.713045673");
        }
        cell_fall ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("1.263518157, 1.285117534, 1.302990951, 1.337622514, 1.365236184, 1.458628494, 1.602575202, 1.850962559, 2.353307753", \
                  "1.262024433, 1.283634638, 1.301669951, 1.336413184, 1.364095996, 1.457699646, 1.601778115, 1.850233309, 2.352615031", \
                  "1.289559308, 1.311043361, 1.328894992, 1.363366746, 1.390967371, 1.48446535, 1.628533383, 1.876997709, 2.379384649", \
                  "1.420377423, 1.44178529, 1.459570388, 1.493909077, 1.521415773, 1.614661972, 1.75860868, 2.007032565, 2.509388195", \
                  "1.846048273, 1.867453531, 1.885232106, 1.919557749, 1.947022699, 2.04005495, 2.183923385, 2.432357705, 2.934718554", \
                  "3.107811793, 3.129218356, 3.146880825, 3.181218209, 3.208599667, 3.301517117, 3.445424688, 3.694002511, 4.196470334", \
                  "4.953900508, 4.975228797, 4.993038681, 5.027258655, 5.0546936, 5.147609745, 5.291557758, 5.540213854, 6.042788651", \
                  "6.780495147, 6.804384292, 6.824021868, 6.861603699, 6.891206827, 6.989544733, 7.137008541, 7.386935281, 7.889589656");
        }
        rise_transition ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.0980981375, 0.1281723085, 0.1583285928, 0.2306697874, 0.3030945659, 0.6513271789, 1.487948891, 3.497932294, 8.326843767", \
                  "0.09811263567, 0.1282304043, 0.1583282058, 0.2306699164, 0.3030901803, 0.6513034452, 1.487928253, 3.497933584, 8.326838607", \
                  "0.09821392933, 0.1282012661, 0.158265905, 0.2306407653, 0.303174151, 0.6513586517, 1.487937282, 3.497946483, 8.326833448", \
                  "0.09821102712, 0.1282213881, 0.1583355581, 0.230754661, 0.3032101384, 0.6512768738, 1.48805337, 3.497992918, 8.326860535", \
                  "0.1019643361, 0.1315926369, 0.1614377008, 0.232895333, 0.3046796899, 0.6520015241, 1.487966949, 3.498016136, 8.326892782", \
                  "0.1132689827, 0.1414646741, 0.1702437876, 0.2405726526, 0.311735033, 0.6577657051, 1.491074251, 3.498023875, 8.326899231", \
                  "0.134933277, 0.1606347553, 0.187261717, 0.2537746239, 0.3225212027, 0.6640645382, 1.496502033, 3.501563285, 8.32690826", \
                  "0.1633316202, 0.1863340408, 0.2102781972, 0.2719040362, 0.3371867921, 0.671588621, 1.500625755, 3.50514526, 8.32893078");
        }
        fall_transition ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.165590278, 0.1724093744, 0.1786477204, 0.1920375123, 0.2037924765, 0.2501179082, 0.344581575, 0.5670787555, 1.140466154", \
                  "0.1655179394, 0.1723318049, 0.1786072771, 0.1919880107, 0.2037490989, 0.2500764442, 0.3445894851, 0.5670657422, 1.140461689", \
                  "0.1653967371, 0.1723560454, 0.1784817371, 0.191870891, 0.2035573441, 0.2499673621, 0.344532201, 0.5670938101, 1.140455693", \
                  "0.1652560148, 0.1720748561, 0.1783578556, 0.1917678053, 0.203541524, 0.2499359771, 0.3445014539, 0.5670473705, 1.140469216", \
                  "0.1655176842, 0.1723032267, 0.1786299866, 0.1919886486, 0.203742975, 0.2500909885, 0.3445966296, 0.5671158817, 1.140628183", \
                  "0.1659335995, 0.1727598404, 0.1792384221, 0.1926177523, 0.2045444411, 0.2508319811, 0.3449891975, 0.5672286636, 1.140641068", \
                  "0.1666832676, 0.1736383657, 0.1798024594, 0.1933410111, 0.2050020755, 0.2515457988, 0.3452882482, 0.5673410628, 1.14065472", \
                  "0.1952188812, 0.2010334019, 0.2062342563, 0.2176586572, 0.2281605173, 0.2690509828, 0.3559411646, 0.5719641012, 1.141926323");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1831840736, 0.2059658292, 0.228248799, 0.2806450166, 0.3320612668, 0.5737037511, 1.145946952, 2.515524534, 5.803161055", \
                  "0.197443718, 0.2202214019, 0.2424876058, 0.2948525669, 0.3462962414, 0.5882203929, 1.160673527, 2.530151591, 5.817615663", \
                  "0.2390278409, 0.2615692452, 0.2836396473, 0.3356175554, 0.386822675, 0.6287459882, 1.20209526, 2.572241206, 5.859754378", \
                  "0.359710405, 0.3820761266, 0.4038254615, 0.4554559561, 0.5064359334, 0.7480882377, 1.322200239, 2.693816794, 5.982337119", \
                  "0.6671672225, 0.6895927025, 0.7114182026, 0.7630392364, 0.8137994606, 1.054566046, 1.628422367, 3.000819735, 6.290851386", \
                  "1.39579539, 1.418665287, 1.440722037, 1.492274809, 1.543015633, 1.783690245, 2.357007662, 3.728246984, 7.01872892", \
                  "2.30796259, 2.332051607, 2.354738276, 2.406766482, 2.457459403, 2.697260991, 3.269373657, 4.640445321, 7.929668616", \
                  "3.136139775, 3.162113759, 3.185983622, 3.239206998, 3.290131049, 3.529191344, 4.100030999, 5.469924259, 8.758505659");
        }
        cell_fall ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("1.289028278, 1.310286783, 1.327922659, 1.361915684, 1.389198612, 1.481269487, 1.623214553, 1.868136975, 2.363491664", \
                  "1.294940779, 1.316258461, 1.333998539, 1.368178099, 1.395448162, 1.487710718, 1.629771563, 1.874757022, 2.370141299", \
                  "1.332378905, 1.353553791, 1.371153646, 1.405123515, 1.432322824, 1.524486324, 1.66654331, 1.911548065, 2.406941347", \
                  "1.475207758, 1.496317035, 1.513860287, 1.547714376, 1.57482878, 1.666778729, 1.808717363, 2.053683524, 2.549056224", \
                  "1.913971727, 1.93509001, 1.95260496, 1.986419169, 2.013542578, 2.105308566, 2.24716358, 2.492129742, 2.987502441", \
                  "3.163804596, 3.184854697, 3.202349064, 3.23621859, 3.263264812, 3.354939463, 3.496831784, 3.741884137, 4.237321159", \
                  "4.969539979, 4.990645397, 5.008228529, 5.042026014, 5.069097965, 5.160813781, 5.302800013, 5.547975865, 6.04351323", \
                  "6.756147209, 6.778669004, 6.797336608, 6.832923539, 6.861217613, 6.955896112, 7.09972582, 7.345651669, 7.841300955");
        }
        rise_transition ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.09883008432, 0.1289702186, 0.1591508829, 0.2315841778, 0.3040481733, 0.6523626142, 1.489030739, 3.499107432, 8.328191981", \
                  "0.09883004562, 0.1289666197, 0.1591115396, 0.2315754062, 0.3040394017, 0.6523377183, 1.489033319, 3.49913581, 8.328197141", \
                  "0.09884555071, 0.1289436587, 0.1590761953, 0.2315423837, 0.3041218289, 0.652388542, 1.489081047, 3.499093242, 8.328191981", \
                  "0.09877800939, 0.1289128807, 0.1590761953, 0.231602237, 0.3040839047, 0.6522719313, 1.489185532, 3.49914484, 8.328186821", \
                  "0.1021023427, 0.1318255422, 0.1616626564, 0.2333186327, 0.3053575926, 0.6528361516, 1.489030739, 3.49913581, 8.328221649", \
                  "0.1127218611, 0.1411602018, 0.1701068695, 0.2406958065, 0.3120532905, 0.6585178267, 1.491801533, 3.499206757, 8.328251318", \
                  "0.1325670004, 0.1586765715, 0.1856476943, 0.2529341238, 0.3221692674, 0.6646796179, 1.497112221, 3.502514166, 8.328333874", \
                  "0.1584922389, 0.1819419512, 0.2064839857, 0.2692999949, 0.3353484678, 0.6715813193, 1.501490281, 3.506003457, 8.330195259");
        }
        fall_transition ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.165601651, 0.1724325371, 0.1786953736, 0.1920384154, 0.2037949502, 0.2502495947, 0.3445883222, 0.5671313345, 1.140583178", \
                  "0.1655363227, 0.1724856163, 0.1785745418, 0.1919746182, 0.2037619033, 0.2501190658, 0.3446006989, 0.5671127057, 1.140576543", \
                  "0.1653712157, 0.1722977975, 0.1785867909, 0.1918097665, 0.203593096, 0.2500010411, 0.3445539994, 0.5671257203, 1.140573481", \
                  "0.1652771788, 0.1720944123, 0.1783680943, 0.1917830993, 0.203553797, 0.249937244, 0.3445435366, 0.5670944597, 1.14058624", \
                  "0.1654789053, 0.1722989459, 0.1786325972, 0.1918618249, 0.2036773083, 0.250168062, 0.3445904913, 0.5671420524, 1.140736164", \
                  "0.165828386, 0.172749226, 0.1791183485, 0.192561807, 0.2043598099, 0.2504642082, 0.3448538459, 0.5672248611, 1.140749051", \
                  "0.1662761142, 0.1732248974, 0.1794537938, 0.1928851308, 0.2046594013, 0.2511692941, 0.3450988268, 0.5672983554, 1.140755685", \
                  "0.1814859876, 0.1878410747, 0.193468109, 0.2059913577, 0.2169337135, 0.2605631661, 0.3506847758, 0.5697068245, 1.141413817");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
