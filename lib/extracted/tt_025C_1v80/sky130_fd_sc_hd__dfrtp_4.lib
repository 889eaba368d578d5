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
      rise_constraint ("nuance_constraint_11x8") {
        index_1 ( \
          "0.01, 0.02659148, 0.07071068, 0.1153072, 0.1880302, 0.3066188, 0.5, 0.658037, 0.8660254, 1.139754, 1.5" \
        );
        index_2 ( \
          "0.01, 0.02659148, 0.07071068, 0.1880302, 0.3066188, 0.5, 0.8660254, 1.5" \
        );
        values ( \
          "0.0728, 0.0787, 0.0939, 0.1281, 0.1541, 0.186, 0.2258, 0.2627", \
          "0.0659, 0.072, 0.0871, 0.1214, 0.1476, 0.1799, 0.2195, 0.2564", \
          "0.05, 0.0563, 0.0715, 0.1057, 0.1317, 0.1636, 0.2023, 0.2388", \
          "0.0385, 0.0448, 0.0601, 0.0939, 0.1191, 0.1488, 0.1873, 0.2228", \
          "0.0256, 0.0318, 0.0474, 0.0806, 0.1047, 0.1336, 0.1694, 0.2039", \
          "0.0133, 0.0186, 0.035, 0.0671, 0.0906, 0.1185, 0.1525, 0.1839", \
          "0.001, 0.0076, 0.0228, 0.0539, 0.078, 0.1043, 0.1374, 0.167", \
          "-0.0045, 0.0021, 0.0171, 0.0486, 0.0713, 0.098, 0.1303, 0.159", \
          "-0.008, -0.0017, 0.013, 0.0442, 0.0667, 0.093, 0.1249, 0.1524", \
          "-0.0089, -0.0027, 0.0121, 0.0424, 0.0647, 0.0908, 0.1222, 0.1489", \
          "-0.0048, 0.0007, 0.0152, 0.0449, 0.0673, 0.0935, 0.1241, 0.1502" \
        );
      }
      fall_constraint ("nuance_constraint_11x8") {
        index_1 ( \
          "0.01, 0.02659148, 0.07071068, 0.1153072, 0.1880302, 0.3066188, 0.5, 0.658037, 0.8660254, 1.139754, 1.5" \
        );
        index_2 ( \
          "0.01, 0.02659148, 0.07071068, 0.1880302, 0.3066188, 0.5, 0.8660254, 1.5" \
        );
        values ( \
          "0.1095, 0.116, 0.1357, 0.1897, 0.2461, 0.3314, 0.4694, 0.6644", \
          "0.1036, 0.1101, 0.1294, 0.184, 0.2392, 0.3252, 0.4632, 0.6581", \
          "0.0895, 0.0961, 0.1153, 0.1702, 0.226, 0.3102, 0.4475, 0.6416", \
          "0.0767, 0.0832, 0.1023, 0.1571, 0.2127, 0.2966, 0.4333, 0.6269", \
          "0.0585, 0.0648, 0.0839, 0.1385, 0.1937, 0.2771, 0.413, 0.606", \
          "0.0356, 0.0421, 0.0612, 0.1147, 0.1693, 0.2517, 0.3867, 0.5804", \
          "0.0078, 0.0147, 0.0339, 0.0882, 0.1419, 0.2227, 0.3566, 0.5493", \
          "-0.0092, -0.0024, 0.0172, 0.0711, 0.1244, 0.2044, 0.338, 0.5301", \
          "-0.0269, -0.0206, -0.0002, 0.0543, 0.1072, 0.1867, 0.3196, 0.5104", \
          "-0.0437, -0.0369, -0.0168, 0.0376, 0.0903, 0.1693, 0.3011, 0.4913", \
          "-0.0587, -0.0518, -0.0314, 0.0229, 0.0752, 0.1535, 0.2847, 0.4738" \
        );
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : "hold_rising";
      rise_constraint ("nuance_constraint_10x8") {
        index_1 ( \
          "0.01, 0.02659148, 0.07071068, 0.1880302, 0.3066188, 0.5, 0.658037, 0.8660254, 1.139754, 1.5" \
        );
        index_2 ( \
          "0.01, 0.02659148, 0.07071068, 0.1880302, 0.3066188, 0.5, 0.8660254, 1.5" \
        );
        values ( \
          "-0.0375, -0.0435, -0.0589, -0.091, -0.1133, -0.1392, -0.1682, -0.1899", \
          "-0.0323, -0.038, -0.0533, -0.0853, -0.1084, -0.1331, -0.1627, -0.1837", \
          "-0.0203, -0.0263, -0.0423, -0.0733, -0.0949, -0.1197, -0.149, -0.1696", \
          "-0.0016, -0.0074, -0.0226, -0.0537, -0.0749, -0.099, -0.1266, -0.1464", \
          "0.0102, 0.0035, -0.0116, -0.0426, -0.0627, -0.0867, -0.1141, -0.1342", \
          "0.0203, 0.0147, 0, -0.0308, -0.0517, -0.0754, -0.1021, -0.1219", \
          "0.0251, 0.02, 0.0049, -0.0248, -0.0456, -0.0691, -0.0963, -0.1163", \
          "0.0287, 0.0224, 0.0087, -0.0209, -0.042, -0.0659, -0.0923, -0.112", \
          "0.0293, 0.023, 0.0096, -0.0197, -0.0408, -0.0646, -0.0918, -0.1108", \
          "0.0249, 0.0193, 0.0055, -0.0232, -0.0443, -0.0682, -0.0952, -0.1147" \
        );
      }
      fall_constraint ("nuance_constraint_10x8") {
        index_1 ( \
          "0.01, 0.02659148, 0.07071068, 0.1880302, 0.3066188, 0.5, 0.658037, 0.8660254, 1.139754, 1.5" \
        );
        index_2 ( \
          "0.01, 0.02659148, 0.07071068, 0.1880302, 0.3066188, 0.5, 0.8660254, 1.5" \
        );
        values ( \
          "-0.0291, -0.0356, -0.0549, -0.1085, -0.1583, -0.2291, -0.3368, -0.4786", \
          "-0.0237, -0.03, -0.0492, -0.1026, -0.1535, -0.2234, -0.3314, -0.474", \
          "-0.0102, -0.0164, -0.035, -0.0878, -0.1379, -0.2093, -0.3187, -0.4652", \
          "0.0221, 0.0154, -0.004, -0.0558, -0.1061, -0.178, -0.2903, -0.4455", \
          "0.0461, 0.0394, 0.0194, -0.0331, -0.0834, -0.1554, -0.2687, -0.4268", \
          "0.0748, 0.0681, 0.0473, -0.006, -0.0559, -0.1275, -0.2416, -0.4026", \
          "0.0916, 0.0849, 0.0642, 0.0107, -0.0392, -0.111, -0.2254, -0.3869", \
          "0.1083, 0.1015, 0.081, 0.0278, -0.0222, -0.0944, -0.2081, -0.3706", \
          "0.1238, 0.117, 0.0973, 0.0446, -0.0052, -0.0772, -0.1916, -0.3547", \
          "0.1368, 0.1301, 0.1106, 0.0583, 0.0091, -0.0624, -0.1766, -0.3399" \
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
      rise_constraint ("nuance_constraint_9x6") {
        index_1 ( \
          "0.01, 0.02659148, 0.07071068, 0.1880302, 0.5, 0.658037, 0.8660254, 1.139754, 1.5" \
        );
        index_2 ( \
          "0.01, 0.5, 0.658037, 0.8660254, 1.139754, 1.5" \
        );
        values ( \
          "-0.2065, -0.055, 0.0079, 0.0934, 0.2082, 0.3609", \
          "-0.2132, -0.0619, -0.0007, 0.085, 0.1987, 0.3509", \
          "-0.2313, -0.0821, -0.0206, 0.0628, 0.1753, 0.3237", \
          "-0.2753, -0.1309, -0.072, 0.0085, 0.1168, 0.2601", \
          "-0.3476, -0.2098, -0.154, -0.0781, 0.0237, 0.1591", \
          "-0.3721, -0.2363, -0.1813, -0.1071, -0.0069, 0.1262", \
          "-0.3978, -0.2647, -0.2095, -0.137, -0.0388, 0.0918", \
          "-0.4242, -0.2926, -0.239, -0.1674, -0.0711, 0.0571", \
          "-0.4498, -0.3204, -0.2666, -0.1968, -0.1021, 0.0235" \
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
      cell_fall ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
        );
        index_2 ( \
          "0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157" \
        );
        values ( \
          "0.2747794, 0.2818514, 0.2982985, 0.3326802, 0.3945295, 0.5163992, 0.8247345", \
          "0.2802259, 0.2872803, 0.3037253, 0.3381297, 0.3999569, 0.5216836, 0.829947", \
          "0.2933743, 0.3004061, 0.3168389, 0.3512475, 0.4130257, 0.5345758, 0.8427294", \
          "0.3248671, 0.3318121, 0.348214, 0.382682, 0.4443207, 0.5652388, 0.873193", \
          "0.4001705, 0.4068348, 0.4231435, 0.4578186, 0.519002, 0.6377947, 0.9448606", \
          "0.5778291, 0.5842216, 0.6002702, 0.6347149, 0.6951782, 0.812401, 1.119493", \
          "0.9250149, 0.9271195, 0.9396373, 0.9785868, 1.055863, 1.179532, 1.481261" \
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
          "0.05466419, 0.05956784, 0.06865838, 0.0861449, 0.1234295, 0.2254156, 0.5943844", \
          "0.05471655, 0.05961756, 0.06869581, 0.08613824, 0.1232943, 0.2250535, 0.5943672", \
          "0.05478095, 0.05967877, 0.06874218, 0.08613147, 0.1231326, 0.2246171, 0.5943359", \
          "0.0549439, 0.05983621, 0.06886154, 0.0861005, 0.1226482, 0.2233358, 0.5944414", \
          "0.05541556, 0.06034234, 0.06934578, 0.08629943, 0.1217579, 0.2202562, 0.594057", \
          "0.05681812, 0.06167682, 0.07054218, 0.08720319, 0.1220529, 0.2196509, 0.5945544", \
          "0.08360816, 0.08526829, 0.09620797, 0.1169435, 0.1428567, 0.2250857, 0.5949948" \
        );
      }
    }
  }
}
