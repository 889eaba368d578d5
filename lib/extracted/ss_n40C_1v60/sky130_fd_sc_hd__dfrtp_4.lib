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
    timing () {
      related_pin : "CLK";
      timing_type : "min_pulse_width";
      rise_constraint ("nuance_pulse_7") {
        index_1 ( \
          "0.01, 0.03976354, 0.1581139, 0.6287167, 1.253711, 2.5, 5" \
        );
        values ( \
          "0.3129, 0.3158, 0.3414, 0.5958, 0.8888, 1.3383, 2.0069" \
        );
      }
      fall_constraint ("nuance_pulse_7") {
        index_1 ( \
          "0.01, 0.03976354, 0.1581139, 0.6287167, 1.253711, 2.5, 5" \
        );
        values ( \
          "0.5024, 0.5043, 0.5464, 1.031, 1.6888, 2.819, 4.787" \
        );
      }
    }
  }
  pin ("D") {
    direction : "input";
    capacitance : 0.002056178;
    rise_capacitance : 0.002056169;
    fall_capacitance : 0.002056187;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
    timing () {
      related_pin : "CLK";
      timing_type : "setup_rising";
      rise_constraint ("nuance_constraint_11x10") {
        index_1 ( \
          "0.01, 0.03976354, 0.1581139, 0.2232756, 0.3152917, 0.4452293, 0.6287167, 0.8878227, 1.253711, 2.5, 5" \
        );
        index_2 ( \
          "0.01, 0.03976354, 0.1581139, 0.6287167, 1.253711, 1.489818, 1.770389, 2.1038, 2.5, 5" \
        );
        values ( \
          "0.1844, 0.1987, 0.2518, 0.4275, 0.6119, 0.6732, 0.7429, 0.821, 0.9079, 1.3758", \
          "0.1695, 0.1837, 0.2368, 0.4126, 0.5969, 0.6581, 0.7278, 0.8059, 0.8927, 1.3609", \
          "0.1121, 0.1264, 0.1798, 0.3559, 0.5412, 0.6023, 0.6718, 0.7497, 0.8364, 1.3027", \
          "0.0848, 0.0994, 0.154, 0.3305, 0.514, 0.5749, 0.6443, 0.722, 0.8084, 1.2737", \
          "0.052, 0.0663, 0.1213, 0.2991, 0.4813, 0.5417, 0.6105, 0.6875, 0.7731, 1.2369", \
          "0.0155, 0.0295, 0.0837, 0.2613, 0.4431, 0.5031, 0.5715, 0.648, 0.7331, 1.1928", \
          "-0.0259, -0.0115, 0.0414, 0.2178, 0.3975, 0.4572, 0.5251, 0.6012, 0.6858, 1.1414", \
          "-0.0741, -0.0598, -0.0072, 0.1654, 0.3447, 0.4038, 0.4711, 0.5455, 0.6304, 1.082", \
          "-0.1326, -0.1184, -0.0662, 0.104, 0.2809, 0.3404, 0.4062, 0.481, 0.5641, 1.0126", \
          "-0.2907, -0.2767, -0.2254, -0.0609, 0.1107, 0.1693, 0.2341, 0.3081, 0.3904, 0.8332", \
          "-0.5301, -0.516, -0.4654, -0.3058, -0.1393, -0.0827, -0.0197, 0.0516, 0.1333, 0.5692" \
        );
      }
      fall_constraint ("nuance_constraint_11x10") {
        index_1 ( \
          "0.01, 0.03976354, 0.1581139, 0.2232756, 0.3152917, 0.4452293, 0.6287167, 0.8878227, 1.253711, 2.5, 5" \
        );
        index_2 ( \
          "0.01, 0.03976354, 0.1581139, 0.6287167, 1.253711, 1.489818, 1.770389, 2.1038, 2.5, 5" \
        );
        values ( \
          "0.264, 0.2787, 0.3471, 0.6285, 0.9984, 1.1353, 1.2952, 1.4796, 1.691, 2.9106", \
          "0.2466, 0.2616, 0.3295, 0.611, 0.9818, 1.1193, 1.2793, 1.4646, 1.6762, 2.8958", \
          "0.1848, 0.1998, 0.2674, 0.5499, 0.9225, 1.0595, 1.22, 1.4045, 1.6169, 2.8396", \
          "0.1567, 0.1707, 0.2382, 0.5204, 0.8925, 1.0287, 1.1878, 1.3725, 1.5843, 2.8073", \
          "0.121, 0.136, 0.2019, 0.4832, 0.8528, 0.9881, 1.1466, 1.3303, 1.541, 2.7628", \
          "0.0758, 0.0907, 0.1572, 0.4363, 0.8034, 0.9379, 1.0955, 1.2772, 1.4877, 2.7071", \
          "0.0178, 0.0328, 0.1, 0.378, 0.7416, 0.8757, 1.0322, 1.214, 1.4225, 2.6386", \
          "-0.056, -0.0409, 0.0271, 0.3049, 0.6659, 0.7982, 0.954, 1.1342, 1.3424, 2.5538", \
          "-0.1506, -0.1353, -0.0661, 0.2121, 0.5702, 0.7015, 0.856, 1.0351, 1.242, 2.4499", \
          "-0.4209, -0.405, -0.334, -0.0535, 0.2983, 0.4276, 0.5799, 0.757, 0.9618, 2.1616", \
          "-0.8446, -0.8263, -0.7538, -0.4766, -0.1284, -0.0002, 0.1501, 0.3254, 0.5276, 1.7161" \
        );
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : "hold_rising";
      rise_constraint ("nuance_constraint_9x11") {
        index_1 ( \
          "0.01, 0.03976354, 0.07929166, 0.1581139, 0.3152917, 0.6287167, 1.253711, 2.5, 5" \
        );
        index_2 ( \
          "0.01, 0.03976354, 0.1581139, 0.6287167, 1.253711, 1.489818, 1.770389, 2.1038, 2.5, 3.535534, 5" \
        );
        values ( \
          "-0.0756, -0.0905, -0.1431, -0.3097, -0.4776, -0.5335, -0.5947, -0.664, -0.7404, -0.9203, -1.1409", \
          "-0.0617, -0.0759, -0.1294, -0.296, -0.4636, -0.5194, -0.5805, -0.6497, -0.726, -0.9069, -1.1266", \
          "-0.0454, -0.0605, -0.1147, -0.28, -0.4473, -0.502, -0.564, -0.633, -0.7092, -0.8901, -1.1108", \
          "-0.0201, -0.0339, -0.0896, -0.2549, -0.4206, -0.4754, -0.536, -0.6049, -0.6819, -0.8623, -1.0842", \
          "0.0187, 0.0051, -0.0489, -0.2143, -0.3787, -0.4331, -0.4933, -0.5617, -0.6382, -0.8185, -1.0399", \
          "0.0811, 0.0678, 0.0148, -0.149, -0.3128, -0.3669, -0.4276, -0.4947, -0.5707, -0.7507, -0.9729", \
          "0.1811, 0.1676, 0.1165, -0.0444, -0.2073, -0.2609, -0.3219, -0.39, -0.4652, -0.6455, -0.869", \
          "0.3385, 0.3247, 0.2741, 0.1173, -0.0437, -0.0969, -0.1578, -0.2259, -0.3013, -0.4827, -0.7068", \
          "0.5746, 0.5607, 0.5113, 0.356, 0.1982, 0.1462, 0.0862, 0.0186, -0.0566, -0.2379, -0.4631" \
        );
      }
      fall_constraint ("nuance_constraint_9x11") {
        index_1 ( \
          "0.01, 0.03976354, 0.07929166, 0.1581139, 0.3152917, 0.6287167, 1.253711, 2.5, 5" \
        );
        index_2 ( \
          "0.01, 0.03976354, 0.1581139, 0.6287167, 1.253711, 1.489818, 1.770389, 2.1038, 2.5, 3.535534, 5" \
        );
        values ( \
          "-0.0374, -0.0519, -0.1195, -0.3896, -0.7006, -0.8041, -0.9221, -1.059, -1.2159, -1.6066, -2.1258", \
          "-0.0248, -0.0391, -0.1062, -0.3759, -0.6884, -0.7919, -0.9099, -1.0468, -1.2037, -1.5953, -2.1153", \
          "-0.0086, -0.0231, -0.0886, -0.3591, -0.6727, -0.7765, -0.8949, -1.0321, -1.1895, -1.5819, -2.1039", \
          "0.0236, 0.0087, -0.0569, -0.3265, -0.6472, -0.7517, -0.8708, -1.0089, -1.1673, -1.5625, -2.0873", \
          "0.0877, 0.0709, 0.003, -0.2653, -0.5971, -0.7098, -0.8345, -0.9733, -1.134, -1.5327, -2.0625", \
          "0.1967, 0.1791, 0.107, -0.1609, -0.4981, -0.6162, -0.7517, -0.9058, -1.0781, -1.4845, -2.0213", \
          "0.3732, 0.3536, 0.2787, 0.0047, -0.3339, -0.4536, -0.5914, -0.7499, -0.9322, -1.3815, -1.9539", \
          "0.6635, 0.6468, 0.5573, 0.2698, -0.0738, -0.1939, -0.3325, -0.4929, -0.6782, -1.1384, -1.7476", \
          "1.082, 1.0698, 0.9898, 0.6821, 0.3298, 0.2064, 0.0641, -0.0981, -0.2862, -0.7535, -1.3756" \
        );
      }
    }
  }
  pin ("RESET_B") {
    direction : "input";
    capacitance : 0.003579556;
    rise_capacitance : 0.003579856;
    fall_capacitance : 0.003579256;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
    timing () {
      related_pin : "CLK";
      timing_type : "recovery_rising";
      rise_constraint ("nuance_constraint_9x11") {
        index_1 ( \
          "0.01, 0.1581139, 0.6287167, 1.253711, 2.5, 2.973018, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.1581139, 0.3152917, 0.6287167, 0.8878227, 1.253711, 2.5, 2.973018, 3.535534, 4.204482, 5" \
        );
        values ( \
          "-0.3813, -0.3382, -0.3068, -0.1809, -0.0615, 0.1165, 0.745, 0.9874, 1.2763, 1.6205, 2.0302", \
          "-0.4523, -0.4101, -0.3792, -0.2591, -0.1437, 0.0307, 0.6441, 0.8805, 1.163, 1.4992, 1.8991", \
          "-0.6655, -0.6226, -0.595, -0.4772, -0.3696, -0.2052, 0.3726, 0.5959, 0.8622, 1.1791, 1.5575", \
          "-0.8769, -0.8334, -0.8076, -0.6928, -0.5891, -0.4332, 0.1179, 0.3309, 0.5853, 0.8874, 1.2484", \
          "-1.2038, -1.1608, -1.1358, -1.0261, -0.9243, -0.7782, -0.2526, -0.0505, 0.1918, 0.4785, 0.8214", \
          "-1.318, -1.2755, -1.2506, -1.1435, -1.0426, -0.9014, -0.3884, -0.1925, 0.0424, 0.3223, 0.655", \
          "-1.4397, -1.3992, -1.3735, -1.2686, -1.1685, -1.0301, -0.5249, -0.3334, -0.103, 0.1713, 0.4979", \
          "-1.5763, -1.5377, -1.511, -1.4091, -1.3105, -1.1736, -0.6773, -0.4903, -0.2644, 0.0046, 0.3247", \
          "-1.7282, -1.6928, -1.6647, -1.5661, -1.4677, -1.3333, -0.8469, -0.6618, -0.4425, -0.1795, 0.1342" \
        );
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : "removal_rising";
      rise_constraint ("nuance_constraint_3x4") {
        index_1 ( \
          "0.01, 2.5, 5" \
        );
        index_2 ( \
          "0.01, 0.1581139, 2.5, 5" \
        );
        values ( \
          "0.5638, 0.5997, 1.7562, 2.8599", \
          "1.3186, 1.3554, 2.4948, 3.5835", \
          "1.8047, 1.8412, 2.9652, 4.0439" \
        );
      }
    }
    timing () {
      related_pin : "RESET_B";
      timing_type : "min_pulse_width";
      fall_constraint ("nuance_pulse_4") {
        index_1 ( \
          "0.01, 0.1581139, 2.5, 5" \
        );
        values ( \
          "0.7249, 0.8443, 3.4781, 5.8607" \
        );
      }
    }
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
