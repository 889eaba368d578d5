/* written by: python -m nuance liberty --view extracted --corner ss_n40C_1v60 */
cell ("sky130_fd_sc_hd__dfxtp_1") {
  area : 20.0192;
  ff ("IQ", "IQ_N") {
    clocked_on : "CLK";
    next_state : "D";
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
    capacitance : 0.001910769;
    rise_capacitance : 0.0019108;
    fall_capacitance : 0.001910737;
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
          "0.2911, 0.2952, 0.3262, 0.5898, 0.8829, 1.3327, 2.0029" \
        );
      }
      fall_constraint ("nuance_pulse_7") {
        index_1 ( \
          "0.01, 0.03976354, 0.1581139, 0.6287167, 1.253711, 2.5, 5" \
        );
        values ( \
          "0.4917, 0.4943, 0.535, 1.0339, 1.6944, 2.8284, 4.8048" \
        );
      }
    }
  }
  pin ("D") {
    direction : "input";
    capacitance : 0.001732497;
    rise_capacitance : 0.001733331;
    fall_capacitance : 0.001731662;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
    timing () {
      related_pin : "CLK";
      timing_type : "setup_rising";
      rise_constraint ("nuance_constraint_12x9") {
        index_1 ( \
          "0.01, 0.03976354, 0.1581139, 0.2232756, 0.3152917, 0.4452293, 0.6287167, 0.8878227, 1.253711, 2.5, 3.535534, 5" \
        );
        index_2 ( \
          "0.01, 0.1581139, 0.6287167, 1.253711, 1.489818, 1.770389, 2.1038, 2.5, 5" \
        );
        values ( \
          "0.1731, 0.2395, 0.4121, 0.5923, 0.6522, 0.7204, 0.7968, 0.8818, 1.3387", \
          "0.1574, 0.2239, 0.3964, 0.5765, 0.6374, 0.7046, 0.781, 0.866, 1.323", \
          "0.0995, 0.1661, 0.3384, 0.5192, 0.5788, 0.6467, 0.7227, 0.8073, 1.2621", \
          "0.0721, 0.1403, 0.3122, 0.4909, 0.5503, 0.6179, 0.6937, 0.778, 1.2309", \
          "0.04, 0.1085, 0.2811, 0.4581, 0.5168, 0.5837, 0.6586, 0.7418, 1.192", \
          "0.0056, 0.0727, 0.2452, 0.4194, 0.4787, 0.5441, 0.6184, 0.701, 1.1463", \
          "-0.0337, 0.0331, 0.2035, 0.376, 0.4347, 0.4993, 0.5719, 0.6546, 1.0941", \
          "-0.0794, -0.0131, 0.1546, 0.3255, 0.3825, 0.4475, 0.5194, 0.6012, 1.0354", \
          "-0.1355, -0.0696, 0.095, 0.2653, 0.3216, 0.3859, 0.4579, 0.5379, 0.9683", \
          "-0.2885, -0.2237, -0.0644, 0.1008, 0.1559, 0.219, 0.2899, 0.3688, 0.7948", \
          "-0.3933, -0.3285, -0.1714, -0.009, 0.0462, 0.1075, 0.1778, 0.256, 0.6786", \
          "-0.5186, -0.4553, -0.2998, -0.1396, -0.0857, -0.0255, 0.0437, 0.1209, 0.5401" \
        );
      }
      fall_constraint ("nuance_constraint_12x9") {
        index_1 ( \
          "0.01, 0.03976354, 0.1581139, 0.2232756, 0.3152917, 0.4452293, 0.6287167, 0.8878227, 1.253711, 2.5, 3.535534, 5" \
        );
        index_2 ( \
          "0.01, 0.1581139, 0.6287167, 1.253711, 1.489818, 1.770389, 2.1038, 2.5, 5" \
        );
        values ( \
          "0.274, 0.3577, 0.6394, 1.0084, 1.1441, 1.3035, 1.488, 1.6994, 2.9183", \
          "0.258, 0.3416, 0.6236, 0.993, 1.129, 1.2884, 1.4734, 1.6847, 2.9038", \
          "0.1934, 0.276, 0.5597, 0.9318, 1.0682, 1.2282, 1.4139, 1.6262, 2.8475", \
          "0.162, 0.245, 0.528, 0.8995, 1.0358, 1.1954, 1.3805, 1.5926, 2.8156", \
          "0.1239, 0.2056, 0.4883, 0.8582, 0.9936, 1.1528, 1.336, 1.5484, 2.7716", \
          "0.077, 0.1594, 0.4397, 0.8065, 0.9418, 1.0998, 1.2829, 1.4937, 2.7161", \
          "0.0175, 0.1003, 0.3792, 0.7439, 0.8781, 1.0355, 1.2173, 1.4271, 2.6464", \
          "-0.0581, 0.0254, 0.3046, 0.666, 0.799, 0.9547, 1.1363, 1.3448, 2.5609", \
          "-0.1551, -0.0705, 0.2097, 0.5685, 0.7006, 0.8555, 1.0351, 1.2437, 2.4557", \
          "-0.4324, -0.3436, -0.0606, 0.293, 0.4229, 0.5759, 0.7536, 0.96, 2.1639", \
          "-0.6217, -0.5332, -0.2495, 0.1014, 0.2307, 0.382, 0.5584, 0.7636, 1.963", \
          "-0.8607, -0.7675, -0.4864, -0.1368, -0.0082, 0.1426, 0.3187, 0.5216, 1.7151" \
        );
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : "hold_rising";
      rise_constraint ("nuance_constraint_8x11") {
        index_1 ( \
          "0.01, 0.03976354, 0.1581139, 0.3152917, 0.6287167, 1.253711, 2.5, 5" \
        );
        index_2 ( \
          "0.01, 0.03976354, 0.1581139, 0.6287167, 1.253711, 1.489818, 1.770389, 2.1038, 2.5, 3.535534, 5" \
        );
        values ( \
          "-0.0646, -0.0789, -0.1313, -0.2919, -0.4509, -0.5037, -0.5614, -0.6265, -0.6981, -0.8665, -1.0708", \
          "-0.0506, -0.0647, -0.1178, -0.2788, -0.4377, -0.4905, -0.5482, -0.6133, -0.6849, -0.8531, -1.0573", \
          "-0.0111, -0.0244, -0.0791, -0.238, -0.3951, -0.4472, -0.5048, -0.57, -0.6428, -0.8125, -1.0197", \
          "0.0275, 0.0138, -0.0393, -0.1982, -0.3539, -0.4059, -0.4637, -0.5282, -0.6008, -0.7713, -0.98", \
          "0.0894, 0.0749, 0.0233, -0.1339, -0.2898, -0.3414, -0.3984, -0.4632, -0.5354, -0.7063, -0.9157", \
          "0.1876, 0.1733, 0.1233, -0.0312, -0.1864, -0.2382, -0.2953, -0.3605, -0.4333, -0.6042, -0.8157", \
          "0.3414, 0.3276, 0.2776, 0.1254, -0.0272, -0.0781, -0.1362, -0.2003, -0.2731, -0.4454, -0.6581", \
          "0.5686, 0.5552, 0.5071, 0.3573, 0.2061, 0.1553, 0.0988, 0.0351, -0.0378, -0.2094, -0.4238" \
        );
      }
      fall_constraint ("nuance_constraint_8x11") {
        index_1 ( \
          "0.01, 0.03976354, 0.1581139, 0.3152917, 0.6287167, 1.253711, 2.5, 5" \
        );
        index_2 ( \
          "0.01, 0.03976354, 0.1581139, 0.6287167, 1.253711, 1.489818, 1.770389, 2.1038, 2.5, 3.535534, 5" \
        );
        values ( \
          "-0.0462, -0.0614, -0.1295, -0.4044, -0.7334, -0.8438, -0.9662, -1.1071, -1.2697, -1.6738, -2.2114", \
          "-0.0333, -0.0483, -0.1163, -0.3911, -0.7209, -0.8317, -0.9544, -1.0957, -1.2589, -1.6642, -2.2024", \
          "0.0127, -0.0021, -0.0683, -0.3425, -0.6785, -0.7935, -0.9216, -1.0655, -1.23, -1.6399, -2.1842", \
          "0.0751, 0.0584, -0.0099, -0.2818, -0.6232, -0.7426, -0.8786, -1.0329, -1.2065, -1.6226, -2.1732", \
          "0.1817, 0.1642, 0.0923, -0.1803, -0.5236, -0.6447, -0.7844, -0.9442, -1.1273, -1.5783, -2.1513", \
          "0.3533, 0.335, 0.2595, -0.0169, -0.3606, -0.4828, -0.6234, -0.7853, -0.9717, -1.4347, -2.0463", \
          "0.6378, 0.6184, 0.5334, 0.247, -0.1001, -0.223, -0.3647, -0.5285, -0.7166, -1.1861, -1.8084", \
          "1.0656, 1.0522, 0.9694, 0.6631, 0.3089, 0.1823, 0.0386, -0.1264, -0.3177, -0.793, -1.4257" \
        );
      }
    }
  }
  pin ("Q") {
    direction : "output";
    max_capacitance : 0.263224;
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
          "0.0005, 0.00142079, 0.00403728, 0.0114722, 0.0325992, 0.0926331, 0.263224" \
        );
        values ( \
          "0.5199741, 0.5353705, 0.576716, 0.6904282, 1.008741, 1.910224, 4.471458", \
          "0.5284817, 0.5438821, 0.5852321, 0.6989468, 1.017256, 1.918733, 4.479977", \
          "0.5525986, 0.567999, 0.6093487, 0.7230622, 1.041369, 1.94284, 4.504078", \
          "0.6212191, 0.6366172, 0.6779628, 0.7916691, 1.109966, 2.011442, 4.572758", \
          "0.7851531, 0.8005532, 0.8419019, 0.9556128, 1.273916, 2.175397, 4.736706", \
          "1.11372, 1.129113, 1.170456, 1.284168, 1.602494, 2.504017, 5.065366", \
          "1.766203, 1.781592, 1.822932, 1.936652, 2.255008, 3.156596, 5.718045" \
        );
      }
      cell_fall ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
        );
        index_2 ( \
          "0.0005, 0.00142079, 0.00403728, 0.0114722, 0.0325992, 0.0926331, 0.263224" \
        );
        values ( \
          "0.595636, 0.6041568, 0.6234562, 0.6643644, 0.7621922, 1.029008, 1.786848", \
          "0.6041715, 0.6126922, 0.6319915, 0.6729, 0.7707292, 1.03755, 1.795406", \
          "0.6279135, 0.636435, 0.6557361, 0.696644, 0.7944665, 1.061275, 1.819123", \
          "0.6948214, 0.7033411, 0.7226381, 0.7635455, 0.8613763, 1.128194, 1.886012", \
          "0.8560426, 0.8645622, 0.8838594, 0.9247638, 1.022585, 1.28939, 2.047211", \
          "1.179521, 1.18804, 1.207336, 1.248242, 1.346068, 1.612872, 2.370655", \
          "1.821748, 1.830265, 1.849556, 1.89046, 1.988298, 2.255117, 3.012867" \
        );
      }
      rise_transition ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
        );
        index_2 ( \
          "0.0005, 0.00142079, 0.00403728, 0.0114722, 0.0325992, 0.0926331, 0.263224" \
        );
        values ( \
          "0.04678255, 0.06477531, 0.1170538, 0.2677146, 0.6980013, 1.922343, 5.402882", \
          "0.04678069, 0.06478684, 0.1170748, 0.2676982, 0.6979028, 1.922244, 5.403297", \
          "0.04672696, 0.06484091, 0.1170316, 0.2675763, 0.6982172, 1.923101, 5.402332", \
          "0.04677369, 0.06479034, 0.1171027, 0.267797, 0.6981173, 1.922514, 5.403184", \
          "0.0467528, 0.06476702, 0.1170772, 0.2677748, 0.6981078, 1.922529, 5.403234", \
          "0.04682073, 0.0648131, 0.1170989, 0.2678046, 0.6981763, 1.922566, 5.402835", \
          "0.04691647, 0.0648788, 0.1171164, 0.2677456, 0.6980206, 1.922367, 5.402923" \
        );
      }
      fall_transition ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
        );
        index_2 ( \
          "0.0005, 0.00142079, 0.00403728, 0.0114722, 0.0325992, 0.0926331, 0.263224" \
        );
        values ( \
          "0.03081314, 0.0365926, 0.05091281, 0.09034087, 0.2072148, 0.5525199, 1.539991", \
          "0.03081255, 0.03659424, 0.05091796, 0.09035038, 0.2072246, 0.5525082, 1.539887", \
          "0.03081216, 0.03659926, 0.05092521, 0.09035168, 0.2072187, 0.55252, 1.539944", \
          "0.03081776, 0.03660448, 0.05092857, 0.09035075, 0.2072142, 0.5525251, 1.539993", \
          "0.03082702, 0.03660687, 0.05092743, 0.09035578, 0.2072312, 0.5525428, 1.540033", \
          "0.03083475, 0.0366151, 0.05093436, 0.09035744, 0.2072243, 0.5525292, 1.540009", \
          "0.03085734, 0.03664194, 0.0509592, 0.09036539, 0.2072037, 0.5524879, 1.539922" \
        );
      }
    }
  }
}
