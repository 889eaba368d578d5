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
  }
  pin ("D") {
    direction : "input";
    capacitance : 0.002115297;
    rise_capacitance : 0.002115275;
    fall_capacitance : 0.002115319;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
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
      cell_fall ("nuance_delay_8x8") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.057372, 1.77477, 5" \
        );
        index_2 ( \
          "0.0005, 0.00182605, 0.00666891, 0.0243555, 0.0889487, 0.169985, 0.324849, 1.18638" \
        );
        values ( \
          "0.4781672, 0.4871182, 0.5175119, 0.5965325, 0.750368, 0.8833166, 1.108636, 2.30592", \
          "0.4860951, 0.4950163, 0.5254138, 0.6045106, 0.7583404, 0.8911781, 1.116341, 2.3137", \
          "0.5099569, 0.5188377, 0.5492249, 0.6283811, 0.7821722, 0.9148755, 1.139865, 2.337452", \
          "0.5792794, 0.5880169, 0.6183671, 0.6977301, 0.8513584, 0.9835482, 1.207854, 2.40584", \
          "0.7800378, 0.7886596, 0.8189595, 0.8984284, 1.051871, 1.183649, 1.407421, 2.605689", \
          "0.9964812, 1.004734, 1.034746, 1.114179, 1.266732, 1.39727, 1.619564, 2.8191", \
          "1.348007, 1.356752, 1.385913, 1.461732, 1.612295, 1.744766, 1.970356, 3.166939", \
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
          "0.1017818, 0.1050061, 0.1237002, 0.1710507, 0.2797759, 0.410603, 0.6748499, 2.279039", \
          "0.1018261, 0.1050147, 0.123704, 0.1710372, 0.2795287, 0.4101629, 0.6742718, 2.279412", \
          "0.101879, 0.1050188, 0.1237029, 0.1710138, 0.2791814, 0.4095455, 0.6734563, 2.279868", \
          "0.1020791, 0.1050579, 0.1238647, 0.1713131, 0.2782042, 0.4073701, 0.6703207, 2.28171", \
          "0.104587, 0.1068746, 0.1256804, 0.1729215, 0.2751022, 0.400267, 0.6602237, 2.289883", \
          "0.1026621, 0.1109991, 0.128412, 0.1678406, 0.2741497, 0.4014493, 0.6591358, 2.295123", \
          "0.1234502, 0.1243993, 0.140317, 0.1826553, 0.2790102, 0.4014614, 0.6595007, 2.295242", \
          "0.2100185, 0.2090596, 0.2328961, 0.2857288, 0.3519454, 0.4387035, 0.6572283, 2.311676" \
        );
      }
    }
  }
}
