library ("palsub_lpflow__ss_n40C_1v28__n3_early") {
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
          values ("0.1255965299, 0.1337599382, 0.1416452366, 0.1615693335, 0.1810091507, 0.2796507059, 0.5319238715, 1.186467375, 2.892557195", \
                  "0.1502074466, 0.1582999952, 0.1661281882, 0.1859110699, 0.2052512226, 0.303802979, 0.5564610481, 1.211344591, 2.917430091", \
                  "0.2066149831, 0.2146064271, 0.2223489981, 0.2419834633, 0.2612312248, 0.3596362211, 0.6125778728, 1.268088495, 2.974480046", \
                  "0.3313762475, 0.3394552579, 0.34720503, 0.3667619384, 0.385937328, 0.4841368025, 0.7371054587, 1.393087399, 3.100051443", \
                  "0.5748277445, 0.5833134778, 0.5913598668, 0.611346254, 0.6306912315, 0.7290847779, 0.9814488945, 1.637315616, 3.344730455", \
                  "0.8215155984, 0.8304292262, 0.8387746805, 0.8591770801, 0.8786807718, 0.9770136842, 1.229767385, 1.884936311, 3.592283459", \
                  "1.05046794, 1.059790595, 1.068450741, 1.089327699, 1.109046706, 1.207463152, 1.459872636, 2.115069647, 3.822087701", \
                  "1.533607018, 1.544025694, 1.553485171, 1.575679226, 1.596058582, 1.695009356, 1.946771454, 2.601742347, 4.307911381", \
                  "1.980768252, 1.992571715, 2.003085447, 2.026986182, 2.04828585, 2.148265673, 2.399494163, 3.053539704, 4.759421411");
        }
        cell_fall ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.00090189, 0.00130378, 0.002351745, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.3027212683, 0.308622468, 0.3138126541, 0.3253824305, 0.3352306302, 0.3760685056, 0.4623432118, 0.672613185, 1.218192749", \
                  "0.3388209664, 0.3446993018, 0.3498803237, 0.3614214966, 0.3712715477, 0.4121453394, 0.4984551288, 0.7087167709, 1.254278469", \
                  "0.4242024855, 0.4300654546, 0.4352312954, 0.4467288689, 0.4565496685, 0.4974006886, 0.5837683328, 0.7940483959, 1.339583435", \
                  "0.6214583463, 0.6272929897, 0.6324226365, 0.6438852193, 0.6536755641, 0.6945400991, 0.7810340984, 0.9914293159, 1.536984349", \
                  "1.074334923, 1.080144481, 1.085286624, 1.096741894, 1.106542977, 1.147473698, 1.234109789, 1.44469514, 1.990376066", \
                  "1.593189689, 1.599063118, 1.604221924, 1.61577439, 1.625623608, 1.666646897, 1.753344083, 1.964012746, 2.509790867", \
                  "2.099184005, 2.105854444, 2.111715839, 2.124562404, 2.135292868, 2.178262858, 2.265596911, 2.476009161, 3.021653059", \
                  "3.194317996, 3.202882372, 3.210235036, 3.226351096, 3.239584595, 3.289818383, 3.382402883, 3.593767656, 4.138100794", \
                  "4.236769779, 4.247026295, 4.255869301, 4.274949383, 4.290527625, 4.34841122, 4.447637462, 4.660303739, 5.204335106");
        }
        rise_transition ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.00090189, 0.00130378, 0.002351745, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.04657811413, 0.05745400982, 0.06841738519, 0.09701596414, 0.1257387642, 0.2760112069, 0.6682315866, 1.691068195, 4.358295817", \
                  "0.04658690337, 0.05746936828, 0.0683813287, 0.09699879831, 0.1257296862, 0.2760211103, 0.6682342275, 1.691068195, 4.358301594", \
                  "0.0466475697, 0.05748600593, 0.06843762931, 0.09702892104, 0.1257428906, 0.2760012211, 0.6682486699, 1.69106902, 4.358301594", \
                  "0.04765145689, 0.05827135895, 0.06904608355, 0.09732981815, 0.1259138061, 0.2762166192, 0.6682149159, 1.691075622, 4.358294167", \
                  "0.0528833942, 0.06324567683, 0.07377299071, 0.1015032595, 0.1295777196, 0.2779912189, 0.6685930593, 1.691097905, 4.358285089", \
                  "0.0586424874, 0.06871115188, 0.0788965935, 0.1058611509, 0.1333724399, 0.2807785198, 0.6704032286, 1.691220046, 4.358294167", \
                  "0.06483205494, 0.07452648792, 0.0843841448, 0.1106325902, 0.1374997481, 0.2831686134, 0.6725299753, 1.692288784, 4.358298293", \
                  "0.08095988447, 0.08972007565, 0.09881556987, 0.1230618858, 0.1483524286, 0.2894789525, 0.6761202738, 1.694771227, 4.358850405", \
                  "0.09921459278, 0.1073843703, 0.1156816537, 0.1380657251, 0.1615553418, 0.2968302998, 0.6797243544, 1.697615142, 4.360133716");
        }
        fall_transition ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.00090189, 0.00130378, 0.002351745, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.03700021385, 0.03972964756, 0.04242716657, 0.04905843087, 0.05547302733, 0.08782808923, 0.1740641758, 0.412458761, 1.047782636", \
                  "0.03694322504, 0.03969218247, 0.04235662638, 0.04902821211, 0.05544535655, 0.0878096691, 0.1740435647, 0.4124468326, 1.047768842", \
                  "0.0369394761, 0.03968290749, 0.04235793283, 0.04904158496, 0.05547160727, 0.0878237885, 0.174080973, 0.4124438302, 1.047754235", \
                  "0.03702907747, 0.03979658487, 0.04251322186, 0.04922624883, 0.05565093985, 0.08795694902, 0.1740893311, 0.4125268425, 1.047760727", \
                  "0.03719913506, 0.04003318215, 0.04276452279, 0.04954398396, 0.05599533955, 0.0881403389, 0.1741699902, 0.4124899211, 1.04776235", \
                  "0.03845097383, 0.04115434346, 0.04381776493, 0.05039312777, 0.05670466075, 0.08856805927, 0.1742896805, 0.4125391767, 1.047763161", \
                  "0.04701045283, 0.04961895472, 0.05216398423, 0.05835597297, 0.06419276961, 0.09360738584, 0.1762669641, 0.4127923521, 1.047963592", \
                  "0.06659321325, 0.06942645699, 0.07223000131, 0.07883430081, 0.08481197495, 0.1123228907, 0.1882270676, 0.4165967183, 1.048186743", \
                  "0.08559397859, 0.08865634607, 0.09163042675, 0.09869499426, 0.105049778, 0.132538622, 0.2025148429, 0.4227770382, 1.049928136");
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
          values ("0.12184445, 0.135458869, 0.1487709193, 0.1800967452, 0.2108846996, 0.3559066064, 0.6990910328, 1.519939827, 3.491025211", \
                  "0.1462815848, 0.1597107043, 0.1728791115, 0.2039637606, 0.2346240163, 0.3796484369, 0.7234870857, 1.54495886, 3.516153413", \
                  "0.2023721954, 0.2156336833, 0.2287111645, 0.2596053429, 0.290146303, 0.4350040977, 0.7792579467, 1.601613126, 3.573397334", \
                  "0.318860195, 0.3322164156, 0.3452304784, 0.3759056011, 0.4062938686, 0.5508118037, 0.8949969196, 1.717934571, 3.690598593", \
                  "0.5446796807, 0.558184931, 0.5712486943, 0.6020764378, 0.6325121793, 0.7769776129, 1.12042821, 1.943292604, 3.916564236", \
                  "0.7745450174, 0.7882083469, 0.8013732349, 0.8321911388, 0.8625522578, 1.006713886, 1.350302381, 2.172633859, 4.145934219", \
                  "0.98817962, 1.002094325, 1.015382746, 1.046250207, 1.076578288, 1.220469867, 1.563972894, 2.385994821, 4.359089772", \
                  "1.43919949, 1.453841029, 1.467566125, 1.498801312, 1.529124365, 1.672509603, 2.015117733, 2.837180599, 4.809425183", \
                  "1.856669364, 1.872452147, 1.88687894, 1.918867535, 1.949355778, 2.092310086, 2.434149726, 3.255355761, 5.227385598");
        }
        cell_fall ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.8189947633, 0.8329625825, 0.8445864142, 0.8670576425, 0.884979274, 0.9455145625, 1.038712952, 1.199419529, 1.52435457", \
                  "0.8397638585, 0.8536375131, 0.8651676023, 0.8874287324, 0.9052592369, 0.9656924294, 1.058860444, 1.219559427, 1.544491093", \
                  "0.9051664224, 0.9190101233, 0.9305140557, 0.9527237159, 0.9705137196, 1.030844816, 1.123951235, 1.284629124, 1.609541384", \
                  "1.070051338, 1.083882383, 1.095392221, 1.117582475, 1.135348853, 1.19559726, 1.288669929, 1.449345286, 1.774260077", \
                  "1.457974501, 1.471803858, 1.483285009, 1.505455012, 1.523216327, 1.583360108, 1.676421807, 1.837142728, 2.162078613", \
                  "1.903543891, 1.917369029, 1.928858618, 1.950988964, 1.968768842, 2.028882247, 2.121959978, 2.282728993, 2.607708754", \
                  "2.350618563, 2.36443442, 2.37588857, 2.398072917, 2.415800482, 2.475925699, 2.569021993, 2.729823916, 3.054837427", \
                  "3.374903084, 3.388711346, 3.400209372, 3.422360813, 3.440099346, 3.500226251, 3.593341952, 3.754186907, 4.0792502", \
                  "4.385041834, 4.400508945, 4.413161245, 4.437492982, 4.456626264, 4.520227805, 4.615598898, 4.777243745, 5.102354289");
        }
        rise_transition ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.06023066971, 0.07869260564, 0.09716934257, 0.1416113958, 0.186096292, 0.3998548603, 0.9135038611, 2.147540922, 5.112292862", \
                  "0.06023725849, 0.07867785215, 0.09716031467, 0.1416735616, 0.1860939954, 0.3998754503, 0.9134999015, 2.147539339, 5.112295237", \
                  "0.06028702281, 0.07872971506, 0.09723966516, 0.1416280262, 0.1860810871, 0.399872441, 0.9135030692, 2.147539339, 5.112300781", \
                  "0.06146917875, 0.0796001788, 0.09788951555, 0.142004743, 0.1862864322, 0.3999079982, 0.91351574, 2.147555969, 5.112313452", \
                  "0.06467072537, 0.08264654058, 0.100779077, 0.1446785059, 0.1888899518, 0.4013108071, 0.9136131462, 2.147583686, 5.112322163", \
                  "0.06854228468, 0.08598876405, 0.1037350805, 0.1470766803, 0.1908611224, 0.4033849274, 0.9150156384, 2.147549634, 5.112298405", \
                  "0.07292027749, 0.08981429691, 0.1071624355, 0.1497399899, 0.1931022589, 0.4050277676, 0.9164806923, 2.148275033, 5.112311076", \
                  "0.08508454863, 0.1006047751, 0.1166939969, 0.1571588644, 0.1991293322, 0.4083367304, 0.9190560194, 2.150104371, 5.112513016", \
                  "0.100239066, 0.1142711937, 0.1291113977, 0.1668304374, 0.2069984137, 0.4123198555, 0.9212979478, 2.151994686, 5.113577358");
        }
        fall_transition ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1012968381, 0.1054157228, 0.109260478, 0.1174400514, 0.1246336482, 0.1529881817, 0.2107086568, 0.3467551861, 0.6973539573", \
                  "0.1011464336, 0.1053716468, 0.109223423, 0.117444342, 0.1245305181, 0.1528624285, 0.210687672, 0.3467627532, 0.69735934", \
                  "0.1010721674, 0.1052433193, 0.1090909609, 0.1172865265, 0.1244889384, 0.1528348127, 0.2106573258, 0.3467133724, 0.6974161318", \
                  "0.101083947, 0.105248546, 0.1090889326, 0.1172910511, 0.124485896, 0.152858918, 0.2106685594, 0.3467511296, 0.697344284", \
                  "0.1013084617, 0.1054798476, 0.1093373185, 0.1174602562, 0.1246661786, 0.1531333595, 0.2108093686, 0.3467758589, 0.6973716657", \
                  "0.101310412, 0.1055837578, 0.1094501219, 0.1176889054, 0.1249005226, 0.1533098196, 0.2108962725, 0.346812524, 0.6973690134", \
                  "0.1014779789, 0.1057110712, 0.1095586348, 0.1178355655, 0.1250818194, 0.1534710676, 0.2109855167, 0.346834679, 0.6974516267", \
                  "0.1023346139, 0.1065102903, 0.1103325785, 0.1184041071, 0.125650049, 0.1539270399, 0.2112241513, 0.3469401494, 0.6974730016", \
                  "0.1193803325, 0.1228607, 0.1261201412, 0.1331291647, 0.1395259606, 0.1644564503, 0.2176351451, 0.3497282503, 0.6982396123");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1299377129, 0.1441793115, 0.1581013486, 0.1908469907, 0.2230183822, 0.3745429585, 0.7331865133, 1.59085382, 3.649607631", \
                  "0.1555152328, 0.1695982131, 0.1833890057, 0.2159068825, 0.2479552791, 0.3994450569, 0.7585997152, 1.616731477, 3.675588784", \
                  "0.2141044086, 0.2280595193, 0.2417372917, 0.2740712763, 0.3060117525, 0.4573595612, 0.8168917536, 1.675759235, 3.735095021", \
                  "0.337162662, 0.351182345, 0.364774321, 0.3969154137, 0.4287220955, 0.5798039655, 0.9393113339, 1.798725542, 3.858806047", \
                  "0.576146145, 0.590259799, 0.6039288718, 0.636200384, 0.6680468141, 0.8190306632, 1.177902508, 2.037289718, 4.097930449", \
                  "0.8191619077, 0.8334795531, 0.8472474717, 0.8795246087, 0.9113112663, 1.062083399, 1.421039241, 2.27994797, 4.34063595", \
                  "1.04502912, 1.059573255, 1.073452919, 1.105787804, 1.137547463, 1.288096105, 1.647029448, 2.505612691, 4.566118428", \
                  "1.521962479, 1.537189086, 1.551484983, 1.584138604, 1.615891513, 1.765988674, 2.1241293, 2.98278529, 5.042493061", \
                  "1.96381007, 1.980085133, 1.995033502, 2.028365844, 2.060256748, 2.209967676, 2.567454329, 3.425346851, 5.484801133");
        }
        cell_fall ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.8528142777, 0.8667755907, 0.8783531622, 0.9007047401, 0.9186173364, 0.9790194937, 1.072041006, 1.232455019, 1.556817383", \
                  "0.8791255619, 0.892968109, 0.904474084, 0.9266892074, 0.9444830378, 1.00479591, 1.097796365, 1.258209535, 1.582571057", \
                  "0.9513360841, 0.9651542042, 0.9766349099, 0.9988070754, 1.016557948, 1.076774797, 1.169716289, 1.330111771, 1.65445729", \
                  "1.126014642, 1.139822654, 1.151317679, 1.173469629, 1.191196917, 1.251345539, 1.344248285, 1.504637871, 1.828987601", \
                  "1.520086706, 1.53388798, 1.545363632, 1.567519793, 1.585245396, 1.645309787, 1.738198214, 1.898612227, 2.222972064", \
                  "1.965287078, 1.979097617, 1.990574111, 2.012700792, 2.030451664, 2.09049247, 2.183396059, 2.343842922, 2.66822466", \
                  "2.409510368, 2.4233108, 2.434774659, 2.456927452, 2.474649686, 2.534698914, 2.627631142, 2.788111697, 3.11252797", \
                  "3.422440481, 3.436265339, 3.447808376, 3.469942637, 3.487677506, 3.547730946, 3.640706974, 3.801246491, 4.125711618", \
                  "4.423274157, 4.438055039, 4.450146421, 4.473549204, 4.492035414, 4.55401859, 4.648187331, 4.809206123, 5.133739477");
        }
        rise_transition ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.06067639796, 0.07921802325, 0.09770264057, 0.1421903206, 0.1867204576, 0.4005646515, 0.9143437819, 2.148649034, 5.114053431", \
                  "0.06067786336, 0.07915862311, 0.09767032259, 0.1422097273, 0.1867020807, 0.4005829492, 0.9143374451, 2.148645866, 5.114051847", \
                  "0.06068999844, 0.07915711811, 0.09768584789, 0.1422125788, 0.1866627922, 0.4005549086, 0.9143287319, 2.148637944, 5.114046302", \
                  "0.0615867115, 0.07977162708, 0.09811944746, 0.1423618119, 0.1867394682, 0.4005498391, 0.9143620004, 2.148639529, 5.114068481", \
                  "0.06467805305, 0.08272840543, 0.1009190717, 0.144918576, 0.1891664852, 0.4017656447, 0.9143730899, 2.148679134, 5.114070065", \
                  "0.06828004244, 0.0858676061, 0.1036933485, 0.1472119644, 0.19109693, 0.4038006477, 0.9156879881, 2.148672005, 5.114085908", \
                  "0.07229072755, 0.08938583014, 0.1068661345, 0.1497226279, 0.1932136785, 0.4053404252, 0.9170274417, 2.149343712, 5.114096997", \
                  "0.08343456914, 0.09925762652, 0.1156511596, 0.1565677029, 0.1988312247, 0.408662365, 0.9196215933, 2.151059417, 5.114290271", \
                  "0.09723814881, 0.1117844083, 0.1268827667, 0.1653437771, 0.2058786038, 0.4123934283, 0.9219836574, 2.152910572, 5.115281198");
        }
        fall_transition ("del_1_9_9") {
          index_1 ("0.04559676, 0.1041263598, 0.2377866062, 0.5430178311, 1.240054558, 2.035943313, 2.831832068, 4.649351534, 6.466871");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1010270253, 0.1052220256, 0.1089885894, 0.117171111, 0.1243690624, 0.1527437286, 0.210384215, 0.3462784452, 0.6964652536", \
                  "0.1009685136, 0.1052120529, 0.1089872649, 0.1172093657, 0.1242890471, 0.1526400281, 0.2103920841, 0.346299871, 0.6964678247", \
                  "0.1009326743, 0.105097289, 0.108931558, 0.1171136122, 0.1243127322, 0.1526284971, 0.2103694118, 0.3462737705, 0.6965311669", \
                  "0.1009577618, 0.1051161436, 0.1089612424, 0.117139401, 0.124350909, 0.1526606747, 0.2103880327, 0.3462942613, 0.6964559042", \
                  "0.10118355, 0.1053170779, 0.1092552033, 0.1173587224, 0.1245618939, 0.152815719, 0.2104904087, 0.3463265168, 0.696484264", \
                  "0.1011375821, 0.1053527615, 0.1092405559, 0.1173973667, 0.1245877606, 0.1529146669, 0.2105352079, 0.3463461505, 0.6964813034", \
                  "0.1012261677, 0.1054037936, 0.1093491648, 0.1174693571, 0.124672996, 0.1530069922, 0.2105971477, 0.346361577, 0.6965616304", \
                  "0.1016805488, 0.1058949491, 0.1096396196, 0.1178791727, 0.1249885384, 0.1534550625, 0.2107464266, 0.3464179072, 0.6965708239", \
                  "0.1108461604, 0.1146286182, 0.1182826774, 0.1258513327, 0.1326284829, 0.15897799, 0.2141379234, 0.3478745446, 0.6969730821");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
