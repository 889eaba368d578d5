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
          "0.1847, 0.199, 0.252, 0.4278, 0.6124, 0.6737, 0.7434, 0.8216, 0.9086, 1.3768", \
          "0.1697, 0.1839, 0.237, 0.4128, 0.5973, 0.6585, 0.7282, 0.8063, 0.8933, 1.3619", \
          "0.1123, 0.1267, 0.1801, 0.3562, 0.5417, 0.6028, 0.6723, 0.7502, 0.837, 1.3036", \
          "0.085, 0.0996, 0.1542, 0.3308, 0.5143, 0.5752, 0.6446, 0.7223, 0.8089, 1.2747", \
          "0.0522, 0.0666, 0.1214, 0.2993, 0.4816, 0.542, 0.6108, 0.6879, 0.7737, 1.2378", \
          "0.0156, 0.0296, 0.0839, 0.2616, 0.4435, 0.5035, 0.5718, 0.6474, 0.7336, 1.1936", \
          "-0.0258, -0.0114, 0.0415, 0.218, 0.3979, 0.4575, 0.5254, 0.6015, 0.6862, 1.1421", \
          "-0.0741, -0.0598, -0.0071, 0.1655, 0.345, 0.404, 0.4713, 0.5458, 0.6307, 1.0827", \
          "-0.1326, -0.1183, -0.066, 0.1041, 0.2811, 0.3406, 0.4063, 0.4812, 0.5644, 1.0132", \
          "-0.2909, -0.2768, -0.2249, -0.0614, 0.1104, 0.1689, 0.2338, 0.3078, 0.3902, 0.8332", \
          "-0.5295, -0.5159, -0.4654, -0.3058, -0.1391, -0.0825, -0.0195, 0.0518, 0.1336, 0.5698" \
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
          "0.264, 0.2787, 0.3471, 0.6285, 0.9984, 1.1353, 1.2952, 1.4798, 1.6912, 2.9106", \
          "0.2466, 0.2616, 0.3295, 0.611, 0.9818, 1.1193, 1.2793, 1.4647, 1.6764, 2.8967", \
          "0.1848, 0.1998, 0.2674, 0.5499, 0.9225, 1.0595, 1.2199, 1.4046, 1.6169, 2.8395", \
          "0.1567, 0.1707, 0.2382, 0.521, 0.8925, 1.0287, 1.1878, 1.3725, 1.5844, 2.8073", \
          "0.121, 0.136, 0.2019, 0.4832, 0.8528, 0.9881, 1.1465, 1.3303, 1.541, 2.7628", \
          "0.0758, 0.0907, 0.1572, 0.4363, 0.8034, 0.9379, 1.0954, 1.2771, 1.4877, 2.7071", \
          "0.0178, 0.0328, 0.1, 0.378, 0.7416, 0.8757, 1.0321, 1.2139, 1.4225, 2.6386", \
          "-0.056, -0.0409, 0.0271, 0.3049, 0.6659, 0.7982, 0.9539, 1.1341, 1.3424, 2.5538", \
          "-0.1506, -0.1354, -0.0661, 0.2121, 0.5702, 0.7014, 0.856, 1.0351, 1.242, 2.4499", \
          "-0.4209, -0.4051, -0.334, -0.0535, 0.2983, 0.4276, 0.5799, 0.7569, 0.9618, 2.1616", \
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
      rise_constraint ("nuance_constraint_8x11") {
        index_1 ( \
          "0.01, 0.1581139, 0.6287167, 2.5, 2.973018, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.1581139, 0.3152917, 0.6287167, 0.8878227, 1.253711, 2.5, 2.973018, 3.535534, 4.204482, 5" \
        );
        values ( \
          "-0.3808, -0.3355, -0.3028, -0.176, -0.0541, 0.1265, 0.7647, 1.0117, 1.3054, 1.6547, 2.0701", \
          "-0.4518, -0.4073, -0.3763, -0.2543, -0.1365, 0.0403, 0.6628, 0.903, 1.189, 1.5298, 1.9369", \
          "-0.6651, -0.6196, -0.5911, -0.4725, -0.3634, -0.1962, 0.3891, 0.615, 0.8853, 1.2068, 1.5898", \
          "-1.2077, -1.1626, -1.137, -1.0262, -0.9256, -0.7788, -0.2527, -0.0502, 0.1913, 0.479, 0.8216", \
          "-1.3174, -1.2727, -1.2469, -1.1384, -1.0377, -0.8945, -0.3767, -0.1785, 0.0586, 0.3411, 0.6775", \
          "-1.4395, -1.3963, -1.3699, -1.264, -1.1635, -1.0243, -0.5137, -0.3207, -0.0877, 0.1888, 0.5191", \
          "-1.5758, -1.5348, -1.5075, -1.4044, -1.3052, -1.1672, -0.6664, -0.4773, -0.2498, 0.0214, 0.3446", \
          "-1.7279, -1.6899, -1.6613, -1.5617, -1.4628, -1.3272, -0.8366, -0.651, -0.429, -0.1638, 0.1524" \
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
          "0.5687857, 0.5795185, 0.6071407, 0.6699545, 0.7204741, 0.7891248, 1.044711, 1.774194", \
          "0.5784336, 0.589147, 0.6167828, 0.6796728, 0.7302229, 0.7988592, 1.054252, 1.783701", \
          "0.6071967, 0.6178948, 0.6455276, 0.7084394, 0.7589936, 0.8276093, 1.082879, 1.812342", \
          "0.6910124, 0.7016453, 0.7292824, 0.7923344, 0.8429318, 0.9114749, 1.166208, 1.895749", \
          "0.9343503, 0.9445496, 0.9722019, 1.036143, 1.086993, 1.155008, 1.405974, 2.135286", \
          "1.63593, 1.644352, 1.671146, 1.736156, 1.786664, 1.851842, 2.0891, 2.818861", \
          "1.952596, 1.965702, 1.997809, 2.059546, 2.104057, 2.164546, 2.406837, 3.13601", \
          "2.365884, 2.375289, 2.399608, 2.455704, 2.501842, 2.566084, 2.814278, 3.540434", \
          "3.419185, 3.431111, 3.465917, 3.546589, 3.607371, 3.683114, 3.937781, 4.665259" \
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
          "0.1123511, 0.1191336, 0.1329659, 0.1631578, 0.191498, 0.2378685, 0.4696476, 1.37683", \
          "0.1125685, 0.1193543, 0.1331746, 0.1632859, 0.1915171, 0.2376927, 0.4688159, 1.376865", \
          "0.1128192, 0.1196125, 0.1334228, 0.1634375, 0.1915315, 0.2374582, 0.4677424, 1.377036", \
          "0.1133054, 0.1200896, 0.1338507, 0.1636693, 0.1915282, 0.237055, 0.4660641, 1.377228", \
          "0.1153559, 0.122157, 0.1357733, 0.1647525, 0.191506, 0.2350798, 0.4576437, 1.378224", \
          "0.1177718, 0.1245711, 0.1379888, 0.1659688, 0.1914462, 0.2327945, 0.4481458, 1.379957", \
          "0.1246288, 0.129861, 0.1407933, 0.1655876, 0.1897565, 0.2307258, 0.4505166, 1.378098", \
          "0.1421783, 0.1365501, 0.1412185, 0.1731706, 0.2014504, 0.241038, 0.4476513, 1.377997", \
          "0.171258, 0.1723919, 0.189476, 0.2254669, 0.2462948, 0.274872, 0.4634254, 1.374114" \
        );
      }
    }
  }
}
