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
      rise_constraint ("nuance_constraint_16x14") {
        index_1 ( \
          "0.01, 0.03976354, 0.07929166, 0.1581139, 0.2232756, 0.3152917, 0.4452293, 0.6287167, 0.7471205, 0.8878227, 1.253711, 1.770389, 2.5, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.03976354, 0.1581139, 0.3152917, 0.6287167, 0.8878227, 1.253711, 1.366675, 1.489818, 1.624056, 1.770389, 2.1038, 2.5, 5" \
        );
        values ( \
          "0.1731, 0.1874, 0.2395, 0.3019, 0.4121, 0.4908, 0.5922, 0.6219, 0.6522, 0.6858, 0.7204, 0.7968, 0.8818, 1.3387", \
          "0.1574, 0.1717, 0.2239, 0.2862, 0.3964, 0.4752, 0.5767, 0.6063, 0.6366, 0.6702, 0.7048, 0.7811, 0.866, 1.323", \
          "0.1362, 0.1502, 0.2028, 0.265, 0.3754, 0.4555, 0.5564, 0.5855, 0.6173, 0.6494, 0.6844, 0.7607, 0.8455, 1.3027", \
          "0.0995, 0.1138, 0.1661, 0.2285, 0.3384, 0.4182, 0.5187, 0.5482, 0.5784, 0.6119, 0.6464, 0.7226, 0.8073, 1.2621", \
          "0.0721, 0.0868, 0.1403, 0.2031, 0.3122, 0.3903, 0.4909, 0.5203, 0.5503, 0.5836, 0.618, 0.6928, 0.778, 1.2309", \
          "0.04, 0.0544, 0.1085, 0.1723, 0.2808, 0.3582, 0.4577, 0.4868, 0.5165, 0.5495, 0.5835, 0.6585, 0.7418, 1.192", \
          "0.0056, 0.019, 0.0727, 0.1368, 0.2452, 0.3216, 0.4198, 0.4486, 0.4781, 0.5107, 0.5444, 0.6176, 0.701, 1.1463", \
          "-0.0337, -0.0193, 0.0331, 0.0959, 0.2035, 0.2792, 0.3765, 0.4049, 0.4341, 0.4663, 0.4997, 0.5721, 0.6546, 1.0941", \
          "-0.0555, -0.0412, 0.011, 0.0731, 0.18, 0.2559, 0.3524, 0.3796, 0.4096, 0.4414, 0.4744, 0.5468, 0.6288, 1.0658", \
          "-0.0793, -0.066, -0.0131, 0.0481, 0.1544, 0.2296, 0.3261, 0.3531, 0.383, 0.4138, 0.4478, 0.5193, 0.6008, 1.0355", \
          "-0.1355, -0.1215, -0.0696, -0.009, 0.095, 0.1696, 0.2652, 0.2929, 0.3216, 0.3531, 0.3859, 0.457, 0.5379, 0.9683", \
          "-0.2036, -0.1895, -0.1384, -0.0794, 0.0232, 0.0969, 0.1913, 0.2186, 0.2471, 0.2783, 0.3109, 0.3814, 0.4617, 0.8895", \
          "-0.2885, -0.2745, -0.2237, -0.1653, -0.0644, 0.0081, 0.1008, 0.1277, 0.156, 0.1867, 0.2191, 0.29, 0.3688, 0.7948", \
          "-0.3933, -0.3795, -0.3288, -0.2713, -0.1713, -0.1003, -0.0087, 0.0176, 0.0456, 0.0757, 0.1079, 0.178, 0.256, 0.6786", \
          "-0.4531, -0.4393, -0.3892, -0.3318, -0.2326, -0.162, -0.0713, -0.0453, -0.0171, 0.0124, 0.0443, 0.1139, 0.1915, 0.6124", \
          "-0.5186, -0.5049, -0.4553, -0.3981, -0.2998, -0.2296, -0.1399, -0.114, -0.0858, -0.0569, -0.0255, 0.0437, 0.1209, 0.5401" \
        );
      }
      fall_constraint ("nuance_constraint_16x14") {
        index_1 ( \
          "0.01, 0.03976354, 0.07929166, 0.1581139, 0.2232756, 0.3152917, 0.4452293, 0.6287167, 0.7471205, 0.8878227, 1.253711, 1.770389, 2.5, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.03976354, 0.1581139, 0.3152917, 0.6287167, 0.8878227, 1.253711, 1.366675, 1.489818, 1.624056, 1.770389, 2.1038, 2.5, 5" \
        );
        values ( \
          "0.274, 0.2895, 0.3577, 0.4508, 0.6394, 0.7946, 1.0084, 1.0733, 1.1441, 1.2204, 1.3035, 1.488, 1.6994, 2.9183", \
          "0.258, 0.2735, 0.3416, 0.4349, 0.6236, 0.7789, 0.9929, 1.058, 1.129, 1.2053, 1.2883, 1.4734, 1.6847, 2.9038", \
          "0.2354, 0.2508, 0.3187, 0.4122, 0.6008, 0.7567, 0.9715, 1.0369, 1.1082, 1.1851, 1.2689, 1.4536, 1.6657, 2.885", \
          "0.1934, 0.2087, 0.276, 0.3699, 0.5597, 0.7148, 0.9309, 0.9965, 1.068, 1.1449, 1.2287, 1.4139, 1.6262, 2.8475", \
          "0.162, 0.1764, 0.245, 0.3385, 0.528, 0.6842, 0.8995, 0.9647, 1.0358, 1.1122, 1.1954, 1.3805, 1.5926, 2.8156", \
          "0.1239, 0.1388, 0.2056, 0.2992, 0.4881, 0.6436, 0.8578, 0.9227, 0.9936, 1.0697, 1.1526, 1.3366, 1.5484, 2.7716", \
          "0.077, 0.0924, 0.1594, 0.2517, 0.4397, 0.5941, 0.8068, 0.8714, 0.9418, 1.0175, 1.1, 1.2829, 1.4937, 2.7161", \
          "0.0175, 0.033, 0.1003, 0.1929, 0.3792, 0.5327, 0.744, 0.8081, 0.8781, 0.9535, 1.0356, 1.2173, 1.4271, 2.6464", \
          "-0.018, -0.0025, 0.0652, 0.1579, 0.3442, 0.4973, 0.7074, 0.7712, 0.8407, 0.9156, 0.9972, 1.1793, 1.3886, 2.6061", \
          "-0.058, -0.0433, 0.0256, 0.1186, 0.3049, 0.457, 0.6663, 0.7298, 0.799, 0.8737, 0.955, 1.1366, 1.3453, 2.5611", \
          "-0.1551, -0.1391, -0.0705, 0.0237, 0.2096, 0.3606, 0.5684, 0.6316, 0.7006, 0.7747, 0.8554, 1.0351, 1.2437, 2.4557", \
          "-0.2787, -0.2621, -0.1918, -0.0965, 0.0901, 0.2398, 0.4457, 0.5085, 0.5771, 0.6506, 0.7307, 0.9103, 1.1167, 2.3249", \
          "-0.4324, -0.4162, -0.3436, -0.2483, -0.0606, 0.0892, 0.2927, 0.355, 0.4229, 0.4961, 0.5759, 0.7535, 0.96, 2.1639", \
          "-0.6217, -0.6053, -0.5332, -0.437, -0.2494, -0.101, 0.1011, 0.1631, 0.2307, 0.3031, 0.382, 0.5586, 0.7636, 1.963", \
          "-0.7326, -0.7162, -0.643, -0.5473, -0.3609, -0.213, -0.0109, 0.0509, 0.1179, 0.1904, 0.269, 0.4453, 0.6489, 1.8458", \
          "-0.8607, -0.842, -0.7675, -0.6722, -0.4864, -0.339, -0.1368, -0.0753, -0.0082, 0.0639, 0.1426, 0.3187, 0.5216, 1.7151" \
        );
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : "hold_rising";
      rise_constraint ("nuance_constraint_14x26") {
        index_1 ( \
          "0.01, 0.03976354, 0.07929166, 0.1581139, 0.3152917, 0.6287167, 0.8878227, 1.253711, 1.770389, 2.5, 2.973018, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.03976354, 0.07929166, 0.1581139, 0.3152917, 0.4452293, 0.6287167, 0.8878227, 1.055023, 1.253711, 1.308975, 1.366675, 1.426919, 1.489818, 1.555489, 1.624056, 1.695645, 1.770389, 1.848429, 1.929908, 2.014979, 2.1038, 2.29336, 2.5, 3.535534, 5" \
        );
        values ( \
          "-0.0646, -0.0789, -0.0974, -0.1313, -0.1918, -0.2358, -0.2919, -0.3628, -0.4041, -0.4509, -0.4633, -0.4762, -0.4897, -0.5037, -0.5172, -0.5313, -0.547, -0.5614, -0.5774, -0.5935, -0.6099, -0.6265, -0.6618, -0.6981, -0.8665, -1.0708", \
          "-0.0506, -0.0647, -0.0834, -0.1178, -0.1784, -0.2225, -0.2788, -0.3487, -0.3914, -0.4377, -0.4501, -0.463, -0.4765, -0.4905, -0.504, -0.5181, -0.5328, -0.5482, -0.5641, -0.5803, -0.5967, -0.6133, -0.6486, -0.6849, -0.8531, -1.0573", \
          "-0.0357, -0.0495, -0.0685, -0.1032, -0.1644, -0.2078, -0.263, -0.3332, -0.3747, -0.4217, -0.434, -0.4468, -0.4601, -0.474, -0.4877, -0.502, -0.5169, -0.5325, -0.5473, -0.5633, -0.5804, -0.5969, -0.6318, -0.6697, -0.8387, -1.0442", \
          "-0.0111, -0.0244, -0.0437, -0.0791, -0.14, -0.1831, -0.238, -0.3074, -0.3485, -0.3951, -0.4073, -0.4201, -0.4333, -0.4472, -0.4607, -0.4748, -0.4895, -0.5048, -0.5208, -0.5369, -0.5533, -0.57, -0.6048, -0.6428, -0.8125, -1.0197", \
          "0.0275, 0.0138, -0.0042, -0.0393, -0.0998, -0.1431, -0.1982, -0.2671, -0.3079, -0.3541, -0.3663, -0.3789, -0.3921, -0.4059, -0.4194, -0.4335, -0.4483, -0.4637, -0.4785, -0.4945, -0.5108, -0.5283, -0.563, -0.6008, -0.7713, -0.98", \
          "0.0894, 0.0749, 0.0577, 0.0233, -0.036, -0.0791, -0.1339, -0.2027, -0.2435, -0.2898, -0.3019, -0.3145, -0.3277, -0.3414, -0.3547, -0.3687, -0.3832, -0.3984, -0.4142, -0.4302, -0.4466, -0.4632, -0.4987, -0.5354, -0.7063, -0.9157", \
          "0.1327, 0.1183, 0.1011, 0.0674, 0.0086, -0.0334, -0.0876, -0.1568, -0.1977, -0.244, -0.2561, -0.2688, -0.2819, -0.2957, -0.3091, -0.3231, -0.3377, -0.3529, -0.3686, -0.3846, -0.401, -0.4176, -0.4531, -0.49, -0.6607, -0.8707", \
          "0.1876, 0.1733, 0.1562, 0.1233, 0.0651, 0.0227, -0.0312, -0.0992, -0.1409, -0.1861, -0.1982, -0.2118, -0.2249, -0.2376, -0.2513, -0.2656, -0.2805, -0.2961, -0.3117, -0.3276, -0.3438, -0.3604, -0.3961, -0.4333, -0.6042, -0.8157", \
          "0.2564, 0.2423, 0.225, 0.1923, 0.1345, 0.0926, 0.0398, -0.0287, -0.0692, -0.1152, -0.1273, -0.1399, -0.153, -0.1667, -0.1802, -0.1943, -0.2091, -0.2245, -0.2391, -0.256, -0.2723, -0.289, -0.3241, -0.3609, -0.5334, -0.7454", \
          "0.3414, 0.3276, 0.3099, 0.2776, 0.2203, 0.1785, 0.1254, 0.0584, 0.0183, -0.0272, -0.0391, -0.0516, -0.0646, -0.0781, -0.0917, -0.1059, -0.1207, -0.1362, -0.1516, -0.1674, -0.1836, -0.2003, -0.2357, -0.2731, -0.4454, -0.6581", \
          "0.3904, 0.3767, 0.3591, 0.3271, 0.271, 0.2293, 0.1764, 0.1094, 0.0694, 0.0241, 0.0121, -0.0013, -0.0143, -0.0268, -0.0413, -0.0554, -0.0702, -0.0846, -0.0999, -0.1156, -0.1329, -0.1496, -0.1849, -0.2214, -0.3945, -0.6075", \
          "0.4449, 0.4313, 0.4142, 0.382, 0.3262, 0.2846, 0.2309, 0.1646, 0.1245, 0.0798, 0.068, 0.0551, 0.0426, 0.0291, 0.0147, 0.0009, -0.014, -0.0282, -0.0435, -0.0602, -0.0764, -0.0933, -0.1287, -0.1651, -0.338, -0.5513", \
          "0.5041, 0.4904, 0.4734, 0.4417, 0.3857, 0.3441, 0.2912, 0.2246, 0.1848, 0.1401, 0.128, 0.1155, 0.1027, 0.0896, 0.0758, 0.0618, 0.0473, 0.0324, 0.0169, 0.0011, -0.0152, -0.032, -0.0671, -0.1044, -0.2766, -0.49", \
          "0.5686, 0.5552, 0.5381, 0.5071, 0.4509, 0.4097, 0.3573, 0.2906, 0.251, 0.2061, 0.1942, 0.1818, 0.1688, 0.1553, 0.1421, 0.1283, 0.1139, 0.0988, 0.0839, 0.0683, 0.0521, 0.0351, 0.0002, -0.0378, -0.2094, -0.4238" \
        );
      }
      fall_constraint ("nuance_constraint_14x26") {
        index_1 ( \
          "0.01, 0.03976354, 0.07929166, 0.1581139, 0.3152917, 0.6287167, 0.8878227, 1.253711, 1.770389, 2.5, 2.973018, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.03976354, 0.07929166, 0.1581139, 0.3152917, 0.4452293, 0.6287167, 0.8878227, 1.055023, 1.253711, 1.308975, 1.366675, 1.426919, 1.489818, 1.555489, 1.624056, 1.695645, 1.770389, 1.848429, 1.929908, 2.014979, 2.1038, 2.29336, 2.5, 3.535534, 5" \
        );
        values ( \
          "-0.0462, -0.0614, -0.0831, -0.1295, -0.2228, -0.2991, -0.4044, -0.548, -0.6351, -0.7334, -0.76, -0.7872, -0.8151, -0.8438, -0.8732, -0.9034, -0.9344, -0.9662, -0.9999, -1.0346, -1.0703, -1.1071, -1.1859, -1.2697, -1.6738, -2.2114", \
          "-0.0333, -0.0483, -0.07, -0.1163, -0.2096, -0.2849, -0.3911, -0.535, -0.6223, -0.7209, -0.7476, -0.7749, -0.8029, -0.8317, -0.8612, -0.8914, -0.9225, -0.9544, -0.9882, -1.023, -1.0588, -1.0957, -1.1748, -1.2589, -1.6642, -2.2024", \
          "-0.0179, -0.0328, -0.0537, -0.0991, -0.192, -0.2677, -0.3745, -0.5179, -0.606, -0.7056, -0.7324, -0.7599, -0.7881, -0.817, -0.8469, -0.8775, -0.909, -0.9413, -0.9753, -1.0103, -1.0454, -1.0835, -1.1615, -1.2466, -1.6531, -2.1935", \
          "0.0127, -0.0021, -0.0241, -0.0683, -0.1605, -0.236, -0.3425, -0.4878, -0.5773, -0.6785, -0.7062, -0.7345, -0.7636, -0.7935, -0.8242, -0.8558, -0.8882, -0.9216, -0.956, -0.9914, -1.0279, -1.0655, -1.1452, -1.23, -1.6399, -2.1842", \
          "0.0751, 0.0584, 0.0357, -0.0099, -0.1011, -0.1758, -0.2818, -0.4285, -0.5189, -0.6233, -0.652, -0.6814, -0.7116, -0.7426, -0.7752, -0.8086, -0.8431, -0.8786, -0.9155, -0.9534, -0.9925, -1.0329, -1.118, -1.2065, -1.6226, -2.1732", \
          "0.1817, 0.1642, 0.1396, 0.0923, 0, -0.0748, -0.1803, -0.3268, -0.418, -0.5236, -0.5527, -0.5825, -0.6132, -0.6447, -0.6781, -0.7115, -0.7469, -0.7844, -0.8215, -0.8608, -0.9014, -0.9442, -1.0328, -1.1273, -1.5783, -2.1513", \
          "0.2568, 0.2389, 0.2136, 0.1651, 0.0724, -0.0029, -0.1081, -0.255, -0.3463, -0.4521, -0.4813, -0.5112, -0.5419, -0.5735, -0.607, -0.6414, -0.677, -0.7137, -0.752, -0.7915, -0.8323, -0.8743, -0.9641, -1.06, -1.5187, -2.1193", \
          "0.3533, 0.335, 0.3091, 0.2595, 0.1649, 0.0892, -0.0169, -0.1627, -0.2544, -0.3607, -0.39, -0.4191, -0.451, -0.4828, -0.5163, -0.5509, -0.5866, -0.6235, -0.6621, -0.7019, -0.7429, -0.7853, -0.8755, -0.9717, -1.4347, -2.0463", \
          "0.4773, 0.4571, 0.4304, 0.3801, 0.2837, 0.2065, 0.0996, -0.0469, -0.1387, -0.2453, -0.2747, -0.3039, -0.3358, -0.3677, -0.4013, -0.4359, -0.4718, -0.5089, -0.5478, -0.5878, -0.6291, -0.6718, -0.7625, -0.8593, -1.3253, -1.9427", \
          "0.6378, 0.6184, 0.5871, 0.5334, 0.4345, 0.3552, 0.247, 0.0993, 0.0072, -0.1001, -0.1296, -0.1599, -0.191, -0.223, -0.2566, -0.2913, -0.3274, -0.3647, -0.4038, -0.444, -0.4856, -0.5285, -0.6195, -0.7166, -1.1861, -1.8084", \
          "0.7316, 0.7143, 0.6825, 0.6256, 0.5244, 0.4446, 0.335, 0.1865, 0.0935, -0.0139, -0.0432, -0.0735, -0.1048, -0.1372, -0.1709, -0.2057, -0.2418, -0.2792, -0.318, -0.3582, -0.3999, -0.443, -0.5342, -0.6319, -1.1029, -1.728", \
          "0.8335, 0.8187, 0.7885, 0.7287, 0.6247, 0.5438, 0.4334, 0.2838, 0.1904, 0.0824, 0.053, 0.0225, -0.009, -0.0415, -0.0753, -0.1103, -0.1464, -0.184, -0.2228, -0.2631, -0.3049, -0.3481, -0.4395, -0.5376, -1.01, -1.6376", \
          "0.9449, 0.9311, 0.9041, 0.8434, 0.7363, 0.6542, 0.5427, 0.3923, 0.2984, 0.1897, 0.1601, 0.1293, 0.0975, 0.0648, 0.031, -0.0041, -0.0405, -0.0785, -0.1168, -0.1574, -0.1992, -0.2424, -0.3346, -0.4331, -0.9065, -1.5369", \
          "1.0656, 1.0522, 1.0276, 0.9694, 0.8592, 0.7757, 0.6631, 0.5123, 0.4177, 0.3089, 0.2785, 0.2473, 0.2153, 0.1823, 0.1486, 0.1135, 0.0768, 0.0386, -0.0007, -0.0413, -0.0832, -0.1264, -0.2189, -0.3177, -0.793, -1.4257" \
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
