library ("palsub_lpflow__ss_n40C_1v28__n3") {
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
      max_capacitance : 0.1557352406;
      max_transition : 6.466871;
      power_down_function : "(!KAPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "KAPWR";
      timing () {
        cell_rise ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.00090189, 0.00130378, 0.002351745, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.2324763771, 0.2475866638, 0.2621821755, 0.2990612347, 0.3350439029, 0.5176272227, 0.9845792288, 2.196124662, 5.354058889", \
                  "0.2780306352, 0.2930097623, 0.3074995731, 0.344117246, 0.3799154376, 0.5623325419, 1.029996996, 2.242171836, 5.400098065", \
                  "0.382439728, 0.3972317126, 0.4115630389, 0.4479059963, 0.4835331738, 0.6656786283, 1.133867987, 2.347203537, 5.505696258", \
                  "0.6133700472, 0.6283241153, 0.6426687708, 0.6788681723, 0.714361391, 0.8961264292, 1.364365773, 2.578573721, 5.738126116", \
                  "1.063993341, 1.079700244, 1.094593931, 1.131588288, 1.16739541, 1.349519671, 1.816640026, 3.030634706, 6.191021512", \
                  "1.52060706, 1.537105986, 1.552553236, 1.590317623, 1.626418521, 1.80843055, 2.276272016, 3.488975094, 6.649236604", \
                  "1.94439274, 1.961648767, 1.977678504, 2.016321288, 2.05282073, 2.234987378, 2.702191707, 3.914946768, 7.074599133", \
                  "2.838672404, 2.85795714, 2.875466422, 2.916547123, 2.954268856, 3.137424533, 3.603430564, 4.815767087, 7.973847935", \
                  "3.666357879, 3.688205828, 3.70766651, 3.751906239, 3.791331448, 3.976391873, 4.441410207, 5.652033924, 8.809582936");
        }
        cell_fall ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.00090189, 0.00130378, 0.002351745, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.354031487, 0.3609329198, 0.3670028247, 0.3805336386, 0.3920510745, 0.43981083, 0.5407088035, 0.7866188173, 1.424672249", \
                  "0.3962499603, 0.4031246535, 0.4091838408, 0.4226812031, 0.4342008041, 0.4820025636, 0.5829415668, 0.8288418374, 1.466874376", \
                  "0.4961033546, 0.502960077, 0.5090015101, 0.5224478829, 0.5339332744, 0.5817084025, 0.6827150668, 0.9286368808, 1.566638241", \
                  "0.7267934086, 0.7336170041, 0.7396161084, 0.7530215598, 0.7644713345, 0.8122622682, 0.9134167044, 1.159473191, 1.797497935", \
                  "1.256431015, 1.263225272, 1.269238991, 1.28263589, 1.294098223, 1.341966561, 1.443287173, 1.689566021, 2.327737995", \
                  "1.863229887, 1.870098843, 1.876132048, 1.889642618, 1.901161245, 1.949137841, 2.050529903, 2.296906183, 2.935191828", \
                  "2.454988508, 2.462789563, 2.469644445, 2.484668458, 2.497217699, 2.547470956, 2.649607831, 2.895684237, 3.533812909", \
                  "3.735743961, 3.74575997, 3.754358885, 3.773206563, 3.788683093, 3.847431337, 3.955708593, 4.202898972, 4.839494713", \
                  "4.954887752, 4.966882713, 4.977224578, 4.99953867, 5.01775737, 5.085452036, 5.201496787, 5.450209269, 6.08645209");
        }
        rise_transition ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.00090189, 0.00130378, 0.002351745, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.06971680707, 0.08599554088, 0.1024052118, 0.1452107579, 0.1882022347, 0.4131257871, 1.000190185, 2.531143162, 6.523374214", \
                  "0.06972996255, 0.08601852899, 0.1023512435, 0.1451850646, 0.1881886469, 0.4131406102, 1.000194138, 2.531143162, 6.52338286", \
                  "0.06982076621, 0.08604343175, 0.1024355126, 0.1452301514, 0.188208411, 0.4131108405, 1.000215755, 2.531144397, 6.52338286", \
                  "0.07132335623, 0.087218926, 0.1033462298, 0.1456805257, 0.1884642325, 0.4134332423, 1.000165233, 2.531154279, 6.523371743", \
                  "0.07915437237, 0.09466434465, 0.1104213311, 0.151927215, 0.1939482747, 0.4160894132, 1.000731227, 2.531187631, 6.523358155", \
                  "0.08777442059, 0.1028449135, 0.1180901951, 0.1584499839, 0.199628105, 0.4202613665, 1.003440638, 2.531370449, 6.523371743", \
                  "0.09703879065, 0.1115491444, 0.1263038071, 0.1655917396, 0.2058057434, 0.4238387912, 1.006623892, 2.532970106, 6.523377919", \
                  "0.1211784709, 0.1342904778, 0.147904357, 0.1841955586, 0.2220497295, 0.4332839286, 1.01199775, 2.536685755, 6.524204306", \
                  "0.1485016032, 0.1607298958, 0.1731490354, 0.206652882, 0.2418114774, 0.4442872179, 1.017392236, 2.540942447, 6.526125129");
        }
        fall_transition ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.00090189, 0.00130378, 0.002351745, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.05846169727, 0.06277430282, 0.06703648196, 0.07751412318, 0.08764942126, 0.1387716078, 0.2750277929, 0.6516999962, 1.655535061", \
                  "0.05837165286, 0.0627151066, 0.06692502587, 0.07746637643, 0.08760570042, 0.1387425033, 0.2749952267, 0.6516811488, 1.655513265", \
                  "0.05836572939, 0.06270045178, 0.06692709011, 0.07748750604, 0.08764717752, 0.1387648125, 0.2750543331, 0.6516764049, 1.655490186", \
                  "0.05850730285, 0.06288006622, 0.06717245248, 0.07777928173, 0.08793052958, 0.138975211, 0.2750675391, 0.6518075674, 1.655500443", \
                  "0.0587760001, 0.06325389862, 0.06756951719, 0.07828131491, 0.08847469376, 0.1392649737, 0.2751949835, 0.6517492302, 1.655503008", \
                  "0.06075395134, 0.06502537468, 0.06923367846, 0.07962299333, 0.08959544732, 0.1399407876, 0.2753840985, 0.6518270559, 1.65550429", \
                  "0.07427824264, 0.07839977146, 0.0824210116, 0.0922045813, 0.1014269344, 0.1479031088, 0.2785082794, 0.6522270823, 1.655820977", \
                  "0.1052197236, 0.1096963528, 0.1141260558, 0.1245610917, 0.1340060364, 0.177474294, 0.2974056822, 0.6582381206, 1.656173565", \
                  "0.1352416309, 0.140080284, 0.1447794408, 0.155941717, 0.1659825088, 0.2094158923, 0.3199808922, 0.6680032532, 1.658925029");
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
      max_capacitance : 0.07488180861;
      max_transition : 6.466871;
      power_down_function : "(!VPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        cell_rise ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.2299488262, 0.2556424025, 0.2807653387, 0.3398844606, 0.3979884938, 0.6716785736, 1.319347434, 2.868480092, 6.588376817", \
                  "0.2760673853, 0.3014112582, 0.3262631065, 0.3849270718, 0.4427901078, 0.7164849317, 1.365388462, 2.915696828, 6.63579958", \
                  "0.3819234178, 0.4069509311, 0.4316311808, 0.4899356835, 0.547573581, 0.8209539429, 1.470641052, 3.022616609, 6.743832177", \
                  "0.6017633759, 0.6269696717, 0.651530236, 0.7094213297, 0.7667710608, 1.039510029, 1.689067423, 3.242142241, 6.965018222", \
                  "1.027937286, 1.053424835, 1.078079196, 1.136258321, 1.193697646, 1.466337532, 2.114508718, 3.667445281, 7.391467964", \
                  "1.461746658, 1.48753254, 1.512377746, 1.570538301, 1.627836797, 1.899903331, 2.548334762, 4.100265589, 7.82434249", \
                  "1.864924859, 1.891185144, 1.916263487, 1.974517567, 2.031753712, 2.303310601, 2.951580734, 4.502927367, 8.226616612", \
                  "2.71610429, 2.74373628, 2.76963873, 2.828586795, 2.885813452, 3.156414757, 3.802996012, 5.354419905, 9.07650431", \
                  "3.503967074, 3.533752858, 3.560979572, 3.621349494, 3.678887902, 3.948675942, 4.593806877, 6.143613731, 9.865292859");
        }
        cell_fall ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("1.16979037, 1.18974095, 1.206343555, 1.238439763, 1.26403767, 1.350501712, 1.483619265, 1.713160423, 2.177273136", \
                  "1.19945538, 1.219271462, 1.235740172, 1.267536292, 1.29300404, 1.379322256, 1.512396423, 1.741926734, 2.206034627", \
                  "1.292871471, 1.312644769, 1.329076119, 1.360798723, 1.386208623, 1.472381013, 1.605367202, 1.834867384, 2.298947558", \
                  "1.528380653, 1.548135874, 1.56457566, 1.596270545, 1.6216467, 1.707700982, 1.840638965, 2.070135531, 2.53421932", \
                  "2.082460851, 2.102213661, 2.118612471, 2.150278432, 2.175647356, 2.261552197, 2.394474512, 2.624036157, 3.088150076", \
                  "2.718878573, 2.738625357, 2.755036219, 2.786645537, 2.812040975, 2.897902429, 3.030847643, 3.260477983, 3.724654571", \
                  "3.357446326, 3.377179854, 3.393540098, 3.425226547, 3.450547264, 3.536425591, 3.669397318, 3.899074661, 4.363299456", \
                  "4.820457107, 4.840179788, 4.856602702, 4.888242149, 4.913578533, 4.99945927, 5.132458717, 5.362197523, 5.826493423", \
                  "6.263263137, 6.285355191, 6.303426783, 6.338180401, 6.365508939, 6.456352585, 6.592573463, 6.823454775, 7.287818164");
        }
        rise_transition ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.0975639655, 0.1274693225, 0.1573986547, 0.2293876094, 0.3014459626, 0.6477003491, 1.479728843, 3.478669745, 8.281089465", \
                  "0.09757463827, 0.1274454242, 0.157384031, 0.2294883079, 0.3014422426, 0.6477337015, 1.479722429, 3.47866718, 8.281093313", \
                  "0.09765524843, 0.1275294338, 0.157512566, 0.2294145478, 0.3014213332, 0.6477288269, 1.47972756, 3.47866718, 8.281102293", \
                  "0.09957015029, 0.1289394446, 0.1585652187, 0.2300247683, 0.3017539591, 0.6477864239, 1.479748085, 3.478694118, 8.281122817", \
                  "0.1047561392, 0.1338740591, 0.1632458419, 0.2343558328, 0.3059712407, 0.650058748, 1.479905867, 3.478739016, 8.281136928", \
                  "0.1110274405, 0.1392879217, 0.1680340907, 0.2382404884, 0.309164219, 0.6534184882, 1.482177678, 3.478683856, 8.281098444", \
                  "0.1181190824, 0.1454846677, 0.1735858527, 0.2425546201, 0.3127944984, 0.6560796241, 1.484550829, 3.479858886, 8.281118969", \
                  "0.1378232387, 0.1629635011, 0.1890254441, 0.2545719996, 0.3225573846, 0.6614396099, 1.488722443, 3.482822118, 8.281446079", \
                  "0.1623711114, 0.1851008939, 0.2091396295, 0.2702383872, 0.3353040269, 0.6678916299, 1.492354006, 3.485884124, 8.283170141");
        }
        fall_transition ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1716398075, 0.1786189451, 0.1851335912, 0.1989932578, 0.2111822617, 0.2592268676, 0.3570298339, 0.5875503568, 1.181613377", \
                  "0.1713849584, 0.1785442616, 0.1850708042, 0.1990005278, 0.2110075156, 0.2590137884, 0.3569942767, 0.5875631786, 1.181622498", \
                  "0.17125912, 0.1783268204, 0.1848463572, 0.1987331214, 0.2109370619, 0.2589669956, 0.3569428574, 0.5874795067, 1.181718727", \
                  "0.1712790797, 0.1783356766, 0.1848429204, 0.198740788, 0.2109319068, 0.2590078402, 0.3569618918, 0.5875434833, 1.181596986", \
                  "0.1716595028, 0.1787275996, 0.1852637916, 0.1990274932, 0.211237382, 0.2594728604, 0.3572004824, 0.5875853854, 1.181643383", \
                  "0.1716628073, 0.1789036676, 0.1854549284, 0.199414922, 0.2116344602, 0.2597718587, 0.3573477344, 0.5876475114, 1.181638888", \
                  "0.1719467367, 0.1791193905, 0.1856387951, 0.1996634263, 0.2119416538, 0.2600450813, 0.3574989519, 0.5876850514, 1.18177887", \
                  "0.1733982398, 0.1804736067, 0.1869501841, 0.200626777, 0.2129044758, 0.2608176917, 0.3579033001, 0.5878637631, 1.181815088", \
                  "0.2022809168, 0.2081781354, 0.2137010114, 0.22557727, 0.2364161553, 0.2786589789, 0.3687662428, 0.5925879885, 1.183114052");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.2300248701, 0.2552363487, 0.279882117, 0.3378507539, 0.3948028117, 0.6630422643, 1.297938287, 2.816241222, 6.460791887", \
                  "0.2753039931, 0.3002346744, 0.3246481046, 0.3822135352, 0.4389478589, 0.7071257087, 1.342926523, 2.862051669, 6.506785549", \
                  "0.3790226693, 0.4037269868, 0.4279403407, 0.4851802323, 0.5417235077, 0.809650034, 1.446119185, 2.966546753, 6.612127672", \
                  "0.5968690367, 0.6216876647, 0.6457491357, 0.7026475566, 0.7589539799, 1.026409723, 1.662834929, 3.184230351, 6.831129623", \
                  "1.019934392, 1.044919374, 1.069117327, 1.126246626, 1.182623414, 1.449905633, 2.085205792, 3.606553419, 7.254444443", \
                  "1.450137972, 1.475484074, 1.499857011, 1.556996267, 1.613267242, 1.880174666, 2.515623521, 4.036124109, 7.684098775", \
                  "1.849983982, 1.875731033, 1.900301789, 1.957543274, 2.013766454, 2.28027824, 2.915687265, 4.435611655, 8.083263703", \
                  "2.694284929, 2.721240139, 2.746547739, 2.804353474, 2.860564705, 3.126277247, 3.76028295, 5.280336122, 8.926575553", \
                  "3.476474584, 3.505285844, 3.531748496, 3.590755751, 3.647211269, 3.912240074, 4.545088069, 6.063789696, 9.709580383");
        }
        cell_fall ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("1.208898492, 1.228689213, 1.245100886, 1.276785145, 1.30217697, 1.387799454, 1.519661184, 1.74705449, 2.20685117", \
                  "1.246195794, 1.26581816, 1.282128342, 1.313619172, 1.338842641, 1.42433856, 1.556170439, 1.783562551, 2.243358037", \
                  "1.348557109, 1.368144849, 1.384419211, 1.415849146, 1.441011721, 1.526371522, 1.658119821, 1.885486859, 2.345259659", \
                  "1.596170981, 1.615744393, 1.632039053, 1.663440332, 1.688569474, 1.773832561, 1.905525935, 2.132884615, 2.592663385", \
                  "2.154783959, 2.174347819, 2.190615017, 2.222022266, 2.24714902, 2.332292706, 2.463965782, 2.691359088, 3.151152186", \
                  "2.785873368, 2.805450362, 2.821718753, 2.853084212, 2.878246786, 2.96335704, 3.095051608, 3.322491481, 3.782315623", \
                  "3.415577724, 3.43514039, 3.451390871, 3.482793344, 3.507915322, 3.593037516, 3.724772681, 3.952260314, 4.41213341", \
                  "4.851446842, 4.871044134, 4.887406852, 4.918783057, 4.943922945, 5.029051109, 5.160848363, 5.388419576, 5.848361925", \
                  "6.270168777, 6.291121271, 6.30826129, 6.341435674, 6.36764062, 6.455504261, 6.588992233, 6.817242839, 7.277281903");
        }
        rise_transition ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.09826426106, 0.1282920671, 0.1582275498, 0.2302744931, 0.3023901947, 0.6487067593, 1.480762193, 3.479695841, 8.282111304", \
                  "0.09826663425, 0.1281958697, 0.1581752114, 0.2303059218, 0.3023604337, 0.648736392, 1.48075193, 3.479690709, 8.282108739", \
                  "0.09828628678, 0.1281934324, 0.1582003544, 0.2303105399, 0.3022968067, 0.6486909808, 1.480737819, 3.479677881, 8.282099759", \
                  "0.09973849636, 0.1291886179, 0.1589025605, 0.2305522199, 0.302420982, 0.6486827709, 1.480791697, 3.479680447, 8.282135678", \
                  "0.1047448646, 0.1339770636, 0.1634364982, 0.2346928503, 0.3063514893, 0.6506517447, 1.480809656, 3.479744587, 8.282138243", \
                  "0.1105782173, 0.1390609388, 0.1679293863, 0.2384069488, 0.3094778077, 0.653947393, 1.482939109, 3.479733042, 8.282163899", \
                  "0.1170734448, 0.1447586351, 0.1730676523, 0.2424729201, 0.3129058412, 0.6564410331, 1.485108328, 3.480820859, 8.282181859", \
                  "0.1351206822, 0.1607458197, 0.1872948317, 0.2535583875, 0.3220033493, 0.6618208508, 1.489309507, 3.483599409, 8.282494862", \
                  "0.1574753143, 0.1810327022, 0.2054842036, 0.2677710713, 0.3334164445, 0.6678632362, 1.493134824, 3.486597319, 8.284099649");
        }
        fall_transition ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1713573244, 0.178472688, 0.1848613576, 0.1987401689, 0.210948998, 0.2590767822, 0.3568438846, 0.5873413343, 1.181311852", \
                  "0.1712580796, 0.1784557728, 0.1848591111, 0.1988050547, 0.2108132798, 0.2589008903, 0.3568572318, 0.5873776756, 1.181316213", \
                  "0.1711972905, 0.1782611155, 0.1847646237, 0.1986426421, 0.2108534534, 0.258881332, 0.3568187761, 0.5873334053, 1.181423651", \
                  "0.1712398428, 0.1782930959, 0.1848149729, 0.1986863838, 0.210918207, 0.2589359101, 0.35685036, 0.5873681608, 1.181295994", \
                  "0.1716228141, 0.1786339113, 0.1853135757, 0.1990583866, 0.2112760698, 0.259198889, 0.3570240054, 0.587422871, 1.181344096", \
                  "0.1715448455, 0.178694436, 0.1852887314, 0.1991239331, 0.2113199437, 0.2593667198, 0.3570999917, 0.5874561728, 1.181339075", \
                  "0.1716951003, 0.1787809944, 0.1854729488, 0.1992460399, 0.211464516, 0.2595233178, 0.3572050512, 0.5874823386, 1.181475321", \
                  "0.1724658003, 0.1796140693, 0.1859656048, 0.19994115, 0.2119997243, 0.2602833136, 0.357458251, 0.5875778832, 1.181490915", \
                  "0.1880120829, 0.1944277112, 0.2006255559, 0.2134631557, 0.2249582416, 0.2696510454, 0.3632107495, 0.5900485635, 1.182173207");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
