/* written by: python -m nuance liberty --view extracted --corner tt_025C_1v80 */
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
    capacitance : 0.002071083;
    rise_capacitance : 0.002071028;
    fall_capacitance : 0.002071139;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
    timing () {
      related_pin : "CLK";
      timing_type : "min_pulse_width";
      rise_constraint ("nuance_pulse_5") {
        index_1 ( \
          "0.01, 0.07071068, 0.5, 0.8660254, 1.5" \
        );
        values ( \
          "0.1861, 0.189, 0.2906, 0.3339, 0.3611" \
        );
      }
      fall_constraint ("nuance_pulse_5") {
        index_1 ( \
          "0.01, 0.07071068, 0.5, 0.8660254, 1.5" \
        );
        values ( \
          "0.2224, 0.2386, 0.5097, 0.6847, 0.9283" \
        );
      }
    }
  }
  pin ("D") {
    direction : "input";
    capacitance : 0.002152622;
    rise_capacitance : 0.002152817;
    fall_capacitance : 0.002152428;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
    timing () {
      related_pin : "CLK";
      timing_type : "setup_rising";
      rise_constraint ("nuance_constraint_11x10") {
        index_1 ( \
          "0.01, 0.02659148, 0.07071068, 0.1153072, 0.1880302, 0.3066188, 0.5, 0.658037, 0.8660254, 1.139754, 1.5" \
        );
        index_2 ( \
          "0.01, 0.02659148, 0.04336244, 0.07071068, 0.1153072, 0.1880302, 0.3066188, 0.5, 0.8660254, 1.5" \
        );
        values ( \
          "0.0728, 0.0787, 0.0845, 0.0939, 0.1079, 0.1281, 0.1541, 0.186, 0.2258, 0.2627", \
          "0.0659, 0.072, 0.0778, 0.0871, 0.1011, 0.1214, 0.1476, 0.1799, 0.2195, 0.2564", \
          "0.05, 0.0563, 0.0621, 0.0715, 0.0855, 0.1057, 0.1317, 0.1636, 0.2023, 0.2388", \
          "0.0385, 0.0448, 0.0504, 0.0601, 0.0742, 0.0939, 0.1189, 0.1488, 0.1873, 0.2228", \
          "0.0256, 0.0318, 0.0377, 0.0474, 0.061, 0.0806, 0.1047, 0.1336, 0.1694, 0.2039", \
          "0.0133, 0.0186, 0.0255, 0.035, 0.048, 0.0671, 0.0902, 0.1185, 0.1525, 0.1839", \
          "0.001, 0.0076, 0.0134, 0.0228, 0.0356, 0.0539, 0.078, 0.1043, 0.1374, 0.167", \
          "-0.0045, 0.0021, 0.0078, 0.0171, 0.0301, 0.0486, 0.0713, 0.098, 0.1303, 0.159", \
          "-0.008, -0.0017, 0.0039, 0.013, 0.0259, 0.0442, 0.0667, 0.093, 0.1249, 0.1524", \
          "-0.0089, -0.0027, 0.0029, 0.0121, 0.0246, 0.0424, 0.0647, 0.0908, 0.1222, 0.1489", \
          "-0.0048, 0.0007, 0.0062, 0.0152, 0.0275, 0.0449, 0.0673, 0.0935, 0.1241, 0.1502" \
        );
      }
      fall_constraint ("nuance_constraint_11x10") {
        index_1 ( \
          "0.01, 0.02659148, 0.07071068, 0.1153072, 0.1880302, 0.3066188, 0.5, 0.658037, 0.8660254, 1.139754, 1.5" \
        );
        index_2 ( \
          "0.01, 0.02659148, 0.04336244, 0.07071068, 0.1153072, 0.1880302, 0.3066188, 0.5, 0.8660254, 1.5" \
        );
        values ( \
          "0.1095, 0.116, 0.1235, 0.1357, 0.1562, 0.1897, 0.2461, 0.3314, 0.4694, 0.6644", \
          "0.1036, 0.1101, 0.1164, 0.1294, 0.1501, 0.184, 0.2392, 0.3252, 0.4632, 0.6581", \
          "0.0895, 0.0961, 0.1034, 0.1153, 0.1361, 0.1702, 0.226, 0.3102, 0.4475, 0.6416", \
          "0.0767, 0.0832, 0.0903, 0.1023, 0.1231, 0.1571, 0.2129, 0.2966, 0.4333, 0.6269", \
          "0.0585, 0.0648, 0.0721, 0.0839, 0.1046, 0.1385, 0.1937, 0.2771, 0.413, 0.606", \
          "0.0356, 0.0421, 0.049, 0.0612, 0.0816, 0.1147, 0.17, 0.2517, 0.3867, 0.5804", \
          "0.0078, 0.0147, 0.022, 0.0339, 0.0545, 0.0882, 0.1419, 0.2227, 0.3566, 0.5493", \
          "-0.0092, -0.0024, 0.0051, 0.0172, 0.0377, 0.0711, 0.1244, 0.2044, 0.338, 0.5301", \
          "-0.0269, -0.0206, -0.0128, -0.0002, 0.0205, 0.0543, 0.1072, 0.1867, 0.3196, 0.5104", \
          "-0.0437, -0.0369, -0.0302, -0.0168, 0.0038, 0.0376, 0.0903, 0.1693, 0.3011, 0.4913", \
          "-0.0587, -0.0518, -0.044, -0.0314, -0.0108, 0.0229, 0.0752, 0.1535, 0.2847, 0.4738" \
        );
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : "hold_rising";
      rise_constraint ("nuance_constraint_13x10") {
        index_1 ( \
          "0.01, 0.02659148, 0.07071068, 0.1880302, 0.3066188, 0.5, 0.5736013, 0.658037, 0.7549018, 0.8660254, 0.9935067, 1.139754, 1.5" \
        );
        index_2 ( \
          "0.01, 0.02659148, 0.04336244, 0.07071068, 0.1153072, 0.1880302, 0.3066188, 0.5, 0.8660254, 1.5" \
        );
        values ( \
          "-0.0375, -0.0435, -0.0494, -0.0589, -0.0726, -0.091, -0.1133, -0.1392, -0.1682, -0.1899", \
          "-0.0323, -0.038, -0.0439, -0.0533, -0.067, -0.0853, -0.1084, -0.1331, -0.1627, -0.1837", \
          "-0.0203, -0.0263, -0.0325, -0.0423, -0.0556, -0.0733, -0.0949, -0.1197, -0.149, -0.1696", \
          "-0.0016, -0.0074, -0.0133, -0.0226, -0.036, -0.0537, -0.0749, -0.099, -0.1266, -0.1464", \
          "0.0102, 0.0035, -0.0027, -0.0116, -0.0249, -0.0426, -0.0631, -0.0867, -0.1141, -0.1342", \
          "0.0203, 0.0147, 0.0088, 0, -0.0133, -0.0308, -0.0517, -0.0754, -0.1021, -0.1219", \
          "0.0235, 0.0171, 0.0115, 0.0022, -0.0102, -0.028, -0.049, -0.0725, -0.0984, -0.1183", \
          "0.0251, 0.02, 0.0138, 0.0049, -0.008, -0.0248, -0.0456, -0.0691, -0.0963, -0.1163", \
          "0.0268, 0.0212, 0.0156, 0.0075, -0.0057, -0.0228, -0.0442, -0.0673, -0.0939, -0.1133", \
          "0.0287, 0.0224, 0.0175, 0.0083, -0.0035, -0.0209, -0.042, -0.0659, -0.0923, -0.112", \
          "0.029, 0.0237, 0.0174, 0.0089, -0.0032, -0.0203, -0.0416, -0.0653, -0.091, -0.1114", \
          "0.0293, 0.023, 0.0172, 0.0096, -0.0033, -0.0197, -0.0408, -0.0646, -0.0918, -0.1108", \
          "0.0249, 0.0193, 0.0131, 0.0055, -0.0072, -0.0232, -0.0443, -0.0682, -0.0952, -0.1147" \
        );
      }
      fall_constraint ("nuance_constraint_13x10") {
        index_1 ( \
          "0.01, 0.02659148, 0.07071068, 0.1880302, 0.3066188, 0.5, 0.5736013, 0.658037, 0.7549018, 0.8660254, 0.9935067, 1.139754, 1.5" \
        );
        index_2 ( \
          "0.01, 0.02659148, 0.04336244, 0.07071068, 0.1153072, 0.1880302, 0.3066188, 0.5, 0.8660254, 1.5" \
        );
        values ( \
          "-0.0291, -0.0356, -0.0429, -0.0549, -0.0753, -0.1085, -0.1583, -0.2291, -0.3372, -0.4786", \
          "-0.0237, -0.03, -0.0373, -0.0492, -0.0695, -0.1026, -0.1535, -0.2234, -0.3314, -0.474", \
          "-0.0102, -0.0164, -0.0234, -0.035, -0.0551, -0.0878, -0.1379, -0.2093, -0.3187, -0.4652", \
          "0.0221, 0.0154, 0.0081, -0.004, -0.0237, -0.0558, -0.1061, -0.178, -0.2902, -0.4455", \
          "0.0461, 0.0394, 0.0319, 0.0194, -0.0009, -0.0331, -0.0832, -0.1554, -0.2686, -0.4268", \
          "0.0748, 0.0681, 0.0602, 0.0473, 0.027, -0.006, -0.0559, -0.1275, -0.2415, -0.4026", \
          "0.0826, 0.0759, 0.068, 0.0551, 0.0349, 0.0018, -0.0475, -0.1198, -0.2337, -0.3953", \
          "0.0916, 0.0849, 0.0771, 0.0642, 0.0438, 0.0107, -0.0392, -0.111, -0.2247, -0.3869", \
          "0.0994, 0.0927, 0.0848, 0.073, 0.0517, 0.0197, -0.0305, -0.1023, -0.217, -0.3793", \
          "0.1083, 0.1015, 0.0937, 0.081, 0.0608, 0.0278, -0.0222, -0.0944, -0.2081, -0.3706", \
          "0.1165, 0.1097, 0.1021, 0.0896, 0.0685, 0.0366, -0.0135, -0.0854, -0.1994, -0.3622", \
          "0.1238, 0.117, 0.1095, 0.0973, 0.0762, 0.0446, -0.0052, -0.0772, -0.1916, -0.3547", \
          "0.1368, 0.1301, 0.1227, 0.1106, 0.0907, 0.0583, 0.0091, -0.0624, -0.1766, -0.3399" \
        );
      }
    }
  }
  pin ("RESET_B") {
    direction : "input";
    capacitance : 0.003764036;
    rise_capacitance : 0.00376395;
    fall_capacitance : 0.003764122;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
    timing () {
      related_pin : "CLK";
      timing_type : "recovery_rising";
      rise_constraint ("nuance_constraint_14x12") {
        index_1 ( \
          "0.01, 0.02659148, 0.07071068, 0.1153072, 0.1880302, 0.2401116, 0.3066188, 0.3915474, 0.5, 0.658037, 0.8660254, 1.139754, 1.307528, 1.5" \
        );
        index_2 ( \
          "0.01, 0.5, 0.5736013, 0.658037, 0.7549018, 0.8660254, 0.9275786, 0.9935067, 1.064121, 1.139754, 1.307528, 1.5" \
        );
        values ( \
          "-0.2065, -0.055, -0.0267, 0.0079, 0.0477, 0.0934, 0.1192, 0.1469, 0.1765, 0.2082, 0.2793, 0.3609", \
          "-0.2132, -0.0619, -0.0344, -0.0007, 0.0392, 0.085, 0.1106, 0.138, 0.1673, 0.1987, 0.2696, 0.3509", \
          "-0.2313, -0.0821, -0.0544, -0.0206, 0.0182, 0.0628, 0.0881, 0.1152, 0.1442, 0.1753, 0.2444, 0.3237", \
          "-0.2491, -0.1018, -0.0745, -0.0423, -0.0038, 0.041, 0.065, 0.0919, 0.1202, 0.1519, 0.2197, 0.2983", \
          "-0.2753, -0.1309, -0.1033, -0.072, -0.0345, 0.0085, 0.0329, 0.059, 0.0869, 0.1168, 0.1835, 0.2601", \
          "-0.2909, -0.1481, -0.1213, -0.09, -0.054, -0.011, 0.0136, 0.0393, 0.0669, 0.0964, 0.1623, 0.2379", \
          "-0.3088, -0.1667, -0.141, -0.1102, -0.0739, -0.0318, -0.0081, 0.0174, 0.0445, 0.0736, 0.1388, 0.2133", \
          "-0.327, -0.1875, -0.1618, -0.1308, -0.0958, -0.0545, -0.0312, -0.0063, 0.0206, 0.0492, 0.1131, 0.1879", \
          "-0.3476, -0.2098, -0.1835, -0.154, -0.1197, -0.0781, -0.0552, -0.0307, -0.0044, 0.0237, 0.0867, 0.1591", \
          "-0.3721, -0.2363, -0.2102, -0.1813, -0.1478, -0.1071, -0.0846, -0.0604, -0.0346, -0.0069, 0.0551, 0.1262", \
          "-0.3978, -0.2647, -0.2384, -0.2095, -0.1767, -0.137, -0.1149, -0.0913, -0.0659, -0.0388, 0.022, 0.0918", \
          "-0.4242, -0.2926, -0.2678, -0.239, -0.2057, -0.1674, -0.1457, -0.1225, -0.0977, -0.0711, -0.0114, 0.0571", \
          "-0.4373, -0.307, -0.2815, -0.2524, -0.2201, -0.1827, -0.1613, -0.1382, -0.1137, -0.0873, -0.0283, 0.0395", \
          "-0.4498, -0.3204, -0.2953, -0.2666, -0.2341, -0.1968, -0.1755, -0.1527, -0.1283, -0.1021, -0.0436, 0.0235" \
        );
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : "removal_rising";
      rise_constraint ("nuance_constraint_3x3") {
        index_1 ( \
          "0.01, 0.5, 1.5" \
        );
        index_2 ( \
          "0.01, 0.5, 1.5" \
        );
        values ( \
          "0.2857, 0.4314, 0.7132", \
          "0.4113, 0.5552, 0.8308", \
          "0.508, 0.6469, 0.915" \
        );
      }
    }
    timing () {
      related_pin : "RESET_B";
      timing_type : "min_pulse_width";
      fall_constraint ("nuance_pulse_3") {
        index_1 ( \
          "0.01, 0.5, 1.5" \
        );
        values ( \
          "0.3449, 0.7581, 1.4138" \
        );
      }
    }
  }
  pin ("Q") {
    direction : "output";
    max_capacitance : 0.551157;
    function : "IQ";
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
    timing () {
      related_pin : "CLK";
      timing_type : "rising_edge";
      timing_sense : "non_unate";
      cell_rise ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
        );
        index_2 ( \
          "0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157" \
        );
        values ( \
          "0.3703092, 0.3760961, 0.3911247, 0.4252411, 0.5047292, 0.7290238, 1.428216", \
          "0.3750454, 0.3808337, 0.3958623, 0.4299789, 0.5094728, 0.7337711, 1.43291", \
          "0.386083, 0.3918728, 0.4069019, 0.4410194, 0.5205193, 0.7448218, 1.443918", \
          "0.4114058, 0.4171953, 0.4322299, 0.4663549, 0.5458485, 0.7701385, 1.469301", \
          "0.4577361, 0.4635241, 0.478568, 0.5127045, 0.5921744, 0.8164098, 1.515629", \
          "0.5210481, 0.5268383, 0.541893, 0.576045, 0.6555139, 0.8797325, 1.57899", \
          "0.5939859, 0.5997786, 0.6148471, 0.6490183, 0.7284824, 0.9526706, 1.65196" \
        );
      }
      cell_fall ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
        );
        index_2 ( \
          "0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157" \
        );
        values ( \
          "0.4655251, 0.4713847, 0.4849639, 0.5158905, 0.5795156, 0.7088334, 1.026054", \
          "0.470225, 0.4760843, 0.4896633, 0.52059, 0.584215, 0.7135315, 1.030749", \
          "0.4810828, 0.486942, 0.5005178, 0.5314335, 0.5950433, 0.7243639, 1.041633", \
          "0.5059555, 0.5118026, 0.5253693, 0.5562918, 0.6199173, 0.749218, 1.066493", \
          "0.5508591, 0.5567031, 0.5702629, 0.6011714, 0.6647787, 0.7940779, 1.111419", \
          "0.6116148, 0.6174414, 0.630984, 0.6618882, 0.7254994, 0.85478, 1.172212", \
          "0.6800549, 0.6858735, 0.6994077, 0.730308, 0.7939175, 0.9231873, 1.240659" \
        );
      }
      rise_transition ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
        );
        index_2 ( \
          "0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157" \
        );
        values ( \
          "0.04025151, 0.0443251, 0.05468868, 0.08365735, 0.1730555, 0.4710206, 1.466748", \
          "0.04050331, 0.04389948, 0.0547594, 0.08390787, 0.1727934, 0.4707213, 1.467274", \
          "0.04025006, 0.04432126, 0.05468098, 0.08364439, 0.1730397, 0.4710274, 1.46689", \
          "0.0404975, 0.04389537, 0.05475476, 0.08391147, 0.172821, 0.4707457, 1.46708", \
          "0.04025864, 0.04433371, 0.05469742, 0.08365991, 0.1730388, 0.4709961, 1.466853", \
          "0.04051371, 0.04391845, 0.05479494, 0.08395531, 0.1728261, 0.4706918, 1.467082", \
          "0.04030201, 0.04437096, 0.05472686, 0.08368391, 0.1730686, 0.4710357, 1.466853" \
        );
      }
      fall_transition ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
        );
        index_2 ( \
          "0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157" \
        );
        values ( \
          "0.05328711, 0.0561096, 0.06417851, 0.08227524, 0.1227184, 0.2386967, 0.6128789", \
          "0.05328274, 0.05610577, 0.06418074, 0.08228455, 0.1227161, 0.2386544, 0.6127924", \
          "0.05329014, 0.05611267, 0.0641797, 0.08227573, 0.1227317, 0.2387517, 0.6130299", \
          "0.0532918, 0.05611608, 0.06418264, 0.08227637, 0.1227297, 0.2387198, 0.6128194", \
          "0.05330247, 0.05612569, 0.06418689, 0.08227346, 0.12273, 0.238738, 0.6128484", \
          "0.05328412, 0.05610891, 0.06417757, 0.08227586, 0.1227381, 0.2387556, 0.6129534", \
          "0.05330369, 0.05612735, 0.06419154, 0.08228314, 0.1227432, 0.2387613, 0.6129351" \
        );
      }
    }
    timing () {
      related_pin : "RESET_B";
      timing_type : "clear";
      timing_sense : "positive_unate";
      cell_fall ("nuance_delay_7x8") {
        index_1 ( \
          "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
        );
        index_2 ( \
          "0.0005, 0.00160702, 0.00516502, 0.0166006, 0.02976108, 0.0533548, 0.171484, 0.551157" \
        );
        values ( \
          "0.2747663, 0.281901, 0.2982846, 0.3323978, 0.3588875, 0.3941516, 0.5165042, 0.8247025", \
          "0.2802125, 0.2873311, 0.3037111, 0.3378406, 0.36433, 0.3995701, 0.5217905, 0.8299147", \
          "0.2933606, 0.3004586, 0.316824, 0.3509484, 0.3774234, 0.4126252, 0.5346851, 0.842697", \
          "0.3248517, 0.3318726, 0.3481962, 0.3823354, 0.4087782, 0.4438562, 0.5653625, 0.8731581", \
          "0.4001539, 0.4069019, 0.4231223, 0.4574298, 0.4838163, 0.5184797, 0.6379264, 0.9448268", \
          "0.5778173, 0.5842698, 0.6002532, 0.6344293, 0.6606106, 0.6947937, 0.8124906, 1.119474", \
          "0.9189479, 0.9289268, 0.9473015, 0.9818023, 1.009601, 1.048664, 1.184634, 1.480153" \
        );
      }
      fall_transition ("nuance_delay_7x8") {
        index_1 ( \
          "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
        );
        index_2 ( \
          "0.0005, 0.00160702, 0.00516502, 0.0166006, 0.02976108, 0.0533548, 0.171484, 0.551157" \
        );
        values ( \
          "0.05563923, 0.05830403, 0.06818496, 0.08830384, 0.1027437, 0.1235943, 0.2255272, 0.5940446", \
          "0.05570071, 0.05834162, 0.06821985, 0.08832372, 0.1027128, 0.1234701, 0.2251771, 0.5940055", \
          "0.05577562, 0.0583883, 0.0682633, 0.08834915, 0.1026777, 0.1233239, 0.2247594, 0.5939394", \
          "0.05597257, 0.05849993, 0.06837247, 0.08841621, 0.1025653, 0.1228775, 0.2235183, 0.5939683", \
          "0.0565539, 0.05888965, 0.06878722, 0.08876678, 0.1024881, 0.1219764, 0.2205241, 0.5933906", \
          "0.0565878, 0.06171231, 0.07097521, 0.08810844, 0.1021509, 0.1231562, 0.2199717, 0.5941263", \
          "0.08342042, 0.08518843, 0.09661174, 0.1180211, 0.129624, 0.1438375, 0.2250095, 0.5951311" \
        );
      }
    }
  }
}
