library ("palsub_lpflow__ss_n40C_1v28__nominal") {
  technology ("cmos");
  comment : "palsub run of configuration ci, revision cdbf62d, seeds 1001,1002";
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
  lu_table_template ("del_1_9_9") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
    index_2 ("0.0005, 0.001025999225, 0.00210534882, 0.004320172517, 0.00886498731, 0.01819094022, 0.03732778115, 0.07659654907, 0.157176");
  }
  lu_table_template ("driver_waveform_template") {
    variable_1 : "input_net_transition";
    variable_2 : "normalized_voltage";
    index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
    index_2 ("0, 0.5, 1");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
    index_2 ("0, 0.5, 1");
    values ("0, 0.03799729593, 0.07599459186", \
            "0, 0.08677195724, 0.1735439145", \
            "0, 0.1981554839, 0.3963109679", \
            "0, 0.4525148108, 0.9050296216", \
            "0, 1.033378688, 2.066757376", \
            "0, 1.696619246, 3.393238492", \
            "0, 2.359859804, 4.719719608", \
            "0, 3.874459197, 7.748918393", \
            "0, 5.389058589, 10.77811718");
  }
  cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_2") {
    area : 5.0048;
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0;
      when : "!A";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 5.483613563e-05;
      when : "!A";
    }
    leakage_power () {
      related_pg_pin : "KAPWR";
      value : 1.443734021e-05;
      when : "!A";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 2.747135852e-05;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "KAPWR";
      value : 2.887579065e-05;
      when : "A";
    }
    cell_leakage_power : 6.281031251e-05;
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
      capacitance : 0.001401796875;
      direction : "input";
      fall_capacitance : 0.001401765625;
      max_transition : 6.466871;
      related_ground_pin : "VGND";
      related_power_pin : "KAPWR";
      rise_capacitance : 0.001401828125;
    }
    pin ("X") {
      direction : "output";
      function : "A";
      max_capacitance : 0.157176;
      max_transition : 6.466871;
      power_down_function : "(!KAPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "KAPWR";
      timing () {
        cell_rise ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.00090189, 0.00130378, 0.002351745, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.1744109, 0.1857471, 0.1966971, 0.2243649, 0.2513602, 0.3883398, 0.7386615, 1.6476, 4.016779", \
                  "0.2085871, 0.2198249, 0.2306956, 0.2581673, 0.2850242, 0.4218791, 0.7727353, 1.682146, 4.051319", \
                  "0.286918, 0.2980154, 0.3087672, 0.3360328, 0.3627614, 0.4994125, 0.8506625, 1.760944, 4.130542", \
                  "0.460169, 0.471388, 0.4821498, 0.5093077, 0.5359358, 0.6723015, 1.023589, 1.934525, 4.304918", \
                  "0.7982404, 0.8100242, 0.8211979, 0.8489522, 0.8758158, 1.012451, 1.362899, 2.273675, 4.644694", \
                  "1.140806, 1.153184, 1.164773, 1.193105, 1.220189, 1.35674, 1.707729, 2.617536, 4.988461", \
                  "1.458743, 1.471689, 1.483715, 1.512706, 1.540089, 1.676756, 2.027267, 2.937113, 5.307581", \
                  "2.129659, 2.144127, 2.157263, 2.188083, 2.216383, 2.353792, 2.703404, 3.612936, 5.982225", \
                  "2.750614, 2.767005, 2.781605, 2.814795, 2.844373, 2.983211, 3.332082, 4.240329, 6.609219");
        }
        cell_fall ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.00090189, 0.00130378, 0.002351745, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.3270264, 0.3334014, 0.3390083, 0.351507, 0.3621459, 0.4062626, 0.4994642, 0.7266165, 1.316", \
                  "0.3660245, 0.3723748, 0.3779718, 0.3904396, 0.4010805, 0.445236, 0.5384755, 0.7656188, 1.354983", \
                  "0.4582612, 0.4645949, 0.4701755, 0.4825962, 0.4932055, 0.5373364, 0.6306384, 0.8578016, 1.447137", \
                  "0.6713545, 0.6776576, 0.6831991, 0.695582, 0.7061584, 0.7503039, 0.8437424, 1.07103, 1.660387", \
                  "1.160592, 1.166868, 1.172423, 1.184798, 1.195386, 1.239603, 1.333195, 1.560688, 2.150181", \
                  "1.721105, 1.72745, 1.733023, 1.745503, 1.756143, 1.80046, 1.894118, 2.121701, 2.711299", \
                  "2.267725, 2.274931, 2.281263, 2.295141, 2.306733, 2.353153, 2.447499, 2.674805, 3.264258", \
                  "3.450786, 3.460038, 3.467981, 3.485391, 3.499687, 3.553954, 3.653972, 3.882307, 4.470344", \
                  "4.576935, 4.588015, 4.597568, 4.61818, 4.635009, 4.69754, 4.804733, 5.034474, 5.622185");
        }
        rise_transition ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.00090189, 0.00130378, 0.002351745, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.05643916, 0.06961759, 0.08290202, 0.1175552, 0.1523589, 0.3344455, 0.8097028, 2.049084, 5.28099", \
                  "0.05644981, 0.0696362, 0.08285833, 0.1175344, 0.1523479, 0.3344575, 0.809706, 2.049084, 5.280997", \
                  "0.05652332, 0.06965636, 0.08292655, 0.1175709, 0.1523639, 0.3344334, 0.8097235, 2.049085, 5.280997", \
                  "0.05773974, 0.07060798, 0.08366382, 0.1179355, 0.152571, 0.3346944, 0.8096826, 2.049093, 5.280988", \
                  "0.06407933, 0.07663541, 0.08939146, 0.1229925, 0.1570106, 0.3368447, 0.8101408, 2.04912, 5.280977", \
                  "0.07105768, 0.08325798, 0.09559978, 0.128273, 0.1616087, 0.3402221, 0.8123342, 2.049268, 5.280988", \
                  "0.07855764, 0.09030448, 0.1022491, 0.1340546, 0.1666098, 0.3431182, 0.8149112, 2.050563, 5.280993", \
                  "0.09809989, 0.1087147, 0.1197358, 0.1491153, 0.1797601, 0.3507645, 0.8192616, 2.053571, 5.281662", \
                  "0.1202193, 0.1301187, 0.1401726, 0.1672956, 0.1957582, 0.3596722, 0.8236287, 2.057017, 5.283217");
        }
        fall_transition ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.00090189, 0.00130378, 0.002351745, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.04559711, 0.04896072, 0.052285, 0.06045702, 0.06836203, 0.1082347, 0.2145075, 0.5082924, 1.291232", \
                  "0.04552688, 0.04891455, 0.05219807, 0.06041978, 0.06832793, 0.108212, 0.2144821, 0.5082777, 1.291215", \
                  "0.04552226, 0.04890312, 0.05219968, 0.06043626, 0.06836028, 0.1082294, 0.2145282, 0.508274, 1.291197", \
                  "0.04563268, 0.04904321, 0.05239105, 0.06066383, 0.06858128, 0.1083935, 0.2145385, 0.5083763, 1.291205", \
                  "0.04584225, 0.04933478, 0.05270074, 0.06105539, 0.0690057, 0.1086195, 0.2146379, 0.5083308, 1.291207", \
                  "0.04738495, 0.05071644, 0.0539987, 0.06210183, 0.06987983, 0.1091466, 0.2147854, 0.5083915, 1.291208", \
                  "0.0579332, 0.06114778, 0.06428414, 0.07191482, 0.07910778, 0.1153568, 0.2172221, 0.5087035, 1.291455", \
                  "0.08206596, 0.0855575, 0.08901244, 0.09715123, 0.1045178, 0.1384208, 0.2319611, 0.5133918, 1.29173", \
                  "0.1054815, 0.1092554, 0.1129205, 0.1216265, 0.1294578, 0.1633336, 0.2495686, 0.5210081, 1.293876");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
  cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
    area : 6.256;
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 2.888023154e-05;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 2.748912209e-05;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.448063891e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.193978498e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.44750878e-05;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.560796185e-05;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.448174913e-05;
      when : "A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.560796185e-05;
      when : "A&SLEEP";
    }
    cell_leakage_power : 5.824063454e-05;
    driver_waveform_fall : "ramp";
    driver_waveform_rise : "ramp";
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
      capacitance : 0.0009148125;
      direction : "input";
      fall_capacitance : 0.000914890625;
      max_transition : 6.466871;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.000914734375;
    }
    pin ("SLEEP") {
      capacitance : 0.0008955;
      direction : "input";
      fall_capacitance : 0.0008953125;
      max_transition : 6.466871;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0008956875;
    }
    pin ("X") {
      direction : "output";
      function : "A|SLEEP";
      max_capacitance : 0.0961404;
      max_transition : 6.466871;
      power_down_function : "(!VPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        cell_rise ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1696489, 0.1886048, 0.2071397, 0.2507559, 0.2936232, 0.495543, 0.9733724, 2.116273, 4.860694", \
                  "0.2036737, 0.2223716, 0.2407065, 0.2839869, 0.3266764, 0.5285997, 1.00734, 2.151108, 4.895681", \
                  "0.2817709, 0.3002354, 0.3184437, 0.3614589, 0.4039823, 0.6056736, 1.084992, 2.22999, 4.975384", \
                  "0.4439618, 0.4625582, 0.4806782, 0.5233884, 0.5656992, 0.7669173, 1.24614, 2.391949, 5.138568", \
                  "0.7583793, 0.7771832, 0.7953724, 0.8382951, 0.880672, 1.081817, 1.560017, 2.705724, 5.453189", \
                  "1.07843, 1.097454, 1.115784, 1.158693, 1.200966, 1.401688, 1.88008, 3.025045, 5.77255", \
                  "1.375882, 1.395256, 1.413758, 1.456736, 1.498963, 1.699309, 2.177582, 3.322116, 6.069335", \
                  "2.003855, 2.024241, 2.043351, 2.086841, 2.129061, 2.328702, 2.805729, 3.95032, 6.696355", \
                  "2.585115, 2.60709, 2.627177, 2.671716, 2.714166, 2.913207, 3.389164, 4.532562, 7.278298");
        }
        cell_fall ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.9706398, 0.9871939, 1.00097, 1.027602, 1.048842, 1.120586, 1.231041, 1.421504, 1.806604", \
                  "0.9952545, 1.011697, 1.025362, 1.051745, 1.072877, 1.1445, 1.254919, 1.445373, 1.830469", \
                  "1.072767, 1.089174, 1.102808, 1.12913, 1.150214, 1.221716, 1.332062, 1.522491, 1.907564", \
                  "1.268182, 1.284574, 1.298215, 1.324514, 1.34557, 1.416974, 1.52728, 1.717706, 2.102782", \
                  "1.727933, 1.744323, 1.75793, 1.784205, 1.805255, 1.876535, 1.986828, 2.177308, 2.562409", \
                  "2.256004, 2.272389, 2.286006, 2.312234, 2.333306, 2.40455, 2.514862, 2.705399, 3.090552", \
                  "2.785859, 2.802233, 2.815808, 2.8421, 2.86311, 2.934368, 3.044702, 3.235278, 3.620471", \
                  "3.9998, 4.016165, 4.029792, 4.056045, 4.077068, 4.148328, 4.258685, 4.449312, 4.834564", \
                  "5.196976, 5.215307, 5.230302, 5.259139, 5.281815, 5.357193, 5.470223, 5.661798, 6.047106");
        }
        rise_transition ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.07605641, 0.09936926, 0.1227008, 0.1788201, 0.2349935, 0.5049176, 1.153529, 2.711812, 6.455559", \
                  "0.07606473, 0.09935063, 0.1226894, 0.1788986, 0.2349906, 0.5049436, 1.153524, 2.71181, 6.455562", \
                  "0.07612757, 0.09941612, 0.1227896, 0.1788411, 0.2349743, 0.5049398, 1.153528, 2.71181, 6.455569", \
                  "0.07762034, 0.1005153, 0.1236102, 0.1793168, 0.2352336, 0.5049847, 1.153544, 2.711831, 6.455585", \
                  "0.0816631, 0.1043621, 0.127259, 0.1826931, 0.2385212, 0.5067561, 1.153667, 2.711866, 6.455596", \
                  "0.08655192, 0.1085825, 0.1309917, 0.1857214, 0.2410103, 0.5093752, 1.155438, 2.711823, 6.455566", \
                  "0.09208024, 0.1134132, 0.1353196, 0.1890845, 0.2438403, 0.5114497, 1.157288, 2.712739, 6.455582", \
                  "0.1074407, 0.1270389, 0.1473556, 0.1984527, 0.251451, 0.5156281, 1.16054, 2.715049, 6.455837", \
                  "0.1265771, 0.1442962, 0.1630357, 0.2106655, 0.2613877, 0.5206578, 1.163371, 2.717436, 6.457181");
        }
        fall_transition ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.12985, 0.1351299, 0.1400584, 0.1505436, 0.1597649, 0.1961119, 0.2701024, 0.4444972, 0.8939214", \
                  "0.1296572, 0.1350734, 0.1400109, 0.1505491, 0.1596327, 0.1959507, 0.2700755, 0.4445069, 0.8939283", \
                  "0.129562, 0.1349089, 0.1398411, 0.1503468, 0.1595794, 0.1959153, 0.2700366, 0.4444436, 0.8940011", \
                  "0.1295771, 0.1349156, 0.1398385, 0.1503526, 0.1595755, 0.1959462, 0.270051, 0.444492, 0.893909", \
                  "0.1298649, 0.1352121, 0.1401569, 0.1505695, 0.1598066, 0.196298, 0.2702315, 0.4445237, 0.8939441", \
                  "0.1298674, 0.1353453, 0.1403015, 0.1508626, 0.160107, 0.1965242, 0.2703429, 0.4445707, 0.8939407", \
                  "0.1300822, 0.1355085, 0.1404406, 0.1510506, 0.1603394, 0.1967309, 0.2704573, 0.4445991, 0.8940466", \
                  "0.1311803, 0.136533, 0.1414327, 0.1517794, 0.1610678, 0.1973154, 0.2707632, 0.4447343, 0.894074", \
                  "0.1530308, 0.1574922, 0.1616704, 0.1706551, 0.178855, 0.2108128, 0.2789813, 0.4483083, 0.8950567");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1732576, 0.1922472, 0.2108107, 0.2544734, 0.2973704, 0.4994117, 0.9776233, 2.121228, 4.866349", \
                  "0.2073624, 0.2261405, 0.244529, 0.287888, 0.330621, 0.5326159, 1.011509, 2.155733, 4.900992", \
                  "0.2854846, 0.3040922, 0.32233, 0.3654438, 0.4080329, 0.6098385, 1.089235, 2.23444, 4.980337", \
                  "0.4495692, 0.4682629, 0.4863863, 0.5292429, 0.5716536, 0.7731046, 1.252468, 2.398402, 5.145292", \
                  "0.7682273, 0.7870463, 0.8052725, 0.848303, 0.8907667, 1.092087, 1.570603, 2.716501, 5.464138", \
                  "1.092262, 1.111353, 1.129711, 1.172749, 1.215133, 1.416171, 1.894799, 3.040059, 5.787759", \
                  "1.393431, 1.412824, 1.431331, 1.474446, 1.516794, 1.717534, 2.196132, 3.340958, 6.088415", \
                  "2.029369, 2.049672, 2.068734, 2.112274, 2.154613, 2.354751, 2.832292, 3.977215, 6.723608", \
                  "2.618524, 2.640225, 2.660157, 2.704602, 2.747125, 2.946748, 3.423417, 4.567322, 7.313377");
        }
        cell_fall ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("1.012469, 1.029044, 1.042789, 1.069325, 1.090591, 1.162301, 1.272737, 1.463182, 1.848268", \
                  "1.043706, 1.06014, 1.0738, 1.100174, 1.121299, 1.192903, 1.303314, 1.493758, 1.878843", \
                  "1.129435, 1.14584, 1.15947, 1.185793, 1.206867, 1.278357, 1.388698, 1.579121, 1.964187", \
                  "1.336815, 1.353208, 1.366855, 1.393154, 1.4142, 1.485609, 1.595904, 1.78632, 2.171391", \
                  "1.804661, 1.821046, 1.83467, 1.860974, 1.882018, 1.953327, 2.063605, 2.25405, 2.639133", \
                  "2.333207, 2.349603, 2.363228, 2.389497, 2.410571, 2.481852, 2.592148, 2.782632, 3.167741", \
                  "2.860593, 2.876977, 2.890587, 2.916887, 2.937927, 3.009218, 3.119548, 3.310072, 3.695222", \
                  "4.063153, 4.079566, 4.09327, 4.119548, 4.140603, 4.211899, 4.322281, 4.512875, 4.898083", \
                  "5.251352, 5.2689, 5.283255, 5.311039, 5.332986, 5.406573, 5.518371, 5.709534, 6.094823");
        }
        rise_transition ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.07660123, 0.1000092, 0.1233452, 0.1795089, 0.2357262, 0.5056949, 1.154318, 2.712573, 6.456263", \
                  "0.07660308, 0.09993421, 0.1233044, 0.1795334, 0.235703, 0.505718, 1.15431, 2.712569, 6.456261", \
                  "0.0766184, 0.09993231, 0.123324, 0.179537, 0.2356534, 0.5056826, 1.154299, 2.712559, 6.456254", \
                  "0.07775046, 0.1007081, 0.1238714, 0.1797254, 0.2357502, 0.5056762, 1.154341, 2.712561, 6.456282", \
                  "0.08165314, 0.1044409, 0.1274058, 0.1829532, 0.2388142, 0.5072111, 1.154355, 2.712611, 6.456284", \
                  "0.08620049, 0.108404, 0.1309082, 0.1858485, 0.2412513, 0.5097802, 1.156015, 2.712602, 6.456304", \
                  "0.0912638, 0.1128456, 0.1349137, 0.1890181, 0.2439236, 0.5117241, 1.157706, 2.71345, 6.456318", \
                  "0.1053324, 0.1253083, 0.1460044, 0.1976597, 0.2510155, 0.5159179, 1.160981, 2.715616, 6.456562", \
                  "0.1227588, 0.1411228, 0.1601838, 0.2087391, 0.2599125, 0.5206282, 1.163963, 2.717953, 6.457813");
        }
        fall_transition ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1296686, 0.1350529, 0.1398873, 0.1503896, 0.1596282, 0.1960472, 0.270029, 0.4444498, 0.893916", \
                  "0.1295935, 0.1350401, 0.1398856, 0.1504387, 0.1595255, 0.1959141, 0.2700391, 0.4444773, 0.8939193", \
                  "0.1295475, 0.1348928, 0.1398141, 0.1503158, 0.1595559, 0.1958993, 0.27001, 0.4444438, 0.8940006", \
                  "0.1295797, 0.134917, 0.1398522, 0.1503489, 0.1596049, 0.1959406, 0.2700339, 0.4444701, 0.893904", \
                  "0.1298695, 0.1351749, 0.1402295, 0.1506304, 0.1598757, 0.1961396, 0.2701653, 0.4445115, 0.8939404", \
                  "0.1298105, 0.1352207, 0.1402107, 0.15068, 0.1599089, 0.1962666, 0.2702228, 0.4445367, 0.8939366", \
                  "0.1299242, 0.1352862, 0.1403501, 0.1507724, 0.1600183, 0.1963851, 0.2703023, 0.4445565, 0.8940397", \
                  "0.1305074, 0.1359166, 0.1407229, 0.1512984, 0.1604233, 0.1969602, 0.2704939, 0.4446288, 0.8940515", \
                  "0.1422715, 0.1471263, 0.1518163, 0.1615307, 0.1702292, 0.2040489, 0.2748469, 0.4464984, 0.8945678");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
