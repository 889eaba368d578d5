/* written by: python -m nuance liberty --view extracted --corner ss_125C_1v60 */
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
    capacitance : 0.002042328;
    rise_capacitance : 0.0020424;
    fall_capacitance : 0.002042256;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
    timing () {
      related_pin : "CLK";
      timing_type : "min_pulse_width";
      rise_constraint ("nuance_pulse_6") {
        index_1 ( \
          "0.01, 0.1581139, 0.6287167, 1.253711, 2.5, 5" \
        );
        values ( \
          "0.3273, 0.3467, 0.5474, 0.7396, 0.9789, 1.2445" \
        );
      }
      fall_constraint ("nuance_pulse_6") {
        index_1 ( \
          "0.01, 0.1581139, 0.6287167, 1.253711, 2.5, 5" \
        );
        values ( \
          "0.3836, 0.4145, 0.723, 1.0357, 1.4796, 2.1119" \
        );
      }
    }
  }
  pin ("D") {
    direction : "input";
    capacitance : 0.002115297;
    rise_capacitance : 0.002115275;
    fall_capacitance : 0.002115319;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
    timing () {
      related_pin : "CLK";
      timing_type : "setup_rising";
      rise_constraint ("nuance_constraint_21x22") {
        index_1 ( \
          "0.01, 0.03976354, 0.07929166, 0.1581139, 0.2232756, 0.3152917, 0.4452293, 0.5290776, 0.6287167, 0.7471205, 0.8878227, 1.055023, 1.253711, 1.489818, 1.770389, 2.1038, 2.5, 2.973018, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.0199408, 0.03976354, 0.05615084, 0.07929166, 0.09422435, 0.1119692, 0.1581139, 0.2232756, 0.2653242, 0.3152917, 0.3746693, 0.4452293, 0.5290776, 0.6287167, 0.7471205, 0.8878227, 1.055023, 1.253711, 1.770389, 2.5, 5" \
        );
        values ( \
          "0.158, 0.1621, 0.1703, 0.1774, 0.1867, 0.1924, 0.1992, 0.2164, 0.2396, 0.2536, 0.2702, 0.2886, 0.3104, 0.3338, 0.3595, 0.3874, 0.4182, 0.4519, 0.4883, 0.5698, 0.6618, 0.862", \
          "0.1441, 0.1483, 0.1566, 0.1637, 0.1729, 0.1786, 0.1854, 0.2025, 0.2258, 0.2398, 0.2563, 0.2758, 0.2968, 0.3201, 0.3456, 0.3737, 0.4048, 0.4388, 0.4756, 0.5563, 0.6485, 0.8485", \
          "0.1263, 0.1305, 0.1387, 0.1449, 0.1546, 0.1605, 0.1676, 0.1848, 0.2077, 0.2218, 0.2386, 0.2571, 0.2791, 0.3026, 0.3285, 0.3565, 0.3874, 0.4212, 0.4577, 0.5394, 0.631, 0.8297", \
          "0.0984, 0.1025, 0.1107, 0.1168, 0.1271, 0.1328, 0.1396, 0.1569, 0.18, 0.1938, 0.2102, 0.2295, 0.2502, 0.2732, 0.2984, 0.3261, 0.3567, 0.3901, 0.4262, 0.5069, 0.5978, 0.7951", \
          "0.0802, 0.0844, 0.0928, 0.0997, 0.1085, 0.1147, 0.1221, 0.1396, 0.1627, 0.1766, 0.193, 0.2108, 0.2319, 0.2545, 0.2792, 0.3065, 0.3365, 0.3692, 0.4045, 0.484, 0.5731, 0.7694", \
          "0.0603, 0.0645, 0.0726, 0.0798, 0.0892, 0.0953, 0.1026, 0.1199, 0.1427, 0.1567, 0.1732, 0.1908, 0.2116, 0.2339, 0.2582, 0.2849, 0.3142, 0.3454, 0.3809, 0.4582, 0.5459, 0.7387", \
          "0.0387, 0.0428, 0.0511, 0.0581, 0.0675, 0.0733, 0.0801, 0.0985, 0.1211, 0.135, 0.1515, 0.1688, 0.1892, 0.211, 0.2349, 0.2609, 0.2894, 0.3209, 0.3547, 0.4299, 0.5159, 0.7045", \
          "0.0266, 0.0308, 0.039, 0.0461, 0.0555, 0.0613, 0.0691, 0.0861, 0.11, 0.1239, 0.1392, 0.1575, 0.1768, 0.1987, 0.2222, 0.2481, 0.2764, 0.3069, 0.3407, 0.4152, 0.5002, 0.6863", \
          "0.0145, 0.0187, 0.027, 0.0341, 0.0435, 0.0493, 0.0561, 0.0737, 0.097, 0.1107, 0.1269, 0.1441, 0.1645, 0.186, 0.2095, 0.2352, 0.2634, 0.2939, 0.3265, 0.4003, 0.4841, 0.6675", \
          "0.0014, 0.0055, 0.0139, 0.0207, 0.0301, 0.036, 0.0429, 0.0604, 0.0836, 0.0981, 0.1132, 0.1314, 0.1509, 0.1724, 0.1957, 0.2211, 0.249, 0.2788, 0.3118, 0.3845, 0.4672, 0.6482", \
          "-0.012, -0.0079, 0.0004, 0.007, 0.0164, 0.0223, 0.0294, 0.0469, 0.0698, 0.0832, 0.0992, 0.1174, 0.1369, 0.1583, 0.1816, 0.2068, 0.2343, 0.2645, 0.2967, 0.3682, 0.4498, 0.6284", \
          "-0.0268, -0.0227, -0.0144, -0.0076, 0.0018, 0.0075, 0.0143, 0.0321, 0.0547, 0.0691, 0.0841, 0.1023, 0.1216, 0.1431, 0.1663, 0.1914, 0.219, 0.2481, 0.2805, 0.3514, 0.432, 0.6082", \
          "-0.0423, -0.0382, -0.0298, -0.0229, -0.0135, -0.008, -0.0015, 0.0167, 0.0388, 0.0533, 0.0684, 0.0865, 0.1057, 0.1271, 0.1504, 0.1755, 0.203, 0.2314, 0.2636, 0.3339, 0.4134, 0.5873", \
          "-0.0578, -0.0537, -0.0454, -0.0388, -0.0295, -0.0239, -0.0173, 0.0004, 0.0226, 0.036, 0.0519, 0.069, 0.0891, 0.1106, 0.1338, 0.1588, 0.1861, 0.2149, 0.2466, 0.3158, 0.3945, 0.5661", \
          "-0.074, -0.0699, -0.0618, -0.0554, -0.0463, -0.0406, -0.0338, -0.0168, 0.0056, 0.0189, 0.0346, 0.0526, 0.0718, 0.0932, 0.1165, 0.1413, 0.1684, 0.1978, 0.2289, 0.297, 0.375, 0.5445", \
          "-0.0907, -0.0865, -0.0783, -0.0719, -0.063, -0.0575, -0.0507, -0.0338, -0.0118, 0.0018, 0.0174, 0.0345, 0.0542, 0.0749, 0.0987, 0.1239, 0.1508, 0.1796, 0.2109, 0.2788, 0.3558, 0.5227", \
          "-0.1078, -0.1036, -0.0952, -0.0888, -0.08, -0.0745, -0.068, -0.0513, -0.0296, -0.0162, -0.0003, 0.0163, 0.0361, 0.0573, 0.0805, 0.1056, 0.1329, 0.1619, 0.1925, 0.2603, 0.3363, 0.5005", \
          "-0.124, -0.1199, -0.1124, -0.1061, -0.0971, -0.0914, -0.0847, -0.0681, -0.0468, -0.0336, -0.0179, -0.0015, 0.0181, 0.0396, 0.063, 0.0879, 0.115, 0.1441, 0.1749, 0.2418, 0.3169, 0.4794", \
          "-0.1403, -0.1361, -0.1277, -0.1216, -0.1132, -0.1078, -0.1014, -0.085, -0.0638, -0.0509, -0.0355, -0.019, 0.0006, 0.022, 0.0453, 0.0703, 0.0975, 0.1266, 0.1572, 0.2238, 0.2974, 0.4583", \
          "-0.1554, -0.1513, -0.1438, -0.1369, -0.1288, -0.1234, -0.117, -0.1006, -0.0796, -0.0669, -0.052, -0.0354, -0.0159, 0.005, 0.0286, 0.0532, 0.0808, 0.1097, 0.14, 0.2065, 0.2797, 0.438", \
          "-0.1695, -0.1653, -0.157, -0.1512, -0.1431, -0.1378, -0.1316, -0.1153, -0.0946, -0.0818, -0.0666, -0.0507, -0.0317, -0.0105, 0.0126, 0.0377, 0.0649, 0.0937, 0.1239, 0.1901, 0.263, 0.4185" \
        );
      }
      fall_constraint ("nuance_constraint_21x22") {
        index_1 ( \
          "0.01, 0.03976354, 0.07929166, 0.1581139, 0.2232756, 0.3152917, 0.4452293, 0.5290776, 0.6287167, 0.7471205, 0.8878227, 1.055023, 1.253711, 1.489818, 1.770389, 2.1038, 2.5, 2.973018, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.0199408, 0.03976354, 0.05615084, 0.07929166, 0.09422435, 0.1119692, 0.1581139, 0.2232756, 0.2653242, 0.3152917, 0.3746693, 0.4452293, 0.5290776, 0.6287167, 0.7471205, 0.8878227, 1.055023, 1.253711, 1.770389, 2.5, 5" \
        );
        values ( \
          "0.2076, 0.2116, 0.2196, 0.2274, 0.2383, 0.2453, 0.2537, 0.2755, 0.3078, 0.3283, 0.3526, 0.3817, 0.4163, 0.4561, 0.5034, 0.5581, 0.621, 0.6933, 0.7732, 0.9623, 1.1956, 1.838", \
          "0.1926, 0.1967, 0.2048, 0.2125, 0.2225, 0.23, 0.2389, 0.2606, 0.2929, 0.3134, 0.3377, 0.3668, 0.4013, 0.4411, 0.4884, 0.5435, 0.6069, 0.6795, 0.7598, 0.949, 1.1827, 1.8255", \
          "0.1744, 0.178, 0.1866, 0.1943, 0.2047, 0.2115, 0.2197, 0.2425, 0.2739, 0.2947, 0.3193, 0.3482, 0.3825, 0.4238, 0.4708, 0.5258, 0.5891, 0.6616, 0.7417, 0.9312, 1.1654, 1.8085", \
          "0.143, 0.147, 0.1551, 0.1629, 0.1728, 0.1798, 0.1883, 0.2111, 0.2426, 0.2636, 0.2886, 0.3174, 0.3516, 0.393, 0.44, 0.4944, 0.5569, 0.6281, 0.7089, 0.897, 1.1303, 1.7746", \
          "0.1198, 0.1228, 0.1318, 0.139, 0.1497, 0.1567, 0.1651, 0.1872, 0.2193, 0.2399, 0.2644, 0.2935, 0.3282, 0.3681, 0.4156, 0.4696, 0.5316, 0.6033, 0.6827, 0.87, 1.1032, 1.7473", \
          "0.0893, 0.0929, 0.1013, 0.108, 0.1191, 0.126, 0.1343, 0.156, 0.1882, 0.2088, 0.2332, 0.2623, 0.297, 0.3365, 0.3834, 0.437, 0.4986, 0.5698, 0.6486, 0.8349, 1.0675, 1.7111", \
          "0.052, 0.055, 0.0639, 0.0712, 0.0817, 0.0886, 0.0969, 0.1189, 0.1504, 0.1709, 0.1953, 0.224, 0.2581, 0.2973, 0.3439, 0.397, 0.4579, 0.5277, 0.6071, 0.7928, 1.0241, 1.6671", \
          "0.0303, 0.0334, 0.0422, 0.0496, 0.0598, 0.0669, 0.0751, 0.0973, 0.1284, 0.149, 0.1733, 0.2019, 0.2358, 0.2758, 0.3209, 0.374, 0.4346, 0.5046, 0.5832, 0.7684, 0.9994, 1.6418", \
          "0.0069, 0.0098, 0.0187, 0.0264, 0.0362, 0.0432, 0.0515, 0.074, 0.1047, 0.1252, 0.1495, 0.1779, 0.2117, 0.2512, 0.2959, 0.3487, 0.4094, 0.4785, 0.5572, 0.7418, 0.9725, 1.6143", \
          "-0.0192, -0.0159, -0.0072, 0.0005, 0.0107, 0.0179, 0.0261, 0.0482, 0.0793, 0.0997, 0.1236, 0.1521, 0.1854, 0.224, 0.2694, 0.322, 0.3818, 0.4513, 0.5291, 0.7134, 0.9435, 1.5848", \
          "-0.0476, -0.0445, -0.0353, -0.0277, -0.0169, -0.0099, -0.0015, 0.0201, 0.0517, 0.0717, 0.0954, 0.1235, 0.1569, 0.1952, 0.2406, 0.2923, 0.3517, 0.4213, 0.4984, 0.6823, 0.9118, 1.5527", \
          "-0.0785, -0.0747, -0.0663, -0.0586, -0.0476, -0.0412, -0.0324, -0.0105, 0.0213, 0.0408, 0.065, 0.0932, 0.1262, 0.1646, 0.2092, 0.2603, 0.3198, 0.3881, 0.4658, 0.649, 0.8779, 1.5179", \
          "-0.112, -0.1082, -0.0999, -0.0921, -0.0808, -0.074, -0.0658, -0.0436, -0.0115, 0.0084, 0.0321, 0.0599, 0.0929, 0.1305, 0.1752, 0.2264, 0.2852, 0.353, 0.4305, 0.6129, 0.8411, 1.4804", \
          "-0.1479, -0.1441, -0.1352, -0.1278, -0.1172, -0.1094, -0.101, -0.0788, -0.047, -0.0273, -0.0033, 0.0241, 0.0573, 0.095, 0.1388, 0.1894, 0.2484, 0.3162, 0.3919, 0.5736, 0.802, 1.4403", \
          "-0.1869, -0.1824, -0.1734, -0.1666, -0.1547, -0.1476, -0.1391, -0.1169, -0.0856, -0.0655, -0.0417, -0.0141, 0.0187, 0.0565, 0.0993, 0.1501, 0.2084, 0.2754, 0.3521, 0.533, 0.7597, 1.3971", \
          "-0.2269, -0.2232, -0.2147, -0.2064, -0.1958, -0.1884, -0.1802, -0.158, -0.126, -0.106, -0.0828, -0.055, -0.0227, 0.0151, 0.0587, 0.1085, 0.1659, 0.2333, 0.3089, 0.4888, 0.7157, 1.3518", \
          "-0.2701, -0.2658, -0.2572, -0.2493, -0.2382, -0.2311, -0.2225, -0.2003, -0.1697, -0.1493, -0.125, -0.0977, -0.0653, -0.0286, 0.0149, 0.0639, 0.1222, 0.1883, 0.2643, 0.4431, 0.6684, 1.3034", \
          "-0.3141, -0.3105, -0.3024, -0.2945, -0.2831, -0.2761, -0.2678, -0.2457, -0.2141, -0.1941, -0.1704, -0.1431, -0.1107, -0.0735, -0.0316, 0.0184, 0.0756, 0.1422, 0.2169, 0.3948, 0.6194, 1.2527", \
          "-0.3604, -0.3563, -0.3479, -0.3401, -0.3291, -0.322, -0.3135, -0.2915, -0.2607, -0.2409, -0.2173, -0.1901, -0.1577, -0.1214, -0.0784, -0.03, 0.0275, 0.0935, 0.1678, 0.3449, 0.5679, 1.2", \
          "-0.4073, -0.4036, -0.3947, -0.388, -0.3765, -0.3694, -0.3615, -0.3396, -0.3087, -0.2888, -0.2652, -0.2374, -0.2054, -0.1692, -0.1275, -0.0788, -0.0224, 0.0435, 0.1174, 0.293, 0.5151, 1.1458", \
          "-0.4554, -0.4512, -0.4427, -0.435, -0.4241, -0.4171, -0.4087, -0.3869, -0.3558, -0.3361, -0.3126, -0.286, -0.2543, -0.2185, -0.176, -0.1273, -0.0717, -0.007, 0.0666, 0.2416, 0.4627, 1.0901" \
        );
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : "hold_rising";
      rise_constraint ("nuance_constraint_16x27") {
        index_1 ( \
          "0.01, 0.03976354, 0.07929166, 0.1581139, 0.2232756, 0.3152917, 0.4452293, 0.6287167, 0.8878227, 1.253711, 1.770389, 2.5, 2.973018, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.03976354, 0.05615084, 0.07929166, 0.1119692, 0.133056, 0.1581139, 0.1878908, 0.2232756, 0.2653242, 0.3152917, 0.3746693, 0.4452293, 0.4853461, 0.5290776, 0.5767495, 0.6287167, 0.7471205, 0.8878227, 0.9678188, 1.055023, 1.150084, 1.253711, 1.489818, 1.770389, 2.5, 5" \
        );
        values ( \
          "-0.0871, -0.0999, -0.1071, -0.1165, -0.1292, -0.1372, -0.1467, -0.1568, -0.1688, -0.1835, -0.1988, -0.2167, -0.2357, -0.2459, -0.2564, -0.2673, -0.2788, -0.3036, -0.3308, -0.3452, -0.3599, -0.3761, -0.391, -0.4241, -0.4589, -0.5318, -0.6704", \
          "-0.0753, -0.088, -0.0941, -0.1033, -0.1167, -0.1245, -0.1338, -0.1446, -0.1575, -0.1711, -0.1873, -0.204, -0.2237, -0.2339, -0.2445, -0.2556, -0.2671, -0.2918, -0.3188, -0.3332, -0.3479, -0.3632, -0.3791, -0.4122, -0.4469, -0.5196, -0.6582", \
          "-0.0626, -0.0744, -0.0819, -0.0914, -0.1034, -0.1118, -0.1217, -0.1319, -0.1439, -0.1586, -0.174, -0.1907, -0.2104, -0.2205, -0.2309, -0.2417, -0.253, -0.2786, -0.3045, -0.3189, -0.3337, -0.349, -0.3649, -0.3975, -0.4318, -0.5047, -0.644", \
          "-0.0413, -0.0542, -0.0615, -0.071, -0.0839, -0.092, -0.1017, -0.1118, -0.1238, -0.1381, -0.1531, -0.1707, -0.1894, -0.1994, -0.2098, -0.2206, -0.2319, -0.2558, -0.2819, -0.296, -0.3104, -0.3253, -0.3407, -0.3735, -0.4079, -0.4793, -0.62", \
          "-0.0281, -0.041, -0.0473, -0.0568, -0.0706, -0.0782, -0.0873, -0.0988, -0.1102, -0.1245, -0.1395, -0.1569, -0.1755, -0.1853, -0.1955, -0.206, -0.217, -0.2408, -0.2668, -0.2807, -0.295, -0.3097, -0.325, -0.3572, -0.3909, -0.4627, -0.6038", \
          "-0.0118, -0.0248, -0.0311, -0.0405, -0.0542, -0.0622, -0.0718, -0.082, -0.0939, -0.1085, -0.1238, -0.1399, -0.159, -0.1689, -0.1791, -0.1888, -0.2009, -0.2242, -0.2495, -0.2633, -0.2774, -0.2919, -0.307, -0.3388, -0.372, -0.4434, -0.5847", \
          "0.0072, -0.0062, -0.012, -0.0215, -0.0355, -0.0435, -0.0529, -0.0634, -0.0757, -0.0887, -0.1043, -0.121, -0.1388, -0.1488, -0.1592, -0.17, -0.1813, -0.2046, -0.2299, -0.2435, -0.2574, -0.2716, -0.2864, -0.3181, -0.3512, -0.4214, -0.5627", \
          "0.0292, 0.0159, 0.0093, 0.0005, -0.013, -0.0209, -0.0303, -0.0408, -0.0531, -0.066, -0.0816, -0.0983, -0.1162, -0.126, -0.1362, -0.1467, -0.1577, -0.1812, -0.2066, -0.2201, -0.2338, -0.2479, -0.2625, -0.2938, -0.3264, -0.3964, -0.5375", \
          "0.0537, 0.0422, 0.0351, 0.0259, 0.0135, 0.0057, -0.0036, -0.0144, -0.0269, -0.04, -0.0559, -0.0728, -0.091, -0.1008, -0.111, -0.1216, -0.1326, -0.1549, -0.181, -0.1933, -0.2078, -0.2217, -0.236, -0.267, -0.2993, -0.3684, -0.5092", \
          "0.0823, 0.0706, 0.0633, 0.0546, 0.0423, 0.0346, 0.0254, 0.0151, 0.0034, -0.0107, -0.0258, -0.043, -0.0618, -0.0715, -0.0816, -0.092, -0.1029, -0.1263, -0.1514, -0.1648, -0.1784, -0.1923, -0.2066, -0.2373, -0.2691, -0.3386, -0.4785", \
          "0.1124, 0.1004, 0.094, 0.0851, 0.073, 0.0654, 0.0564, 0.046, 0.0344, 0.0217, 0.0059, -0.011, -0.0297, -0.0397, -0.05, -0.0607, -0.0719, -0.0951, -0.1197, -0.1332, -0.1469, -0.1609, -0.1753, -0.2057, -0.2373, -0.3053, -0.4449", \
          "0.1434, 0.132, 0.1253, 0.1175, 0.1048, 0.0974, 0.0886, 0.0792, 0.067, 0.0547, 0.039, 0.0223, 0.0035, -0.0065, -0.0169, -0.0277, -0.039, -0.0626, -0.0873, -0.1009, -0.1147, -0.1287, -0.1431, -0.1736, -0.2051, -0.2728, -0.4114", \
          "0.1594, 0.1469, 0.1412, 0.1324, 0.121, 0.1137, 0.105, 0.0946, 0.0835, 0.0704, 0.0557, 0.0391, 0.0203, 0.0103, -0.0001, -0.0109, -0.0222, -0.046, -0.0718, -0.0855, -0.0994, -0.1135, -0.128, -0.1585, -0.1902, -0.2578, -0.3951", \
          "0.1735, 0.1618, 0.1552, 0.1469, 0.1353, 0.128, 0.1197, 0.1097, 0.0982, 0.0857, 0.0714, 0.0544, 0.0353, 0.0253, 0.0153, 0.0042, -0.0071, -0.0312, -0.0571, -0.07, -0.0837, -0.0982, -0.1133, -0.1429, -0.1752, -0.2428, -0.3805", \
          "0.186, 0.1741, 0.1686, 0.1596, 0.148, 0.141, 0.1325, 0.1227, 0.1125, 0.0998, 0.0851, 0.0689, 0.0496, 0.0396, 0.0296, 0.0189, 0.0066, -0.0169, -0.0429, -0.056, -0.0701, -0.0844, -0.1, -0.1298, -0.1617, -0.2292, -0.3663", \
          "0.1974, 0.1853, 0.1789, 0.1707, 0.1597, 0.1528, 0.1445, 0.134, 0.1237, 0.1114, 0.0967, 0.0807, 0.0617, 0.0517, 0.0414, 0.0307, 0.0194, -0.0055, -0.0307, -0.0449, -0.0592, -0.0736, -0.0883, -0.1193, -0.1514, -0.2188, -0.3551" \
        );
      }
      fall_constraint ("nuance_constraint_16x27") {
        index_1 ( \
          "0.01, 0.03976354, 0.07929166, 0.1581139, 0.2232756, 0.3152917, 0.4452293, 0.6287167, 0.8878227, 1.253711, 1.770389, 2.5, 2.973018, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.03976354, 0.05615084, 0.07929166, 0.1119692, 0.133056, 0.1581139, 0.1878908, 0.2232756, 0.2653242, 0.3152917, 0.3746693, 0.4452293, 0.4853461, 0.5290776, 0.5767495, 0.6287167, 0.7471205, 0.8878227, 0.9678188, 1.055023, 1.150084, 1.253711, 1.489818, 1.770389, 2.5, 5" \
        );
        values ( \
          "-0.0479, -0.0599, -0.0669, -0.0776, -0.0933, -0.1036, -0.1158, -0.13, -0.1469, -0.1667, -0.1903, -0.2174, -0.2496, -0.2675, -0.2865, -0.3067, -0.3282, -0.3734, -0.4245, -0.4521, -0.481, -0.5113, -0.5434, -0.6117, -0.6859, -0.852, -1.2846", \
          "-0.0367, -0.0491, -0.056, -0.0665, -0.082, -0.0922, -0.1042, -0.1184, -0.1353, -0.1551, -0.1787, -0.2058, -0.2379, -0.2558, -0.2748, -0.295, -0.3165, -0.3618, -0.4131, -0.4408, -0.4698, -0.5002, -0.5324, -0.601, -0.6756, -0.8427, -1.2771", \
          "-0.023, -0.0342, -0.041, -0.0518, -0.0668, -0.0769, -0.0888, -0.1031, -0.1202, -0.1399, -0.1633, -0.1904, -0.2226, -0.2405, -0.2595, -0.2797, -0.3013, -0.3469, -0.3984, -0.4262, -0.4554, -0.486, -0.5183, -0.5875, -0.6629, -0.8322, -1.2701", \
          "0.0044, -0.0074, -0.0141, -0.0244, -0.0395, -0.0494, -0.0612, -0.0752, -0.0918, -0.1116, -0.1352, -0.162, -0.1938, -0.2117, -0.2306, -0.2507, -0.2721, -0.3194, -0.3709, -0.3991, -0.4286, -0.4596, -0.4924, -0.5631, -0.6402, -0.8158, -1.2652", \
          "0.0268, 0.0146, 0.0073, -0.0031, -0.0181, -0.0279, -0.0396, -0.0535, -0.07, -0.0893, -0.1123, -0.1394, -0.1714, -0.1893, -0.2082, -0.2283, -0.2497, -0.2972, -0.3489, -0.3773, -0.4071, -0.4384, -0.4715, -0.5431, -0.6214, -0.8018, -1.2644", \
          "0.0566, 0.0443, 0.0364, 0.0257, 0.0103, 0.0006, -0.0109, -0.0247, -0.0412, -0.0604, -0.0832, -0.111, -0.1418, -0.1597, -0.1787, -0.1988, -0.2203, -0.2668, -0.3194, -0.348, -0.378, -0.4095, -0.4429, -0.5155, -0.595, -0.7795, -1.2615", \
          "0.0935, 0.0806, 0.0729, 0.0621, 0.0464, 0.0364, 0.0246, 0.0108, -0.0056, -0.0249, -0.0478, -0.0745, -0.106, -0.1238, -0.1427, -0.1628, -0.1842, -0.2307, -0.2834, -0.3121, -0.3422, -0.374, -0.4075, -0.48, -0.5615, -0.7492, -1.2504", \
          "0.1377, 0.1248, 0.1166, 0.1057, 0.0897, 0.0797, 0.0679, 0.054, 0.0375, 0.0183, -0.0043, -0.0313, -0.063, -0.0807, -0.0994, -0.1193, -0.1405, -0.1872, -0.24, -0.2689, -0.2991, -0.331, -0.3647, -0.4374, -0.5194, -0.71, -1.2256", \
          "0.1905, 0.1774, 0.1695, 0.1586, 0.1426, 0.1324, 0.1202, 0.1062, 0.0895, 0.0699, 0.047, 0.0205, -0.0106, -0.0283, -0.0471, -0.0671, -0.0884, -0.135, -0.1878, -0.2167, -0.247, -0.2789, -0.3127, -0.3869, -0.4686, -0.6612, -1.1872", \
          "0.2518, 0.2388, 0.2304, 0.2197, 0.2035, 0.1936, 0.1818, 0.1677, 0.151, 0.1311, 0.108, 0.0813, 0.0501, 0.0324, 0.0137, -0.0063, -0.0275, -0.0741, -0.1268, -0.1557, -0.1859, -0.2179, -0.2517, -0.3259, -0.4078, -0.6021, -1.1366", \
          "0.3219, 0.3088, 0.3013, 0.2901, 0.2745, 0.2642, 0.252, 0.238, 0.2214, 0.2015, 0.1786, 0.1518, 0.1207, 0.103, 0.0844, 0.0645, 0.0433, -0.0033, -0.0561, -0.0849, -0.1152, -0.1472, -0.1811, -0.2554, -0.3376, -0.5325, -1.0739", \
          "0.4008, 0.3877, 0.3803, 0.3684, 0.3537, 0.3435, 0.3314, 0.3174, 0.3008, 0.2809, 0.2583, 0.2312, 0.2002, 0.1828, 0.1644, 0.1448, 0.1239, 0.0769, 0.0238, -0.005, -0.0352, -0.0671, -0.101, -0.1753, -0.2579, -0.4534, -0.9997", \
          "0.4425, 0.4296, 0.4221, 0.4113, 0.3954, 0.3852, 0.3731, 0.3591, 0.3425, 0.3236, 0.3001, 0.2741, 0.2432, 0.2259, 0.2075, 0.188, 0.1662, 0.1193, 0.0674, 0.0386, 0.0084, -0.0235, -0.0573, -0.1315, -0.2141, -0.4109, -0.959", \
          "0.486, 0.4733, 0.4657, 0.4547, 0.4389, 0.4289, 0.4175, 0.403, 0.3861, 0.367, 0.3441, 0.3176, 0.2873, 0.27, 0.2514, 0.2322, 0.2105, 0.1644, 0.1121, 0.0834, 0.0532, 0.0214, -0.0127, -0.0866, -0.169, -0.3659, -0.9157", \
          "0.5305, 0.5182, 0.5104, 0.4992, 0.4834, 0.4733, 0.4615, 0.4474, 0.4309, 0.4114, 0.3887, 0.3624, 0.332, 0.315, 0.2968, 0.2773, 0.2563, 0.2101, 0.1577, 0.1292, 0.0992, 0.0674, 0.0336, -0.0401, -0.1228, -0.319, -0.8706", \
          "0.5754, 0.5633, 0.5554, 0.5442, 0.5284, 0.5182, 0.506, 0.4922, 0.4758, 0.4557, 0.434, 0.407, 0.3772, 0.3601, 0.342, 0.3228, 0.3023, 0.2561, 0.204, 0.1756, 0.1457, 0.114, 0.0803, 0.0071, -0.0755, -0.2714, -0.8243" \
        );
      }
    }
  }
  pin ("RESET_B") {
    direction : "input";
    capacitance : 0.003695922;
    rise_capacitance : 0.00369985;
    fall_capacitance : 0.003691994;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
    timing () {
      related_pin : "CLK";
      timing_type : "removal_rising";
      rise_constraint ("nuance_constraint_3x3") {
        index_1 ( \
          "0.01, 2.5, 5" \
        );
        index_2 ( \
          "0.01, 2.5, 5" \
        );
        values ( \
          "0.507, 1.2494, 1.8041", \
          "1.0811, 1.7879, 2.3164", \
          "1.3575, 2.0343, 2.5484" \
        );
      }
    }
    timing () {
      related_pin : "RESET_B";
      timing_type : "min_pulse_width";
      fall_constraint ("nuance_pulse_3") {
        index_1 ( \
          "0.01, 2.5, 5" \
        );
        values ( \
          "0.6018, 2.5131, 3.7572" \
        );
      }
    }
  }
  pin ("Q") {
    direction : "output";
    max_capacitance : 1.18638;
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
          "0.0005, 0.00182605, 0.00666891, 0.0243555, 0.0889487, 0.324849, 1.18638" \
        );
        values ( \
          "0.6673227, 0.678261, 0.7111388, 0.7918667, 0.9931756, 1.640982, 3.964797", \
          "0.6747513, 0.6856906, 0.7185659, 0.7992905, 1.000611, 1.648443, 3.97223", \
          "0.6959081, 0.7068464, 0.7397222, 0.8204471, 1.021761, 1.669585, 3.993409", \
          "0.7562924, 0.7672283, 0.8001182, 0.880864, 1.082142, 1.729883, 4.053863", \
          "0.8965929, 0.9075288, 0.9404446, 1.02123, 1.222473, 1.870115, 4.194292", \
          "1.137719, 1.148659, 1.181605, 1.26244, 1.463675, 2.111273, 4.435727", \
          "1.509932, 1.520882, 1.553886, 1.634817, 1.836067, 2.483629, 4.808543" \
        );
      }
      cell_fall ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
        );
        index_2 ( \
          "0.0005, 0.00182605, 0.00666891, 0.0243555, 0.0889487, 0.324849, 1.18638" \
        );
        values ( \
          "0.8331324, 0.8432563, 0.8722956, 0.944838, 1.096754, 1.471481, 2.680647", \
          "0.8405586, 0.8506761, 0.8797172, 0.9522787, 1.104197, 1.478867, 2.688059", \
          "0.8616005, 0.8717183, 0.9007585, 0.973317, 1.125234, 1.499913, 2.709123", \
          "0.921444, 0.9315624, 0.9605978, 1.033141, 1.185047, 1.559744, 2.768968", \
          "1.057998, 1.068106, 1.09714, 1.169705, 1.321609, 1.696234, 2.90556", \
          "1.29019, 1.300284, 1.329315, 1.401901, 1.553795, 1.928333, 3.137818", \
          "1.637004, 1.647089, 1.676126, 1.748751, 1.900658, 2.27511, 3.484627" \
        );
      }
      rise_transition ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
        );
        index_2 ( \
          "0.0005, 0.00182605, 0.00666891, 0.0243555, 0.0889487, 0.324849, 1.18638" \
        );
        values ( \
          "0.07556418, 0.08351353, 0.1049205, 0.1707516, 0.404663, 1.298529, 4.616343", \
          "0.07554247, 0.08350002, 0.1049196, 0.170766, 0.4046927, 1.298593, 4.616463", \
          "0.07556244, 0.08350796, 0.1049138, 0.1707594, 0.4047178, 1.298613, 4.616317", \
          "0.07629274, 0.08240262, 0.1048864, 0.1719681, 0.4045812, 1.289912, 4.634167", \
          "0.07631097, 0.08242571, 0.1049323, 0.1720053, 0.4045198, 1.289754, 4.634442", \
          "0.07636765, 0.08248145, 0.1049848, 0.1720539, 0.4045609, 1.289752, 4.634229", \
          "0.07661148, 0.08271158, 0.1051976, 0.1722113, 0.4045887, 1.289659, 4.634526" \
        );
      }
      fall_transition ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
        );
        index_2 ( \
          "0.0005, 0.00182605, 0.00666891, 0.0243555, 0.0889487, 0.324849, 1.18638" \
        );
        values ( \
          "0.09653863, 0.1028841, 0.1180557, 0.1583675, 0.2791655, 0.6945382, 2.309969", \
          "0.09654592, 0.1028964, 0.1180754, 0.1583939, 0.2791832, 0.6945195, 2.31016", \
          "0.09655457, 0.1028993, 0.1180699, 0.1583809, 0.2791816, 0.6945701, 2.310047", \
          "0.09654162, 0.1028941, 0.1180762, 0.1583986, 0.2791892, 0.6945177, 2.310182", \
          "0.09654176, 0.1029013, 0.1180948, 0.1584309, 0.2792231, 0.6945093, 2.310191", \
          "0.09657668, 0.1029214, 0.1180918, 0.1584019, 0.2791998, 0.694585, 2.310102", \
          "0.09659508, 0.1029444, 0.1181207, 0.1584321, 0.2792039, 0.6945128, 2.31025" \
        );
      }
    }
    timing () {
      related_pin : "RESET_B";
      timing_type : "clear";
      timing_sense : "positive_unate";
      cell_fall ("nuance_delay_10x10") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.057372, 1.369888, 1.77477, 2.978901, 5" \
        );
        index_2 ( \
          "0.0005, 0.00182605, 0.00666891, 0.01274459, 0.0243555, 0.0465445, 0.0889487, 0.169985, 0.324849, 1.18638" \
        );
        values ( \
          "0.4777288, 0.4872314, 0.5177761, 0.5491997, 0.5960314, 0.6609429, 0.7505493, 0.8855216, 1.113563, 2.309869", \
          "0.4856563, 0.4951262, 0.5256761, 0.5571358, 0.6040188, 0.6689619, 0.7585336, 0.893384, 1.121251, 2.317643", \
          "0.5095036, 0.5189354, 0.549483, 0.5809743, 0.6279032, 0.6928705, 0.7823976, 0.9171153, 1.144804, 2.341371", \
          "0.578836, 0.5881059, 0.6186029, 0.6501773, 0.6972315, 0.7622323, 0.8515271, 0.9856784, 1.212626, 2.409766", \
          "0.7811041, 0.7896011, 0.8199011, 0.8519246, 0.8996402, 0.9648388, 1.052981, 1.184239, 1.407252, 2.605173", \
          "1.000594, 1.008704, 1.038207, 1.06958, 1.116442, 1.180602, 1.267583, 1.397663, 1.619675, 2.818521", \
          "1.16034, 1.168594, 1.197164, 1.227234, 1.272312, 1.334815, 1.421106, 1.551897, 1.77559, 2.972786", \
          "1.352921, 1.36165, 1.390036, 1.419446, 1.463591, 1.52545, 1.612134, 1.744689, 1.970965, 3.166476", \
          "1.80071, 1.810612, 1.848215, 1.888136, 1.946481, 2.022764, 2.119107, 2.253597, 2.475404, 3.673811", \
          "2.428034, 2.439817, 2.486338, 2.53575, 2.606847, 2.696508, 2.802969, 2.941811, 3.162595, 4.35892" \
        );
      }
      fall_transition ("nuance_delay_10x10") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.057372, 1.369888, 1.77477, 2.978901, 5" \
        );
        index_2 ( \
          "0.0005, 0.00182605, 0.00666891, 0.01274459, 0.0243555, 0.0465445, 0.0889487, 0.169985, 0.324849, 1.18638" \
        );
        values ( \
          "0.1041907, 0.1073553, 0.1255968, 0.1446968, 0.1721997, 0.2126148, 0.2808836, 0.4119517, 0.6761628, 2.275238", \
          "0.1043256, 0.1074486, 0.1256937, 0.1448065, 0.172289, 0.2126061, 0.2806812, 0.4114967, 0.6755124, 2.275668", \
          "0.1045179, 0.1075834, 0.1258363, 0.1449692, 0.1724248, 0.2126039, 0.2804038, 0.4108561, 0.6745804, 2.276161", \
          "0.1051639, 0.1080166, 0.1262888, 0.1454893, 0.1728445, 0.2125291, 0.2793532, 0.4085426, 0.6713247, 2.278762", \
          "0.1078882, 0.1099676, 0.1279326, 0.1470492, 0.1737991, 0.2117512, 0.2755124, 0.4009271, 0.6610909, 2.287609", \
          "0.1062237, 0.1140411, 0.1308737, 0.1462365, 0.1703749, 0.2098271, 0.2778096, 0.403194, 0.6523886, 2.300939", \
          "0.1120677, 0.1185541, 0.1332463, 0.1472649, 0.170064, 0.2085716, 0.2766944, 0.4041361, 0.6572377, 2.295005", \
          "0.1251182, 0.126014, 0.1413102, 0.1583509, 0.1826719, 0.2180903, 0.2794272, 0.4027258, 0.6615068, 2.293095", \
          "0.157991, 0.1583175, 0.1781733, 0.1992506, 0.225887, 0.2584738, 0.309851, 0.4169407, 0.6576931, 2.299281", \
          "0.209371, 0.2085814, 0.2330896, 0.2583819, 0.286984, 0.315156, 0.3533583, 0.4396186, 0.6573915, 2.311016" \
        );
      }
    }
  }
}
