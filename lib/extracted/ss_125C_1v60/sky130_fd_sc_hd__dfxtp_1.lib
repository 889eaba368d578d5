/* written by: python -m nuance liberty --view extracted --corner ss_125C_1v60 */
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
    capacitance : 0.002008503;
    rise_capacitance : 0.002008575;
    fall_capacitance : 0.002008431;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
    timing () {
      related_pin : "CLK";
      timing_type : "min_pulse_width";
      rise_constraint ("nuance_pulse_7") {
        index_1 ( \
          "0.01, 0.1581139, 0.3152917, 0.6287167, 1.253711, 2.5, 5" \
        );
        values ( \
          "0.2736, 0.3099, 0.3934, 0.5345, 0.7268, 0.9671, 1.2352" \
        );
      }
      fall_constraint ("nuance_pulse_7") {
        index_1 ( \
          "0.01, 0.1581139, 0.3152917, 0.6287167, 1.253711, 2.5, 5" \
        );
        values ( \
          "0.3792, 0.4082, 0.5045, 0.7221, 1.0361, 1.4821, 2.1207" \
        );
      }
    }
  }
  pin ("D") {
    direction : "input";
    capacitance : 0.001791862;
    rise_capacitance : 0.001792506;
    fall_capacitance : 0.001791219;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
    timing () {
      related_pin : "CLK";
      timing_type : "setup_rising";
      rise_constraint ("nuance_constraint_23x23") {
        index_1 ( \
          "0.01, 0.03976354, 0.07929166, 0.1581139, 0.2232756, 0.3152917, 0.4452293, 0.5290776, 0.6287167, 0.7471205, 0.8878227, 1.055023, 1.253711, 1.489818, 1.770389, 2.1038, 2.5, 2.726269, 2.973018, 3.242099, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.0199408, 0.03976354, 0.05615084, 0.07929166, 0.1119692, 0.133056, 0.1581139, 0.1878908, 0.2232756, 0.2653242, 0.3152917, 0.3746693, 0.4452293, 0.5290776, 0.6287167, 0.7471205, 0.8878227, 1.055023, 1.253711, 1.770389, 2.5, 5" \
        );
        values ( \
          "0.1524, 0.1565, 0.1648, 0.1709, 0.181, 0.1933, 0.2011, 0.2103, 0.2208, 0.2333, 0.2471, 0.2634, 0.2824, 0.3027, 0.3253, 0.3499, 0.3774, 0.4075, 0.4401, 0.4754, 0.5542, 0.6423, 0.8314", \
          "0.1381, 0.1422, 0.1505, 0.1566, 0.1667, 0.179, 0.1868, 0.196, 0.2065, 0.2189, 0.2328, 0.2493, 0.2682, 0.2885, 0.3113, 0.3361, 0.3635, 0.3935, 0.4262, 0.4616, 0.5404, 0.6285, 0.8171", \
          "0.1199, 0.1241, 0.1323, 0.1384, 0.148, 0.1608, 0.1686, 0.1778, 0.1882, 0.2005, 0.2145, 0.231, 0.25, 0.2704, 0.2924, 0.3184, 0.3457, 0.3755, 0.4082, 0.4436, 0.5223, 0.6102, 0.7983", \
          "0.092, 0.0961, 0.1044, 0.1104, 0.1205, 0.1327, 0.1405, 0.1496, 0.1601, 0.1726, 0.1862, 0.2022, 0.221, 0.2412, 0.2634, 0.2876, 0.3146, 0.3442, 0.376, 0.4103, 0.4886, 0.5748, 0.7608", \
          "0.0743, 0.0784, 0.0868, 0.0936, 0.1029, 0.1157, 0.1236, 0.1329, 0.1432, 0.1555, 0.1691, 0.1851, 0.2033, 0.2227, 0.2446, 0.2683, 0.2946, 0.3232, 0.3545, 0.3882, 0.4651, 0.5502, 0.7334", \
          "0.0548, 0.059, 0.0671, 0.0741, 0.0834, 0.0965, 0.1043, 0.1135, 0.1237, 0.1359, 0.1495, 0.1655, 0.1833, 0.2024, 0.2234, 0.2462, 0.272, 0.3002, 0.3308, 0.3638, 0.438, 0.5211, 0.7007", \
          "0.0338, 0.0378, 0.046, 0.0529, 0.0622, 0.0755, 0.0833, 0.0925, 0.1026, 0.1147, 0.1283, 0.1443, 0.1607, 0.1802, 0.2012, 0.2238, 0.2487, 0.2758, 0.3056, 0.3376, 0.4098, 0.4903, 0.6648", \
          "0.0221, 0.0262, 0.0343, 0.0408, 0.0511, 0.0634, 0.0713, 0.0805, 0.0916, 0.1035, 0.117, 0.132, 0.1494, 0.1679, 0.1887, 0.2112, 0.2356, 0.2625, 0.2925, 0.3237, 0.3947, 0.4741, 0.6457", \
          "0.0104, 0.0144, 0.0225, 0.0286, 0.0379, 0.0513, 0.0592, 0.0685, 0.0785, 0.0903, 0.1047, 0.1196, 0.1369, 0.1555, 0.1761, 0.1984, 0.2226, 0.2489, 0.2782, 0.3095, 0.3792, 0.4574, 0.6257", \
          "-0.0028, 0.0013, 0.0094, 0.0157, 0.025, 0.038, 0.0459, 0.0551, 0.0662, 0.0771, 0.0914, 0.1061, 0.1235, 0.142, 0.1624, 0.1845, 0.2085, 0.2347, 0.264, 0.2943, 0.3632, 0.4404, 0.6061", \
          "-0.0163, -0.0122, -0.004, 0.0025, 0.0118, 0.0245, 0.0323, 0.0414, 0.0516, 0.0637, 0.0768, 0.0922, 0.1095, 0.1282, 0.1484, 0.1702, 0.1942, 0.2202, 0.2484, 0.2785, 0.3466, 0.4226, 0.5856", \
          "-0.0311, -0.0269, -0.0185, -0.0123, -0.0031, 0.0098, 0.0175, 0.0266, 0.0366, 0.0485, 0.0616, 0.077, 0.0944, 0.1127, 0.133, 0.1547, 0.1784, 0.2041, 0.2318, 0.2622, 0.3292, 0.404, 0.5645", \
          "-0.0464, -0.0414, -0.0335, -0.0276, -0.0184, -0.0054, 0.0023, 0.0113, 0.0211, 0.0327, 0.0458, 0.0612, 0.0782, 0.0966, 0.1169, 0.1387, 0.1621, 0.1875, 0.2155, 0.2453, 0.3111, 0.3847, 0.5426", \
          "-0.0619, -0.0577, -0.0494, -0.0432, -0.0342, -0.0216, -0.0141, -0.005, 0.0049, 0.0166, 0.0294, 0.0446, 0.0618, 0.0799, 0.1002, 0.1219, 0.1452, 0.1706, 0.1977, 0.2275, 0.2924, 0.3651, 0.5202", \
          "-0.0782, -0.0742, -0.0661, -0.0597, -0.0508, -0.0386, -0.031, -0.0221, -0.0122, -0.0004, 0.0122, 0.0271, 0.0439, 0.0624, 0.0826, 0.1043, 0.1276, 0.1529, 0.18, 0.2088, 0.2729, 0.3448, 0.4973", \
          "-0.095, -0.0909, -0.0831, -0.0771, -0.0682, -0.0559, -0.0481, -0.0396, -0.0294, -0.0182, -0.0051, 0.0095, 0.0259, 0.0443, 0.0649, 0.086, 0.1098, 0.1346, 0.1615, 0.19, 0.2535, 0.3241, 0.4739", \
          "-0.1117, -0.1079, -0.1001, -0.0944, -0.0857, -0.0731, -0.0658, -0.0571, -0.0475, -0.0361, -0.0233, -0.0082, 0.008, 0.0261, 0.0461, 0.0677, 0.091, 0.1163, 0.1429, 0.1712, 0.2339, 0.3032, 0.4502", \
          "-0.1207, -0.1169, -0.1091, -0.1024, -0.0938, -0.0823, -0.075, -0.0663, -0.0567, -0.0454, -0.0327, -0.0176, -0.0014, 0.0167, 0.0366, 0.0581, 0.0813, 0.1064, 0.1331, 0.1615, 0.2238, 0.2924, 0.4381", \
          "-0.1296, -0.1255, -0.118, -0.1113, -0.103, -0.0912, -0.084, -0.0754, -0.0649, -0.0546, -0.0411, -0.0273, -0.011, 0.0073, 0.0272, 0.0486, 0.0717, 0.0968, 0.1234, 0.1517, 0.2136, 0.2816, 0.426", \
          "-0.1384, -0.1346, -0.1268, -0.1201, -0.1116, -0.1002, -0.093, -0.0844, -0.0749, -0.0637, -0.051, -0.036, -0.0202, -0.0022, 0.0177, 0.0391, 0.0621, 0.0871, 0.1136, 0.1417, 0.2034, 0.2707, 0.4137", \
          "-0.1471, -0.1433, -0.1355, -0.1289, -0.1204, -0.109, -0.1019, -0.0934, -0.084, -0.0728, -0.0602, -0.0452, -0.0296, -0.0117, 0.0082, 0.0296, 0.0525, 0.0773, 0.1037, 0.1316, 0.193, 0.2597, 0.4012", \
          "-0.1644, -0.1603, -0.1528, -0.1463, -0.138, -0.1266, -0.1193, -0.1112, -0.1015, -0.0908, -0.0783, -0.0641, -0.0486, -0.0305, -0.0113, 0.0105, 0.0327, 0.058, 0.084, 0.1112, 0.1717, 0.2385, 0.3756", \
          "-0.1796, -0.1758, -0.1681, -0.1616, -0.1533, -0.1422, -0.1352, -0.1269, -0.1177, -0.1068, -0.0949, -0.0808, -0.0655, -0.0474, -0.0279, -0.0069, 0.0158, 0.0405, 0.0665, 0.094, 0.154, 0.2189, 0.3509" \
        );
      }
      fall_constraint ("nuance_constraint_23x23") {
        index_1 ( \
          "0.01, 0.03976354, 0.07929166, 0.1581139, 0.2232756, 0.3152917, 0.4452293, 0.5290776, 0.6287167, 0.7471205, 0.8878227, 1.055023, 1.253711, 1.489818, 1.770389, 2.1038, 2.5, 2.726269, 2.973018, 3.242099, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.0199408, 0.03976354, 0.05615084, 0.07929166, 0.1119692, 0.133056, 0.1581139, 0.1878908, 0.2232756, 0.2653242, 0.3152917, 0.3746693, 0.4452293, 0.5290776, 0.6287167, 0.7471205, 0.8878227, 1.055023, 1.253711, 1.770389, 2.5, 5" \
        );
        values ( \
          "0.2175, 0.2216, 0.2299, 0.2376, 0.2486, 0.2641, 0.2741, 0.286, 0.3008, 0.3183, 0.3388, 0.3631, 0.3921, 0.4266, 0.4663, 0.5135, 0.5677, 0.63, 0.7019, 0.7815, 0.9692, 1.2007, 1.8332", \
          "0.2026, 0.2067, 0.2151, 0.2228, 0.2338, 0.2493, 0.2593, 0.2712, 0.286, 0.3036, 0.3241, 0.3485, 0.3775, 0.4121, 0.4518, 0.4991, 0.5535, 0.616, 0.6884, 0.7685, 0.9559, 1.1876, 1.82", \
          "0.1835, 0.1873, 0.1959, 0.2037, 0.2143, 0.2292, 0.2397, 0.2522, 0.2666, 0.2837, 0.3043, 0.3288, 0.3578, 0.3923, 0.4335, 0.4804, 0.535, 0.5977, 0.6699, 0.7498, 0.9382, 1.1705, 1.8034", \
          "0.1498, 0.1538, 0.1621, 0.1699, 0.1809, 0.1965, 0.2066, 0.2186, 0.233, 0.2501, 0.2711, 0.2961, 0.3252, 0.3599, 0.3997, 0.4471, 0.5013, 0.5637, 0.6356, 0.7153, 0.9032, 1.1356, 1.7703", \
          "0.1251, 0.1291, 0.1373, 0.1447, 0.1554, 0.1709, 0.1811, 0.1932, 0.208, 0.2255, 0.2461, 0.2706, 0.2997, 0.3344, 0.3743, 0.4217, 0.4756, 0.5376, 0.6091, 0.6884, 0.8756, 1.1078, 1.7444", \
          "0.0931, 0.0969, 0.1054, 0.1132, 0.1235, 0.1387, 0.1487, 0.1607, 0.1755, 0.1931, 0.2137, 0.2382, 0.267, 0.3012, 0.3422, 0.3887, 0.4422, 0.5037, 0.574, 0.6541, 0.8399, 1.072, 1.7099", \
          "0.0542, 0.0582, 0.0665, 0.0739, 0.0846, 0.1, 0.1101, 0.1222, 0.1367, 0.1539, 0.1746, 0.1991, 0.2279, 0.2621, 0.3013, 0.348, 0.4011, 0.4622, 0.533, 0.6116, 0.7973, 1.0283, 1.6674", \
          "0.0317, 0.0349, 0.044, 0.0515, 0.0623, 0.0778, 0.0877, 0.0998, 0.1142, 0.1312, 0.1519, 0.1764, 0.2052, 0.2393, 0.2784, 0.3248, 0.3778, 0.4385, 0.5086, 0.5874, 0.7726, 1.0036, 1.643", \
          "0.0072, 0.0112, 0.0195, 0.0272, 0.0381, 0.0536, 0.0635, 0.0754, 0.0896, 0.1065, 0.1272, 0.1517, 0.1803, 0.2144, 0.2533, 0.2995, 0.3521, 0.4127, 0.482, 0.5609, 0.7456, 0.9765, 1.6164", \
          "-0.0196, -0.0163, -0.0073, 0.0004, 0.0113, 0.0268, 0.037, 0.0491, 0.0635, 0.0803, 0.1009, 0.1249, 0.1537, 0.1874, 0.2263, 0.2722, 0.3247, 0.3846, 0.4545, 0.5327, 0.7169, 0.9472, 1.587", \
          "-0.0489, -0.045, -0.0366, -0.0288, -0.0179, -0.0024, 0.0081, 0.0205, 0.0348, 0.0517, 0.0718, 0.0957, 0.1242, 0.158, 0.1975, 0.2423, 0.2941, 0.3538, 0.4239, 0.5018, 0.6855, 0.9153, 1.5552", \
          "-0.0808, -0.0769, -0.0685, -0.0607, -0.0494, -0.0337, -0.0238, -0.011, 0.0029, 0.0204, 0.0409, 0.0646, 0.0933, 0.1266, 0.1653, 0.2103, 0.2615, 0.3214, 0.3901, 0.4675, 0.6519, 0.8812, 1.5207", \
          "-0.1155, -0.1116, -0.1031, -0.0953, -0.0836, -0.0677, -0.0574, -0.0452, -0.0307, -0.0135, 0.0068, 0.0309, 0.059, 0.0925, 0.1304, 0.1755, 0.2268, 0.2861, 0.3543, 0.4323, 0.6152, 0.844, 1.4832", \
          "-0.1525, -0.1486, -0.1401, -0.1323, -0.1208, -0.1045, -0.0941, -0.082, -0.0673, -0.0502, -0.0299, -0.0057, 0.0224, 0.0557, 0.094, 0.1381, 0.1892, 0.2484, 0.3168, 0.3929, 0.5763, 0.8045, 1.4433", \
          "-0.1922, -0.1884, -0.1798, -0.1719, -0.1607, -0.144, -0.1337, -0.1214, -0.1068, -0.0896, -0.0692, -0.045, -0.017, 0.0163, 0.0546, 0.098, 0.1489, 0.2079, 0.2762, 0.3524, 0.5342, 0.7617, 1.3999", \
          "-0.234, -0.2301, -0.2215, -0.2136, -0.2023, -0.186, -0.1754, -0.1634, -0.1485, -0.1318, -0.1109, -0.0869, -0.0591, -0.0258, 0.0123, 0.0558, 0.1066, 0.165, 0.2325, 0.3089, 0.4898, 0.717, 1.3546", \
          "-0.2776, -0.2739, -0.265, -0.257, -0.2457, -0.2298, -0.2195, -0.2072, -0.1929, -0.176, -0.1552, -0.1306, -0.1029, -0.0699, -0.0327, 0.0116, 0.0616, 0.12, 0.1866, 0.2632, 0.4428, 0.6696, 1.3061", \
          "-0.3005, -0.2968, -0.2878, -0.2798, -0.2686, -0.2527, -0.2424, -0.2302, -0.2159, -0.1989, -0.1781, -0.1535, -0.1258, -0.0928, -0.0558, -0.0118, 0.0382, 0.0965, 0.1639, 0.2394, 0.4191, 0.6445, 1.2805", \
          "-0.3235, -0.3198, -0.3108, -0.3028, -0.2917, -0.2758, -0.2656, -0.2534, -0.2391, -0.2221, -0.2016, -0.1772, -0.1494, -0.1163, -0.0793, -0.0353, 0.0144, 0.0725, 0.1396, 0.215, 0.3942, 0.6192, 1.2547", \
          "-0.3469, -0.3433, -0.3341, -0.3262, -0.315, -0.2992, -0.289, -0.2769, -0.2625, -0.2455, -0.2253, -0.2012, -0.1733, -0.1402, -0.1026, -0.0602, -0.0093, 0.0481, 0.115, 0.1902, 0.3688, 0.5934, 1.2285", \
          "-0.3708, -0.3672, -0.3579, -0.35, -0.3389, -0.3232, -0.3131, -0.301, -0.2866, -0.2695, -0.2488, -0.2243, -0.1969, -0.1644, -0.1275, -0.0837, -0.0344, 0.0234, 0.09, 0.165, 0.3428, 0.567, 1.2018", \
          "-0.4185, -0.4153, -0.4059, -0.398, -0.3869, -0.3712, -0.361, -0.349, -0.335, -0.3175, -0.297, -0.2729, -0.2461, -0.2134, -0.1764, -0.1333, -0.0841, -0.027, 0.0391, 0.1137, 0.2907, 0.5139, 1.146", \
          "-0.4664, -0.4633, -0.4542, -0.4463, -0.4352, -0.4195, -0.4094, -0.3973, -0.3828, -0.3656, -0.3456, -0.3218, -0.2948, -0.2627, -0.2264, -0.1833, -0.135, -0.0777, -0.0123, 0.062, 0.2382, 0.4606, 1.0905" \
        );
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : "hold_rising";
      rise_constraint ("nuance_constraint_16x30") {
        index_1 ( \
          "0.01, 0.03976354, 0.07929166, 0.1581139, 0.2232756, 0.3152917, 0.4452293, 0.6287167, 0.8878227, 1.253711, 1.770389, 2.5, 2.973018, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.03976354, 0.05615084, 0.07929166, 0.1119692, 0.133056, 0.1581139, 0.1878908, 0.2232756, 0.2653242, 0.3152917, 0.3746693, 0.4452293, 0.4853461, 0.5290776, 0.5767495, 0.6287167, 0.6853664, 0.7471205, 0.8144388, 0.8878227, 0.9678188, 1.055023, 1.150084, 1.253711, 1.489818, 1.770389, 2.5, 3.535534, 5" \
        );
        values ( \
          "-0.0723, -0.0843, -0.0915, -0.1009, -0.1135, -0.1215, -0.131, -0.1413, -0.1536, -0.1666, -0.182, -0.1973, -0.2154, -0.2251, -0.2352, -0.2457, -0.2566, -0.2678, -0.2795, -0.2917, -0.3045, -0.3174, -0.3308, -0.3448, -0.3595, -0.3886, -0.42, -0.4826, -0.5433, -0.593", \
          "-0.0604, -0.0731, -0.0802, -0.0894, -0.1019, -0.1097, -0.119, -0.1296, -0.1423, -0.155, -0.1701, -0.1859, -0.2046, -0.2141, -0.224, -0.2342, -0.2449, -0.2561, -0.2678, -0.2809, -0.2927, -0.3066, -0.32, -0.3331, -0.3478, -0.3769, -0.4083, -0.4708, -0.5314, -0.5813", \
          "-0.0487, -0.0613, -0.0679, -0.0767, -0.0902, -0.0977, -0.1065, -0.117, -0.1296, -0.1423, -0.1574, -0.173, -0.1915, -0.201, -0.2107, -0.2208, -0.2314, -0.2426, -0.2542, -0.2663, -0.279, -0.2918, -0.3051, -0.3189, -0.3335, -0.3635, -0.3937, -0.4571, -0.5184, -0.5689", \
          "-0.0282, -0.0405, -0.0478, -0.0572, -0.0699, -0.0779, -0.0875, -0.0976, -0.1096, -0.1224, -0.1375, -0.1525, -0.1703, -0.1798, -0.1896, -0.1998, -0.2105, -0.2214, -0.2327, -0.2445, -0.2569, -0.2694, -0.2824, -0.2969, -0.3101, -0.34, -0.3701, -0.4337, -0.4966, -0.549", \
          "-0.0153, -0.0276, -0.0338, -0.0432, -0.0568, -0.0643, -0.0733, -0.0837, -0.0962, -0.1095, -0.1231, -0.1396, -0.1569, -0.1662, -0.1757, -0.1856, -0.1959, -0.2068, -0.2181, -0.2298, -0.2422, -0.2546, -0.2674, -0.2818, -0.2949, -0.3246, -0.3545, -0.4182, -0.4811, -0.5349", \
          "0.0005, -0.0117, -0.0189, -0.0281, -0.0407, -0.0486, -0.058, -0.0681, -0.0801, -0.0928, -0.1078, -0.1236, -0.1402, -0.1494, -0.159, -0.1688, -0.1791, -0.1899, -0.2011, -0.2128, -0.2251, -0.2374, -0.2502, -0.2636, -0.2776, -0.307, -0.3366, -0.3999, -0.463, -0.5178", \
          "0.0184, 0.0067, -0.0006, -0.0099, -0.0219, -0.0299, -0.0395, -0.0495, -0.0614, -0.074, -0.0889, -0.1039, -0.1217, -0.131, -0.1405, -0.1504, -0.1607, -0.1713, -0.1823, -0.1937, -0.2057, -0.218, -0.2308, -0.2442, -0.2582, -0.2862, -0.3161, -0.379, -0.4423, -0.498", \
          "0.0399, 0.0279, 0.0209, 0.0119, -0.0002, -0.0079, -0.017, -0.0273, -0.0395, -0.0521, -0.067, -0.082, -0.0998, -0.1088, -0.1181, -0.1276, -0.1376, -0.1483, -0.1595, -0.171, -0.1832, -0.1955, -0.2082, -0.2215, -0.2355, -0.2631, -0.2926, -0.3555, -0.4194, -0.4751", \
          "0.0641, 0.0519, 0.0453, 0.0364, 0.0241, 0.0165, 0.0075, -0.0024, -0.0143, -0.0268, -0.0416, -0.0575, -0.0741, -0.0834, -0.093, -0.1029, -0.1133, -0.1239, -0.1348, -0.1462, -0.1582, -0.1703, -0.1829, -0.196, -0.2097, -0.2373, -0.2666, -0.3287, -0.3923, -0.4487", \
          "0.0913, 0.0792, 0.0724, 0.0636, 0.0517, 0.0442, 0.0354, 0.0255, 0.0137, 0.0014, -0.0131, -0.0294, -0.0466, -0.0557, -0.0651, -0.0749, -0.085, -0.0956, -0.1066, -0.1181, -0.1301, -0.1422, -0.1547, -0.1678, -0.1815, -0.209, -0.2381, -0.3004, -0.3626, -0.4201", \
          "0.1195, 0.1076, 0.1015, 0.0928, 0.0808, 0.0735, 0.0648, 0.0553, 0.0439, 0.0315, 0.0168, 0.0008, -0.0159, -0.0253, -0.035, -0.045, -0.0555, -0.066, -0.0769, -0.0883, -0.1002, -0.1122, -0.1247, -0.1377, -0.1514, -0.179, -0.2081, -0.27, -0.3319, -0.389", \
          "0.1488, 0.1366, 0.1301, 0.1216, 0.1103, 0.1032, 0.0948, 0.0851, 0.0736, 0.0615, 0.0471, 0.0318, 0.0137, 0.0054, -0.0052, -0.0151, -0.0255, -0.036, -0.0469, -0.0582, -0.07, -0.0822, -0.0948, -0.108, -0.1219, -0.1496, -0.1787, -0.2392, -0.3019, -0.3587", \
          "0.1617, 0.1506, 0.1441, 0.1357, 0.1245, 0.1174, 0.109, 0.0995, 0.0881, 0.0761, 0.0618, 0.0466, 0.0286, 0.0193, 0.0097, -0.0002, -0.0106, -0.0211, -0.0321, -0.0444, -0.0554, -0.0685, -0.0811, -0.0943, -0.1072, -0.135, -0.1641, -0.2245, -0.2869, -0.3446", \
          "0.1748, 0.1628, 0.1563, 0.1486, 0.1368, 0.1302, 0.1213, 0.1126, 0.1018, 0.0889, 0.0757, 0.06, 0.0422, 0.0329, 0.0236, 0.0139, 0.0026, -0.0081, -0.0189, -0.0305, -0.0425, -0.0546, -0.0677, -0.0804, -0.0938, -0.1221, -0.1514, -0.2118, -0.2736, -0.3307", \
          "0.1853, 0.1744, 0.1676, 0.1594, 0.1481, 0.1416, 0.1329, 0.1236, 0.113, 0.1008, 0.087, 0.0723, 0.0543, 0.045, 0.0354, 0.0253, 0.0149, 0.0046, -0.0065, -0.0181, -0.0302, -0.0433, -0.0559, -0.069, -0.0819, -0.1105, -0.1397, -0.1998, -0.2618, -0.3186", \
          "0.1946, 0.1828, 0.1764, 0.1682, 0.1572, 0.1503, 0.1421, 0.1331, 0.1223, 0.1107, 0.097, 0.082, 0.0642, 0.0549, 0.0453, 0.0354, 0.0251, 0.0142, 0.003, -0.0087, -0.021, -0.033, -0.0456, -0.0588, -0.0727, -0.1011, -0.1304, -0.191, -0.2528, -0.3099" \
        );
      }
      fall_constraint ("nuance_constraint_16x30") {
        index_1 ( \
          "0.01, 0.03976354, 0.07929166, 0.1581139, 0.2232756, 0.3152917, 0.4452293, 0.6287167, 0.8878227, 1.253711, 1.770389, 2.5, 2.973018, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.03976354, 0.05615084, 0.07929166, 0.1119692, 0.133056, 0.1581139, 0.1878908, 0.2232756, 0.2653242, 0.3152917, 0.3746693, 0.4452293, 0.4853461, 0.5290776, 0.5767495, 0.6287167, 0.6853664, 0.7471205, 0.8144388, 0.8878227, 0.9678188, 1.055023, 1.150084, 1.253711, 1.489818, 1.770389, 2.5, 3.535534, 5" \
        );
        values ( \
          "-0.0492, -0.0613, -0.0683, -0.0791, -0.0949, -0.1053, -0.1177, -0.1321, -0.1493, -0.1694, -0.1932, -0.2207, -0.2533, -0.2712, -0.2902, -0.3103, -0.3318, -0.3545, -0.3781, -0.4029, -0.4291, -0.4573, -0.4866, -0.5173, -0.5497, -0.6191, -0.6954, -0.8683, -1.0722, -1.3181", \
          "-0.0378, -0.0503, -0.0573, -0.068, -0.0838, -0.0941, -0.1064, -0.1208, -0.1381, -0.1582, -0.182, -0.2095, -0.242, -0.26, -0.279, -0.2993, -0.3208, -0.3435, -0.3673, -0.3922, -0.4185, -0.4468, -0.4762, -0.5071, -0.5396, -0.6092, -0.6858, -0.8602, -1.0659, -1.3129", \
          "-0.0247, -0.036, -0.0439, -0.0541, -0.0691, -0.0793, -0.0915, -0.106, -0.1234, -0.1435, -0.1673, -0.1948, -0.2273, -0.2454, -0.2646, -0.2849, -0.3066, -0.3286, -0.3526, -0.3778, -0.4054, -0.4326, -0.463, -0.4938, -0.5263, -0.5967, -0.6743, -0.851, -1.0607, -1.3113", \
          "0.0013, -0.0106, -0.0174, -0.0288, -0.0432, -0.0532, -0.0652, -0.0794, -0.0963, -0.1162, -0.1397, -0.1672, -0.1999, -0.218, -0.2372, -0.2575, -0.2792, -0.3024, -0.3267, -0.3522, -0.3792, -0.408, -0.438, -0.4694, -0.5026, -0.5746, -0.654, -0.8364, -1.0554, -1.3153", \
          "0.0224, 0.01, 0.0027, -0.0079, -0.0231, -0.033, -0.0448, -0.0591, -0.0762, -0.0959, -0.1193, -0.1465, -0.1788, -0.197, -0.2163, -0.2368, -0.2586, -0.2819, -0.3063, -0.3319, -0.359, -0.388, -0.4183, -0.4501, -0.4836, -0.5564, -0.6369, -0.8236, -1.0489, -1.3188", \
          "0.0508, 0.0381, 0.0301, 0.0197, 0.0047, -0.0056, -0.0178, -0.0317, -0.0484, -0.0681, -0.0915, -0.1188, -0.1512, -0.1693, -0.1885, -0.2088, -0.2305, -0.2539, -0.2784, -0.3042, -0.3314, -0.3607, -0.3913, -0.4234, -0.4573, -0.5311, -0.6128, -0.803, -1.0346, -1.3141", \
          "0.0863, 0.0731, 0.0653, 0.0543, 0.0385, 0.0285, 0.0165, 0.0024, -0.0144, -0.0341, -0.0575, -0.0847, -0.1169, -0.135, -0.1542, -0.1746, -0.1963, -0.2197, -0.2443, -0.2701, -0.2974, -0.3269, -0.3577, -0.3901, -0.4242, -0.499, -0.5818, -0.7752, -1.0123, -1.3003", \
          "0.1292, 0.1153, 0.1081, 0.0961, 0.0801, 0.0701, 0.0581, 0.0439, 0.0269, 0.0073, -0.016, -0.0434, -0.0758, -0.0938, -0.1129, -0.1332, -0.1548, -0.1784, -0.203, -0.229, -0.2565, -0.2861, -0.3171, -0.3496, -0.384, -0.4594, -0.5429, -0.7392, -0.9808, -1.276", \
          "0.1805, 0.167, 0.159, 0.1476, 0.1315, 0.1211, 0.1087, 0.0943, 0.0772, 0.0573, 0.0337, 0.0064, -0.026, -0.0429, -0.0619, -0.0831, -0.1046, -0.1281, -0.1527, -0.1787, -0.2062, -0.236, -0.2672, -0.3, -0.3346, -0.4103, -0.4944, -0.6932, -0.9387, -1.2395", \
          "0.2403, 0.2266, 0.2192, 0.2074, 0.1911, 0.1806, 0.1681, 0.1536, 0.1364, 0.1165, 0.0929, 0.0657, 0.0335, 0.0155, -0.0036, -0.0238, -0.0454, -0.069, -0.0939, -0.1201, -0.1478, -0.1776, -0.2088, -0.2416, -0.2762, -0.3524, -0.437, -0.6375, -0.8862, -1.1924", \
          "0.3087, 0.2952, 0.2876, 0.2762, 0.2601, 0.2498, 0.2376, 0.2233, 0.2062, 0.1859, 0.1619, 0.1347, 0.1025, 0.0845, 0.0654, 0.0451, 0.0234, -0.0002, -0.025, -0.0513, -0.0791, -0.109, -0.1402, -0.1731, -0.2079, -0.2843, -0.3693, -0.571, -0.823, -1.133", \
          "0.3857, 0.3725, 0.365, 0.3529, 0.337, 0.3271, 0.3154, 0.3, 0.2838, 0.2628, 0.24, 0.2118, 0.1806, 0.1626, 0.1435, 0.1242, 0.1015, 0.079, 0.0542, 0.027, -0.0008, -0.0307, -0.0619, -0.0949, -0.1298, -0.2064, -0.2918, -0.4948, -0.7483, -1.0618", \
          "0.4267, 0.4136, 0.4059, 0.3941, 0.3792, 0.3682, 0.3564, 0.342, 0.3249, 0.305, 0.2813, 0.2543, 0.2222, 0.2053, 0.1862, 0.166, 0.1445, 0.1211, 0.0964, 0.0702, 0.0414, 0.0126, -0.0188, -0.0518, -0.0877, -0.1642, -0.2497, -0.452, -0.7063, -1.0223", \
          "0.4693, 0.4565, 0.4488, 0.4374, 0.4211, 0.4113, 0.3992, 0.3849, 0.3678, 0.348, 0.3247, 0.2976, 0.2657, 0.2489, 0.23, 0.2099, 0.1884, 0.1652, 0.1405, 0.1145, 0.0857, 0.0559, 0.0252, -0.0075, -0.0431, -0.1195, -0.2054, -0.4089, -0.6633, -0.9803", \
          "0.5128, 0.5002, 0.4924, 0.481, 0.4651, 0.4549, 0.4429, 0.4286, 0.4117, 0.3919, 0.3687, 0.3419, 0.3107, 0.2933, 0.2747, 0.2547, 0.2333, 0.2103, 0.1857, 0.1594, 0.1314, 0.1019, 0.0706, 0.0376, 0.0026, -0.0738, -0.1595, -0.3628, -0.6183, -0.9366", \
          "0.5564, 0.5442, 0.5362, 0.5249, 0.509, 0.4987, 0.4865, 0.4724, 0.4557, 0.4362, 0.413, 0.3866, 0.3553, 0.3378, 0.3192, 0.2995, 0.2784, 0.2555, 0.2312, 0.2053, 0.1777, 0.148, 0.1167, 0.0837, 0.0486, -0.0274, -0.1128, -0.3163, -0.5723, -0.8918" \
        );
      }
    }
  }
  pin ("Q") {
    direction : "output";
    max_capacitance : 0.346384;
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
          "0.0005, 0.00148731, 0.00442418, 0.0131603, 0.0391467, 0.116447, 0.346384" \
        );
        values ( \
          "0.4687885, 0.4821005, 0.5169221, 0.6113526, 0.8840083, 1.691431, 4.093411", \
          "0.4762088, 0.4895253, 0.5243527, 0.6187851, 0.8914362, 1.698851, 4.100827", \
          "0.4974105, 0.5107267, 0.5455539, 0.6399873, 0.9126411, 1.720059, 4.122038", \
          "0.5579925, 0.5713046, 0.6061266, 0.7005596, 0.9732184, 1.780634, 4.182559", \
          "0.6970688, 0.7103704, 0.7451812, 0.839622, 1.112316, 1.919772, 4.321656", \
          "0.9372255, 0.9505336, 0.9853546, 1.079809, 1.352524, 2.160023, 4.562011", \
          "1.31265, 1.326011, 1.360913, 1.455469, 1.728305, 2.535942, 4.938002" \
        );
      }
      cell_fall ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
        );
        index_2 ( \
          "0.0005, 0.00148731, 0.00442418, 0.0131603, 0.0391467, 0.116447, 0.346384" \
        );
        values ( \
          "0.508636, 0.5192919, 0.5423224, 0.5968292, 0.7406551, 1.157968, 2.40194", \
          "0.5160526, 0.5267091, 0.549741, 0.6042505, 0.7480807, 1.165393, 2.409334", \
          "0.5370921, 0.547746, 0.5707747, 0.6252821, 0.7691142, 1.186428, 2.430352", \
          "0.5967452, 0.6073959, 0.6304213, 0.6849284, 0.828768, 1.24609, 2.489982", \
          "0.7317986, 0.7424426, 0.7654608, 0.8199664, 0.9638191, 1.381153, 2.624975", \
          "0.9619771, 0.9726234, 0.9956449, 1.050154, 1.194005, 1.611319, 2.855054", \
          "1.306173, 1.316823, 1.339855, 1.394392, 1.538304, 1.955671, 3.199275" \
        );
      }
      rise_transition ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
        );
        index_2 ( \
          "0.0005, 0.00148731, 0.00442418, 0.0131603, 0.0391467, 0.116447, 0.346384" \
        );
        values ( \
          "0.04180033, 0.05534628, 0.09634132, 0.2226082, 0.6073752, 1.759558, 5.187106", \
          "0.04182005, 0.05534497, 0.09633605, 0.2225967, 0.6073018, 1.759477, 5.187704", \
          "0.0418129, 0.05534, 0.09638231, 0.222705, 0.6073461, 1.759344, 5.187755", \
          "0.04181832, 0.05534883, 0.09637374, 0.2226706, 0.6073201, 1.759296, 5.187262", \
          "0.04184119, 0.0553687, 0.09636957, 0.2226418, 0.6073396, 1.759477, 5.187648", \
          "0.04198442, 0.05549212, 0.09645468, 0.2226635, 0.6072679, 1.759252, 5.187123", \
          "0.04260094, 0.05600148, 0.09678194, 0.2227464, 0.6071708, 1.759401, 5.189095" \
        );
      }
      fall_transition ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
        );
        index_2 ( \
          "0.0005, 0.00148731, 0.00442418, 0.0131603, 0.0391467, 0.116447, 0.346384" \
        );
        values ( \
          "0.03168811, 0.03913986, 0.05949936, 0.1192101, 0.3029548, 0.8659463, 2.550148", \
          "0.03169972, 0.03912437, 0.05947934, 0.1192464, 0.303072, 0.8659964, 2.549979", \
          "0.03168912, 0.03913949, 0.05950538, 0.1192387, 0.3030075, 0.8659595, 2.549973", \
          "0.03169909, 0.03914722, 0.05950266, 0.1192104, 0.3029531, 0.8659442, 2.550176", \
          "0.03169154, 0.03913467, 0.05949933, 0.1192479, 0.3030408, 0.8659861, 2.549978", \
          "0.03173029, 0.03917281, 0.05953054, 0.1192591, 0.303025, 0.8659707, 2.550024", \
          "0.03179132, 0.03923796, 0.05958951, 0.1192891, 0.3030215, 0.8660126, 2.550277" \
        );
      }
    }
  }
}
