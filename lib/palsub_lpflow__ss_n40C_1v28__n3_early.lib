library ("palsub_lpflow__ss_n40C_1v28__n3_early") {
  technology ("cmos");
  comment : "palsub run of configuration ci, revision 7a41668, seeds 1001,1002";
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
    index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
    index_2 ("0.0005, 0.001303785186, 0.003399711625, 0.00886498731, 0.02311607827, 0.06027680082, 0.157176");
  }
  lu_table_template ("del_1_8_9") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
    index_2 ("0.0005, 0.001025999225, 0.00210534882, 0.004320172517, 0.00886498731, 0.01819094022, 0.03732778115, 0.07659654907, 0.157176");
  }
  lu_table_template ("driver_waveform_template") {
    variable_1 : "input_net_transition";
    variable_2 : "normalized_voltage";
    index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
    index_2 ("0, 0.5, 1");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
    index_2 ("0, 0.5, 1");
    values ("0, 0.008953624041, 0.01790724808", \
            "0, 0.02601663933, 0.05203327866", \
            "0, 0.0755968219, 0.1511936438", \
            "0, 0.2196624787, 0.4393249574", \
            "0, 0.6382755693, 1.276551139", \
            "0, 1.85464402, 3.709288039", \
            "0, 3.621851304, 7.243702609", \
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
      value : 1.435809293e-05;
      when : "!A";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 2.746741289e-05;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "KAPWR";
      value : 2.885550166e-05;
      when : "A";
    }
    cell_leakage_power : 6.275857156e-05;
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
      capacitance : 0.001401816406;
      direction : "input";
      fall_capacitance : 0.001400953125;
      max_transition : 6.466871;
      related_ground_pin : "VGND";
      related_power_pin : "KAPWR";
      rise_capacitance : 0.001402679688;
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
        cell_rise ("del_1_8_7") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.1282689809, 0.1468262132, 0.1923448209, 0.3060821491, 0.5971678515, 1.353393059, 3.324571038", \
                  "0.1381466213, 0.1567018571, 0.2022307806, 0.3161643588, 0.6074516355, 1.363589908, 3.334610653", \
                  "0.1670334765, 0.1854684997, 0.230713156, 0.3445800974, 0.636391484, 1.392850212, 3.363789429", \
                  "0.2514021012, 0.2695640049, 0.3144348794, 0.4280803636, 0.720309291, 1.477689454, 3.449072917", \
                  "0.4778986687, 0.4964966651, 0.5416493942, 0.6548074562, 0.9468768213, 1.704755471, 3.677010786", \
                  "1.013404664, 1.033535473, 1.079818533, 1.193426414, 1.485333971, 2.242219307, 4.214565302", \
                  "1.681969171, 1.704533348, 1.75328222, 1.867459135, 2.158422462, 2.915291992, 4.886360157", \
                  "2.288308529, 2.314038163, 2.366291084, 2.481800735, 2.772021989, 3.52760953, 5.498339935");
        }
        cell_fall ("del_1_8_7") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.2607981797, 0.2710191234, 0.2907638987, 0.3284455102, 0.4081735767, 0.6025604372, 1.106898676", \
                  "0.2717774156, 0.2820323292, 0.3018296424, 0.3395719208, 0.4193177852, 0.6136946343, 1.118022348", \
                  "0.3054148021, 0.315646356, 0.3354263847, 0.3732071681, 0.4529869169, 0.6473456259, 1.151647498", \
                  "0.407580685, 0.4177891359, 0.4374995133, 0.4752595895, 0.5551065938, 0.7494915718, 1.253762811", \
                  "0.708007889, 0.7181333402, 0.7377703014, 0.7755740167, 0.8555891595, 1.050144843, 1.554481884", \
                  "1.585725712, 1.59616314, 1.616152379, 1.654209885, 1.73438076, 1.929096367, 2.433594273", \
                  "2.787865271, 2.802053943, 2.828340893, 2.873596271, 2.958301325, 3.153444766, 3.656781532", \
                  "3.916292531, 3.933960346, 3.965985399, 4.019485129, 4.111204943, 4.307791039, 4.8106666");
        }
        rise_transition ("del_1_8_7") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.04593954402, 0.06746630026, 0.1240656305, 0.2723157109, 0.6592809147, 1.668465511, 4.300017149", \
                  "0.04596239979, 0.06747034705, 0.124064572, 0.2723147338, 0.6592796934, 1.668463068, 4.300008193", \
                  "0.04601200341, 0.06746747277, 0.1240469843, 0.2723400567, 0.659280019, 1.668462254, 4.300006564", \
                  "0.04600859174, 0.0675264646, 0.1240828924, 0.2723302044, 0.65928865, 1.668454111, 4.300002493", \
                  "0.04880471469, 0.06983337474, 0.1253674404, 0.2726899365, 0.6593774838, 1.668491566, 4.299995165", \
                  "0.05930301229, 0.07910288361, 0.132579588, 0.2776243238, 0.6620458359, 1.66884739, 4.300016335", \
                  "0.07705269579, 0.09491609632, 0.144425342, 0.2845226625, 0.6665103242, 1.671657339, 4.30030132", \
                  "0.09791405356, 0.1140616917, 0.1593364724, 0.2928859853, 0.6706432532, 1.674902907, 4.301820695");
        }
        fall_transition ("del_1_8_7") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.03454516476, 0.03961000841, 0.05185125871, 0.08211314501, 0.1626882762, 0.3854698086, 0.9791864229", \
                  "0.03454135783, 0.0396086358, 0.0518033612, 0.08207606159, 0.1626793277, 0.3854832315, 0.9791902146", \
                  "0.03451211578, 0.03956154213, 0.05179514066, 0.08205202183, 0.1626696208, 0.3854824731, 0.9792068984", \
                  "0.03456757406, 0.03961602973, 0.05189340034, 0.08208849856, 0.1626657532, 0.3854670786, 0.9792804585", \
                  "0.03465140229, 0.03980300901, 0.0521442101, 0.08227126141, 0.162724753, 0.3855157648, 0.9793123093", \
                  "0.03759520356, 0.04235503044, 0.05398265261, 0.08327933877, 0.1630615371, 0.3855828031, 0.9793737358", \
                  "0.05921676044, 0.06446049934, 0.07609455991, 0.1019445057, 0.173895506, 0.3885352951, 0.979449571", \
                  "0.07997042133, 0.08559898597, 0.09812756827, 0.1238931854, 0.1892553198, 0.3951375079, 0.9811808887");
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
      value : 2.886600517e-05;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 2.748912209e-05;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.389641777e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.177519365e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.389454173e-05;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.55819526e-05;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.389596479e-05;
      when : "A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.555504702e-05;
      when : "A&SLEEP";
    }
    cell_leakage_power : 5.773856121e-05;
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
      capacitance : 0.0009149453125;
      direction : "input";
      fall_capacitance : 0.0009150078125;
      max_transition : 6.466871;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0009148828125;
    }
    pin ("SLEEP") {
      capacitance : 0.0008957734375;
      direction : "input";
      fall_capacitance : 0.0008957265625;
      max_transition : 6.466871;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.0008958203125;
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
        cell_rise ("del_1_8_9") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1255819166, 0.1415947033, 0.1572643456, 0.1941084203, 0.2302450754, 0.3998701953, 0.8015750681, 1.763735978, 4.074401656", \
                  "0.1357167985, 0.1517092962, 0.1673514937, 0.2041560849, 0.2402948447, 0.4102403786, 0.8122369577, 1.774334222, 4.08478775", \
                  "0.1649143773, 0.1807225907, 0.1961843764, 0.2326591247, 0.2686216821, 0.4386212637, 0.841524532, 1.804285271, 4.114753952", \
                  "0.2496520954, 0.2652405819, 0.2805267545, 0.3167175416, 0.3525004448, 0.5222680925, 0.9257944254, 1.889868475, 4.201229533", \
                  "0.4629699499, 0.4786894306, 0.4940303245, 0.5302409796, 0.5659011388, 0.7349053829, 1.138159204, 2.102808247, 4.415459886", \
                  "0.9687118861, 0.984784782, 1.000248167, 1.036381876, 1.071956586, 1.240850798, 1.643674173, 2.607373592, 4.920356084", \
                  "1.601915119, 1.618902281, 1.634880046, 1.671398487, 1.706934472, 1.875097103, 2.276847941, 3.240439601, 5.552416906", \
                  "2.176223969, 2.194732382, 2.211653036, 2.249154776, 2.284891124, 2.452450138, 2.853144435, 3.815730908, 6.12727381");
        }
        cell_fall ("del_1_8_9") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.7607486886, 0.7737423374, 0.7844900656, 0.8053330474, 0.8219744125, 0.8781986156, 0.9648629992, 1.114411431, 1.416864529", \
                  "0.7598454191, 0.7728689151, 0.7837014721, 0.8046214282, 0.8212847859, 0.8776378031, 0.9643775901, 1.113972363, 1.416446669", \
                  "0.7763996776, 0.7893302546, 0.8000760192, 0.8208245112, 0.8374407418, 0.893729352, 0.9804699244, 1.130067054, 1.432544501", \
                  "0.8551872374, 0.8680757142, 0.8787798499, 0.8994584367, 0.9160196856, 0.9721645582, 1.058831298, 1.208401722, 1.510860319", \
                  "1.111413362, 1.12430341, 1.135002833, 1.155656285, 1.172206537, 1.228224167, 1.314845351, 1.464420488, 1.766884582", \
                  "1.870998561, 1.883850121, 1.894579391, 1.915181004, 1.931693555, 1.987628712, 2.074271103, 2.223933425, 2.526458785", \
                  "2.982336519, 2.995185723, 3.005877292, 3.026493828, 3.042996953, 3.098945463, 3.185612988, 3.335320867, 3.637915347", \
                  "4.081957895, 4.096271966, 4.108107152, 4.1306991, 4.148577551, 4.207778616, 4.296557436, 4.447035057, 4.749672736");
        }
        rise_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.06000339858, 0.07838412518, 0.09682943408, 0.1410847225, 0.185385217, 0.3983663122, 0.9100724387, 2.13947463, 5.093020017", \
                  "0.06000295677, 0.0784417964, 0.09683377323, 0.1410838547, 0.1853833235, 0.3983652866, 0.91009374, 2.13946753, 5.093020806", \
                  "0.06002578069, 0.07840069283, 0.09678572702, 0.1410725729, 0.1854325531, 0.3983780674, 0.9101221417, 2.139476208, 5.093021595", \
                  "0.06006594542, 0.07843602928, 0.09686209603, 0.1411405792, 0.1854681342, 0.39834722, 0.9101828898, 2.139514077, 5.093036584", \
                  "0.06235424653, 0.08047549995, 0.09873203224, 0.1424494241, 0.1864228257, 0.3987121029, 0.9101016293, 2.139514077, 5.093051574", \
                  "0.06927976379, 0.08652963736, 0.1041251201, 0.14714099, 0.1906650926, 0.4022922947, 0.9119998095, 2.139540112, 5.09305473", \
                  "0.08253635868, 0.0982156736, 0.1145060195, 0.1551719645, 0.1972376398, 0.4061458528, 0.9153535766, 2.141700219, 5.093060252", \
                  "0.0998895592, 0.113965046, 0.1286134582, 0.1663036154, 0.2062304851, 0.4107672823, 0.9178410919, 2.143882416, 5.094298882");
        }
        fall_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1048500207, 0.1092011049, 0.1131708381, 0.121586569, 0.1290344231, 0.1584197705, 0.2181690049, 0.3590471169, 0.7220797995", \
                  "0.1048091473, 0.1091082106, 0.1130813365, 0.1215578122, 0.1290077665, 0.1583719502, 0.2181764364, 0.359038393, 0.7220791533", \
                  "0.104720615, 0.1091117649, 0.113063, 0.1215015103, 0.1288857924, 0.1582744516, 0.218147518, 0.3590576988, 0.722077053", \
                  "0.1046299018, 0.1089451207, 0.1129264051, 0.1214145128, 0.1288696369, 0.1582431099, 0.2181225577, 0.3590225606, 0.7220802034", \
                  "0.1047530876, 0.1090327644, 0.1130688968, 0.1214544977, 0.1289118835, 0.1583944871, 0.2181809599, 0.3590761969, 0.722172209", \
                  "0.1050717552, 0.1094691249, 0.1133938649, 0.1219735744, 0.1293824129, 0.1589553258, 0.2184318551, 0.3591446155, 0.7221931304", \
                  "0.1055275023, 0.1099138054, 0.113896463, 0.1223156674, 0.1298571427, 0.1592186607, 0.2186222478, 0.3592051987, 0.7222007235", \
                  "0.1234892041, 0.1272202395, 0.1306830934, 0.1380188282, 0.1444836192, 0.170483336, 0.2253504545, 0.3621308817, 0.7230065606");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_1_8_9") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1295578709, 0.1456696527, 0.161429002, 0.1984862525, 0.2348506653, 0.4057551133, 0.810480541, 1.779142216, 4.104346481", \
                  "0.1396474694, 0.1557582348, 0.1715070814, 0.2085435807, 0.2449277283, 0.4160296944, 0.8209008043, 1.789456013, 4.114568803", \
                  "0.1690502176, 0.1849936178, 0.2006034733, 0.2373662255, 0.2735820762, 0.4446848893, 0.8501915805, 1.819233639, 4.144367604", \
                  "0.2543992782, 0.2702176627, 0.2856001014, 0.3221162948, 0.3581724033, 0.5290834578, 0.9351285805, 1.905230223, 4.231059567", \
                  "0.4718451469, 0.4877096076, 0.5031273658, 0.5396352587, 0.5755348434, 0.7458037101, 1.151657328, 2.122328149, 4.449237405", \
                  "0.9871015783, 1.003260453, 1.018882336, 1.055343559, 1.091231371, 1.261440779, 1.666905883, 2.63675597, 4.963983694", \
                  "1.63215812, 1.649193629, 1.665239007, 1.702038179, 1.737892111, 1.907494228, 2.31212674, 3.281827757, 5.608160213", \
                  "2.21781949, 2.236185621, 2.253066978, 2.290707211, 2.326724612, 2.495801595, 2.899529522, 3.868405571, 6.194289969");
        }
        cell_fall ("del_1_8_9") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.7870012659, 0.7999804774, 0.8107565611, 0.8315272267, 0.8481602532, 0.9043804639, 0.9910446818, 1.140580122, 1.443013423", \
                  "0.7906574371, 0.8036845598, 0.8144912752, 0.83537033, 0.8520229922, 0.9083547338, 0.9950927821, 1.144667494, 1.44712043", \
                  "0.8134686469, 0.8263983764, 0.837141472, 0.8578846476, 0.8744964675, 0.9307685166, 1.017501067, 1.167085203, 1.469545209", \
                  "0.9006646001, 0.9135519165, 0.9242620241, 0.9449305839, 0.9614850676, 1.017625165, 1.104282314, 1.253845244, 1.556291112", \
                  "1.168535891, 1.181416923, 1.192120748, 1.212779882, 1.229322585, 1.285348794, 1.371955676, 1.521517035, 1.823963688", \
                  "1.931490467, 1.94439035, 1.955034482, 1.97573603, 1.992233177, 2.048205978, 2.134837208, 2.284455118, 2.586940257", \
                  "3.033788002, 3.04666825, 3.05742077, 3.078052415, 3.094586478, 3.150575772, 3.237263553, 3.386950581, 3.689497769", \
                  "4.124430559, 4.138192057, 4.14952501, 4.171312806, 4.188568677, 4.246369171, 4.334185613, 4.484335258, 4.786949993");
        }
        rise_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.06045580485, 0.07889283379, 0.09735497111, 0.1416633842, 0.1859906562, 0.399059785, 0.9108694862, 2.140437951, 5.094473664", \
                  "0.06045535508, 0.07889045867, 0.0973309043, 0.1416580185, 0.1859852116, 0.3990441613, 0.910878166, 2.140469514, 5.09447761", \
                  "0.06046540791, 0.07887637367, 0.09730936253, 0.1416378971, 0.1860356335, 0.3990752509, 0.9109034164, 2.140458467, 5.094471297", \
                  "0.06042394987, 0.07885787774, 0.09730920472, 0.1416744313, 0.1860125136, 0.3990038396, 0.9109436593, 2.140490819, 5.09446893", \
                  "0.06247037025, 0.08062135925, 0.09891907688, 0.1427439444, 0.1867785482, 0.399162286, 0.9108623845, 2.140434795, 5.094487079", \
                  "0.06895399977, 0.08632708643, 0.1040442811, 0.1472329958, 0.1908663547, 0.4027060247, 0.9126354375, 2.140519226, 5.094509962", \
                  "0.08109456792, 0.09706190841, 0.1135574561, 0.1547187199, 0.1970725136, 0.4065942739, 0.9158240922, 2.142549517, 5.094562041", \
                  "0.09693581412, 0.1112517771, 0.1262934529, 0.1647162296, 0.2051471249, 0.4108252976, 0.9184406671, 2.144669764, 5.095704622");
        }
        fall_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1048461441, 0.1091688702, 0.1131556052, 0.12159384, 0.1290383196, 0.1584346024, 0.2181778639, 0.359081141, 0.7221642855", \
                  "0.1047866852, 0.1091328394, 0.1130758689, 0.1215553048, 0.129012791, 0.1583746588, 0.2181811762, 0.359070154, 0.7221595191", \
                  "0.1047120384, 0.1091221756, 0.1130021915, 0.1214410726, 0.1289062336, 0.1582844202, 0.218154355, 0.3590792021, 0.7221596807", \
                  "0.1046453088, 0.1089620567, 0.1129330383, 0.121428066, 0.1288826439, 0.1582533982, 0.2181470842, 0.359055774, 0.7221636392", \
                  "0.1047884625, 0.109093658, 0.11312426, 0.1215460951, 0.129005601, 0.1583565626, 0.2181853771, 0.3590956825, 0.7222596136", \
                  "0.105011191, 0.1093189716, 0.1134129911, 0.1218467826, 0.1293857017, 0.1586524837, 0.2183404064, 0.3591384186, 0.7222671268", \
                  "0.1052983064, 0.1096993954, 0.1135912062, 0.1221675052, 0.1295463053, 0.1590717658, 0.2184984249, 0.3591986046, 0.7222744783", \
                  "0.114946158, 0.1189524433, 0.1226182941, 0.1303793761, 0.1374788972, 0.1649262855, 0.2220388142, 0.3607110902, 0.7226896404");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
