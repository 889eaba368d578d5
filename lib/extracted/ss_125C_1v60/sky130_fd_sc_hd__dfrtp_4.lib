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
    capacitance : 0.002042303;
    rise_capacitance : 0.00204235;
    fall_capacitance : 0.002042256;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
    timing () {
      related_pin : "CLK";
      timing_type : "min_pulse_width";
      rise_constraint ("nuance_pulse_3") {
        index_1 ( \
          "0.01, 2.5, 5" \
        );
        values ( \
          "0.3273, 0.9789, 1.2445" \
        );
      }
      fall_constraint ("nuance_pulse_3") {
        index_1 ( \
          "0.01, 2.5, 5" \
        );
        values ( \
          "0.3836, 1.4796, 2.1119" \
        );
      }
    }
  }
  pin ("D") {
    direction : "input";
    capacitance : 0.002115275;
    rise_capacitance : 0.002115244;
    fall_capacitance : 0.002115306;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
    timing () {
      related_pin : "CLK";
      timing_type : "setup_rising";
      rise_constraint ("nuance_constraint_3x3") {
        index_1 ( \
          "0.01, 2.5, 5" \
        );
        index_2 ( \
          "0.01, 2.5, 5" \
        );
        values ( \
          "0.1579, 0.6615, 0.8614", \
          "-0.1075, 0.3355, 0.5014", \
          "-0.1695, 0.2629, 0.4183" \
        );
      }
      fall_constraint ("nuance_constraint_3x3") {
        index_1 ( \
          "0.01, 2.5, 5" \
        );
        index_2 ( \
          "0.01, 2.5, 5" \
        );
        values ( \
          "0.2076, 1.1956, 1.838", \
          "-0.2701, 0.6684, 1.3034", \
          "-0.4554, 0.4627, 1.0901" \
        );
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : "hold_rising";
      rise_constraint ("nuance_constraint_3x3") {
        index_1 ( \
          "0.01, 2.5, 5" \
        );
        index_2 ( \
          "0.01, 2.5, 5" \
        );
        values ( \
          "-0.0871, -0.5318, -0.6704", \
          "0.1434, -0.2728, -0.4114", \
          "0.1974, -0.2188, -0.3551" \
        );
      }
      fall_constraint ("nuance_constraint_3x3") {
        index_1 ( \
          "0.01, 2.5, 5" \
        );
        index_2 ( \
          "0.01, 2.5, 5" \
        );
        values ( \
          "-0.0479, -0.852, -1.2846", \
          "0.4008, -0.4533, -0.9997", \
          "0.5754, -0.2714, -0.8243" \
        );
      }
    }
  }
  pin ("RESET_B") {
    direction : "input";
    capacitance : 0.003698369;
    rise_capacitance : 0.003697356;
    fall_capacitance : 0.003699381;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
    timing () {
      related_pin : "CLK";
      timing_type : "recovery_rising";
      rise_constraint ("nuance_constraint_3x3") {
        index_1 ( \
          "0.01, 2.5, 5" \
        );
        index_2 ( \
          "0.01, 2.5, 5" \
        );
        values ( \
          "-0.3654, 0.7117, 1.9207", \
          "-0.9905, -0.1115, 0.8652", \
          "-1.2787, -0.4612, 0.4375" \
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
          "0.6673269, 0.6782671, 0.7111398, 0.7918606, 0.9931921, 1.641048, 3.964807", \
          "0.6747493, 0.6856895, 0.7185649, 0.7992899, 1.000617, 1.648458, 3.972223", \
          "0.6959061, 0.7068448, 0.7397254, 0.8204577, 1.021766, 1.669568, 3.993395", \
          "0.7562943, 0.7672325, 0.800123, 0.8808703, 1.082162, 1.729921, 4.05384", \
          "0.8965952, 0.9075317, 0.9404456, 1.021228, 1.22248, 1.870139, 4.194295", \
          "1.137723, 1.148661, 1.181605, 1.262437, 1.463668, 2.111265, 4.435749", \
          "1.509927, 1.520877, 1.553887, 1.634825, 1.836069, 2.483607, 4.808535" \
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
          "0.8331307, 0.8432557, 0.8722948, 0.9448335, 1.096749, 1.471481, 2.680625", \
          "0.8405549, 0.8506748, 0.879716, 0.9522723, 1.104191, 1.478878, 2.68805", \
          "0.8616055, 0.8717226, 0.9007656, 0.9733337, 1.125257, 1.499921, 2.709115", \
          "0.9214483, 0.9315636, 0.960601, 1.033157, 1.185067, 1.559731, 2.768959", \
          "1.057992, 1.0681, 1.097135, 1.169704, 1.32161, 1.696232, 2.905559", \
          "1.290186, 1.300284, 1.329315, 1.40189, 1.553786, 1.928358, 3.137807", \
          "1.637005, 1.647091, 1.67613, 1.748757, 1.900669, 2.275127, 3.484628" \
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
          "0.07627559, 0.08239036, 0.1048858, 0.171975, 0.4045737, 1.28986, 4.634032", \
          "0.07627691, 0.08239285, 0.1048948, 0.1719831, 0.4045621, 1.289858, 4.634299", \
          "0.07554748, 0.08351291, 0.1049349, 0.1707514, 0.4045859, 1.298458, 4.616695", \
          "0.07555676, 0.08350709, 0.1049182, 0.1707626, 0.4046965, 1.298527, 4.616011", \
          "0.07558873, 0.08352261, 0.1049125, 0.1707455, 0.4047072, 1.298592, 4.616265", \
          "0.07636009, 0.08247371, 0.1049745, 0.1720448, 0.4045607, 1.289741, 4.634058", \
          "0.07658236, 0.08268972, 0.1051892, 0.1722249, 0.4046338, 1.289732, 4.634535" \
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
          "0.09653392, 0.1028824, 0.1180576, 0.1583688, 0.279146, 0.6944746, 2.310219", \
          "0.09652163, 0.1028775, 0.1180657, 0.1583976, 0.2792002, 0.6945366, 2.310209", \
          "0.09652567, 0.1028838, 0.1180748, 0.1584074, 0.2791961, 0.6944784, 2.31011", \
          "0.0965512, 0.1029024, 0.1180816, 0.1583965, 0.279168, 0.6944601, 2.310163", \
          "0.09654787, 0.1029048, 0.1180932, 0.15842, 0.2791962, 0.6944635, 2.310187", \
          "0.09658926, 0.1029333, 0.1180993, 0.1583902, 0.2791217, 0.6943681, 2.310149", \
          "0.09659769, 0.102947, 0.1181229, 0.158432, 0.2791944, 0.6944755, 2.310173" \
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
          "0.478171, 0.4871217, 0.5175161, 0.5965389, 0.7503744, 0.8833196, 1.108633, 2.30589", \
          "0.4860971, 0.4950186, 0.5254157, 0.6045108, 0.758339, 0.8911767, 1.116339, 2.313684", \
          "0.5099583, 0.5188396, 0.5492278, 0.628386, 0.7821781, 0.9148799, 1.139865, 2.337419", \
          "0.5792796, 0.5880165, 0.6183676, 0.6977342, 0.8513634, 0.9835496, 1.207849, 2.405823", \
          "0.7800415, 0.7886605, 0.8189605, 0.8984358, 1.051879, 1.183648, 1.407409, 2.6057", \
          "0.9964787, 1.004734, 1.034747, 1.114175, 1.266731, 1.397279, 1.619587, 2.819101", \
          "1.347994, 1.356737, 1.385901, 1.461735, 1.612306, 1.744769, 1.970346, 3.166945", \
          "2.428355, 2.440073, 2.486615, 2.607332, 2.803471, 2.942057, 3.162461, 4.358866" \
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
          "0.1017866, 0.1050098, 0.1237021, 0.1710502, 0.2797744, 0.4106041, 0.67486, 2.279124", \
          "0.1018226, 0.1050089, 0.1237024, 0.1710411, 0.2795111, 0.4101229, 0.6742124, 2.279433", \
          "0.1018743, 0.105016, 0.123701, 0.1710145, 0.2791968, 0.4095743, 0.6735003, 2.27992", \
          "0.102069, 0.1050531, 0.1238668, 0.1713264, 0.2782397, 0.4074161, 0.670364, 2.28159", \
          "0.1045983, 0.1068828, 0.1256851, 0.1729212, 0.2750936, 0.4002585, 0.6602289, 2.290056", \
          "0.1026606, 0.1110072, 0.1284318, 0.1678604, 0.2741096, 0.4013367, 0.6589388, 2.295077", \
          "0.1234521, 0.1244047, 0.140311, 0.1826331, 0.2790285, 0.4015247, 0.659604, 2.295192", \
          "0.2100085, 0.2090484, 0.232889, 0.2857256, 0.3519169, 0.4386443, 0.6571262, 2.31147" \
        );
      }
    }
  }
}
