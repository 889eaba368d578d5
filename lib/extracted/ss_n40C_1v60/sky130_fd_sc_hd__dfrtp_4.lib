/* written by: python -m nuance liberty --view extracted --corner ss_n40C_1v60 */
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
    capacitance : 0.001944616;
    rise_capacitance : 0.001944619;
    fall_capacitance : 0.001944612;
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
          "0.3129, 1.3383, 2.0069" \
        );
      }
      fall_constraint ("nuance_pulse_3") {
        index_1 ( \
          "0.01, 2.5, 5" \
        );
        values ( \
          "0.5024, 2.819, 4.787" \
        );
      }
    }
  }
  pin ("D") {
    direction : "input";
    capacitance : 0.002056166;
    rise_capacitance : 0.002056131;
    fall_capacitance : 0.0020562;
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
          "0.1844, 0.9079, 1.3758", \
          "-0.2907, 0.3904, 0.8332", \
          "-0.5301, 0.1333, 0.5693" \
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
          "0.264, 1.691, 2.9106", \
          "-0.4209, 0.9617, 2.1606", \
          "-0.8446, 0.5276, 1.7161" \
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
          "-0.0756, -0.7404, -1.1409", \
          "0.3385, -0.3013, -0.7068", \
          "0.5746, -0.0566, -0.4631" \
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
          "-0.0374, -1.2159, -2.1256", \
          "0.6635, -0.6782, -1.7476", \
          "1.082, -0.2862, -1.3756" \
        );
      }
    }
  }
  pin ("RESET_B") {
    direction : "input";
    capacitance : 0.003581625;
    rise_capacitance : 0.003580381;
    fall_capacitance : 0.003582869;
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
          "-0.3813, 0.745, 2.0302", \
          "-1.2039, -0.2526, 0.8214", \
          "-1.7281, -0.8469, 0.1342" \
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
          "0.5638, 1.7562, 2.8599", \
          "1.3186, 2.4948, 3.5835", \
          "1.8047, 2.9652, 4.0439" \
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
          "0.7249, 3.4781, 5.8607" \
        );
      }
    }
  }
  pin ("Q") {
    direction : "output";
    max_capacitance : 0.886546;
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
          "0.0005, 0.0017395, 0.00605174, 0.021054, 0.0732471, 0.254827, 0.886546" \
        );
        values ( \
          "0.7044407, 0.7135453, 0.7418175, 0.8184952, 1.034559, 1.742233, 4.193652", \
          "0.7129516, 0.7220565, 0.7503247, 0.826997, 1.043071, 1.750773, 4.202191", \
          "0.7370441, 0.7461486, 0.7744123, 0.8510778, 1.067155, 1.774866, 4.226249", \
          "0.8056706, 0.8147732, 0.8430301, 0.9196854, 1.135759, 1.843479, 4.294868", \
          "0.9717475, 0.9808491, 1.009091, 1.085723, 1.301812, 2.009581, 4.460891", \
          "1.302963, 1.312061, 1.34029, 1.416903, 1.632993, 2.340788, 4.792088", \
          "1.95844, 1.967538, 1.995744, 2.072324, 2.288443, 2.996335, 5.447566" \
        );
      }
      cell_fall ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
        );
        index_2 ( \
          "0.0005, 0.0017395, 0.00605174, 0.021054, 0.0732471, 0.254827, 0.886546" \
        );
        values ( \
          "0.9742853, 0.9845184, 1.010086, 1.068223, 1.183258, 1.441774, 2.186123", \
          "0.9828318, 0.9930656, 1.018637, 1.076785, 1.191827, 1.450333, 2.194645", \
          "1.006616, 1.016848, 1.042423, 1.100586, 1.215635, 1.474112, 2.218414", \
          "1.073788, 1.084019, 1.109589, 1.167734, 1.282768, 1.541258, 2.285569", \
          "1.236708, 1.246938, 1.27251, 1.330665, 1.445705, 1.704178, 2.448492", \
          "1.562566, 1.572792, 1.598368, 1.656543, 1.771591, 2.030029, 2.774358", \
          "2.208017, 2.218245, 2.24382, 2.301986, 2.417029, 2.675477, 3.419775" \
        );
      }
      rise_transition ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
        );
        index_2 ( \
          "0.0005, 0.0017395, 0.00605174, 0.021054, 0.0732471, 0.254827, 0.886546" \
        );
        values ( \
          "0.06884955, 0.07630527, 0.0992758, 0.174961, 0.4393982, 1.386691, 4.722896", \
          "0.0688474, 0.07629923, 0.09926842, 0.1749668, 0.4394494, 1.386806, 4.723099", \
          "0.06884476, 0.07629725, 0.09925717, 0.1749129, 0.4393051, 1.38667, 4.723504", \
          "0.06885238, 0.07631708, 0.09929091, 0.1749492, 0.4393166, 1.386677, 4.723588", \
          "0.0688594, 0.0763185, 0.09928493, 0.1749377, 0.4393076, 1.386673, 4.723611", \
          "0.06888956, 0.07634801, 0.09931271, 0.1749605, 0.439315, 1.386631, 4.723405", \
          "0.06893242, 0.07640825, 0.09939517, 0.1750574, 0.4394036, 1.386744, 4.723639" \
        );
      }
      fall_transition ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
        );
        index_2 ( \
          "0.0005, 0.0017395, 0.00605174, 0.021054, 0.0732471, 0.254827, 0.886546" \
        );
        values ( \
          "0.1063427, 0.1108777, 0.1214019, 0.1483593, 0.2257006, 0.4783966, 1.404084", \
          "0.1063337, 0.110873, 0.1214055, 0.1483791, 0.2257503, 0.4784672, 1.403898", \
          "0.1063554, 0.110886, 0.1214041, 0.1483564, 0.2257042, 0.4784097, 1.403796", \
          "0.1063453, 0.1108841, 0.121414, 0.1483765, 0.2257105, 0.4783438, 1.403801", \
          "0.1063539, 0.1108988, 0.121437, 0.1484058, 0.2257253, 0.478301, 1.403872", \
          "0.1063773, 0.1109126, 0.1214386, 0.1484023, 0.2257616, 0.4784676, 1.403852", \
          "0.106392, 0.1109354, 0.1214721, 0.1484412, 0.2257689, 0.4783556, 1.403764" \
        );
      }
    }
    timing () {
      related_pin : "RESET_B";
      timing_type : "clear";
      timing_sense : "positive_unate";
      cell_fall ("nuance_delay_9x8") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 2.299318, 2.978901, 5" \
        );
        index_2 ( \
          "0.0005, 0.0017395, 0.00605174, 0.021054, 0.03927015, 0.0732471, 0.254827, 0.886546" \
        );
        values ( \
          "0.5690497, 0.5793757, 0.6068746, 0.6701334, 0.7206737, 0.7887037, 1.040864, 1.769799", \
          "0.5786916, 0.5889949, 0.6165084, 0.6798528, 0.7304279, 0.7984425, 1.050393, 1.779344", \
          "0.6074545, 0.6177419, 0.645253, 0.7086221, 0.7592025, 0.8271968, 1.079021, 1.807993", \
          "0.6912142, 0.7014628, 0.7289545, 0.7923457, 0.8429189, 0.9108536, 1.162398, 1.891443", \
          "0.9338055, 0.9437439, 0.9711498, 1.034908, 1.085521, 1.153016, 1.402099, 2.131307", \
          "1.632985, 1.641796, 1.668605, 1.732897, 1.783217, 1.848877, 2.089373, 2.818985", \
          "1.954786, 1.963423, 1.989564, 2.052313, 2.101702, 2.166603, 2.406517, 3.135837", \
          "2.362741, 2.372262, 2.396996, 2.454033, 2.500747, 2.565475, 2.814138, 3.540597", \
          "3.417868, 3.429816, 3.464891, 3.546277, 3.607456, 3.683433, 3.937855, 4.665202" \
        );
      }
      fall_transition ("nuance_delay_9x8") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 2.299318, 2.978901, 5" \
        );
        index_2 ( \
          "0.0005, 0.0017395, 0.00605174, 0.021054, 0.03927015, 0.0732471, 0.254827, 0.886546" \
        );
        values ( \
          "0.1140978, 0.1135277, 0.1236449, 0.1606774, 0.1937274, 0.2419405, 0.4719244, 1.360925", \
          "0.1143669, 0.1137355, 0.1237719, 0.1606967, 0.1936562, 0.2417295, 0.471309, 1.360301", \
          "0.1091892, 0.1162363, 0.1305255, 0.1614449, 0.190249, 0.2371083, 0.4695253, 1.375377", \
          "0.1096573, 0.1167008, 0.130949, 0.1616813, 0.1902519, 0.2367068, 0.4678054, 1.375475", \
          "0.1117522, 0.1187716, 0.1328089, 0.1626132, 0.1900379, 0.2345204, 0.4592851, 1.376585", \
          "0.1140328, 0.121166, 0.1351826, 0.164193, 0.1903994, 0.2326147, 0.4495759, 1.378379", \
          "0.1206413, 0.1264663, 0.1383812, 0.1645957, 0.189535, 0.2311289, 0.4508093, 1.37765", \
          "0.1402018, 0.1348429, 0.1400142, 0.1728146, 0.2016246, 0.2417287, 0.4485897, 1.374288", \
          "0.1712055, 0.1723467, 0.1894546, 0.2254818, 0.2463204, 0.2748968, 0.4634121, 1.374038" \
        );
      }
    }
  }
}
