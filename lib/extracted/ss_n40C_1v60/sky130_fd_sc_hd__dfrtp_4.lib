/* written by: python -m nuance liberty --view extracted --corner ss_n40C_1v60 */
cell ("sky130_fd_sc_hd__dfrtp_4") {
  area : 28.7776;
  ff ("IQ", "IQ_N") {
    clocked_on : "CLK";
    next_state : "D";
    clear : "!RESET_B";
  }
  pg_pin ("VGND") {
    pg_type : "primary_ground";
    voltage_name : "VGND";
    related_bias_pin : "VNB";
  }
  pg_pin ("VNB") {
    pg_type : "pwell";
    voltage_name : "VNB";
  }
  pg_pin ("VPB") {
    pg_type : "nwell";
    voltage_name : "VPB";
  }
  pg_pin ("VPWR") {
    pg_type : "primary_power";
    voltage_name : "VPWR";
    related_bias_pin : "VPB";
  }
  pin ("CLK") {
    direction : "input";
    clock : true;
    capacitance : 0.001944634;
    rise_capacitance : 0.001944656;
    fall_capacitance : 0.001944612;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
  }
  pin ("D") {
    direction : "input";
    capacitance : 0.002056178;
    rise_capacitance : 0.002056169;
    fall_capacitance : 0.002056187;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
  }
  pin ("RESET_B") {
    direction : "input";
    capacitance : 0.003579556;
    rise_capacitance : 0.003579856;
    fall_capacitance : 0.003579256;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
  }
  pin ("Q") {
    direction : "output";
    max_capacitance : 0.886546;
    function : "IQ";
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
    timing () {
      related_pin : "CLK";
      timing_type : "rising_edge";
      timing_sense : "non_unate";
      cell_rise ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
        );
        index_2 ( \
          "0.0005, 0.0017395, 0.00605174, 0.021054, 0.0732471, 0.254827, 0.886546" \
        );
        values ( \
          "0.7044409, 0.7135445, 0.7418143, 0.8184883, 1.034551, 1.742231, 4.193672", \
          "0.7129504, 0.7220552, 0.7503243, 0.8269979, 1.043069, 1.750765, 4.20219", \
          "0.7370455, 0.746149, 0.7744158, 0.8510854, 1.067151, 1.774839, 4.226258", \
          "0.8056698, 0.8147729, 0.8430346, 0.9196965, 1.135765, 1.843463, 4.294843", \
          "0.9717469, 0.9808481, 1.009089, 1.08572, 1.301808, 2.009576, 4.460893", \
          "1.302963, 1.312062, 1.340287, 1.416895, 1.632992, 2.340809, 4.792087", \
          "1.958437, 1.967537, 1.995746, 2.072332, 2.288462, 2.996363, 5.447563" \
        );
      }
      cell_fall ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
        );
        index_2 ( \
          "0.0005, 0.0017395, 0.00605174, 0.021054, 0.0732471, 0.254827, 0.886546" \
        );
        values ( \
          "0.9742802, 0.9845126, 1.010085, 1.068236, 1.183278, 1.441774, 2.186095", \
          "0.982835, 0.9930683, 1.018639, 1.076785, 1.191825, 1.450331, 2.194654", \
          "1.006621, 1.016854, 1.042424, 1.100571, 1.21561, 1.474109, 2.218425", \
          "1.073781, 1.084012, 1.109587, 1.167752, 1.282799, 1.541266, 2.285568", \
          "1.236713, 1.246942, 1.272512, 1.33066, 1.445694, 1.704173, 2.448503", \
          "1.562572, 1.572797, 1.598373, 1.65655, 1.771597, 2.03003, 2.774378", \
          "2.208013, 2.218236, 2.243816, 2.302008, 2.417061, 2.67546, 3.419775" \
        );
      }
      rise_transition ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
        );
        index_2 ( \
          "0.0005, 0.0017395, 0.00605174, 0.021054, 0.0732471, 0.254827, 0.886546" \
        );
        values ( \
          "0.06884761, 0.07630123, 0.09926679, 0.1749407, 0.4393618, 1.386674, 4.723077", \
          "0.06884012, 0.07629574, 0.099266, 0.1749511, 0.4393936, 1.386728, 4.723119", \
          "0.06883965, 0.07630528, 0.09928713, 0.1749753, 0.4394017, 1.386749, 4.723261", \
          "0.0688452, 0.07631407, 0.0992944, 0.1749606, 0.4393299, 1.386654, 4.723356", \
          "0.06886123, 0.07632775, 0.09930739, 0.1749824, 0.4393837, 1.386768, 4.723608", \
          "0.06888676, 0.07634785, 0.09932214, 0.1749985, 0.4394049, 1.386705, 4.723103", \
          "0.06894729, 0.076421, 0.09939753, 0.1750248, 0.439298, 1.386607, 4.723749" \
        );
      }
      fall_transition ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
        );
        index_2 ( \
          "0.0005, 0.0017395, 0.00605174, 0.021054, 0.0732471, 0.254827, 0.886546" \
        );
        values ( \
          "0.106356, 0.1108862, 0.1214035, 0.1483544, 0.2257008, 0.4784128, 1.403872", \
          "0.1063485, 0.110886, 0.1214155, 0.1483845, 0.2257509, 0.4784711, 1.403947", \
          "0.1063559, 0.1108886, 0.1214102, 0.1483673, 0.2257204, 0.4784345, 1.4039", \
          "0.1063499, 0.1108889, 0.12142, 0.1483872, 0.2257354, 0.4783902, 1.403742", \
          "0.1063584, 0.1108981, 0.1214284, 0.1483875, 0.2257045, 0.4783081, 1.403928", \
          "0.1063912, 0.1109273, 0.1214506, 0.1483963, 0.22569, 0.478277, 1.404076", \
          "0.1063953, 0.1109343, 0.1214637, 0.1484232, 0.2257447, 0.478344, 1.403771" \
        );
      }
    }
    timing () {
      related_pin : "RESET_B";
      timing_type : "clear";
      timing_sense : "positive_unate";
      cell_fall ("nuance_delay_9x8") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 2.299318, 2.978901, 5" \
        );
        index_2 ( \
          "0.0005, 0.0017395, 0.00605174, 0.021054, 0.03927015, 0.0732471, 0.254827, 0.886546" \
        );
        values ( \
          "0.5690451, 0.5793695, 0.6068695, 0.6701349, 0.7206781, 0.7887079, 1.040858, 1.769812", \
          "0.5786932, 0.5889978, 0.6165115, 0.6798536, 0.7304275, 0.7984425, 1.050395, 1.779312", \
          "0.6074572, 0.6177451, 0.6452553, 0.708621, 0.7591998, 0.8271939, 1.079023, 1.807992", \
          "0.6912144, 0.7014636, 0.7289565, 0.7923496, 0.8429239, 0.9108592, 1.1624, 1.891421", \
          "0.9338069, 0.9437465, 0.9711525, 1.034909, 1.08552, 1.153016, 1.402102, 2.131287", \
          "1.632982, 1.641795, 1.668605, 1.732894, 1.783214, 1.848876, 2.089384, 2.818994", \
          "1.954778, 1.963415, 1.989558, 2.052314, 2.101707, 2.166609, 2.406519, 3.135846", \
          "2.362746, 2.372265, 2.396999, 2.454034, 2.500747, 2.565473, 2.814127, 3.540577", \
          "3.417877, 3.429827, 3.464899, 3.546272, 3.607444, 3.683422, 3.937865, 4.665202" \
        );
      }
      fall_transition ("nuance_delay_9x8") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 2.299318, 2.978901, 5" \
        );
        index_2 ( \
          "0.0005, 0.0017395, 0.00605174, 0.021054, 0.03927015, 0.0732471, 0.254827, 0.886546" \
        );
        values ( \
          "0.1140905, 0.1135281, 0.1236473, 0.1606693, 0.1937162, 0.2419363, 0.4719583, 1.360871", \
          "0.108925, 0.1159803, 0.1303028, 0.1613426, 0.1902866, 0.2373799, 0.4705274, 1.375235", \
          "0.109204, 0.1162443, 0.1305231, 0.1614306, 0.1902315, 0.2370928, 0.469533, 1.375264", \
          "0.1096747, 0.1167149, 0.1309577, 0.1616816, 0.1902474, 0.2366983, 0.4678033, 1.375566", \
          "0.1117683, 0.1187855, 0.1328188, 0.1626163, 0.1900363, 0.2345135, 0.4592742, 1.376644", \
          "0.1140302, 0.1211657, 0.1351855, 0.1641989, 0.1904052, 0.2326181, 0.4495709, 1.378472", \
          "0.1206406, 0.1264626, 0.1383729, 0.1645828, 0.1895217, 0.2311188, 0.4508234, 1.377661", \
          "0.1401821, 0.1348274, 0.1400027, 0.1728058, 0.2016192, 0.2417306, 0.4486157, 1.374292", \
          "0.171258, 0.1723919, 0.189476, 0.2254669, 0.2462948, 0.274872, 0.4634254, 1.374114" \
        );
      }
    }
  }
}
