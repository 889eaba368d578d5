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
      rise_constraint ("nuance_constraint_15x11") {
        index_1 ( \
          "0.01, 0.03976354, 0.1581139, 0.2232756, 0.3152917, 0.4452293, 0.6287167, 0.8878227, 1.253711, 1.770389, 2.5, 2.973018, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.03976354, 0.1581139, 0.3152917, 0.4452293, 0.6287167, 0.8878227, 1.253711, 1.770389, 2.5, 5" \
        );
        values ( \
          "0.158, 0.1703, 0.2164, 0.2702, 0.3104, 0.3595, 0.4182, 0.4883, 0.5698, 0.6618, 0.862", \
          "0.1441, 0.1566, 0.2025, 0.2563, 0.2965, 0.3456, 0.4048, 0.4756, 0.5563, 0.6485, 0.8485", \
          "0.0984, 0.1107, 0.1569, 0.2102, 0.2499, 0.2984, 0.3567, 0.4262, 0.5069, 0.5978, 0.7951", \
          "0.0802, 0.0928, 0.1396, 0.193, 0.2319, 0.2792, 0.3365, 0.4045, 0.484, 0.5731, 0.7694", \
          "0.0603, 0.0726, 0.1199, 0.1732, 0.2115, 0.2582, 0.3142, 0.3805, 0.4582, 0.5459, 0.7387", \
          "0.0387, 0.0511, 0.0985, 0.1515, 0.1892, 0.2349, 0.2894, 0.3547, 0.4299, 0.5159, 0.7045", \
          "0.0145, 0.027, 0.0737, 0.1269, 0.1642, 0.2095, 0.2634, 0.3265, 0.4003, 0.4841, 0.6675", \
          "-0.012, 0.0004, 0.0469, 0.0992, 0.1363, 0.1816, 0.2343, 0.2967, 0.3682, 0.4498, 0.6284", \
          "-0.0423, -0.0298, 0.0167, 0.0686, 0.1054, 0.1504, 0.203, 0.2636, 0.3339, 0.4134, 0.5873", \
          "-0.074, -0.0618, -0.0168, 0.0346, 0.0713, 0.1165, 0.1684, 0.2289, 0.297, 0.375, 0.5445", \
          "-0.1078, -0.0952, -0.0513, -0.0003, 0.0358, 0.0805, 0.1329, 0.1925, 0.2603, 0.3363, 0.5005", \
          "-0.1236, -0.112, -0.0686, -0.0188, 0.0185, 0.0627, 0.115, 0.1743, 0.2418, 0.3168, 0.4798", \
          "-0.1402, -0.1286, -0.085, -0.0355, 0.0004, 0.0453, 0.0975, 0.1572, 0.2238, 0.2974, 0.4583", \
          "-0.155, -0.1434, -0.1006, -0.0524, -0.0165, 0.0288, 0.0806, 0.1403, 0.2065, 0.2797, 0.4384", \
          "-0.1695, -0.157, -0.1153, -0.0666, -0.0317, 0.0126, 0.0649, 0.1239, 0.1901, 0.263, 0.4185" \
        );
      }
      fall_constraint ("nuance_constraint_15x11") {
        index_1 ( \
          "0.01, 0.03976354, 0.1581139, 0.2232756, 0.3152917, 0.4452293, 0.6287167, 0.8878227, 1.253711, 1.770389, 2.5, 2.973018, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.03976354, 0.1581139, 0.3152917, 0.4452293, 0.6287167, 0.8878227, 1.253711, 1.770389, 2.5, 5" \
        );
        values ( \
          "0.2076, 0.2196, 0.2755, 0.3526, 0.4161, 0.5034, 0.621, 0.7733, 0.9623, 1.1956, 1.838", \
          "0.1926, 0.2048, 0.2606, 0.3377, 0.4012, 0.4884, 0.6069, 0.7599, 0.949, 1.1827, 1.8255", \
          "0.143, 0.1551, 0.2111, 0.2886, 0.3524, 0.44, 0.5569, 0.708, 0.897, 1.1303, 1.7746", \
          "0.1198, 0.1318, 0.1872, 0.2644, 0.3281, 0.4156, 0.5317, 0.6828, 0.87, 1.1032, 1.7473", \
          "0.0893, 0.1013, 0.156, 0.2328, 0.2963, 0.3834, 0.4986, 0.6486, 0.835, 1.0675, 1.7111", \
          "0.052, 0.0639, 0.1189, 0.1953, 0.258, 0.3439, 0.4579, 0.6072, 0.7928, 1.0241, 1.6671", \
          "0.0069, 0.0187, 0.074, 0.1495, 0.2113, 0.2959, 0.4094, 0.5572, 0.7419, 0.9725, 1.6143", \
          "-0.0476, -0.0353, 0.0201, 0.0954, 0.1567, 0.2406, 0.3517, 0.4985, 0.6823, 0.9118, 1.5527", \
          "-0.112, -0.0999, -0.0436, 0.0314, 0.0932, 0.1752, 0.2852, 0.4305, 0.6129, 0.8411, 1.4804", \
          "-0.1869, -0.1734, -0.1169, -0.0417, 0.019, 0.0993, 0.2085, 0.3521, 0.533, 0.7597, 1.3971", \
          "-0.2701, -0.2572, -0.2003, -0.125, -0.0656, 0.0149, 0.1222, 0.2643, 0.4431, 0.6684, 1.3034", \
          "-0.3143, -0.3018, -0.2453, -0.171, -0.1105, -0.0309, 0.0757, 0.2169, 0.3953, 0.6188, 1.2528", \
          "-0.3604, -0.3479, -0.2915, -0.2173, -0.1582, -0.0784, 0.0275, 0.1678, 0.3449, 0.5679, 1.2", \
          "-0.4076, -0.3951, -0.3395, -0.2652, -0.2063, -0.1271, -0.0218, 0.1174, 0.2932, 0.5157, 1.1455", \
          "-0.4554, -0.4427, -0.3869, -0.3126, -0.2542, -0.176, -0.0717, 0.0666, 0.2416, 0.4627, 1.0901" \
        );
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : "hold_rising";
      rise_constraint ("nuance_constraint_14x12") {
        index_1 ( \
          "0.01, 0.03976354, 0.1581139, 0.3152917, 0.4452293, 0.6287167, 0.8878227, 1.253711, 1.770389, 2.5, 2.973018, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.03976354, 0.1581139, 0.3152917, 0.6287167, 0.7471205, 0.8878227, 1.253711, 1.489818, 1.770389, 2.5, 5" \
        );
        values ( \
          "-0.0871, -0.0999, -0.1467, -0.1988, -0.2788, -0.3036, -0.3308, -0.391, -0.4241, -0.4589, -0.5318, -0.6704", \
          "-0.0753, -0.088, -0.1338, -0.1873, -0.2671, -0.2918, -0.3188, -0.3791, -0.4122, -0.4469, -0.5196, -0.6582", \
          "-0.0413, -0.0542, -0.1017, -0.1531, -0.2319, -0.2558, -0.2819, -0.3407, -0.3735, -0.4079, -0.4793, -0.62", \
          "-0.0118, -0.0248, -0.0718, -0.1238, -0.2009, -0.2242, -0.2495, -0.3068, -0.3387, -0.372, -0.4434, -0.5847", \
          "0.0072, -0.0059, -0.0526, -0.1043, -0.1809, -0.2043, -0.2296, -0.2863, -0.3179, -0.3509, -0.4216, -0.5625", \
          "0.0292, 0.0159, -0.0303, -0.0816, -0.1577, -0.1812, -0.2066, -0.2625, -0.2938, -0.3264, -0.3964, -0.5375", \
          "0.0537, 0.0422, -0.0036, -0.0559, -0.1326, -0.1549, -0.181, -0.236, -0.267, -0.2993, -0.3684, -0.5092", \
          "0.0823, 0.0706, 0.0254, -0.0256, -0.1029, -0.1263, -0.1514, -0.2074, -0.2377, -0.2691, -0.3386, -0.4785", \
          "0.1124, 0.1004, 0.0564, 0.0059, -0.0719, -0.0951, -0.1197, -0.1753, -0.2057, -0.2373, -0.3053, -0.4449", \
          "0.1434, 0.132, 0.0886, 0.039, -0.039, -0.0626, -0.0873, -0.1431, -0.1736, -0.2051, -0.2728, -0.4114", \
          "0.1594, 0.1468, 0.1045, 0.0561, -0.0229, -0.0467, -0.0714, -0.1274, -0.1579, -0.1895, -0.2578, -0.3951", \
          "0.1735, 0.1613, 0.1197, 0.0708, -0.0071, -0.0315, -0.0567, -0.1128, -0.1433, -0.1749, -0.2428, -0.3805", \
          "0.186, 0.1743, 0.1323, 0.0852, 0.0072, -0.0174, -0.0426, -0.0998, -0.1296, -0.1625, -0.2292, -0.3663", \
          "0.1974, 0.1853, 0.1445, 0.0967, 0.0194, -0.0055, -0.0307, -0.0883, -0.1193, -0.1514, -0.2188, -0.3551" \
        );
      }
      fall_constraint ("nuance_constraint_14x12") {
        index_1 ( \
          "0.01, 0.03976354, 0.1581139, 0.3152917, 0.4452293, 0.6287167, 0.8878227, 1.253711, 1.770389, 2.5, 2.973018, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.03976354, 0.1581139, 0.3152917, 0.6287167, 0.7471205, 0.8878227, 1.253711, 1.489818, 1.770389, 2.5, 5" \
        );
        values ( \
          "-0.0479, -0.0599, -0.1158, -0.1903, -0.3282, -0.3734, -0.4245, -0.5434, -0.6117, -0.6859, -0.852, -1.2846", \
          "-0.0367, -0.0491, -0.1042, -0.1787, -0.3165, -0.3618, -0.4131, -0.5324, -0.601, -0.6756, -0.8427, -1.2771", \
          "0.0044, -0.0074, -0.0612, -0.1352, -0.2721, -0.3194, -0.3709, -0.4924, -0.5631, -0.6402, -0.8158, -1.2652", \
          "0.0566, 0.0443, -0.0109, -0.0835, -0.2203, -0.2668, -0.3194, -0.4429, -0.5155, -0.595, -0.7795, -1.2615", \
          "0.0935, 0.0809, 0.0248, -0.0478, -0.1838, -0.2316, -0.2834, -0.4075, -0.4804, -0.5612, -0.7493, -1.2505", \
          "0.1377, 0.1248, 0.0679, -0.0043, -0.1405, -0.1872, -0.24, -0.3647, -0.4374, -0.5194, -0.71, -1.2256", \
          "0.1905, 0.1774, 0.1202, 0.047, -0.0884, -0.135, -0.1878, -0.3127, -0.3869, -0.4686, -0.6612, -1.1872", \
          "0.2518, 0.2388, 0.1818, 0.1082, -0.0275, -0.0741, -0.1268, -0.2517, -0.3259, -0.4078, -0.6021, -1.1366", \
          "0.3219, 0.3088, 0.252, 0.1786, 0.0433, -0.0033, -0.0561, -0.1811, -0.2554, -0.3376, -0.5325, -1.0739", \
          "0.4008, 0.3877, 0.3314, 0.2583, 0.1239, 0.0769, 0.0238, -0.101, -0.1753, -0.2579, -0.4534, -0.9997", \
          "0.4425, 0.43, 0.3733, 0.3005, 0.1667, 0.1199, 0.0671, -0.0576, -0.1317, -0.2144, -0.4109, -0.959", \
          "0.486, 0.4736, 0.4175, 0.3437, 0.2111, 0.1647, 0.1122, -0.0126, -0.0866, -0.1693, -0.3659, -0.9157", \
          "0.5305, 0.5182, 0.4615, 0.3882, 0.2566, 0.2102, 0.1579, 0.0336, -0.0399, -0.1225, -0.319, -0.8706", \
          "0.5754, 0.5633, 0.506, 0.434, 0.3023, 0.2561, 0.204, 0.0803, 0.0071, -0.0755, -0.2714, -0.8243" \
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
      timing_type : "recovery_rising";
      rise_constraint ("nuance_constraint_9x11") {
        index_1 ( \
          "0.01, 0.1581139, 0.6287167, 1.253711, 2.5, 2.973018, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.1581139, 0.3152917, 0.6287167, 0.8878227, 1.253711, 2.5, 2.973018, 3.535534, 4.204482, 5" \
        );
        values ( \
          "-0.3653, -0.3163, -0.2742, -0.1595, -0.0438, 0.125, 0.728, 0.9587, 1.2338, 1.5617, 1.9522", \
          "-0.4319, -0.3834, -0.3411, -0.2311, -0.1192, 0.0443, 0.6288, 0.8528, 1.1203, 1.4377, 1.8163", \
          "-0.6143, -0.5688, -0.5271, -0.4222, -0.3193, -0.1681, 0.374, 0.5818, 0.8304, 1.1275, 1.4797", \
          "-0.7738, -0.7316, -0.6896, -0.5879, -0.4922, -0.3472, 0.1637, 0.3607, 0.5959, 0.8761, 1.2087", \
          "-0.9922, -0.9536, -0.9127, -0.8138, -0.7256, -0.5881, -0.1126, 0.0726, 0.2914, 0.5535, 0.8656", \
          "-1.0576, -1.0201, -0.9793, -0.881, -0.7948, -0.6598, -0.1921, -0.0114, 0.2041, 0.4608, 0.7667", \
          "-1.1273, -1.0905, -1.0502, -0.9528, -0.8677, -0.7357, -0.2772, -0.0989, 0.1126, 0.3648, 0.6642", \
          "-1.201, -1.165, -1.1249, -1.0277, -0.9447, -0.8157, -0.3651, -0.1913, 0.016, 0.2628, 0.5563", \
          "-1.2785, -1.243, -1.2031, -1.1066, -1.0246, -0.8991, -0.4572, -0.2872, -0.0845, 0.1582, 0.445" \
        );
      }
    }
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
      cell_fall ("nuance_delay_8x8") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.057372, 1.77477, 5" \
        );
        index_2 ( \
          "0.0005, 0.00182605, 0.00666891, 0.0243555, 0.0889487, 0.169985, 0.324849, 1.18638" \
        );
        values ( \
          "0.4778213, 0.4872331, 0.5178418, 0.5964871, 0.7511252, 0.8857501, 1.113259, 2.309884", \
          "0.4857495, 0.4951242, 0.5257411, 0.6044924, 0.7591334, 0.8936206, 1.120932, 2.317667", \
          "0.509605, 0.5189321, 0.5495533, 0.6284225, 0.7830558, 0.9173747, 1.144453, 2.341402", \
          "0.5789443, 0.5880888, 0.6186743, 0.6978417, 0.8523061, 0.9859823, 1.212205, 2.40983", \
          "0.7809548, 0.7894263, 0.8197552, 0.8996371, 1.053051, 1.184227, 1.407114, 2.605328", \
          "1.000308, 1.008281, 1.037918, 1.116852, 1.268292, 1.397873, 1.619111, 2.818836", \
          "1.352461, 1.361049, 1.389599, 1.463955, 1.612873, 1.744908, 1.970356, 3.16679", \
          "2.428375, 2.440094, 2.486632, 2.607332, 2.80346, 2.942054, 3.162472, 4.358871" \
        );
      }
      fall_transition ("nuance_delay_8x8") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.057372, 1.77477, 5" \
        );
        index_2 ( \
          "0.0005, 0.00182605, 0.00666891, 0.0243555, 0.0889487, 0.169985, 0.324849, 1.18638" \
        );
        values ( \
          "0.1021076, 0.1100239, 0.1273027, 0.168531, 0.2816591, 0.4125026, 0.6676995, 2.291489", \
          "0.1022234, 0.1101416, 0.1274117, 0.1685814, 0.2814802, 0.4120908, 0.6670234, 2.291862", \
          "0.1023834, 0.1103124, 0.1275828, 0.1686833, 0.281252, 0.4115089, 0.6660258, 2.292374", \
          "0.1029125, 0.1108717, 0.1281314, 0.1689783, 0.2804078, 0.4094684, 0.6626186, 2.29465", \
          "0.1080608, 0.1100739, 0.1280846, 0.1740075, 0.2752473, 0.4002392, 0.6601323, 2.289291", \
          "0.1061647, 0.1140056, 0.1305834, 0.1688055, 0.2739767, 0.4010916, 0.6589859, 2.295944", \
          "0.1255404, 0.126285, 0.1412964, 0.1821929, 0.2783951, 0.4015188, 0.6604148, 2.295217", \
          "0.2100185, 0.2090596, 0.2328961, 0.2857289, 0.3519452, 0.4387034, 0.6572288, 2.311686" \
        );
      }
    }
  }
}
