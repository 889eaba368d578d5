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
      rise_constraint ("nuance_constraint_17x15") {
        index_1 ( \
          "0.01, 0.03976354, 0.07929166, 0.1581139, 0.2232756, 0.3152917, 0.4452293, 0.6287167, 0.7471205, 0.8878227, 1.055023, 1.253711, 1.770389, 2.5, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.03976354, 0.1581139, 0.2232756, 0.3152917, 0.6287167, 0.8878227, 1.253711, 1.366675, 1.489818, 1.624056, 1.770389, 2.1038, 2.5, 5" \
        );
        values ( \
          "0.1847, 0.1992, 0.252, 0.2792, 0.3152, 0.4278, 0.5093, 0.6124, 0.6427, 0.6737, 0.708, 0.7434, 0.8216, 0.9086, 1.3768", \
          "0.1697, 0.1842, 0.237, 0.2632, 0.3001, 0.4127, 0.4942, 0.5972, 0.6274, 0.6584, 0.6927, 0.7281, 0.8063, 0.8933, 1.3619", \
          "0.1495, 0.1641, 0.217, 0.2431, 0.2799, 0.3929, 0.4745, 0.5778, 0.6075, 0.6399, 0.6727, 0.7086, 0.7866, 0.8735, 1.3414", \
          "0.1123, 0.1269, 0.1801, 0.2073, 0.2434, 0.3568, 0.4382, 0.5412, 0.5709, 0.6033, 0.6361, 0.672, 0.7501, 0.837, 1.3036", \
          "0.085, 0.0999, 0.1542, 0.1817, 0.2181, 0.331, 0.4109, 0.5142, 0.5437, 0.5761, 0.6088, 0.6445, 0.7223, 0.8089, 1.2747", \
          "0.0522, 0.0662, 0.1214, 0.1494, 0.1866, 0.299, 0.3796, 0.4815, 0.5108, 0.5429, 0.5753, 0.6107, 0.6879, 0.7737, 1.2378", \
          "0.0156, 0.0293, 0.0839, 0.112, 0.1493, 0.262, 0.342, 0.4431, 0.4722, 0.5041, 0.5363, 0.5715, 0.6483, 0.7336, 1.1936", \
          "-0.0258, -0.0123, 0.0415, 0.0692, 0.1059, 0.2181, 0.2975, 0.3979, 0.4273, 0.4575, 0.4909, 0.5254, 0.6015, 0.6862, 1.1421", \
          "-0.0488, -0.0353, 0.0183, 0.0446, 0.0818, 0.1933, 0.2723, 0.3725, 0.4017, 0.4318, 0.4651, 0.4993, 0.5752, 0.6596, 1.1136", \
          "-0.074, -0.0606, -0.0072, 0.0198, 0.0554, 0.1661, 0.2449, 0.3447, 0.3737, 0.4037, 0.4369, 0.471, 0.5465, 0.6305, 1.0827", \
          "-0.1018, -0.0874, -0.0351, -0.0083, 0.0271, 0.1366, 0.215, 0.3146, 0.3435, 0.3733, 0.4063, 0.4402, 0.5154, 0.5991, 1.0495", \
          "-0.1326, -0.1186, -0.066, -0.0394, -0.0043, 0.1039, 0.1821, 0.2812, 0.3094, 0.3406, 0.372, 0.4063, 0.4811, 0.5644, 1.0132", \
          "-0.203, -0.1888, -0.1371, -0.1108, -0.0762, 0.0293, 0.1057, 0.2049, 0.2332, 0.2627, 0.2954, 0.3289, 0.4032, 0.486, 0.9315", \
          "-0.2909, -0.2766, -0.2249, -0.1992, -0.1654, -0.0612, 0.0136, 0.1109, 0.1393, 0.1692, 0.2011, 0.2338, 0.3078, 0.3902, 0.8332", \
          "-0.3987, -0.3849, -0.3337, -0.3087, -0.2747, -0.1716, -0.0979, -0.003, 0.0247, 0.0542, 0.0851, 0.1188, 0.1914, 0.2731, 0.7135", \
          "-0.4612, -0.4474, -0.3966, -0.3716, -0.338, -0.2354, -0.1619, -0.0677, -0.0406, -0.0114, 0.0195, 0.0528, 0.1247, 0.2065, 0.6449", \
          "-0.5295, -0.5156, -0.4654, -0.4403, -0.4073, -0.3051, -0.232, -0.1384, -0.112, -0.0833, -0.0518, -0.0196, 0.0517, 0.1336, 0.5698" \
        );
      }
      fall_constraint ("nuance_constraint_17x15") {
        index_1 ( \
          "0.01, 0.03976354, 0.07929166, 0.1581139, 0.2232756, 0.3152917, 0.4452293, 0.6287167, 0.7471205, 0.8878227, 1.055023, 1.253711, 1.770389, 2.5, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.03976354, 0.1581139, 0.2232756, 0.3152917, 0.6287167, 0.8878227, 1.253711, 1.366675, 1.489818, 1.624056, 1.770389, 2.1038, 2.5, 5" \
        );
        values ( \
          "0.264, 0.2792, 0.3471, 0.3859, 0.4408, 0.6285, 0.7838, 0.9984, 1.0639, 1.1353, 1.2118, 1.2952, 1.4798, 1.6912, 2.9106", \
          "0.2466, 0.2618, 0.3295, 0.3684, 0.4234, 0.6115, 0.7661, 0.9821, 1.0477, 1.1193, 1.1969, 1.2795, 1.4647, 1.6764, 2.8967", \
          "0.224, 0.2389, 0.3069, 0.3454, 0.3999, 0.5886, 0.7447, 0.9604, 1.0264, 1.0983, 1.1759, 1.2585, 1.4443, 1.6565, 2.8776", \
          "0.1848, 0.1999, 0.2674, 0.306, 0.3606, 0.5501, 0.7064, 0.9224, 0.988, 1.0595, 1.1362, 1.2198, 1.4046, 1.6169, 2.8395", \
          "0.1567, 0.1706, 0.2382, 0.2771, 0.3322, 0.5211, 0.6769, 0.8922, 0.9575, 1.0287, 1.1052, 1.1886, 1.3724, 1.5844, 2.8073", \
          "0.121, 0.1355, 0.2019, 0.2402, 0.2945, 0.4832, 0.6382, 0.8524, 0.9173, 0.9881, 1.0638, 1.1463, 1.3301, 1.541, 2.7628", \
          "0.0758, 0.0908, 0.1572, 0.1952, 0.2489, 0.4363, 0.5903, 0.803, 0.8675, 0.9379, 1.0132, 1.0952, 1.278, 1.4877, 2.7071", \
          "0.0178, 0.033, 0.1, 0.1381, 0.1919, 0.3781, 0.5309, 0.7419, 0.8059, 0.8757, 0.9506, 1.0323, 1.214, 1.4225, 2.6386", \
          "-0.0169, -0.0018, 0.0656, 0.1039, 0.1579, 0.3435, 0.4962, 0.7059, 0.7696, 0.8391, 0.9137, 0.9951, 1.1757, 1.3846, 2.5983", \
          "-0.056, -0.0416, 0.027, 0.0654, 0.1197, 0.3046, 0.4573, 0.6655, 0.729, 0.7982, 0.8727, 0.9539, 1.1339, 1.3423, 2.5539", \
          "-0.1003, -0.085, -0.0176, 0.0209, 0.076, 0.2612, 0.4128, 0.6206, 0.6837, 0.7525, 0.8267, 0.9075, 1.0874, 1.2951, 2.5048", \
          "-0.1506, -0.1351, -0.0661, -0.0278, 0.0264, 0.212, 0.3634, 0.5698, 0.6328, 0.7015, 0.7754, 0.856, 1.0349, 1.242, 2.4499", \
          "-0.2703, -0.2551, -0.1849, -0.1459, -0.0908, 0.0949, 0.2449, 0.4491, 0.5116, 0.5798, 0.6533, 0.7334, 0.9112, 1.1172, 2.3215", \
          "-0.4209, -0.4052, -0.334, -0.2948, -0.2394, -0.0531, 0.0956, 0.2978, 0.3599, 0.4276, 0.5005, 0.5799, 0.7568, 0.9618, 2.1616", \
          "-0.6079, -0.592, -0.521, -0.4816, -0.4263, -0.2408, -0.0931, 0.1089, 0.1703, 0.2372, 0.3092, 0.3878, 0.5635, 0.7677, 1.9621", \
          "-0.7177, -0.7018, -0.6302, -0.591, -0.536, -0.3516, -0.2045, -0.0029, 0.0584, 0.1251, 0.1973, 0.2756, 0.4511, 0.654, 1.8457", \
          "-0.8446, -0.8264, -0.7538, -0.7149, -0.66, -0.4766, -0.3298, -0.1284, -0.0671, -0.0002, 0.0717, 0.1501, 0.3254, 0.5276, 1.7161" \
        );
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : "hold_rising";
      rise_constraint ("nuance_constraint_16x27") {
        index_1 ( \
          "0.01, 0.03976354, 0.07929166, 0.1581139, 0.3152917, 0.4452293, 0.6287167, 0.8878227, 1.253711, 1.770389, 2.1038, 2.5, 2.973018, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.03976354, 0.07929166, 0.1581139, 0.1878908, 0.2232756, 0.2653242, 0.3152917, 0.4452293, 0.6287167, 0.8878227, 1.055023, 1.253711, 1.308975, 1.366675, 1.426919, 1.489818, 1.555489, 1.624056, 1.695645, 1.770389, 1.929908, 2.1038, 2.29336, 2.5, 3.535534, 5" \
        );
        values ( \
          "-0.0756, -0.0905, -0.1091, -0.1431, -0.1555, -0.1703, -0.1865, -0.2058, -0.251, -0.3097, -0.3843, -0.4279, -0.4776, -0.4907, -0.5043, -0.5186, -0.5335, -0.5478, -0.5628, -0.5784, -0.5947, -0.6279, -0.664, -0.7006, -0.7404, -0.9203, -1.1409", \
          "-0.0617, -0.0759, -0.0938, -0.1294, -0.1416, -0.1561, -0.1725, -0.1921, -0.2373, -0.296, -0.3705, -0.415, -0.4636, -0.4776, -0.4913, -0.5045, -0.5194, -0.5337, -0.5497, -0.5652, -0.5805, -0.6147, -0.6497, -0.6873, -0.726, -0.9069, -1.1266", \
          "-0.0456, -0.0597, -0.0792, -0.1139, -0.1265, -0.1415, -0.1585, -0.1766, -0.2226, -0.2801, -0.3543, -0.3976, -0.447, -0.461, -0.4737, -0.4879, -0.5028, -0.5171, -0.5321, -0.5476, -0.5639, -0.598, -0.633, -0.6706, -0.7093, -0.8902, -1.1108", \
          "-0.0201, -0.0339, -0.0535, -0.0896, -0.1021, -0.1171, -0.1334, -0.1528, -0.1977, -0.2549, -0.3276, -0.3711, -0.4206, -0.4334, -0.4468, -0.4608, -0.4754, -0.4896, -0.5044, -0.5199, -0.536, -0.57, -0.6049, -0.6418, -0.6819, -0.8623, -1.0842", \
          "0.0187, 0.0051, -0.0132, -0.0489, -0.0612, -0.0759, -0.0924, -0.112, -0.1574, -0.2143, -0.2872, -0.3298, -0.3783, -0.3911, -0.4044, -0.4184, -0.433, -0.4471, -0.4618, -0.4781, -0.4931, -0.5269, -0.5616, -0.5983, -0.6382, -0.8185, -1.0399", \
          "0.0464, 0.0329, 0.0145, -0.0206, -0.033, -0.0473, -0.064, -0.0831, -0.1285, -0.1863, -0.2581, -0.3007, -0.3492, -0.3618, -0.376, -0.3888, -0.4032, -0.4176, -0.4325, -0.4482, -0.4645, -0.4967, -0.5318, -0.5693, -0.6081, -0.7881, -1.0097", \
          "0.0811, 0.0678, 0.0492, 0.0148, 0.0029, -0.0114, -0.0275, -0.0467, -0.0922, -0.149, -0.2218, -0.2644, -0.3128, -0.3254, -0.3386, -0.3525, -0.3669, -0.3811, -0.396, -0.4114, -0.4276, -0.4597, -0.4947, -0.5321, -0.5707, -0.7507, -0.9729", \
          "0.1253, 0.1116, 0.0935, 0.0592, 0.0476, 0.0337, 0.0179, -0.0008, -0.0456, -0.1025, -0.1749, -0.2173, -0.2655, -0.2791, -0.2923, -0.3061, -0.3195, -0.3349, -0.3498, -0.3645, -0.3808, -0.4131, -0.4482, -0.4858, -0.5247, -0.7038, -0.9262", \
          "0.1811, 0.1676, 0.1502, 0.1165, 0.1036, 0.0904, 0.0749, 0.0565, 0.0121, -0.0444, -0.1166, -0.1589, -0.2071, -0.2196, -0.2338, -0.2475, -0.2608, -0.2761, -0.291, -0.3056, -0.3218, -0.3544, -0.3899, -0.427, -0.4652, -0.6455, -0.869", \
          "0.2517, 0.2378, 0.2201, 0.1865, 0.1752, 0.1617, 0.1453, 0.1279, 0.0839, 0.0281, -0.0426, -0.0862, -0.1337, -0.1463, -0.1604, -0.1741, -0.1874, -0.2027, -0.2177, -0.2323, -0.2486, -0.2809, -0.316, -0.3537, -0.3927, -0.5733, -0.7957", \
          "0.2928, 0.2789, 0.2614, 0.228, 0.2162, 0.203, 0.1871, 0.1695, 0.126, 0.0703, -0.0004, -0.0428, -0.0911, -0.1036, -0.1167, -0.1303, -0.1446, -0.1589, -0.1738, -0.1894, -0.2057, -0.2388, -0.2728, -0.3105, -0.3494, -0.5303, -0.7534", \
          "0.3385, 0.3247, 0.3073, 0.2741, 0.2626, 0.2489, 0.2337, 0.2157, 0.1729, 0.1173, 0.0471, 0.0046, -0.0437, -0.0561, -0.0691, -0.0827, -0.0969, -0.1112, -0.127, -0.1416, -0.1578, -0.1904, -0.2259, -0.262, -0.3013, -0.4827, -0.7068", \
          "0.3893, 0.3755, 0.3583, 0.3261, 0.3137, 0.301, 0.2849, 0.267, 0.2243, 0.1687, 0.0986, 0.0574, 0.0093, -0.0031, -0.017, -0.0305, -0.0446, -0.0588, -0.0737, -0.0892, -0.1043, -0.1378, -0.1723, -0.2094, -0.2486, -0.4289, -0.6541", \
          "0.4458, 0.432, 0.4148, 0.3821, 0.3705, 0.3569, 0.3418, 0.3242, 0.2814, 0.2258, 0.156, 0.1139, 0.0672, 0.0548, 0.0414, 0.0275, 0.0135, -0.0007, -0.0158, -0.0309, -0.0469, -0.0799, -0.1138, -0.1508, -0.1901, -0.3707, -0.5957", \
          "0.5072, 0.4934, 0.477, 0.4437, 0.4323, 0.419, 0.4043, 0.3862, 0.343, 0.2882, 0.2186, 0.1765, 0.1297, 0.1171, 0.1041, 0.0907, 0.0768, 0.0626, 0.0479, 0.0326, 0.0177, -0.0159, -0.05, -0.0869, -0.1261, -0.3078, -0.532", \
          "0.5746, 0.5607, 0.5442, 0.5113, 0.5001, 0.4867, 0.4719, 0.4544, 0.4118, 0.356, 0.2866, 0.2452, 0.1982, 0.186, 0.1733, 0.16, 0.1462, 0.1312, 0.1175, 0.1022, 0.0862, 0.0539, 0.0186, -0.0174, -0.0566, -0.2379, -0.4631" \
        );
      }
      fall_constraint ("nuance_constraint_16x27") {
        index_1 ( \
          "0.01, 0.03976354, 0.07929166, 0.1581139, 0.3152917, 0.4452293, 0.6287167, 0.8878227, 1.253711, 1.770389, 2.1038, 2.5, 2.973018, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.03976354, 0.07929166, 0.1581139, 0.1878908, 0.2232756, 0.2653242, 0.3152917, 0.4452293, 0.6287167, 0.8878227, 1.055023, 1.253711, 1.308975, 1.366675, 1.426919, 1.489818, 1.555489, 1.624056, 1.695645, 1.770389, 1.929908, 2.1038, 2.29336, 2.5, 3.535534, 5" \
        );
        values ( \
          "-0.0374, -0.0519, -0.0735, -0.1195, -0.1372, -0.1582, -0.1825, -0.2114, -0.2856, -0.3896, -0.5284, -0.6103, -0.7006, -0.7256, -0.7511, -0.7773, -0.8041, -0.8318, -0.8606, -0.8907, -0.9221, -0.9876, -1.059, -1.1341, -1.2159, -1.6066, -2.1258", \
          "-0.0248, -0.0391, -0.0605, -0.1062, -0.1239, -0.1448, -0.1691, -0.198, -0.273, -0.3759, -0.5153, -0.5976, -0.6884, -0.7134, -0.7379, -0.7641, -0.7919, -0.8196, -0.8484, -0.8785, -0.9099, -0.9754, -1.0468, -1.1229, -1.2037, -1.5953, -2.1153", \
          "-0.0086, -0.0231, -0.0439, -0.0886, -0.1062, -0.1271, -0.1516, -0.1808, -0.2554, -0.3591, -0.4987, -0.5812, -0.6723, -0.6974, -0.723, -0.7493, -0.7762, -0.804, -0.8339, -0.8641, -0.8946, -0.9614, -1.032, -1.1084, -1.1895, -1.5819, -2.1039", \
          "0.0236, 0.0087, -0.0132, -0.0569, -0.0741, -0.0945, -0.1189, -0.1478, -0.2228, -0.3265, -0.4676, -0.5528, -0.6472, -0.6714, -0.6972, -0.7236, -0.7517, -0.7796, -0.8088, -0.8391, -0.8708, -0.9369, -1.0089, -1.0857, -1.1673, -1.5625, -2.0873", \
          "0.0877, 0.0709, 0.049, 0.003, -0.0139, -0.0339, -0.0582, -0.087, -0.1603, -0.2653, -0.4086, -0.4968, -0.5972, -0.6243, -0.6521, -0.6806, -0.7099, -0.7402, -0.7709, -0.8025, -0.8347, -0.9021, -0.9734, -1.0503, -1.134, -1.5327, -2.0625", \
          "0.1359, 0.1188, 0.0948, 0.0491, 0.0317, 0.0108, -0.0127, -0.0411, -0.1146, -0.2193, -0.3633, -0.4524, -0.5546, -0.5826, -0.6112, -0.6407, -0.6709, -0.7028, -0.7351, -0.7687, -0.8027, -0.8741, -0.9487, -1.0272, -1.1104, -1.5111, -2.0444", \
          "0.1967, 0.1791, 0.1547, 0.107, 0.0898, 0.0693, 0.0452, 0.0167, -0.0569, -0.1609, -0.3058, -0.3953, -0.4981, -0.5265, -0.5556, -0.5855, -0.6162, -0.648, -0.6822, -0.7157, -0.7517, -0.8266, -0.9058, -0.9896, -1.0781, -1.4845, -2.0213", \
          "0.2737, 0.2555, 0.2303, 0.1823, 0.1646, 0.1437, 0.1192, 0.0905, 0.0163, -0.088, -0.232, -0.3226, -0.426, -0.4537, -0.4831, -0.5133, -0.5454, -0.5775, -0.6108, -0.6456, -0.6817, -0.758, -0.8388, -0.9257, -1.018, -1.4498, -1.9919", \
          "0.3732, 0.3536, 0.3278, 0.2787, 0.2607, 0.2394, 0.2144, 0.1851, 0.1101, 0.0047, -0.1401, -0.23, -0.3339, -0.3626, -0.3911, -0.4224, -0.4536, -0.4861, -0.5198, -0.5549, -0.5914, -0.6675, -0.7499, -0.8374, -0.9322, -1.3815, -1.9539", \
          "0.5029, 0.4818, 0.4526, 0.4012, 0.3829, 0.3611, 0.3353, 0.3054, 0.2284, 0.1219, -0.0234, -0.1139, -0.2181, -0.2468, -0.2763, -0.3066, -0.3378, -0.3706, -0.4045, -0.4398, -0.4765, -0.5534, -0.6365, -0.7249, -0.8204, -1.2755, -1.876", \
          "0.5798, 0.5597, 0.5286, 0.4748, 0.4557, 0.4335, 0.4075, 0.377, 0.2991, 0.1917, 0.0456, -0.045, -0.1493, -0.1784, -0.2082, -0.2378, -0.2703, -0.3031, -0.337, -0.3722, -0.4088, -0.4858, -0.5688, -0.6574, -0.7531, -1.2111, -1.8163", \
          "0.6635, 0.6468, 0.614, 0.5573, 0.5378, 0.5147, 0.4879, 0.4572, 0.3781, 0.2698, 0.123, 0.0317, -0.0738, -0.1016, -0.1312, -0.1626, -0.1939, -0.2267, -0.2607, -0.296, -0.3325, -0.4107, -0.4929, -0.5821, -0.6782, -1.1384, -1.7476", \
          "0.7548, 0.741, 0.7102, 0.6498, 0.6292, 0.6058, 0.5786, 0.547, 0.467, 0.3577, 0.2099, 0.1178, 0.0122, -0.0165, -0.0462, -0.077, -0.1088, -0.1418, -0.176, -0.2113, -0.248, -0.3256, -0.4089, -0.4984, -0.5943, -1.0563, -1.669", \
          "0.8544, 0.8416, 0.8146, 0.7528, 0.731, 0.707, 0.6793, 0.6467, 0.5656, 0.4554, 0.3065, 0.2139, 0.1074, 0.0785, 0.0485, 0.0177, -0.0143, -0.0475, -0.0818, -0.1173, -0.1542, -0.2318, -0.3153, -0.405, -0.5016, -0.9651, -1.5807", \
          "0.9634, 0.9508, 0.9259, 0.8662, 0.8441, 0.819, 0.79, 0.7575, 0.6749, 0.5636, 0.4134, 0.3209, 0.2136, 0.1842, 0.1541, 0.123, 0.0901, 0.0574, 0.0227, -0.0132, -0.0502, -0.1285, -0.2121, -0.3016, -0.3985, -0.8641, -1.4828", \
          "1.082, 1.0698, 1.0463, 0.9898, 0.9679, 0.9419, 0.912, 0.8786, 0.7946, 0.6821, 0.532, 0.4381, 0.3298, 0.3002, 0.2698, 0.2386, 0.2064, 0.1723, 0.1373, 0.1012, 0.0641, -0.0145, -0.0981, -0.1891, -0.2862, -0.7535, -1.3756" \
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
      cell_fall ("nuance_delay_10x10") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 2.299318, 2.617144, 2.978901, 5" \
        );
        index_2 ( \
          "0.0005, 0.0017395, 0.00605174, 0.01128775, 0.021054, 0.03927015, 0.0732471, 0.1366212, 0.254827, 0.886546" \
        );
        values ( \
          "0.5679383, 0.5790908, 0.6070635, 0.6329197, 0.6700155, 0.7207808, 0.7900769, 0.8902954, 1.047815, 1.774102", \
          "0.577579, 0.5887158, 0.6167074, 0.6425992, 0.6797426, 0.7305437, 0.7998322, 0.8999827, 1.057389, 1.7836", \
          "0.606317, 0.6174458, 0.6454469, 0.6713565, 0.7085234, 0.7593418, 0.8286251, 0.9287387, 1.086082, 1.812225", \
          "0.6901803, 0.7012395, 0.729257, 0.7552438, 0.7925159, 0.8433964, 0.9126065, 1.012468, 1.169442, 1.89556", \
          "0.9338185, 0.9443647, 0.9723557, 0.9987327, 1.036545, 1.087664, 1.156231, 1.254307, 1.408782, 2.135011", \
          "1.635821, 1.64433, 1.671222, 1.697951, 1.736332, 1.786926, 1.852251, 1.943747, 2.089869, 2.818784", \
          "1.95224, 1.965512, 1.997584, 2.024377, 2.059338, 2.10424, 2.165508, 2.25797, 2.409724, 3.135617", \
          "2.144272, 2.161059, 2.191936, 2.215961, 2.248523, 2.293088, 2.355794, 2.449135, 2.599747, 3.326499", \
          "2.360855, 2.376006, 2.404441, 2.427075, 2.458431, 2.502475, 2.566041, 2.66216, 2.816812, 3.54056", \
          "3.41734, 3.429712, 3.46511, 3.49894, 3.546543, 3.607918, 3.68452, 3.786604, 3.941146, 4.66518" \
        );
      }
      fall_transition ("nuance_delay_10x10") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 2.299318, 2.617144, 2.978901, 5" \
        );
        index_2 ( \
          "0.0005, 0.0017395, 0.00605174, 0.01128775, 0.021054, 0.03927015, 0.0732471, 0.1366212, 0.254827, 0.886546" \
        );
        values ( \
          "0.1122877, 0.1189027, 0.1324744, 0.1443498, 0.1623518, 0.1905863, 0.236978, 0.3179834, 0.4694734, 1.376329", \
          "0.1125041, 0.119125, 0.1326878, 0.1445387, 0.162484, 0.1906038, 0.2367874, 0.3174671, 0.468576, 1.376398", \
          "0.1127543, 0.1193845, 0.1329397, 0.1447626, 0.1626412, 0.1906234, 0.2365554, 0.3168401, 0.4674905, 1.376579", \
          "0.1132387, 0.1198617, 0.1333697, 0.145126, 0.1628748, 0.1906181, 0.2361412, 0.3158105, 0.4657668, 1.376793", \
          "0.1174252, 0.1198899, 0.1334788, 0.1470065, 0.1655454, 0.1911901, 0.2323052, 0.3090985, 0.4619682, 1.370669", \
          "0.1177482, 0.1246696, 0.1382122, 0.149536, 0.1660902, 0.191223, 0.2318277, 0.3036543, 0.4444561, 1.381885", \
          "0.1244598, 0.1294736, 0.1400491, 0.1495599, 0.1643468, 0.1882676, 0.2290742, 0.3035031, 0.4492266, 1.377821", \
          "0.1387513, 0.1339043, 0.1378143, 0.1480649, 0.1661098, 0.1928284, 0.2328022, 0.3034751, 0.447372, 1.378499", \
          "0.1424779, 0.136392, 0.1407786, 0.1526309, 0.1728695, 0.2010508, 0.2400539, 0.3065692, 0.4444142, 1.379102", \
          "0.1707392, 0.1717516, 0.1880414, 0.203989, 0.2228569, 0.2435784, 0.2726609, 0.3310949, 0.4634539, 1.372887" \
        );
      }
    }
  }
}
