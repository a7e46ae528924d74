library ("palsub_lpflow__tt_025C_0v60__n3_early") {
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
  nom_temperature : 25;
  nom_voltage : 0.6;
  operating_conditions ("tt_025C_0v60") {
    process : 1;
    temperature : 25;
    voltage : 0.6;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_025C_0v60";
  voltage_map ("VPWR", 0.6);
  voltage_map ("KAPWR", 0.6);
  voltage_map ("VGND", 0);
  voltage_map ("VPB", 0.6);
  voltage_map ("VNB", 0);
  lu_table_template ("del_1_12_11") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
    index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
  }
  lu_table_template ("del_2_12_13") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
    index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
  }
  lu_table_template ("driver_waveform_template") {
    variable_1 : "input_net_transition";
    variable_2 : "normalized_voltage";
    index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
    index_2 ("0, 0.5, 1");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
    index_2 ("0, 0.5, 1");
    values ("0, 3.000158845, 6.00031769", \
            "0, 9.340148438, 18.68029688", \
            "0, 29.07791799, 58.15583597", \
            "0, 90.52589689, 181.0517938", \
            "0, 281.8268492, 563.6536984", \
            "0, 579.6076307, 1159.215261", \
            "0, 728.4980214, 1456.996043", \
            "0, 877.3884122, 1754.776824", \
            "0, 1109.152532, 2218.305065", \
            "0, 1340.916653, 2681.833305", \
            "0, 1804.444893, 3608.889786", \
            "0, 2731.501374, 5463.002748");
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
      value : 1.202059285e-05;
      when : "!A";
    }
    leakage_power () {
      related_pg_pin : "KAPWR";
      value : 1.141428789e-07;
      when : "!A";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 0;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 6.01346332e-06;
      when : "A";
    }
    leakage_power () {
      related_pg_pin : "KAPWR";
      value : 1.837855992e-06;
      when : "A";
    }
    always_on : "true";
    area : 5.0048;
    cell_footprint : "sky130_fd_sc_hd__clkbufkapwr";
    cell_leakage_power : 9.993027522e-06;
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
      capacitance : 0.001162905833;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.001162366667;
      max_transition : 3277.802;
      related_ground_pin : "VGND";
      related_power_pin : "KAPWR";
      rise_capacitance : 0.001163445;
    }
    pin ("X") {
      direction : "output";
      function : "A";
      max_capacitance : 0.157176;
      max_transition : 3277.802;
      power_down_function : "(!KAPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "KAPWR";
      timing () {
        cell_rise ("del_1_12_11") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
          values ("27.05643508, 28.32906822, 29.58774528, 32.07599505, 44.73599194, 77.08988495, 118.9819589, 160.8118607, 269.8347549, 378.8632442, 947.5140715", \
                  "29.90963965, 31.18062567, 32.43369207, 34.91682792, 47.56946767, 79.93422645, 121.8643149, 163.7215641, 272.7688253, 381.7974191, 950.4239841", \
                  "38.78402068, 40.04314744, 41.2888933, 43.765608, 56.36916356, 88.71756094, 130.6726961, 172.557711, 281.6717459, 390.7500148, 959.3952994", \
                  "66.40969532, 67.63964974, 68.90641599, 71.35314787, 83.91366915, 116.2656222, 158.2404705, 200.1340086, 309.295627, 418.4029166, 987.1694084", \
                  "151.0819287, 152.3346291, 153.5487398, 156.004204, 168.5118083, 200.8425841, 242.8133538, 284.7154674, 393.8768767, 503.0040363, 1071.855969", \
                  "270.0741887, 271.3507331, 272.6022308, 275.0472894, 287.4267844, 319.3576498, 361.0987116, 402.9130311, 511.9967381, 621.085674, 1189.90639", \
                  "325.3010351, 326.6249538, 327.9210022, 330.4257755, 342.8668152, 374.7444499, 416.307675, 458.0311152, 567.0198644, 676.0560925, 1244.823996", \
                  "378.3759057, 379.7822328, 381.1241391, 383.7056211, 396.2817769, 428.1421038, 469.6174302, 511.2012574, 620.0550473, 729.0473522, 1297.737344", \
                  "457.5878046, 459.1368297, 460.599734, 463.3586344, 476.2604495, 508.1328029, 549.5431335, 591.0092569, 699.5874287, 808.4662653, 1376.989454", \
                  "533.3595226, 535.0788025, 536.685137, 539.6656405, 553.0501925, 585.0236739, 626.3778978, 667.7854569, 776.1194366, 884.834607, 1453.147069", \
                  "676.7750736, 678.8776358, 680.8139173, 684.3220221, 699.0425717, 731.5039145, 772.8121236, 814.1286989, 922.1546932, 1030.536779, 1598.26203", \
                  "939.697309, 942.6333664, 945.2624842, 950.0051449, 968.2761539, 1002.91797, 1044.438998, 1085.687597, 1193.319851, 1301.309765, 1867.569863");
        }
        cell_fall ("del_1_12_11") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
          values ("84.4422891, 85.31959253, 86.11974437, 87.53710888, 92.90020886, 101.8436984, 111.0508879, 119.5859592, 141.1020802, 162.3607137, 272.6849331", \
                  "87.48551672, 88.36536426, 89.16356365, 90.58157897, 95.91604294, 104.8581717, 114.0668403, 122.6015566, 144.1161393, 165.3728795, 275.6945548", \
                  "96.91114453, 97.78655467, 98.58291993, 99.99673452, 105.3426766, 114.3035607, 123.5187375, 132.056353, 153.5713498, 174.8259601, 285.1476353", \
                  "127.1562216, 128.0285552, 128.8212522, 130.2284403, 135.5549169, 144.5150911, 153.7384918, 162.2816097, 183.8048897, 205.0632273, 315.3827135", \
                  "221.5024902, 222.3809769, 223.1761589, 224.5954167, 229.9647882, 238.9521193, 248.1891872, 256.740174, 278.2766479, 299.5440378, 409.8735821", \
                  "368.8487012, 369.7368319, 370.5454444, 371.9839309, 377.4032971, 386.4245891, 395.6727801, 404.229506, 425.7727839, 447.045262, 557.3895976", \
                  "442.3808454, 443.2940622, 444.1175251, 445.5806244, 451.0542453, 460.1186096, 469.3754387, 477.9329929, 499.4781049, 520.7520622, 631.1005394", \
                  "515.0198889, 516.0360534, 516.9395079, 518.535315, 524.3097915, 533.5211817, 542.7920922, 551.3434931, 572.8710922, 594.1352281, 704.4755996", \
                  "623.7829721, 625.0307688, 626.1525433, 628.1115072, 635.081774, 645.4570053, 655.0826119, 663.6527091, 685.0244076, 706.189619, 816.3720191", \
                  "728.0594895, 729.549864, 730.8698424, 733.1837982, 741.3663626, 753.1112711, 763.4231954, 772.3039106, 793.8536967, 814.8491037, 924.60788", \
                  "926.3047415, 928.2335311, 929.9812748, 933.0205975, 943.6105989, 958.2031344, 970.0752484, 979.6937552, 1001.954708, 1023.169027, 1132.229061", \
                  "1293.235066, 1296.173808, 1298.702534, 1303.158866, 1318.558417, 1339.027252, 1354.455202, 1365.94925, 1390.314714, 1412.240791, 1521.768823");
        }
        rise_transition ("del_1_12_11") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
          values ("16.14632946, 18.16281402, 20.18394098, 24.23101653, 45.39935449, 100.6807739, 172.7740104, 244.8731023, 432.8885693, 620.9021843, 1601.449021", \
                  "16.1453496, 18.16258698, 20.1840784, 24.23085521, 45.39784885, 100.6801764, 172.7851832, 244.8729828, 432.8866574, 620.9027817, 1601.443046", \
                  "16.15391742, 18.15860181, 20.16703238, 24.21857706, 45.39206527, 100.6804154, 172.7745482, 244.873162, 432.8960378, 620.9009893, 1601.445436", \
                  "16.1614038, 18.16330993, 20.13502554, 24.19475566, 45.37760633, 100.6695413, 172.7636143, 244.8698759, 432.8792487, 620.9027817, 1601.444838", \
                  "16.32777722, 18.23065155, 20.21701133, 24.24511101, 45.38532573, 100.7256444, 172.7400737, 244.847112, 432.8812801, 620.8884423, 1601.444838", \
                  "19.16714283, 20.87222243, 22.66841128, 26.33403367, 46.3872706, 100.8982555, 172.8100383, 244.8750739, 432.8893461, 620.9069641, 1601.440656", \
                  "21.11496534, 22.74818639, 24.4219104, 27.91182679, 47.4560134, 101.3212691, 172.9866525, 244.9516107, 432.8854625, 620.9045742, 1601.441253", \
                  "23.29044449, 24.81819891, 26.40340074, 29.7518346, 48.71571578, 101.9723397, 173.2599384, 245.0871782, 432.8935284, 620.9021843, 1601.437071", \
                  "27.01132155, 28.3858351, 29.88388894, 32.95880982, 50.9964823, 103.2599622, 173.9837817, 245.5295501, 433.0491114, 620.9015868, 1601.442448", \
                  "30.97577202, 32.27585189, 33.66984319, 36.54045684, 53.65823595, 104.8215278, 174.9977597, 246.1453098, 433.2743004, 621.0079377, 1601.444241", \
                  "39.36802228, 40.58124693, 41.84294489, 44.43246956, 59.89879262, 108.5407021, 177.4501037, 248.03734, 434.1596417, 621.46441, 1601.437071", \
                  "56.94967051, 58.1790151, 59.33845488, 61.66553184, 74.81958343, 118.3938133, 184.0317301, 253.0718596, 437.2583362, 623.4348889, 1601.66232");
        }
        fall_transition ("del_1_12_11") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.000700945, 0.00090189, 0.00130378, 0.00339971, 0.00886497, 0.015990485, 0.023116, 0.0416963, 0.0602766, 0.157176");
          values ("4.007590357, 4.097834766, 4.18540391, 4.346483661, 5.073724629, 6.910618745, 9.52034047, 12.28905022, 19.82315529, 27.51816674, 68.04195885", \
                  "4.005502861, 4.096158849, 4.177451408, 4.342761123, 5.06090365, 6.899906406, 9.51855602, 12.29175227, 19.82360634, 27.51861779, 68.04202933", \
                  "3.995020273, 4.087225322, 4.174746542, 4.336614214, 5.060441328, 6.897608891, 9.516062582, 12.29027932, 19.82285929, 27.51822312, 68.04198704", \
                  "3.992884853, 4.08649942, 4.17290994, 4.335265305, 5.064273809, 6.898887324, 9.516345895, 12.29004534, 19.82245053, 27.51878693, 68.04279047", \
                  "4.023226144, 4.118708323, 4.201757141, 4.370665357, 5.090385135, 6.917301272, 9.522296882, 12.29210465, 19.82318348, 27.51803989, 68.0415219", \
                  "4.057299839, 4.148632396, 4.232862391, 4.399043189, 5.110830198, 6.930732571, 9.529279635, 12.29425134, 19.82376138, 27.51795532, 68.04191656", \
                  "4.154051994, 4.239746478, 4.324754527, 4.469657237, 5.162176131, 6.946574148, 9.538855903, 12.30026153, 19.82541052, 27.51863188, 68.04164876", \
                  "4.651783916, 4.72331556, 4.78409258, 4.888512514, 5.441761133, 7.073305348, 9.597431255, 12.33322593, 19.83443144, 27.5238471, 68.0415078", \
                  "5.781820109, 5.840853555, 5.907169981, 6.017872139, 6.498269804, 7.85264493, 10.09573403, 12.65354883, 19.95020927, 27.56382104, 68.04176152", \
                  "6.88201539, 6.956409766, 7.024203368, 7.142684657, 7.623977367, 8.876100397, 10.93949988, 13.32610754, 20.30883301, 27.77152766, 68.04775197", \
                  "9.125943154, 9.208322451, 9.299339277, 9.432217386, 9.918453276, 11.02859976, 12.8178592, 14.97558224, 21.50923518, 28.61885958, 68.25104679", \
                  "13.59267141, 13.68266634, 13.73769111, 13.94523845, 14.48518263, 15.44156899, 16.86117944, 18.62918053, 24.39391305, 31.02160905, 69.32147728");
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
      value : 3.098038967e-06;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 5.998025475e-06;
      when : "!A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.644925722e-06;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 1.801448196e-05;
      when : "!A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.642233835e-06;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 6.015747188e-06;
      when : "A&!SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPWR";
      value : 1.553270018e-06;
      when : "A&SLEEP";
    }
    leakage_power () {
      related_pg_pin : "VPB";
      value : 5.782865579e-06;
      when : "A&SLEEP";
    }
    area : 6.256;
    cell_footprint : "sky130_fd_sc_hd__inputiso1p";
    cell_leakage_power : 1.093739719e-05;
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
      capacitance : 0.0007709533333;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.0007705666667;
      isolation_cell_data_pin : "true";
      max_transition : 3277.802;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.00077134;
    }
    pin ("SLEEP") {
      capacitance : 0.0007547625;
      clock : "false";
      direction : "input";
      fall_capacitance : 0.000754285;
      isolation_cell_enable_pin : "true";
      max_transition : 3277.802;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      rise_capacitance : 0.00075524;
    }
    pin ("X") {
      direction : "output";
      function : "A|SLEEP";
      max_capacitance : 0.0961404;
      max_transition : 3277.802;
      power_down_function : "(!VPWR+VGND)";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        cell_rise ("del_2_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("27.78624424, 29.94968682, 32.09081933, 36.32273604, 46.34992746, 56.26720666, 79.89609339, 103.4041318, 159.7083244, 215.9431297, 350.9755759, 486.0095159, 1134.906399", \
                  "30.58419204, 32.74306545, 34.87884066, 39.10435952, 49.1066498, 59.01539853, 82.63980367, 106.1675714, 162.5242552, 218.8002705, 353.8862897, 488.9322836, 1137.806037", \
                  "39.25670259, 41.40017377, 43.51847079, 47.71369514, 57.68410949, 67.56673108, 91.18613951, 114.7073136, 171.0982018, 227.4124394, 362.5905628, 497.697084, 1146.673914", \
                  "66.37189864, 68.47587519, 70.61565292, 74.79872548, 84.71663313, 94.59894565, 118.2176329, 141.757403, 198.1567392, 254.4939514, 389.7128728, 524.8649825, 1173.993053", \
                  "146.762306, 148.8730822, 150.9668077, 155.1045493, 164.9791349, 174.832755, 198.419556, 221.9398544, 278.3505749, 334.6616187, 469.8960968, 605.0663389, 1254.27683", \
                  "257.0479411, 259.1543903, 261.2397193, 265.3969326, 275.136813, 284.8900352, 308.2452876, 331.6066699, 387.8437932, 444.1036851, 579.2601219, 714.3995595, 1363.576567", \
                  "308.0872472, 310.2121893, 312.3301773, 316.4844028, 326.2495244, 335.9834809, 359.3070531, 382.6105869, 438.6934303, 494.8852226, 629.9664511, 765.0729207, 1414.207173", \
                  "357.0929428, 359.2642977, 361.4117508, 365.595493, 375.3919857, 385.1216667, 408.4118072, 431.6861849, 487.6417925, 543.7443137, 678.7338499, 813.8006549, 1462.875153", \
                  "430.1451885, 432.4390401, 434.6425388, 438.9214761, 448.8140911, 458.5459872, 481.8098048, 505.0451875, 560.8979761, 616.8518838, 751.6647321, 886.6367541, 1535.593803", \
                  "499.9161394, 502.3484051, 504.6671373, 509.0858795, 519.1321564, 528.9081986, 552.1717587, 575.3668071, 631.1548445, 687.0108784, 821.5914054, 956.4732805, 1605.263429", \
                  "631.6370015, 634.4423722, 637.0463291, 641.8874739, 652.4573237, 662.4059328, 685.7513978, 708.9242959, 764.571189, 820.3319248, 954.5843171, 1089.183389, 1737.548559", \
                  "871.821244, 875.5146903, 878.847549, 884.8482401, 897.0968824, 907.8707217, 931.86885, 955.1612571, 1010.734487, 1066.299991, 1200.097528, 1334.273682, 1981.505577");
        }
        cell_fall ("del_2_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("171.4680077, 173.2033131, 174.7318006, 177.3513759, 182.1838317, 185.8592605, 192.4191395, 197.4241789, 206.8291565, 214.5821793, 230.70162, 245.4632156, 312.7234903", \
                  "173.0194358, 174.7585058, 176.2814641, 178.9173918, 183.7600827, 187.4272175, 193.9825673, 198.9910183, 208.4005252, 216.1560774, 232.2782239, 247.0404076, 314.3020941", \
                  "180.4119391, 182.1451857, 183.6733792, 186.2918368, 191.1157635, 194.7796631, 201.3414833, 206.354346, 215.7679116, 223.5245226, 239.6474337, 254.4100292, 321.6723627", \
                  "206.2644072, 207.9992421, 209.5301413, 212.1491872, 216.9707021, 220.6322489, 227.1875398, 232.1968143, 241.6085565, 249.3651086, 265.4887257, 280.2517918, 347.5153605", \
                  "290.9667335, 292.6962743, 294.2226443, 296.8377491, 301.6436174, 305.3139286, 311.8701019, 316.8753765, 326.2864716, 334.0449061, 350.1729936, 364.9392949, 432.2035695", \
                  "423.7549775, 425.4937534, 427.0143588, 429.6406986, 434.4529196, 438.1141134, 444.6643457, 449.6676204, 459.0811272, 466.8423851, 482.9745902, 497.7425973, 565.0099895", \
                  "490.5007369, 492.2311012, 493.75753, 496.3768112, 501.1987379, 504.8619316, 511.4300458, 516.4406144, 525.8572975, 533.6183202, 549.7507017, 564.5199441, 631.7944537", \
                  "557.5407824, 559.2734996, 560.7908698, 563.4245035, 568.2510183, 571.9158003, 578.4875614, 583.4998358, 592.9184601, 600.6800121, 616.8130995, 631.5826948, 698.8579103", \
                  "661.9612742, 663.750637, 665.3082413, 667.9893443, 672.8845043, 676.5961673, 683.1942219, 688.2217312, 697.6544139, 705.4224363, 721.559053, 736.3286483, 803.6003345", \
                  "764.0390655, 766.0560691, 767.8613138, 770.8282913, 776.2640247, 780.2950907, 787.3013693, 792.5188734, 802.1233162, 809.9448666, 826.110306, 840.8757838, 908.1162943", \
                  "957.7078767, 960.2548658, 962.4618641, 966.2399959, 972.9774583, 977.9437929, 986.4200312, 992.5404517, 1003.368979, 1011.838158, 1028.746519, 1043.813165, 1111.017206", \
                  "1314.533982, 1318.174471, 1321.257916, 1326.564829, 1335.945748, 1342.817913, 1354.40936, 1362.552078, 1376.29876, 1386.39319, 1405.289731, 1421.285175, 1489.7233");
        }
        rise_transition ("del_2_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("21.5206215, 24.87441371, 28.22905995, 34.93585256, 51.06436931, 67.1938815, 105.9598891, 144.7333058, 237.862421, 331.0152907, 554.7778813, 778.5479375, 1853.750715", \
                  "21.52685423, 24.8811385, 28.23063793, 34.9391386, 51.06110024, 67.19348559, 105.9603416, 144.7234081, 237.8636087, 331.0167612, 554.7773157, 778.5507655, 1853.759765", \
                  "21.50650453, 24.85012189, 28.20878378, 34.91367037, 51.05124777, 67.21079245, 105.9595497, 144.7433166, 237.864853, 331.0195892, 554.7777116, 778.5518966, 1853.750715", \
                  "21.4276848, 24.82607328, 28.13598185, 34.88054413, 51.03873141, 67.16933517, 105.9429781, 144.7140194, 237.8615161, 331.0075422, 554.7759583, 778.551331, 1853.749584", \
                  "21.77447241, 24.97986678, 28.28095225, 34.96704449, 51.07419916, 67.1874904, 105.9398674, 144.7415068, 237.8460191, 330.9969658, 554.7747706, 778.5485031, 1853.751281", \
                  "23.7697214, 26.85058557, 29.99927453, 36.38600335, 52.01349784, 67.84831833, 106.2213584, 144.8661049, 237.8804066, 331.0124628, 554.7813879, 778.5660362, 1853.752412", \
                  "25.2431799, 28.17765406, 31.22080511, 37.46294247, 52.86765922, 68.54149764, 106.6431707, 145.1336259, 238.0035341, 331.0347468, 554.7845552, 778.5490687, 1853.750715", \
                  "26.92594959, 29.71327585, 32.63846878, 38.71982768, 53.84468234, 69.33563363, 107.2363548, 145.5070242, 238.1729264, 331.1262017, 554.7902676, 778.5524622, 1853.754109", \
                  "29.78838536, 32.45096649, 35.2221114, 41.02118751, 55.64439776, 70.85366011, 108.3318338, 146.3454454, 238.6141948, 331.4122173, 554.8464866, 778.5456752, 1853.751281", \
                  "33.00690127, 35.53903054, 38.17025571, 43.66465192, 57.75666601, 72.59520526, 109.578776, 147.4012204, 239.2242333, 331.7741909, 555.0047934, 778.5931842, 1853.751281", \
                  "40.20329135, 42.51332724, 44.85704362, 49.82612574, 62.8380391, 76.88804164, 112.6570215, 149.8435802, 240.9535053, 332.9873678, 555.5486587, 778.8833286, 1853.743928", \
                  "56.11049523, 58.12791511, 60.1389043, 64.35691396, 75.55349048, 87.97342442, 120.926024, 156.389815, 245.3908483, 336.4827878, 557.6045552, 780.1457113, 1853.887021");
        }
        fall_transition ("del_2_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("25.46759228, 25.90131954, 26.3341699, 27.02752835, 28.44929938, 29.59312187, 32.26568571, 34.88289152, 41.37891097, 48.09505264, 65.23484663, 83.2422034, 174.412942", \
                  "25.4307627, 25.90753899, 26.33019681, 26.95950406, 28.37356708, 29.58878611, 32.28446858, 34.90902514, 41.33344236, 48.09617312, 65.23484663, 83.24193275, 174.4125631", \
                  "25.37495539, 25.84648656, 26.2584376, 26.9418958, 28.34220456, 29.5518158, 32.22284237, 34.84536908, 41.31992627, 48.07762842, 65.2231547, 83.2350042, 174.4115887", \
                  "25.33613927, 25.78092515, 26.18500038, 26.89436486, 28.30480121, 29.51573862, 32.1905813, 34.81775232, 41.30134368, 48.05990649, 65.21406098, 83.23078212, 174.4095859", \
                  "25.37627615, 25.83602336, 26.22243079, 26.94459685, 28.3617723, 29.58910547, 32.25677603, 34.87588718, 41.35364341, 48.08851382, 65.2231547, 83.23495007, 174.4191668", \
                  "25.63160406, 26.02056639, 26.47557729, 27.19154554, 28.59944865, 29.76642224, 32.43835818, 35.02642618, 41.43876715, 48.15090867, 65.26505078, 83.25936239, 174.4149447", \
                  "25.49897645, 25.95107519, 26.36049839, 27.06583024, 28.47502162, 29.67555538, 32.32353369, 34.92932904, 41.364269, 48.10070374, 65.23051629, 83.24106669, 174.4110474", \
                  "25.59364859, 26.04348473, 26.44772776, 27.1417953, 28.53339466, 29.7232054, 32.35598421, 34.9522095, 41.37827766, 48.10922369, 65.23576683, 83.24615484, 174.4135374", \
                  "26.76081163, 27.0637192, 27.39430849, 27.95916939, 29.12191007, 30.20004665, 32.7090967, 35.22330527, 41.54667933, 48.21846203, 65.29146588, 83.27446446, 174.4202494", \
                  "30.4624655, 30.74997328, 30.93881958, 31.38545668, 32.19740701, 32.99675063, 34.90043482, 37.03309678, 42.71508193, 49.04243448, 65.7019825, 83.51631418, 174.4420094", \
                  "38.67677629, 38.93072391, 39.16947742, 39.53134262, 40.29965391, 40.88396889, 42.45337759, 44.07919443, 48.81623896, 54.42159867, 69.79854208, 86.59762461, 175.4270003", \
                  "55.4072391, 55.68757475, 56.06420642, 56.40895594, 57.14993193, 57.42090321, 58.51810413, 59.59300378, 62.99162016, 67.37246684, 80.52940525, 95.90726886, 181.008489");
        }
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
      timing () {
        cell_rise ("del_2_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("25.62135773, 27.59087527, 29.53837793, 33.39035502, 42.50968727, 51.52582009, 72.99973614, 94.36516898, 145.5407353, 196.6563036, 319.3798126, 442.0934, 1031.712151", \
                  "28.15693478, 30.12335882, 32.06741229, 35.91374526, 45.01435737, 54.0253796, 75.50224406, 96.88541424, 148.1048325, 199.2430521, 321.9979642, 444.7169804, 1034.311442", \
                  "36.03771936, 37.99088955, 39.9209544, 43.74224918, 52.81849236, 61.8101018, 83.28832347, 104.668124, 155.9218469, 207.0915632, 329.9183138, 452.6791695, 1042.338168", \
                  "60.67355548, 62.57687861, 64.53374134, 68.34459965, 77.36742492, 86.36118717, 107.8349628, 129.2353555, 180.4975961, 231.6949246, 354.5697391, 477.3691115, 1067.153582", \
                  "134.0936991, 136.0147128, 137.9248687, 141.7168665, 150.688071, 159.6552507, 181.1051581, 202.4807935, 253.7420044, 304.9350741, 427.8257071, 550.6448761, 1140.503759", \
                  "235.1615196, 237.1000833, 238.9812699, 242.7396182, 251.642307, 260.51378, 281.7594508, 303.0090996, 354.1320155, 405.2648999, 528.0871109, 650.8846581, 1240.722013", \
                  "282.0087094, 283.9493792, 285.8560252, 289.6375865, 298.5368588, 307.4003289, 328.6168431, 349.797789, 400.7977604, 451.8733612, 574.6333277, 697.4004547, 1287.207857", \
                  "327.0108893, 328.9947558, 330.92644, 334.726347, 343.653606, 352.5136129, 373.7072416, 394.8768151, 445.7602068, 496.7519414, 619.4352958, 742.1673225, 1331.921841", \
                  "394.1561366, 396.2257881, 398.2218696, 402.1023668, 411.0957546, 419.9620327, 441.1413874, 462.2791834, 513.0646689, 563.9343014, 686.4655546, 809.1189567, 1398.770514", \
                  "458.3472526, 460.532969, 462.6137591, 466.6093851, 475.7353115, 484.6273766, 505.8054677, 526.9316104, 577.6692659, 628.4462338, 750.7743735, 873.3528951, 1462.865924", \
                  "579.722397, 582.2065592, 584.5330042, 588.870928, 598.4125818, 607.445516, 628.6994236, 649.8016981, 700.444817, 751.1520523, 873.1736498, 995.5219136, 1584.678792", \
                  "801.5855056, 804.8077091, 807.7575347, 813.0539295, 823.9766615, 833.6736925, 855.4419359, 876.6406191, 927.2453617, 977.8304481, 1099.515083, 1221.490816, 1809.663015");
        }
        cell_fall ("del_2_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("177.7067931, 179.4329648, 180.9570534, 183.5645036, 188.3660977, 192.0255042, 198.5607697, 203.5499746, 212.920495, 220.6437668, 236.6998991, 251.4029721, 318.3986568", \
                  "180.2363163, 181.963484, 183.4894476, 186.0950814, 190.922866, 194.570437, 201.1031244, 206.0932668, 215.4632598, 223.1910433, 239.2503395, 253.953764, 320.9513237", \
                  "188.8573896, 190.5593042, 192.1076498, 194.7181468, 199.5241353, 203.165144, 209.7096669, 214.7020944, 224.078181, 231.8023903, 247.8638545, 262.5680407, 329.5668307", \
                  "217.5038348, 219.2309439, 220.7555013, 223.3641233, 228.167358, 231.8148118, 238.3450384, 243.3350635, 252.7096268, 260.4353595, 276.495183, 291.1983732, 358.1975734", \
                  "306.958207, 308.6843786, 310.2041315, 312.8108786, 317.6115938, 321.258696, 327.7932584, 332.7774244, 342.149058, 349.8754353, 365.9377783, 380.6447183, 447.6428053", \
                  "444.3108681, 446.0310633, 447.5614799, 450.1599655, 454.9640205, 458.610361, 465.1361933, 470.1196562, 479.4955084, 487.2258113, 503.293369, 518.0035315, 585.0039622", \
                  "512.7122275, 514.4363484, 515.9579177, 518.5659537, 523.3704775, 527.0207436, 533.5628643, 538.5527138, 547.9338393, 555.6651382, 571.7341607, 586.4442646, 653.4527223", \
                  "581.0579248, 582.7842136, 584.3078336, 586.917686, 591.726897, 595.3777491, 601.9242056, 606.9168089, 616.2991062, 624.0314598, 640.1020056, 654.8143947, 721.8246101", \
                  "687.1418082, 688.8685071, 690.397166, 693.0132877, 697.8295298, 701.4885847, 708.0192214, 713.0124106, 722.3970516, 730.1317488, 746.2052243, 760.9176133, 827.926657", \
                  "792.3327532, 794.1157003, 795.6918184, 798.3723911, 803.2923405, 806.9947534, 813.5886692, 818.6052951, 828.0139587, 835.7568588, 851.8361934, 866.5509261, 933.5617275", \
                  "995.0039687, 997.1783087, 999.0350813, 1002.228332, 1007.958019, 1012.232874, 1019.710353, 1025.268953, 1035.4147, 1043.540205, 1060.004487, 1074.790702, 1141.699553", \
                  "1371.736047, 1374.662705, 1377.151683, 1381.427123, 1389.045222, 1394.680577, 1404.360521, 1411.394461, 1423.803608, 1433.33297, 1451.715547, 1467.507782, 1535.533978");
        }
        rise_transition ("del_2_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("21.46353787, 24.80194675, 28.13342862, 34.79936989, 50.8273247, 66.85643682, 105.3701737, 143.8888544, 236.3922953, 328.9155679, 551.1890979, 773.4640887, 1841.475491", \
                  "21.46904915, 24.80344677, 28.13466458, 34.80745423, 50.82612806, 66.856493, 105.3689377, 143.883124, 236.3946549, 328.9161859, 551.1875249, 773.4618415, 1841.481671", \
                  "21.44304894, 24.78100277, 28.11324868, 34.77776859, 50.818128, 66.87452685, 105.3672523, 143.8923938, 236.3940931, 328.9191072, 551.1857271, 773.4635269, 1841.473806", \
                  "21.39122268, 24.74458674, 28.02539966, 34.73097047, 50.790448, 66.84750416, 105.3678703, 143.861607, 236.3935875, 328.9069723, 551.1798282, 773.4629651, 1841.473806", \
                  "21.59627489, 24.83548073, 28.1202993, 34.78024052, 50.80008853, 66.82520061, 105.3643871, 143.8823375, 236.3598232, 328.8915228, 551.1733113, 773.457347, 1841.474929", \
                  "23.55600976, 26.57806217, 29.72018296, 36.10827368, 51.66214041, 67.40520528, 105.576018, 143.9670011, 236.3824638, 328.9023094, 551.1805585, 773.4742011, 1841.477738", \
                  "24.88455416, 27.81667326, 30.86747309, 37.10739408, 52.45709624, 68.07307582, 105.9645043, 144.2137447, 236.4806106, 328.9115791, 551.1803338, 773.454538, 1841.474929", \
                  "26.33838046, 29.21675756, 32.18662415, 38.2808024, 53.39100825, 68.8292055, 106.5054637, 144.5743093, 236.6481963, 328.9943326, 551.1905024, 773.4550998, 1841.469311", \
                  "29.06968896, 31.76724999, 34.56393541, 40.40206104, 55.06044303, 70.25528439, 107.5792364, 145.3704394, 237.0744918, 329.266301, 551.2283679, 773.451729, 1841.473806", \
                  "32.08602222, 34.64143042, 37.26022677, 42.84235596, 57.0250094, 71.89389308, 108.778909, 146.3886498, 237.6601145, 329.6132701, 551.3831444, 773.4977968, 1841.468188", \
                  "38.73713191, 41.07036979, 43.43706861, 48.5397445, 61.69465371, 75.82431797, 111.6355612, 148.7264776, 239.3427123, 330.756931, 551.908261, 773.7534168, 1841.459761", \
                  "53.44185697, 55.52771645, 57.57411494, 61.89690253, 73.39334335, 86.01754605, 119.2901733, 154.8269199, 243.6137579, 334.1870148, 553.9141199, 774.9921908, 1841.591784");
        }
        fall_transition ("del_2_12_13") {
          index_1 ("3.600191, 11.20817933, 34.89350532, 108.6310879, 338.1922553, 695.5292314, 874.1977194, 1052.866207, 1330.983182, 1609.100156, 2165.334104, 3277.802");
          index_2 ("0.0005, 0.0006753075, 0.000850615, 0.00120123, 0.002043565, 0.0028859, 0.004909585, 0.00693327, 0.011795085, 0.0166569, 0.0283372, 0.0400175, 0.0961404");
          values ("25.44229321, 25.86746431, 26.29167774, 27.00237929, 28.39642671, 29.57972275, 32.23468581, 34.85344695, 41.33187671, 48.06646851, 65.20199128, 83.20215631, 174.334596", \
                  "25.44203892, 25.84827312, 26.27154512, 26.98526575, 28.35163284, 29.56256592, 32.21657673, 34.85076333, 41.30740483, 48.06431511, 65.19852853, 83.20145294, 174.3352453", \
                  "25.34609921, 25.82626845, 26.19621957, 26.90796536, 28.32179371, 29.52628284, 32.1947939, 34.81663364, 41.29280179, 48.05093484, 65.18976346, 83.1960424, 174.3344337", \
                  "25.32452198, 25.76910068, 26.17099563, 26.88255746, 28.29075885, 29.49734186, 32.17282169, 34.8004453, 41.28044411, 48.03708386, 65.18359544, 83.18884638, 174.3324318", \
                  "25.3547182, 25.8088898, 26.21379301, 26.92526286, 28.33938879, 29.5428932, 32.22601272, 34.85103926, 41.31489302, 48.0547601, 65.19176536, 83.20172347, 174.3437398", \
                  "25.54793402, 25.99754452, 26.42621083, 27.06411897, 28.49293993, 29.75069583, 32.39196482, 35.00220977, 41.40415612, 48.11555293, 65.22790777, 83.22136373, 174.3378423", \
                  "25.4280148, 25.88284107, 26.28512558, 26.99866225, 28.41331301, 29.61912771, 32.27156947, 34.88418965, 41.34820031, 48.07136505, 65.19685127, 83.19918051, 174.3336221", \
                  "25.45188069, 25.91272348, 26.31681511, 27.03220219, 28.43497681, 29.64230106, 32.29718838, 34.90478216, 41.33921881, 48.07029376, 65.19869085, 83.20069546, 174.3363274", \
                  "25.6882131, 26.09143364, 26.52910849, 27.20375961, 28.62427539, 29.79698841, 32.43918801, 35.02714695, 41.43045676, 48.13031288, 65.23207389, 83.22461005, 174.3375718", \
                  "26.74649319, 27.09423945, 27.38312985, 28.02597782, 29.13074527, 30.2222569, 32.72818663, 35.23165456, 41.53698489, 48.197923, 65.2642125, 83.24295178, 174.3472567", \
                  "32.29219445, 32.56034625, 32.8084033, 33.36556995, 34.34917916, 35.09606641, 37.17209082, 39.29842243, 44.90545758, 50.99186662, 67.06240565, 84.44533621, 174.5467433", \
                  "44.47942621, 44.57894769, 44.93422002, 45.43096715, 46.19128877, 46.77194799, 48.6074901, 50.48875669, 55.49077437, 61.03576685, 75.82861755, 92.01354622, 178.2873205");
        }
        related_pin : "SLEEP";
        timing_sense : "positive_unate";
        timing_type : "combinational";
      }
    }
  }
}
