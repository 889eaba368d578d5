/* written by: python -m nuance liberty --view extracted --corner ss_n40C_1v60 */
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
    capacitance : 0.001910769;
    rise_capacitance : 0.0019108;
    fall_capacitance : 0.001910737;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
  }
  pin ("D") {
    direction : "input";
    capacitance : 0.001732497;
    rise_capacitance : 0.001733331;
    fall_capacitance : 0.001731662;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
  }
  pin ("Q") {
    direction : "output";
    max_capacitance : 0.263224;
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
          "0.0005, 0.00142079, 0.00403728, 0.0114722, 0.0325992, 0.0926331, 0.263224" \
        );
        values ( \
          "0.5199741, 0.5353705, 0.576716, 0.6904282, 1.008741, 1.910224, 4.471458", \
          "0.5284817, 0.5438821, 0.5852321, 0.6989468, 1.017256, 1.918733, 4.479977", \
          "0.5525986, 0.567999, 0.6093487, 0.7230622, 1.041369, 1.94284, 4.504078", \
          "0.6212191, 0.6366172, 0.6779628, 0.7916691, 1.109966, 2.011442, 4.572758", \
          "0.7851531, 0.8005532, 0.8419019, 0.9556128, 1.273916, 2.175397, 4.736706", \
          "1.11372, 1.129113, 1.170456, 1.284168, 1.602494, 2.504017, 5.065366", \
          "1.766203, 1.781592, 1.822932, 1.936652, 2.255008, 3.156596, 5.718045" \
        );
      }
      cell_fall ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
        );
        index_2 ( \
          "0.0005, 0.00142079, 0.00403728, 0.0114722, 0.0325992, 0.0926331, 0.263224" \
        );
        values ( \
          "0.595636, 0.6041568, 0.6234562, 0.6643644, 0.7621922, 1.029008, 1.786848", \
          "0.6041715, 0.6126922, 0.6319915, 0.6729, 0.7707292, 1.03755, 1.795406", \
          "0.6279135, 0.636435, 0.6557361, 0.696644, 0.7944665, 1.061275, 1.819123", \
          "0.6948214, 0.7033411, 0.7226381, 0.7635455, 0.8613763, 1.128194, 1.886012", \
          "0.8560426, 0.8645622, 0.8838594, 0.9247638, 1.022585, 1.28939, 2.047211", \
          "1.179521, 1.18804, 1.207336, 1.248242, 1.346068, 1.612872, 2.370655", \
          "1.821748, 1.830265, 1.849556, 1.89046, 1.988298, 2.255117, 3.012867" \
        );
      }
      rise_transition ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
        );
        index_2 ( \
          "0.0005, 0.00142079, 0.00403728, 0.0114722, 0.0325992, 0.0926331, 0.263224" \
        );
        values ( \
          "0.04678255, 0.06477531, 0.1170538, 0.2677146, 0.6980013, 1.922343, 5.402882", \
          "0.04678069, 0.06478684, 0.1170748, 0.2676982, 0.6979028, 1.922244, 5.403297", \
          "0.04672696, 0.06484091, 0.1170316, 0.2675763, 0.6982172, 1.923101, 5.402332", \
          "0.04677369, 0.06479034, 0.1171027, 0.267797, 0.6981173, 1.922514, 5.403184", \
          "0.0467528, 0.06476702, 0.1170772, 0.2677748, 0.6981078, 1.922529, 5.403234", \
          "0.04682073, 0.0648131, 0.1170989, 0.2678046, 0.6981763, 1.922566, 5.402835", \
          "0.04691647, 0.0648788, 0.1171164, 0.2677456, 0.6980206, 1.922367, 5.402923" \
        );
      }
      fall_transition ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
        );
        index_2 ( \
          "0.0005, 0.00142079, 0.00403728, 0.0114722, 0.0325992, 0.0926331, 0.263224" \
        );
        values ( \
          "0.03081314, 0.0365926, 0.05091281, 0.09034087, 0.2072148, 0.5525199, 1.539991", \
          "0.03081255, 0.03659424, 0.05091796, 0.09035038, 0.2072246, 0.5525082, 1.539887", \
          "0.03081216, 0.03659926, 0.05092521, 0.09035168, 0.2072187, 0.55252, 1.539944", \
          "0.03081776, 0.03660448, 0.05092857, 0.09035075, 0.2072142, 0.5525251, 1.539993", \
          "0.03082702, 0.03660687, 0.05092743, 0.09035578, 0.2072312, 0.5525428, 1.540033", \
          "0.03083475, 0.0366151, 0.05093436, 0.09035744, 0.2072243, 0.5525292, 1.540009", \
          "0.03085734, 0.03664194, 0.0509592, 0.09036539, 0.2072037, 0.5524879, 1.539922" \
        );
      }
    }
  }
}
