library ("palsub_lpflow__ss_n40C_1v28__n3") {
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
      value : 1.452384927e-05;
      when : "!A";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 2.747494934e-05;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "KAPWR";
      value : 2.889755874e-05;
      when : "A";
    }
    cell_leakage_power : 6.286624649e-05;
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
      max_capacitance : 0.1534653107;
      max_transition : 6.466871;
      power_down_function : "(!KAPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "KAPWR";
      timing () {
        cell_rise ("del_1_8_7") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.1854871843, 0.2123224234, 0.2781459633, 0.4426192178, 0.8635523768, 1.957114386, 4.807595075", \
                  "0.1997710408, 0.2266033926, 0.29244185, 0.4571988977, 0.8784235493, 1.971859843, 4.82211316", \
                  "0.2415437389, 0.2682022539, 0.3336296382, 0.4982903238, 0.92027288, 2.014172578, 4.864307999", \
                  "0.3635475042, 0.3898110667, 0.4546979326, 0.6190383734, 1.041624727, 2.136856894, 4.987634729", \
                  "0.6910796189, 0.7179738061, 0.7832682564, 0.9469038458, 1.36925946, 2.465212478, 5.317251081", \
                  "1.465464029, 1.494574787, 1.561503785, 1.725789849, 2.147911475, 3.242428084, 6.094597816", \
                  "2.43226167, 2.464891271, 2.53538603, 2.700494962, 3.121251156, 4.215744907, 7.066066796", \
                  "3.309076777, 3.346283882, 3.421845775, 3.58888195, 4.008565048, 5.10120494, 7.951038401");
        }
        cell_fall ("del_1_8_7") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.3588780648, 0.372942858, 0.4001131655, 0.4519659194, 0.5616777826, 0.8291688378, 1.523176485", \
                  "0.3739863256, 0.3880978641, 0.4153404678, 0.4672767038, 0.5770130582, 0.8444903371, 1.538483501", \
                  "0.4202739192, 0.434353313, 0.461572132, 0.5135613538, 0.6233443358, 0.8907966524, 1.584754257", \
                  "0.5608619187, 0.5749095209, 0.6020324945, 0.6539932217, 0.7638687522, 1.031357217, 1.725272668", \
                  "0.9742725249, 0.9882059133, 1.015227861, 1.067248638, 1.17735554, 1.445078909, 2.139084907", \
                  "2.182078784, 2.196441475, 2.223948184, 2.276318197, 2.386639398, 2.654582834, 3.348810195", \
                  "3.836313944, 3.855838632, 3.892011467, 3.954286297, 4.070846873, 4.339379041, 5.032008585", \
                  "5.389115393, 5.413427645, 5.457496545, 5.53111623, 5.657329646, 5.927847016, 6.619841907");
        }
        rise_transition ("del_1_8_7") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.07071392623, 0.1038496807, 0.190972027, 0.4191707493, 1.014819432, 2.568239401, 6.618940217", \
                  "0.07074910772, 0.1038559099, 0.1909703977, 0.4191692453, 1.014817552, 2.568235641, 6.61892643", \
                  "0.07082546168, 0.1038514856, 0.1909433253, 0.4192082244, 1.014818053, 2.568234388, 6.618923924", \
                  "0.07082021015, 0.1039422906, 0.190998598, 0.4191930589, 1.014831339, 2.568221854, 6.618917657", \
                  "0.07512423268, 0.1074932765, 0.19297588, 0.4197467881, 1.014968079, 2.568279508, 6.618906377", \
                  "0.09128407618, 0.1217616673, 0.204077411, 0.4273422031, 1.019075426, 2.568827222, 6.618938964", \
                  "0.1186058495, 0.1461026655, 0.2223113702, 0.4379606937, 1.025947534, 2.573152526, 6.619377636", \
                  "0.150717368, 0.1755731413, 0.245263809, 0.4508342083, 1.032309278, 2.578148372, 6.621716383");
        }
        fall_transition ("del_1_8_7") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.06275876534, 0.07196014957, 0.09419902903, 0.1491762924, 0.29555845, 0.7002893005, 1.778903976", \
                  "0.06275184923, 0.07195765592, 0.09411201284, 0.1491089223, 0.2955421931, 0.700313686, 1.778910864", \
                  "0.06269872471, 0.07187210009, 0.09409707845, 0.1490652489, 0.2955245584, 0.7003123083, 1.778941174", \
                  "0.06279947668, 0.07197108859, 0.09427558841, 0.1491315168, 0.295517532, 0.7002843408, 1.779074812", \
                  "0.06295176881, 0.0723107769, 0.09473123861, 0.149463545, 0.2956247179, 0.7003727898, 1.779132676", \
                  "0.06829982067, 0.07694707595, 0.09807116715, 0.1512949356, 0.2962365592, 0.7004945794, 1.77924427", \
                  "0.1075800564, 0.1171064425, 0.1382422305, 0.1852042495, 0.3159188074, 0.7058584198, 1.779382041", \
                  "0.1452835713, 0.1555090766, 0.1782699568, 0.2250787744, 0.3438232321, 0.7178527677, 1.782527355");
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
      value : 2.889619687e-05;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 2.748912209e-05;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.521528593e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.205861689e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.520941426e-05;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.563274022e-05;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.521614681e-05;
      when : "A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.564599559e-05;
      when : "A&SLEEP";
    }
    cell_leakage_power : 5.884087967e-05;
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
      max_capacitance : 0.07446307284;
      max_transition : 6.466871;
      power_down_function : "(!VPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        cell_rise ("del_1_8_9") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1785705531, 0.2013398518, 0.2236212182, 0.2760114585, 0.3273957873, 0.5685933441, 1.139795498, 2.507935199, 5.793574239", \
                  "0.1929817956, 0.2157222446, 0.2379645859, 0.2902986829, 0.3416860044, 0.5833391722, 1.154956117, 2.523005318, 5.808342692", \
                  "0.234499141, 0.2569775477, 0.2789633535, 0.3308284321, 0.3819652034, 0.6236952242, 1.196601431, 2.565594055, 5.850952977", \
                  "0.3549914984, 0.3771574656, 0.3988935592, 0.4503548606, 0.5012361738, 0.7426363972, 1.316428567, 2.687288646, 5.97391648", \
                  "0.6583177118, 0.6806699457, 0.7024838499, 0.7539734026, 0.8046801805, 1.044994886, 1.618399559, 2.990077248, 6.278540215", \
                  "1.377454827, 1.400309598, 1.422297678, 1.473677817, 1.524263091, 1.764421337, 2.33721394, 3.707541316, 6.996474738", \
                  "2.277834871, 2.301989677, 2.324709177, 2.376636385, 2.427166592, 2.666284571, 3.237552086, 4.607726234, 7.895230335", \
                  "3.094470352, 3.120788293, 3.14484853, 3.198173934, 3.248989048, 3.487248716, 4.057013887, 5.425758715, 8.712645119");
        }
        cell_fall ("del_1_8_9") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("1.263512879, 1.285093781, 1.302944476, 1.337562184, 1.365201508, 1.458583207, 1.602522416, 1.850904533, 2.353243072", \
                  "1.262012657, 1.283643131, 1.301634717, 1.33638027, 1.36405612, 1.457651764, 1.601716209, 1.850175294, 2.352549056", \
                  "1.289507306, 1.310983453, 1.328830887, 1.363291659, 1.390889237, 1.484377908, 1.628443658, 1.876906656, 2.379285637", \
                  "1.420364051, 1.441770274, 1.459548567, 1.493893235, 1.521399495, 1.614649435, 1.758592558, 2.007011202, 2.509358873", \
                  "1.845925097, 1.86733393, 1.885104396, 1.919407318, 1.946895315, 2.039933919, 2.183801379, 2.43222785, 2.934584653", \
                  "3.107505559, 3.128850469, 3.146670508, 3.18088733, 3.208312709, 3.301214336, 3.445117019, 3.693688294, 4.196146851", \
                  "4.95330542, 4.974646417, 4.992403838, 5.026645446, 5.05405517, 5.146978975, 5.290923403, 5.539570341, 6.042143698", \
                  "6.779645434, 6.803419401, 6.823076234, 6.860598765, 6.890292741, 6.988618653, 7.136069689, 7.385995078, 7.888640185");
        }
        rise_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.09810242954, 0.1281539596, 0.1583110784, 0.2306661686, 0.3030951683, 0.6513081593, 1.487921008, 3.49792952, 8.3268223", \
                  "0.09810170722, 0.1282482491, 0.1583181727, 0.2306647497, 0.3030920726, 0.6513064825, 1.487955835, 3.497917911, 8.32682359", \
                  "0.09813902314, 0.1281810469, 0.1582396196, 0.2306463046, 0.3031725604, 0.6513273784, 1.48800227, 3.4979321, 8.32682488", \
                  "0.09820469038, 0.1282388201, 0.158364479, 0.2307574913, 0.3032307335, 0.6512769445, 1.48810159, 3.497994013, 8.326849388", \
                  "0.1019459434, 0.1315732484, 0.1614217272, 0.2328973845, 0.3047916044, 0.651873509, 1.487968733, 3.497994013, 8.326873895", \
                  "0.1132688032, 0.1414714475, 0.1702391449, 0.2405678504, 0.3117274897, 0.657726936, 1.491072159, 3.498036579, 8.326879055", \
                  "0.134942645, 0.1605775077, 0.1872113743, 0.253698075, 0.3224732619, 0.6640273027, 1.496555393, 3.501568241, 8.326888084", \
                  "0.1633142235, 0.1863269109, 0.2102763014, 0.2718977441, 0.3371760953, 0.6715830991, 1.500622351, 3.50513602, 8.328913178");
        }
        fall_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1656043369, 0.1724766141, 0.1787465702, 0.192038714, 0.2038021541, 0.2502145528, 0.344584895, 0.5670934475, 1.140481858", \
                  "0.1655397797, 0.1723298932, 0.1786052079, 0.1919932943, 0.2037600516, 0.2501390235, 0.3445966327, 0.5670796685, 1.140480837", \
                  "0.1653999484, 0.1723355069, 0.1785762465, 0.1919043687, 0.2035674007, 0.2499850304, 0.3445509579, 0.5671101609, 1.14047752", \
                  "0.1652566723, 0.1720723024, 0.178360503, 0.1917669615, 0.203541884, 0.249935528, 0.3445115346, 0.5670546622, 1.140482495", \
                  "0.1654512369, 0.1722107304, 0.1785855601, 0.1918301152, 0.2036086101, 0.2501746192, 0.3446037774, 0.5671393775, 1.140627813", \
                  "0.1659545532, 0.1728999356, 0.1790988279, 0.1926499658, 0.2043517831, 0.2510604304, 0.3450000512, 0.5672474406, 1.140660857", \
                  "0.1666743785, 0.173602282, 0.1798926515, 0.1931902813, 0.2051015905, 0.2514763522, 0.3453007652, 0.5673431281, 1.14067285", \
                  "0.1950438122, 0.2009367596, 0.2064061303, 0.2179924846, 0.2282032353, 0.2692682331, 0.3559275652, 0.5719640695, 1.141945621");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_1_8_9") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.183183019, 0.2059636097, 0.228245893, 0.2806414671, 0.3320574318, 0.5737007418, 1.145945602, 2.515544908, 5.803171774", \
                  "0.1974487915, 0.2202279451, 0.2424953786, 0.2948616123, 0.3463054804, 0.5882280628, 1.160678904, 2.530127676, 5.817625205", \
                  "0.2390215971, 0.2615641116, 0.2836350244, 0.3356142046, 0.3868201161, 0.6287438962, 1.202093392, 2.572230525, 5.859757993", \
                  "0.3596973885, 0.3820631421, 0.4038125082, 0.4554430769, 0.5064231273, 0.7480757783, 1.322186567, 2.693821856, 5.982332526", \
                  "0.6671460245, 0.6895769257, 0.7113762304, 0.7629950629, 0.813753803, 1.054498459, 1.628338478, 3.000778531, 6.290816099", \
                  "1.395671648, 1.418518823, 1.440606742, 1.492159588, 1.542901682, 1.783562269, 2.356852964, 3.728132576, 7.018620429", \
                  "2.307722795, 2.331809451, 2.354496153, 2.406526828, 2.45722102, 2.697022951, 3.269136438, 4.640205278, 7.929427303", \
                  "3.135794584, 3.161762618, 3.185631318, 3.238851177, 3.289776498, 3.528835939, 4.099670425, 5.469572835, 8.758161347");
        }
        cell_fall ("del_1_8_9") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("1.289027081, 1.310285693, 1.327935809, 1.361956022, 1.389199208, 1.481282127, 1.623229197, 1.868152859, 2.363507481", \
                  "1.295015513, 1.316352599, 1.334052887, 1.36825063, 1.395525977, 1.487791572, 1.629859569, 1.874847553, 2.370234337", \
                  "1.332377927, 1.353555493, 1.371151578, 1.405126765, 1.432335217, 1.524503042, 1.666562033, 1.911565455, 2.406963817", \
                  "1.475195925, 1.496304023, 1.513846077, 1.547699051, 1.574813591, 1.666765292, 1.808700784, 2.053669472, 2.549044678", \
                  "1.913941531, 1.935039337, 1.9525711, 1.986408636, 2.01350388, 2.105269046, 2.247122205, 2.492088319, 2.987464812", \
                  "3.163582609, 3.18471129, 3.202145282, 3.236052287, 3.263072917, 3.354750604, 3.496643643, 3.741702382, 4.237141911", \
                  "4.96903253, 4.99012905, 5.007740573, 5.041533083, 5.068614176, 5.160318879, 5.302304542, 5.547476489, 6.043017647", \
                  "6.755392796, 6.777932715, 6.796494925, 6.832181092, 6.860444434, 6.955115694, 7.098949989, 7.344879656, 7.840531449");
        }
        rise_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.09883019523, 0.1289701491, 0.1591511489, 0.2315843772, 0.3040484352, 0.6523634341, 1.489044921, 3.499083357, 8.328196574", \
                  "0.09882945997, 0.1289662664, 0.1591118057, 0.2315756056, 0.3040395346, 0.6523378932, 1.48905911, 3.499134954, 8.328203024", \
                  "0.09884589383, 0.1289432409, 0.1590765903, 0.2315427121, 0.3041219619, 0.6523887169, 1.489100388, 3.499116895, 8.328192704", \
                  "0.09877812026, 0.1289130047, 0.1590763323, 0.2316024364, 0.3040841666, 0.6522719772, 1.489166175, 3.499169783, 8.328188834", \
                  "0.1021235083, 0.1317958581, 0.1617080726, 0.2333508243, 0.3053364426, 0.6525309976, 1.489033311, 3.499078197, 8.328218503", \
                  "0.112722629, 0.141123302, 0.170086506, 0.2406893061, 0.3120189888, 0.6583241285, 1.491931812, 3.499216221, 8.328255911", \
                  "0.1325694365, 0.1586720643, 0.1856381796, 0.252926602, 0.3221645142, 0.6646804483, 1.497144469, 3.502535242, 8.328341047", \
                  "0.1584659316, 0.1818689681, 0.2064583647, 0.2692700422, 0.3353644939, 0.6715971191, 1.501421917, 3.506001317, 8.330208884");
        }
        fall_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03121997054, 0.09071619601, 0.2635950027, 0.7659307653, 2.225573062, 4.346222031, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1655884928, 0.1724155794, 0.1787120192, 0.192038924, 0.2037963441, 0.250223289, 0.3445786582, 0.5671138929, 1.14054834", \
                  "0.1654945866, 0.1723586743, 0.1785860878, 0.1919780636, 0.2037560256, 0.2501286172, 0.3445838894, 0.5670965406, 1.140540812", \
                  "0.1653766934, 0.1723418324, 0.1784697257, 0.1917976513, 0.2035877344, 0.2499860992, 0.3445415295, 0.5671108307, 1.140541067", \
                  "0.165271304, 0.172088949, 0.1783605087, 0.1917771093, 0.2035504781, 0.2499371046, 0.3445300464, 0.5670738296, 1.140547319", \
                  "0.1654973935, 0.1722967931, 0.1786625142, 0.1919635183, 0.2037446701, 0.2501000371, 0.3445905241, 0.5671368591, 1.140698896", \
                  "0.1658491592, 0.1726526417, 0.179118521, 0.1924384084, 0.2043449811, 0.2505673993, 0.3448353693, 0.5672043542, 1.140710762", \
                  "0.1663026141, 0.1732534631, 0.1793999845, 0.1929449407, 0.2045986301, 0.2512295915, 0.3450849354, 0.5672994088, 1.140722373", \
                  "0.1815399243, 0.1878672408, 0.193656893, 0.2059143383, 0.217126949, 0.2604759124, 0.3506764403, 0.5696881491, 1.141378058");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
