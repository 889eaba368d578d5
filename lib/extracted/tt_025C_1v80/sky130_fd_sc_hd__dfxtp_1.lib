/* written by: python -m nuance liberty --view extracted --corner tt_025C_1v80 */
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
    capacitance : 0.002037219;
    rise_capacitance : 0.002037211;
    fall_capacitance : 0.002037228;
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
          "0.1542, 0.1625, 0.2819, 0.3252, 0.3525" \
        );
      }
      fall_constraint ("nuance_pulse_5") {
        index_1 ( \
          "0.01, 0.07071068, 0.5, 0.8660254, 1.5" \
        );
        values ( \
          "0.2217, 0.2367, 0.504, 0.6774, 0.9199" \
        );
      }
    }
  }
  pin ("D") {
    direction : "input";
    capacitance : 0.001829469;
    rise_capacitance : 0.001829483;
    fall_capacitance : 0.001829456;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
    timing () {
      related_pin : "CLK";
      timing_type : "setup_rising";
      rise_constraint ("nuance_constraint_12x10") {
        index_1 ( \
          "0.01, 0.02659148, 0.07071068, 0.1153072, 0.1880302, 0.3066188, 0.5, 0.658037, 0.8660254, 0.9935067, 1.139754, 1.5" \
        );
        index_2 ( \
          "0.01, 0.02659148, 0.04336244, 0.07071068, 0.1153072, 0.1880302, 0.3066188, 0.5, 0.8660254, 1.5" \
        );
        values ( \
          "0.0737, 0.0797, 0.0855, 0.0949, 0.1086, 0.1283, 0.1534, 0.1837, 0.2208, 0.2549", \
          "0.0665, 0.0725, 0.0783, 0.0877, 0.1016, 0.1217, 0.1468, 0.1772, 0.2146, 0.2483", \
          "0.0497, 0.0559, 0.0617, 0.0711, 0.0849, 0.1046, 0.1297, 0.1599, 0.1966, 0.2298", \
          "0.0377, 0.0437, 0.0496, 0.0591, 0.0729, 0.0921, 0.1154, 0.1443, 0.18, 0.2128", \
          "0.0246, 0.0303, 0.0363, 0.0461, 0.0593, 0.0782, 0.1013, 0.1283, 0.1624, 0.1922", \
          "0.0123, 0.0181, 0.0244, 0.0335, 0.0465, 0.0648, 0.0868, 0.1128, 0.144, 0.1719", \
          "0.0007, 0.0068, 0.0125, 0.0217, 0.0344, 0.0523, 0.0739, 0.0984, 0.1294, 0.1546", \
          "-0.0042, 0.0014, 0.007, 0.0161, 0.0286, 0.0461, 0.0676, 0.0921, 0.1212, 0.1464", \
          "-0.0081, -0.0022, 0.0033, 0.0122, 0.0246, 0.0417, 0.0629, 0.0868, 0.1158, 0.1394", \
          "-0.0086, -0.0027, 0.0029, 0.0117, 0.0239, 0.0409, 0.0616, 0.0856, 0.1143, 0.1375", \
          "-0.0091, -0.0031, 0.0023, 0.0113, 0.0234, 0.04, 0.0609, 0.0844, 0.1126, 0.1354", \
          "-0.0052, 0.0002, 0.0054, 0.014, 0.0261, 0.0424, 0.0632, 0.0865, 0.1137, 0.1359" \
        );
      }
      fall_constraint ("nuance_constraint_12x10") {
        index_1 ( \
          "0.01, 0.02659148, 0.07071068, 0.1153072, 0.1880302, 0.3066188, 0.5, 0.658037, 0.8660254, 0.9935067, 1.139754, 1.5" \
        );
        index_2 ( \
          "0.01, 0.02659148, 0.04336244, 0.07071068, 0.1153072, 0.1880302, 0.3066188, 0.5, 0.8660254, 1.5" \
        );
        values ( \
          "0.1144, 0.1211, 0.1286, 0.1408, 0.1606, 0.1955, 0.2511, 0.3361, 0.474, 0.6676", \
          "0.1079, 0.1145, 0.1209, 0.134, 0.1546, 0.1882, 0.2441, 0.3296, 0.4675, 0.6607", \
          "0.093, 0.0997, 0.1071, 0.1191, 0.1401, 0.1743, 0.2299, 0.3147, 0.4513, 0.644", \
          "0.0798, 0.0864, 0.0937, 0.1058, 0.1266, 0.1608, 0.2165, 0.3006, 0.4369, 0.6294", \
          "0.0609, 0.0674, 0.0748, 0.0868, 0.1077, 0.1415, 0.1965, 0.2803, 0.4162, 0.6086", \
          "0.0372, 0.0438, 0.0509, 0.0625, 0.0838, 0.1172, 0.1727, 0.2545, 0.3908, 0.5832", \
          "0.008, 0.0148, 0.0225, 0.0351, 0.0552, 0.0897, 0.1435, 0.2247, 0.3593, 0.5522", \
          "-0.0094, -0.0026, 0.0051, 0.0175, 0.0377, 0.0721, 0.1259, 0.2069, 0.3412, 0.5331", \
          "-0.0283, -0.0213, -0.0136, -0.001, 0.0204, 0.0539, 0.1074, 0.1877, 0.3217, 0.5131", \
          "-0.0375, -0.0305, -0.0229, -0.0105, 0.0106, 0.0449, 0.0989, 0.1784, 0.3118, 0.5031", \
          "-0.0459, -0.039, -0.0314, -0.0192, 0.0018, 0.0368, 0.0903, 0.1699, 0.3027, 0.4938", \
          "-0.0616, -0.0553, -0.0475, -0.0349, -0.0138, 0.0206, 0.0742, 0.1535, 0.2855, 0.476" \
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
          "-0.0312, -0.0371, -0.0427, -0.0519, -0.0656, -0.0824, -0.1034, -0.126, -0.1498, -0.1639", \
          "-0.0259, -0.0317, -0.0376, -0.0474, -0.0607, -0.0768, -0.0978, -0.1204, -0.1448, -0.1586", \
          "-0.0142, -0.0201, -0.0261, -0.0359, -0.049, -0.0649, -0.0844, -0.1072, -0.1314, -0.1453", \
          "0.0049, -0.0016, -0.0072, -0.0165, -0.0297, -0.0457, -0.0647, -0.0868, -0.1095, -0.124", \
          "0.0145, 0.0088, 0.0033, -0.006, -0.0186, -0.0343, -0.0538, -0.0752, -0.0976, -0.1128", \
          "0.0249, 0.0186, 0.0132, 0.0043, -0.0078, -0.0237, -0.0431, -0.0636, -0.0871, -0.1015", \
          "0.0268, 0.0217, 0.0153, 0.0068, -0.005, -0.0211, -0.0406, -0.0612, -0.0839, -0.0983", \
          "0.0289, 0.023, 0.0178, 0.0094, -0.0032, -0.0185, -0.0382, -0.0592, -0.0815, -0.0968", \
          "0.0302, 0.0247, 0.0189, 0.0114, -0.0011, -0.017, -0.0364, -0.0574, -0.0797, -0.0942", \
          "0.0317, 0.0255, 0.0202, 0.0115, -0.0002, -0.0155, -0.0351, -0.0561, -0.0788, -0.0934", \
          "0.0315, 0.0258, 0.021, 0.012, 0.0001, -0.0156, -0.0347, -0.0553, -0.0781, -0.0934", \
          "0.0313, 0.0251, 0.0198, 0.0112, -0.0003, -0.0157, -0.0352, -0.0564, -0.0793, -0.0933", \
          "0.0256, 0.0196, 0.0147, 0.0068, -0.0055, -0.0205, -0.04, -0.0614, -0.0838, -0.0983" \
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
          "-0.0329, -0.0395, -0.047, -0.0591, -0.0798, -0.1135, -0.1641, -0.2362, -0.3464, -0.4964", \
          "-0.0275, -0.034, -0.0415, -0.0535, -0.0741, -0.1077, -0.1594, -0.2307, -0.3413, -0.492", \
          "-0.0145, -0.0208, -0.028, -0.0397, -0.0604, -0.094, -0.1448, -0.2173, -0.3293, -0.4833", \
          "0.016, 0.0092, 0.0017, -0.0103, -0.0305, -0.0633, -0.1146, -0.1879, -0.303, -0.4639", \
          "0.0395, 0.0327, 0.0249, 0.0125, -0.0084, -0.0412, -0.0923, -0.1663, -0.2827, -0.4465", \
          "0.0674, 0.0606, 0.0526, 0.0396, 0.0188, -0.015, -0.0662, -0.1399, -0.2569, -0.4233", \
          "0.0763, 0.069, 0.0611, 0.0473, 0.0265, -0.0065, -0.058, -0.1318, -0.2494, -0.4165", \
          "0.0843, 0.0765, 0.0688, 0.0562, 0.0353, 0.0013, -0.05, -0.1239, -0.2418, -0.4087", \
          "0.093, 0.0857, 0.0778, 0.0649, 0.0431, 0.01, -0.0415, -0.1156, -0.2335, -0.4014", \
          "0.1009, 0.0941, 0.086, 0.0729, 0.0521, 0.0181, -0.0333, -0.1076, -0.2249, -0.3931", \
          "0.1092, 0.1013, 0.0944, 0.0815, 0.0606, 0.0265, -0.0248, -0.0987, -0.2165, -0.3849", \
          "0.1166, 0.1095, 0.1018, 0.0893, 0.0683, 0.0341, -0.0169, -0.0907, -0.209, -0.3776", \
          "0.1291, 0.1226, 0.115, 0.1025, 0.082, 0.0486, -0.0023, -0.0764, -0.1945, -0.3636" \
        );
      }
    }
  }
  pin ("Q") {
    direction : "output";
    max_capacitance : 0.162058;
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
          "0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058" \
        );
        values ( \
          "0.2720218, 0.2791397, 0.296321, 0.3387925, 0.4473719, 0.7296978, 1.467565", \
          "0.2767092, 0.2839574, 0.3010832, 0.3434629, 0.452136, 0.7346431, 1.472212", \
          "0.28773, 0.2949831, 0.3121109, 0.3544841, 0.4631402, 0.7456206, 1.483159", \
          "0.3129539, 0.320206, 0.3373327, 0.3797049, 0.4883603, 0.7708404, 1.50838", \
          "0.358551, 0.3657986, 0.3829234, 0.4253008, 0.5339685, 0.8164611, 1.553993", \
          "0.4211978, 0.4284458, 0.4455696, 0.4879438, 0.5966079, 0.8791059, 1.616678", \
          "0.4939691, 0.5012364, 0.5183742, 0.5607436, 0.669387, 0.9518725, 1.689511" \
        );
      }
      cell_fall ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
        );
        index_2 ( \
          "0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058" \
        );
        values ( \
          "0.2869508, 0.2922892, 0.3035022, 0.3259236, 0.3755045, 0.4990065, 0.820785", \
          "0.2916481, 0.2969868, 0.3082004, 0.3306224, 0.3802038, 0.5037078, 0.8254937", \
          "0.3024959, 0.3078349, 0.3190491, 0.3414713, 0.391052, 0.5145557, 0.8363486", \
          "0.3272529, 0.3325923, 0.3438064, 0.3662296, 0.4158123, 0.5393089, 0.8610507", \
          "0.3715439, 0.3768828, 0.3880969, 0.4105181, 0.4600963, 0.5835969, 0.9053913", \
          "0.4315456, 0.4368875, 0.4481066, 0.4705308, 0.5201046, 0.6435906, 0.9653577", \
          "0.4991252, 0.5044692, 0.5156925, 0.5381192, 0.5876915, 0.7111853, 1.033017" \
        );
      }
      rise_transition ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
        );
        index_2 ( \
          "0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058" \
        );
        values ( \
          "0.02557168, 0.03313446, 0.05386725, 0.1108385, 0.2634337, 0.6647359, 1.714718", \
          "0.02557374, 0.03313711, 0.05387357, 0.1108456, 0.2634393, 0.6647724, 1.714935", \
          "0.02556669, 0.03313741, 0.05387938, 0.1108721, 0.2635056, 0.6648234, 1.714653", \
          "0.02556138, 0.03313575, 0.05388709, 0.1108723, 0.2634613, 0.66473, 1.71465", \
          "0.02557179, 0.03314244, 0.05388826, 0.1108769, 0.2634943, 0.6648316, 1.714884", \
          "0.02561276, 0.03317323, 0.05389923, 0.1108775, 0.2635092, 0.6648474, 1.714738", \
          "0.02573156, 0.03326905, 0.0539597, 0.110888, 0.2634558, 0.6647267, 1.714595" \
        );
      }
      fall_transition ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
        );
        index_2 ( \
          "0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058" \
        );
        values ( \
          "0.01823297, 0.02198355, 0.03069133, 0.05244931, 0.1104913, 0.2689135, 0.692819", \
          "0.01823488, 0.02198792, 0.03070117, 0.05246894, 0.1105184, 0.2689123, 0.6926721", \
          "0.01823425, 0.02198618, 0.0306976, 0.05246268, 0.1105097, 0.268907, 0.6926904", \
          "0.01823488, 0.02198789, 0.03069764, 0.05245553, 0.1104956, 0.2689216, 0.6928473", \
          "0.01823566, 0.02198794, 0.03069555, 0.05244928, 0.1104871, 0.2689323, 0.6929454", \
          "0.01823841, 0.02199192, 0.03070124, 0.0524568, 0.1104945, 0.2689301, 0.6929035", \
          "0.01824717, 0.02199661, 0.03070324, 0.05246109, 0.110507, 0.2689459, 0.6929052" \
        );
      }
    }
  }
}
