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
      rise_constraint ("nuance_constraint_15x11") {
        index_1 ( \
          "0.01, 0.03976354, 0.1581139, 0.2232756, 0.3152917, 0.4452293, 0.6287167, 0.8878227, 1.253711, 1.770389, 2.5, 2.973018, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.03976354, 0.1581139, 0.3152917, 0.4452293, 0.6287167, 0.8878227, 1.253711, 1.770389, 2.5, 5" \
        );
        values ( \
          "0.1524, 0.1648, 0.2103, 0.2634, 0.3027, 0.3499, 0.4075, 0.4754, 0.5542, 0.6423, 0.8314", \
          "0.1381, 0.1505, 0.196, 0.2493, 0.2887, 0.3361, 0.3935, 0.4616, 0.5404, 0.6285, 0.8171", \
          "0.092, 0.1044, 0.1496, 0.2022, 0.241, 0.2876, 0.3442, 0.4103, 0.4886, 0.5748, 0.7608", \
          "0.0743, 0.0868, 0.1329, 0.1851, 0.223, 0.2683, 0.3232, 0.3882, 0.4651, 0.5502, 0.7334", \
          "0.0548, 0.0671, 0.1135, 0.1655, 0.2024, 0.2462, 0.3002, 0.3639, 0.438, 0.5211, 0.7007", \
          "0.0338, 0.046, 0.0925, 0.1443, 0.1797, 0.2238, 0.2758, 0.3376, 0.4098, 0.4903, 0.6648", \
          "0.0104, 0.0225, 0.0685, 0.1196, 0.1556, 0.1984, 0.2489, 0.3095, 0.3792, 0.4574, 0.6257", \
          "-0.0163, -0.004, 0.0414, 0.0922, 0.1279, 0.1702, 0.2202, 0.2785, 0.3466, 0.4226, 0.5856", \
          "-0.0464, -0.0335, 0.0113, 0.0614, 0.0968, 0.1387, 0.1875, 0.2453, 0.3111, 0.3847, 0.5426", \
          "-0.0782, -0.0661, -0.0221, 0.0271, 0.0624, 0.1043, 0.1529, 0.2088, 0.2729, 0.3448, 0.4973", \
          "-0.1117, -0.1001, -0.0571, -0.0082, 0.0265, 0.0677, 0.1163, 0.1712, 0.2339, 0.3032, 0.4502", \
          "-0.1299, -0.1173, -0.0752, -0.0268, 0.0074, 0.0482, 0.0967, 0.1516, 0.2136, 0.2816, 0.4255", \
          "-0.147, -0.1354, -0.0934, -0.0452, -0.0121, 0.0296, 0.0773, 0.1317, 0.193, 0.2598, 0.4012", \
          "-0.1644, -0.1528, -0.1114, -0.0639, -0.0303, 0.0097, 0.0577, 0.1119, 0.1722, 0.2382, 0.3756", \
          "-0.1796, -0.1681, -0.1269, -0.0808, -0.0472, -0.0069, 0.0405, 0.094, 0.154, 0.2189, 0.3509" \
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
          "0.2175, 0.2299, 0.286, 0.3631, 0.4265, 0.5135, 0.63, 0.7815, 0.9692, 1.2007, 1.8332", \
          "0.2026, 0.2151, 0.2712, 0.3485, 0.412, 0.4991, 0.616, 0.7685, 0.9559, 1.1876, 1.82", \
          "0.1498, 0.1621, 0.2186, 0.2961, 0.3598, 0.4471, 0.5637, 0.7153, 0.9032, 1.1356, 1.7703", \
          "0.1251, 0.1373, 0.1932, 0.2706, 0.3343, 0.4217, 0.5376, 0.6884, 0.8756, 1.1078, 1.7444", \
          "0.0931, 0.1054, 0.1607, 0.2378, 0.3014, 0.3887, 0.5037, 0.6538, 0.8399, 1.072, 1.7099", \
          "0.0542, 0.0665, 0.1222, 0.1991, 0.2619, 0.348, 0.4622, 0.6116, 0.7973, 1.0283, 1.6674", \
          "0.0072, 0.0195, 0.0754, 0.1517, 0.2141, 0.2995, 0.4127, 0.5609, 0.7456, 0.9765, 1.6164", \
          "-0.0489, -0.0366, 0.0205, 0.0957, 0.1586, 0.2423, 0.3538, 0.5018, 0.6855, 0.9153, 1.5552", \
          "-0.1155, -0.1031, -0.0452, 0.0308, 0.092, 0.1755, 0.2861, 0.432, 0.6152, 0.844, 1.4832", \
          "-0.1922, -0.1798, -0.1214, -0.045, 0.0156, 0.098, 0.2079, 0.3524, 0.5342, 0.7617, 1.3999", \
          "-0.2776, -0.265, -0.2072, -0.1306, -0.0703, 0.0116, 0.12, 0.2632, 0.4428, 0.6696, 1.3061", \
          "-0.3236, -0.3108, -0.2531, -0.1768, -0.116, -0.0361, 0.0725, 0.215, 0.3943, 0.6198, 1.2551", \
          "-0.3708, -0.3579, -0.301, -0.2243, -0.1645, -0.0837, 0.0234, 0.165, 0.3428, 0.567, 1.2018", \
          "-0.4186, -0.4059, -0.3487, -0.2733, -0.2138, -0.1335, -0.0269, 0.1134, 0.2905, 0.5144, 1.1466", \
          "-0.4664, -0.4542, -0.3973, -0.3218, -0.2627, -0.1833, -0.0777, 0.062, 0.2382, 0.4606, 1.0905" \
        );
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : "hold_rising";
      rise_constraint ("nuance_constraint_13x11") {
        index_1 ( \
          "0.01, 0.03976354, 0.1581139, 0.3152917, 0.6287167, 0.8878227, 1.253711, 1.770389, 2.5, 2.973018, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.03976354, 0.1581139, 0.3152917, 0.6287167, 0.8878227, 1.253711, 1.489818, 1.770389, 2.5, 5" \
        );
        values ( \
          "-0.0723, -0.0843, -0.131, -0.1812, -0.2566, -0.3045, -0.3595, -0.3886, -0.42, -0.4826, -0.593", \
          "-0.0604, -0.0731, -0.119, -0.1703, -0.2449, -0.2927, -0.3478, -0.3769, -0.4083, -0.4708, -0.5813", \
          "-0.0282, -0.0405, -0.0875, -0.1368, -0.2105, -0.2569, -0.3101, -0.34, -0.3701, -0.4337, -0.549", \
          "0.0005, -0.0117, -0.058, -0.1079, -0.1791, -0.2251, -0.2774, -0.3069, -0.3366, -0.3999, -0.5178", \
          "0.0399, 0.0279, -0.017, -0.0663, -0.1376, -0.1832, -0.2355, -0.2631, -0.2926, -0.3555, -0.4751", \
          "0.0641, 0.0519, 0.0075, -0.0417, -0.1133, -0.1582, -0.2097, -0.2373, -0.2666, -0.3287, -0.4487", \
          "0.0913, 0.0792, 0.0354, -0.0135, -0.085, -0.1301, -0.1816, -0.209, -0.2381, -0.3004, -0.4201", \
          "0.1195, 0.1076, 0.0648, 0.0167, -0.0555, -0.1002, -0.1514, -0.179, -0.2081, -0.27, -0.389", \
          "0.1488, 0.1366, 0.0948, 0.0475, -0.0255, -0.07, -0.1219, -0.1496, -0.1787, -0.2392, -0.3587", \
          "0.1617, 0.1502, 0.1092, 0.0622, -0.0108, -0.0562, -0.1077, -0.1355, -0.1645, -0.2245, -0.3446", \
          "0.1748, 0.163, 0.1213, 0.0752, 0.0033, -0.0421, -0.0937, -0.1219, -0.1513, -0.2118, -0.3307", \
          "0.1853, 0.174, 0.1329, 0.0871, 0.0149, -0.0303, -0.0827, -0.1107, -0.1397, -0.1998, -0.3186", \
          "0.1946, 0.1828, 0.1421, 0.097, 0.0251, -0.021, -0.0727, -0.1011, -0.1304, -0.191, -0.3099" \
        );
      }
      fall_constraint ("nuance_constraint_13x11") {
        index_1 ( \
          "0.01, 0.03976354, 0.1581139, 0.3152917, 0.6287167, 0.8878227, 1.253711, 1.770389, 2.5, 2.973018, 3.535534, 4.204482, 5" \
        );
        index_2 ( \
          "0.01, 0.03976354, 0.1581139, 0.3152917, 0.6287167, 0.8878227, 1.253711, 1.489818, 1.770389, 2.5, 5" \
        );
        values ( \
          "-0.0492, -0.0613, -0.1177, -0.1932, -0.3318, -0.4291, -0.5497, -0.6191, -0.6954, -0.8683, -1.3181", \
          "-0.0378, -0.0503, -0.1064, -0.182, -0.3208, -0.4185, -0.5396, -0.6092, -0.6858, -0.8602, -1.3129", \
          "0.0013, -0.0106, -0.0652, -0.1397, -0.2792, -0.3792, -0.5026, -0.5746, -0.654, -0.8364, -1.3153", \
          "0.0508, 0.0381, -0.0178, -0.0916, -0.2305, -0.3314, -0.4569, -0.5309, -0.6128, -0.803, -1.3141", \
          "0.1292, 0.1153, 0.0581, -0.016, -0.1548, -0.2565, -0.384, -0.4594, -0.5429, -0.7392, -1.276", \
          "0.1805, 0.167, 0.1087, 0.0337, -0.1046, -0.2062, -0.3346, -0.4103, -0.4944, -0.6932, -1.2395", \
          "0.2403, 0.2266, 0.1681, 0.0924, -0.0454, -0.1478, -0.2764, -0.3525, -0.437, -0.6375, -1.1924", \
          "0.3087, 0.2952, 0.2376, 0.1619, 0.0234, -0.0791, -0.2079, -0.2843, -0.3693, -0.571, -1.133", \
          "0.3857, 0.3725, 0.3154, 0.24, 0.1015, -0.0008, -0.1298, -0.2064, -0.2918, -0.4948, -1.0618", \
          "0.4267, 0.4138, 0.3566, 0.2818, 0.1445, 0.0422, -0.0873, -0.1637, -0.2491, -0.452, -1.0223", \
          "0.4693, 0.4565, 0.3992, 0.3248, 0.1883, 0.0856, -0.043, -0.1195, -0.2051, -0.4089, -0.9803", \
          "0.5128, 0.5002, 0.4429, 0.3689, 0.2332, 0.1314, 0.0028, -0.0738, -0.1597, -0.3628, -0.9366", \
          "0.5564, 0.5442, 0.4865, 0.413, 0.2784, 0.1777, 0.0486, -0.0274, -0.1128, -0.3163, -0.8918" \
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
