library ("palsub_lpflow__ss_n40C_1v28__n3") {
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
      value : 2.563031961e-05;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 2.582378755e-05;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.357834475e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 3.852029806e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.357515436e-05;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.401241218e-05;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.357824814e-05;
      when : "A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 4.406781491e-05;
      when : "A&SLEEP";
    }
    area : 6.256;
    cell_footprint : "sky130_fd_sc_hd__inputiso1p";
    cell_leakage_power : 5.469659489e-05;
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
      max_capacitance : 0.07008727201;
      max_transition : 6.467834;
      power_down_function : "(!VPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        cell_rise ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.2005042204, 0.2240459055, 0.2474779634, 0.3027877811, 0.3571516, 0.6258856269, 1.269104189, 2.824648789, 6.557965329", \
                  "0.2129161219, 0.2363018568, 0.2595289912, 0.3143573361, 0.3683675046, 0.6358534786, 1.277733429, 2.832799653, 6.56542144", \
                  "0.2541766703, 0.2770081096, 0.2997261416, 0.3535752273, 0.4069238657, 0.6732055402, 1.315279337, 2.871668858, 6.604237596", \
                  "0.3742562196, 0.3953851222, 0.4167368281, 0.4678318643, 0.5188244752, 0.7714928199, 1.410621026, 2.970159692, 6.702502145", \
                  "0.7603571558, 0.7796952291, 0.8004312433, 0.8520343067, 0.9044690165, 1.151896989, 1.775152803, 3.26365106, 6.940383611", \
                  "1.742757857, 1.752471482, 1.767415539, 1.811418259, 1.860373775, 2.063801393, 2.624388099, 3.996475619, 7.620172091", \
                  "3.087986056, 3.094520031, 3.107950181, 3.150726888, 3.200086907, 3.392597328, 3.887297777, 5.220705059, 8.666167196", \
                  "4.370726545, 4.377179793, 4.39088981, 4.434362308, 4.484433479, 4.664534004, 5.068853842, 6.332071178, 9.607472206");
        }
        cell_fall ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("1.353491305, 1.373888469, 1.391256662, 1.425263654, 1.452833596, 1.541471203, 1.666869135, 1.894871623, 2.355371943", \
                  "1.342465204, 1.36312363, 1.380495237, 1.414759713, 1.442282249, 1.531259564, 1.657350361, 1.885708965, 2.347131826", \
                  "1.361303366, 1.381780253, 1.399072989, 1.433070238, 1.460509941, 1.549336147, 1.675573486, 1.903825961, 2.365588199", \
                  "1.457041901, 1.477624507, 1.494914379, 1.528642757, 1.555810861, 1.640285692, 1.769017571, 1.999125643, 2.461399954", \
                  "1.768391578, 1.788833533, 1.805799638, 1.838594103, 1.864876309, 1.949256468, 2.076487643, 2.301334953, 2.757665102", \
                  "2.781732164, 2.803272789, 2.820747143, 2.853872882, 2.880097479, 2.968495747, 3.097725385, 3.321013802, 3.778751847", \
                  "4.303681451, 4.32274747, 4.338472887, 4.368750692, 4.392950763, 4.475144419, 4.599979198, 4.815792542, 5.263912558", \
                  "5.786663688, 5.805192037, 5.820749871, 5.850900368, 5.874983871, 5.955942049, 6.081141009, 6.293608452, 6.738516961");
        }
        rise_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1030926196, 0.1350281566, 0.1668368065, 0.2438473247, 0.3209491794, 0.6909215931, 1.579488769, 3.715704179, 8.846903906", \
                  "0.1031178567, 0.1350060172, 0.166873036, 0.2438050168, 0.3209440237, 0.6909106278, 1.579492306, 3.715700298, 8.846903742", \
                  "0.1030943821, 0.1349684487, 0.1668571839, 0.2438476428, 0.3209421438, 0.6909218299, 1.579491734, 3.715696417, 8.846903579", \
                  "0.1030999101, 0.1350500814, 0.166897034, 0.243852848, 0.3209489175, 0.6818333232, 1.569057062, 3.715696686, 8.846905039", \
                  "0.1039747467, 0.1356766838, 0.1673929344, 0.2437974909, 0.3210786539, 0.6853925255, 1.57295324, 3.715581031, 8.846910587", \
                  "0.1121668767, 0.1427628419, 0.1735664985, 0.2494432543, 0.326867356, 0.695225881, 1.579947133, 3.715536626, 8.846918876", \
                  "0.1225258352, 0.1511924141, 0.1803970687, 0.2534332306, 0.329709159, 0.6982639991, 1.581320799, 3.717310174, 8.845773331", \
                  "0.1405668282, 0.1681938398, 0.1957191995, 0.2654530602, 0.3393640018, 0.7040106369, 1.583220963, 3.719878237, 8.847252658");
        }
        fall_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1803715157, 0.1857647146, 0.1912172575, 0.2033836866, 0.2144288623, 0.2544694244, 0.3508663184, 0.5777845944, 1.228369767", \
                  "0.1803645257, 0.1858150357, 0.1911885049, 0.2034064611, 0.2144218139, 0.254468231, 0.3508666804, 0.5777933951, 1.228380515", \
                  "0.1803640748, 0.1858027243, 0.1911816251, 0.2034420816, 0.2144169145, 0.254475088, 0.3508656134, 0.5777800993, 1.228372438", \
                  "0.1803429337, 0.1858301241, 0.1912589319, 0.2034169086, 0.2143911607, 0.2539340496, 0.3505240389, 0.5778328102, 1.228372103", \
                  "0.1801895946, 0.1855797688, 0.1910016182, 0.2031209874, 0.2140894449, 0.254071133, 0.3505216014, 0.5777869854, 1.22840221", \
                  "0.1801512283, 0.1856714389, 0.1910627475, 0.2032821914, 0.2142434235, 0.2545302857, 0.3508676436, 0.5778396863, 1.228444686", \
                  "0.1568701432, 0.1631267693, 0.1687788318, 0.1811783641, 0.1919039289, 0.2348283949, 0.3353923645, 0.572797287, 1.227031276", \
                  "0.1686407091, 0.1741706969, 0.1792796728, 0.19001905, 0.1994115815, 0.2390571591, 0.3362858906, 0.5743358924, 1.22752381");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.2048491342, 0.2283080449, 0.2516305011, 0.3066792654, 0.3608687476, 0.6291808443, 1.272663406, 2.829013265, 6.562943709", \
                  "0.2164962463, 0.2397730757, 0.2629425076, 0.3175772354, 0.3714217534, 0.6385011431, 1.280370423, 2.836392325, 6.569757636", \
                  "0.2568239402, 0.2797042684, 0.3024801324, 0.3562137987, 0.4094326127, 0.6754495148, 1.317088445, 2.874298179, 6.607690213", \
                  "0.3734408961, 0.3948736959, 0.4163701987, 0.4675885624, 0.5185482531, 0.7730817014, 1.411484546, 2.970577666, 6.703516709", \
                  "0.7488466706, 0.768489493, 0.7892397659, 0.8405165171, 0.8922842439, 1.139441839, 1.760269283, 3.245332438, 6.922673479", \
                  "1.693761475, 1.704382019, 1.719561205, 1.763341067, 1.81140145, 2.014957558, 2.579967733, 3.954320666, 7.585117304", \
                  "2.986645443, 2.994274321, 3.00808497, 3.050669968, 3.099079504, 3.292004062, 3.794344624, 5.121237445, 8.571663952", \
                  "4.216221689, 4.223513727, 4.237374929, 4.280279519, 4.329224692, 4.509607923, 4.926472603, 6.180485173, 9.46878918");
        }
        cell_fall ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("1.374602779, 1.395260785, 1.412697829, 1.446787178, 1.474272793, 1.563338323, 1.691999792, 1.923324864, 2.38632094", \
                  "1.370595537, 1.391378078, 1.408926599, 1.443085291, 1.470666307, 1.560025545, 1.689307773, 1.920898217, 2.385080312", \
                  "1.39855551, 1.419281658, 1.43665849, 1.470694543, 1.498069648, 1.587309275, 1.716761552, 1.948253394, 2.413115427", \
                  "1.504428897, 1.525242163, 1.542619786, 1.576374666, 1.603489872, 1.688541706, 1.820216094, 2.053123515, 2.518504095", \
                  "1.83156666, 1.852095997, 1.869077565, 1.901801319, 1.92798239, 2.012571057, 2.142405713, 2.369570985, 2.828782341", \
                  "2.8411087, 2.862429539, 2.879717935, 2.912541802, 2.938508374, 3.026330882, 3.158221721, 3.383721513, 3.845051468", \
                  "4.350408721, 4.36991355, 4.38592537, 4.416602617, 4.441025858, 4.523911067, 4.651136386, 4.869062077, 5.319352683", \
                  "5.825014252, 5.843762733, 5.859357267, 5.889395803, 5.913369261, 5.99414123, 6.11942387, 6.332771237, 6.777490144");
        }
        rise_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1036288516, 0.1356493385, 0.1676013783, 0.2444873777, 0.3216095393, 0.6916403416, 1.580092002, 3.716379393, 8.847483478", \
                  "0.1036816435, 0.1356360569, 0.1675149303, 0.24450776, 0.3216171552, 0.6916178854, 1.580087014, 3.716376401, 8.847497342", \
                  "0.1036100298, 0.1355890344, 0.1675217744, 0.2444972299, 0.3216045795, 0.6916289367, 1.580072444, 3.71637341, 8.847511205", \
                  "0.1035484063, 0.1355183841, 0.1673984353, 0.2444173863, 0.3215796844, 0.6825557215, 1.569708894, 3.716364364, 8.847509628", \
                  "0.1042425585, 0.135960679, 0.1676904284, 0.2442163549, 0.3215014535, 0.6861646215, 1.57379846, 3.716244669, 8.847497883", \
                  "0.1120384611, 0.1427591197, 0.1737235248, 0.249784416, 0.3272492427, 0.6958404824, 1.580714712, 3.716208546, 8.847513545", \
                  "0.1214241034, 0.1505382379, 0.1799258575, 0.2536350112, 0.3301846162, 0.6991078004, 1.582360009, 3.718025979, 8.846634251", \
                  "0.13795326, 0.1659618827, 0.1938957005, 0.2644499229, 0.3392015297, 0.7045872676, 1.584536708, 3.72064906, 8.84805693");
        }
        fall_transition ("del_1_8_9") {
          index_1 ("0.01074435, 0.03122074533, 0.09072069872, 0.2636146283, 0.7660068013, 2.225849239, 4.346841619, 6.467834");
          index_2 ("0.0005, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.00693327, 0.0166569, 0.0400175, 0.0961404");
          values ("0.1803702632, 0.1858650619, 0.1912726456, 0.2034604439, 0.214426477, 0.2544699518, 0.3508719976, 0.5777666129, 1.228418041", \
                  "0.180384472, 0.1858012261, 0.1912036677, 0.2034188091, 0.2144292419, 0.2544879625, 0.350859173, 0.5777832291, 1.228397283", \
                  "0.1803631958, 0.1857734666, 0.1912111178, 0.2033888111, 0.2144156193, 0.2544741529, 0.3508559629, 0.577798286, 1.228373639", \
                  "0.1803404588, 0.1857918244, 0.1911696977, 0.2034003697, 0.2143855797, 0.2539416607, 0.3504657073, 0.5777471385, 1.22836817", \
                  "0.1802138858, 0.1856535022, 0.1910893153, 0.2032603594, 0.2142393974, 0.2540730688, 0.3505187193, 0.5777381684, 1.228366048", \
                  "0.1802523401, 0.1856737755, 0.1911457329, 0.2033035542, 0.2143083976, 0.2544738509, 0.3507673773, 0.5777823585, 1.228361315", \
                  "0.1701600332, 0.1761635546, 0.1817595563, 0.1942555445, 0.2052340878, 0.2464343534, 0.3441842447, 0.5747365687, 1.227496712", \
                  "0.1792270735, 0.1847210853, 0.1899726547, 0.2014484238, 0.2117149138, 0.2504827146, 0.3456541129, 0.5753291969, 1.227682731");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
