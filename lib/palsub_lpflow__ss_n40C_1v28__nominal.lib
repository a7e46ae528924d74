library ("palsub_lpflow__ss_n40C_1v28__nominal") {
  technology ("cmos");
  comment : "palsub run of configuration ci, revision 429f5f1, seeds 1001,1002";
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
      value : 1.280087147e-05;
      when : "!A";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 2.581934666e-05;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "KAPWR";
      value : 2.559619183e-05;
      when : "A";
    }
    always_on : "true";
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
    cell_leakage_power : 5.789202451e-05;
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
      max_capacitance : 0.157176;
      max_transition : 6.467834;
      power_down_function : "(!KAPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "KAPWR";
      timing () {
        cell_rise ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.1542017, 0.176475, 0.2311937, 0.3679106, 0.7178041, 1.626814, 3.99623", \
                  "0.1660807, 0.1883566, 0.243069, 0.3800233, 0.7301536, 1.639055, 4.008299", \
                  "0.2007627, 0.2228859, 0.277281, 0.4141496, 0.7649073, 1.674195, 4.043347", \
                  "0.3021511, 0.3239882, 0.3779248, 0.5145307, 0.8658035, 1.776189, 4.145874", \
                  "0.574572, 0.5969335, 0.651207, 0.7872282, 1.138273, 2.049305, 4.420027", \
                  "1.218531, 1.242719, 1.298342, 1.434912, 1.785757, 2.695578, 5.066424", \
                  "2.022208, 2.049276, 2.107877, 2.245119, 2.594846, 3.504616, 5.87395", \
                  "2.751103, 2.781934, 2.844657, 2.983495, 3.332334, 4.240586, 6.60947");
        }
        cell_fall ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.3048183, 0.3167984, 0.3398702, 0.3838999, 0.4770795, 0.7042543, 1.293658", \
                  "0.3176858, 0.3296822, 0.3528163, 0.3969156, 0.490114, 0.7172758, 1.306665", \
                  "0.3569155, 0.3688897, 0.3919976, 0.4361431, 0.5293809, 0.7565247, 1.345884", \
                  "0.4759772, 0.4878924, 0.5109187, 0.55504, 0.648354, 0.8755236, 1.464856", \
                  "0.8275157, 0.8393514, 0.8623009, 0.9064804, 0.9999933, 1.227364, 1.816763", \
                  "1.853812, 1.865994, 1.889354, 1.933827, 2.027524, 2.25509, 2.844684", \
                  "3.258828, 3.27545, 3.306101, 3.358994, 3.457989, 3.68605, 4.274295", \
                  "4.577738, 4.598329, 4.635762, 4.698316, 4.805508, 5.03526, 5.622965");
        }
        rise_transition ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.05647984, 0.082874, 0.1523818, 0.3344541, 0.8096917, 2.049082, 5.280964", \
                  "0.05647732, 0.08289432, 0.1523557, 0.3344425, 0.8096907, 2.049082, 5.280964", \
                  "0.05648926, 0.08288513, 0.1523879, 0.3344572, 0.80969, 2.049081, 5.280965", \
                  "0.05653653, 0.08293437, 0.1523887, 0.3344512, 0.8096879, 2.049082, 5.280964", \
                  "0.05995411, 0.08576123, 0.1539022, 0.3347332, 0.8096896, 2.049083, 5.280965", \
                  "0.07278388, 0.09711395, 0.1627528, 0.3408055, 0.8128818, 2.049558, 5.280965", \
                  "0.09448141, 0.1164328, 0.1773343, 0.3492208, 0.8182859, 2.053013, 5.28134", \
                  "0.1199806, 0.1398583, 0.1954936, 0.3595918, 0.8233403, 2.056881, 5.283194");
        }
        fall_transition ("del_1_8_7") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.00130378, 0.00339971, 0.00886497, 0.023116, 0.0602766, 0.157176");
          values ("0.04561025, 0.0523137, 0.06844624, 0.1082814, 0.214564, 0.5082911, 1.291203", \
                  "0.04561136, 0.05231594, 0.06842691, 0.1082584, 0.2145462, 0.508295, 1.291201", \
                  "0.04560161, 0.05231321, 0.06843572, 0.1082302, 0.2145457, 0.5082929, 1.291206", \
                  "0.04560311, 0.0523201, 0.06846469, 0.1082715, 0.214548, 0.5082916, 1.291206", \
                  "0.04569318, 0.05250372, 0.0687805, 0.1084859, 0.2145692, 0.5083043, 1.291202", \
                  "0.04952499, 0.05581321, 0.07115822, 0.1098102, 0.2150197, 0.508349, 1.291208", \
                  "0.0780197, 0.08488785, 0.1002052, 0.1343577, 0.2292919, 0.5122748, 1.29133", \
                  "0.1053181, 0.1126914, 0.1293067, 0.1631688, 0.2495305, 0.520945, 1.293653");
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
      value : 2.560618384e-05;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 2.582378755e-05;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.284750084e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 3.852029806e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.28408395e-05;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.397815445e-05;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.284750084e-05;
      when : "A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.391154107e-05;
      when : "A&SLEEP";
    }
    area : 6.256;
    cell_footprint : "sky130_fd_sc_hd__inputiso1p";
    cell_leakage_power : 5.409395154e-05;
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
          values ("0.1492134, 0.1681798, 0.1868146, 0.23055, 0.2734745, 0.4749748, 0.9521299, 2.095013, 4.83971", \
                  "0.1612533, 0.1802065, 0.1988108, 0.2424828, 0.2854233, 0.4872812, 0.9647966, 2.107581, 4.852054", \
                  "0.1959077, 0.2146161, 0.2330014, 0.2762929, 0.3190547, 0.5209755, 0.9995628, 2.143132, 4.887632", \
                  "0.2965091, 0.3150044, 0.3332229, 0.3761751, 0.4186946, 0.6203608, 1.099686, 2.244833, 4.990372", \
                  "0.5500534, 0.5687089, 0.5869664, 0.6299763, 0.6723337, 0.8730649, 1.352048, 2.497949, 5.244999", \
                  "1.151178, 1.170267, 1.188623, 1.231552, 1.273813, 1.47442, 1.952911, 3.097652, 5.84511", \
                  "1.903294, 1.923468, 1.942423, 1.985828, 2.028013, 2.227751, 2.704926, 3.84955, 6.595811", \
                  "2.5854, 2.607329, 2.627365, 2.671938, 2.714371, 2.913404, 3.389315, 4.532707, 7.278459");
        }
        cell_fall ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.9686071, 0.9851542, 0.998893, 1.025339, 1.046519, 1.118092, 1.228418, 1.418819, 1.803887", \
                  "0.9677627, 0.984434, 0.9981516, 1.024778, 1.045942, 1.117671, 1.228097, 1.418555, 1.80365", \
                  "0.9885404, 1.005053, 1.018713, 1.045176, 1.066321, 1.137978, 1.248405, 1.438875, 1.823975", \
                  "1.08929, 1.10571, 1.119327, 1.145651, 1.16672, 1.238175, 1.348504, 1.538926, 1.923998", \
                  "1.415012, 1.431419, 1.445028, 1.471322, 1.492388, 1.563753, 1.674056, 1.864498, 2.249565", \
                  "2.382359, 2.398733, 2.412331, 2.438552, 2.459579, 2.530884, 2.641217, 2.831765, 3.216918", \
                  "3.797684, 3.814027, 3.827588, 3.853814, 3.874844, 3.946152, 4.056515, 4.247129, 4.63236", \
                  "5.197777, 5.216047, 5.231086, 5.259823, 5.282544, 5.358017, 5.471069, 5.662658, 6.04796");
        }
        rise_transition ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.07614171, 0.09946545, 0.1226859, 0.1788437, 0.2349886, 0.5049284, 1.153522, 2.711807, 6.455544", \
                  "0.07616833, 0.09945912, 0.1227245, 0.1788293, 0.235006, 0.5049211, 1.153526, 2.711807, 6.455544", \
                  "0.07615897, 0.09944142, 0.1227248, 0.1788772, 0.2350258, 0.50493, 1.153527, 2.711807, 6.455544", \
                  "0.07613248, 0.0994705, 0.1227229, 0.1788515, 0.2350056, 0.5049359, 1.153525, 2.711807, 6.455544", \
                  "0.07901982, 0.1021033, 0.1251687, 0.1805154, 0.2362221, 0.5050439, 1.153524, 2.711806, 6.455543", \
                  "0.08773427, 0.1097703, 0.1319794, 0.1864563, 0.2416281, 0.5097385, 1.155782, 2.711857, 6.455544", \
                  "0.1045605, 0.1244794, 0.1451048, 0.1966724, 0.2499745, 0.5145127, 1.159968, 2.714591, 6.455549", \
                  "0.1263243, 0.1442149, 0.1627721, 0.2106349, 0.261189, 0.5202776, 1.163257, 2.717322, 6.457128");
        }
        fall_transition ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1296409, 0.1349496, 0.1398768, 0.1503727, 0.1596417, 0.1959759, 0.2700759, 0.4445158, 0.8939289", \
                  "0.1296372, 0.134989, 0.1398597, 0.1503954, 0.1596438, 0.1959765, 0.2700793, 0.4445294, 0.8939333", \
                  "0.1296382, 0.1349829, 0.1398586, 0.1504276, 0.1596475, 0.1959833, 0.2700816, 0.444526, 0.893924", \
                  "0.1295953, 0.1349841, 0.1399026, 0.1504068, 0.1596338, 0.1959617, 0.2700704, 0.4444985, 0.8939239", \
                  "0.1296182, 0.1349652, 0.1398997, 0.1504144, 0.1596682, 0.1960557, 0.2700709, 0.4444978, 0.8939227", \
                  "0.1297238, 0.1351951, 0.1401301, 0.1507607, 0.1600427, 0.1963982, 0.2703399, 0.4445729, 0.8939305", \
                  "0.1303702, 0.1358484, 0.1407428, 0.151393, 0.1605692, 0.1969186, 0.2706081, 0.4446723, 0.8939577", \
                  "0.1526032, 0.1570822, 0.1613398, 0.1704348, 0.178472, 0.2106174, 0.2788581, 0.4482525, 0.8949442");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1529881, 0.1719845, 0.1906179, 0.2343308, 0.2772851, 0.4790544, 0.9568915, 2.100506, 4.845793", \
                  "0.1649073, 0.1838493, 0.2024827, 0.2461776, 0.2891559, 0.4911616, 0.9691767, 2.112702, 4.857848", \
                  "0.1995221, 0.2183002, 0.2367831, 0.2801329, 0.3229495, 0.5249392, 1.003692, 2.147765, 4.892971", \
                  "0.3003432, 0.3189108, 0.3371861, 0.3802498, 0.4228373, 0.6246183, 1.104029, 2.249367, 4.995384", \
                  "0.5571839, 0.5758773, 0.5941632, 0.6372787, 0.6796591, 0.8806812, 1.359862, 2.505902, 5.253167", \
                  "1.165917, 1.185059, 1.203431, 1.246515, 1.288862, 1.489806, 1.968527, 3.113596, 5.861258", \
                  "1.927534, 1.947624, 1.966568, 2.010061, 2.052353, 2.252576, 2.730264, 3.875177, 6.621775", \
                  "2.618901, 2.640543, 2.660421, 2.704888, 2.747397, 2.947012, 3.423639, 4.567549, 7.313629");
        }
        cell_fall ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("1.001492, 1.018039, 1.031747, 1.058199, 1.079333, 1.15089, 1.261214, 1.451606, 1.836661", \
                  "1.006448, 1.023032, 1.036806, 1.063318, 1.084552, 1.156249, 1.266667, 1.457109, 1.842189", \
                  "1.035079, 1.051593, 1.065241, 1.091697, 1.112825, 1.184459, 1.294878, 1.485336, 1.870425", \
                  "1.146216, 1.162636, 1.176252, 1.202572, 1.223642, 1.295083, 1.405405, 1.595829, 1.980894", \
                  "1.487212, 1.503617, 1.51723, 1.543522, 1.564592, 1.635976, 1.746263, 1.936689, 2.321748", \
                  "2.458631, 2.475012, 2.488609, 2.514872, 2.535916, 2.607246, 2.717565, 2.908062, 3.293174", \
                  "3.862938, 3.879318, 3.89292, 3.9192, 3.940253, 4.011616, 4.122003, 4.312593, 4.69778", \
                  "5.25199, 5.269476, 5.283917, 5.311592, 5.333596, 5.407263, 5.519079, 5.710254, 6.095539");
        }
        rise_transition ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.07665534, 0.1000648, 0.1234136, 0.1795328, 0.2357426, 0.5057144, 1.154317, 2.712567, 6.456246", \
                  "0.07671876, 0.1000764, 0.123368, 0.1795554, 0.2357423, 0.5056992, 1.154315, 2.712566, 6.456246", \
                  "0.07669013, 0.1000631, 0.1233911, 0.1795553, 0.2357272, 0.5057085, 1.154306, 2.712565, 6.456246", \
                  "0.07661717, 0.09998341, 0.1232728, 0.1794713, 0.2356881, 0.5056793, 1.154298, 2.712557, 6.456242", \
                  "0.079164, 0.1022734, 0.125364, 0.1808448, 0.236608, 0.5056888, 1.154286, 2.712551, 6.45624", \
                  "0.08732725, 0.1094896, 0.1318475, 0.186537, 0.2418369, 0.5101321, 1.156334, 2.712606, 6.456258", \
                  "0.1027354, 0.1230914, 0.1438927, 0.1960289, 0.2495928, 0.5148572, 1.160431, 2.715175, 6.456313", \
                  "0.1225472, 0.140962, 0.1599595, 0.2085968, 0.2598784, 0.5202917, 1.163751, 2.717829, 6.457765");
        }
        fall_transition ("del_2_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1296078, 0.1349953, 0.1398934, 0.1504108, 0.159625, 0.1959267, 0.2700495, 0.4445132, 0.8939315", \
                  "0.12963, 0.1349609, 0.139855, 0.1503924, 0.1596398, 0.19596, 0.2700502, 0.4445167, 0.8939299", \
                  "0.1296267, 0.1349527, 0.1398725, 0.1503826, 0.1596424, 0.1959688, 0.2700583, 0.444519, 0.8939262", \
                  "0.129634, 0.134991, 0.1398683, 0.1504196, 0.1596505, 0.1959909, 0.2700641, 0.4445069, 0.8939318", \
                  "0.1296168, 0.1349734, 0.1398995, 0.1504196, 0.1596562, 0.19602, 0.2700545, 0.4444979, 0.8939239", \
                  "0.1297183, 0.1350711, 0.1400309, 0.1505552, 0.1598223, 0.1962568, 0.2701956, 0.4445298, 0.8939141", \
                  "0.1300546, 0.1355191, 0.1404142, 0.151044, 0.160254, 0.1966335, 0.2703996, 0.4445726, 0.8939304", \
                  "0.14197, 0.1468968, 0.1514583, 0.1612385, 0.1698879, 0.2039418, 0.2747494, 0.4464553, 0.8944494");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
