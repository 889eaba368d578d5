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
    capacitance : 0.001910775;
    rise_capacitance : 0.001910812;
    fall_capacitance : 0.001910737;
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
          "0.2917, 1.3327, 2.0032" \
        );
      }
      fall_constraint ("nuance_pulse_3") {
        index_1 ( \
          "0.01, 2.5, 5" \
        );
        values ( \
          "0.4917, 2.8284, 4.8048" \
        );
      }
    }
  }
  pin ("D") {
    direction : "input";
    capacitance : 0.001732541;
    rise_capacitance : 0.001733412;
    fall_capacitance : 0.001731669;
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
          "0.1731, 0.8817, 1.3382", \
          "-0.2885, 0.3689, 0.7947", \
          "-0.5186, 0.1209, 0.539" \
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
          "0.274, 1.6993, 2.9183", \
          "-0.4324, 0.96, 2.164", \
          "-0.8607, 0.5216, 1.7151" \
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
          "-0.0646, -0.6981, -1.0708", \
          "0.3414, -0.273, -0.6581", \
          "0.5686, -0.0378, -0.4239" \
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
          "-0.0462, -1.2697, -2.2114", \
          "0.6378, -0.7166, -1.8084", \
          "1.0656, -0.3177, -1.4257" \
        );
      }
    }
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
          "0.5199731, 0.5353751, 0.5767238, 0.6904279, 1.008711, 1.910171, 4.47151", \
          "0.528479, 0.5438803, 0.5852313, 0.6989468, 1.017256, 1.91873, 4.479969", \
          "0.5525974, 0.5679988, 0.6093486, 0.7230591, 1.041357, 1.942826, 4.50411", \
          "0.6212179, 0.6366165, 0.6779633, 0.7916726, 1.109975, 2.011454, 4.572749", \
          "0.78515, 0.8005533, 0.8419051, 0.9556161, 1.273912, 2.175383, 4.736701", \
          "1.113719, 1.129111, 1.170452, 1.284166, 1.602498, 2.504027, 5.065349", \
          "1.766201, 1.781585, 1.82292, 1.936639, 2.255005, 3.156611, 5.718068" \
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
          "0.5956335, 0.6041554, 0.623457, 0.6643657, 0.7621888, 1.028998, 1.786848", \
          "0.6041696, 0.6126924, 0.6319961, 0.6729047, 0.7707225, 1.037523, 1.795375", \
          "0.6279157, 0.6364365, 0.6557365, 0.6966432, 0.7944654, 1.061276, 1.819133", \
          "0.6948205, 0.7033408, 0.7226393, 0.7635459, 0.8613707, 1.128179, 1.885999", \
          "0.8560432, 0.8645614, 0.8838556, 0.9247589, 1.022584, 1.289392, 2.047194", \
          "1.179522, 1.18804, 1.207334, 1.24824, 1.346073, 1.612887, 2.370656", \
          "1.821739, 1.830261, 1.849562, 1.890467, 1.988279, 2.25506, 3.012834" \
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
          "0.04674636, 0.06476035, 0.117071, 0.2677746, 0.6981116, 1.922493, 5.402979", \
          "0.04677387, 0.06476974, 0.1170527, 0.2677184, 0.69801, 1.922357, 5.402899", \
          "0.04674461, 0.06475136, 0.1170535, 0.2677552, 0.6981059, 1.92253, 5.403126", \
          "0.04676594, 0.06475702, 0.1170468, 0.2677842, 0.6982205, 1.922664, 5.402812", \
          "0.04678511, 0.06477515, 0.1170568, 0.2677534, 0.6981187, 1.922547, 5.403034", \
          "0.04683587, 0.06482771, 0.1171024, 0.2677442, 0.6980131, 1.922437, 5.403479", \
          "0.04692085, 0.0648989, 0.117144, 0.2677087, 0.6978473, 1.922164, 5.403418" \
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
          "0.03081274, 0.03659896, 0.05092208, 0.09034256, 0.2072038, 0.5525134, 1.539985", \
          "0.03080869, 0.03660004, 0.05092753, 0.09034929, 0.207214, 0.5525468, 1.540063", \
          "0.03081051, 0.03660016, 0.05092737, 0.0903516, 0.2072153, 0.5525215, 1.539955", \
          "0.03081872, 0.0366022, 0.05092577, 0.09035425, 0.2072277, 0.5525383, 1.540006", \
          "0.0308206, 0.03660727, 0.05093172, 0.09035528, 0.2072215, 0.5525369, 1.540017", \
          "0.03083713, 0.03662174, 0.05094116, 0.09035524, 0.2072131, 0.5525439, 1.540109", \
          "0.0308608, 0.03664248, 0.05095666, 0.09036216, 0.2072099, 0.5525383, 1.540133" \
        );
      }
    }
  }
}
