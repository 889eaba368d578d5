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
    capacitance : 0.001944491;
    rise_capacitance : 0.001944494;
    fall_capacitance : 0.001944487;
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
          "0.3138, 1.3385, 2.0073" \
        );
      }
      fall_constraint ("nuance_pulse_3") {
        index_1 ( \
          "0.01, 2.5, 5" \
        );
        values ( \
          "0.5023, 2.8192, 4.7872" \
        );
      }
    }
  }
  pin ("D") {
    direction : "input";
    capacitance : 0.002056025;
    rise_capacitance : 0.002055837;
    fall_capacitance : 0.002056212;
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
          "0.1841, 0.9078, 1.3766", \
          "-0.2913, 0.3899, 0.833", \
          "-0.5302, 0.1328, 0.5695" \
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
          "0.2635, 1.6909, 2.9107", \
          "-0.422, 0.9617, 2.1607", \
          "-0.845, 0.5274, 1.7158" \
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
          "-0.0762, -0.741, -1.1415", \
          "0.3389, -0.302, -0.7065", \
          "0.5751, -0.0571, -0.4629" \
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
          "-0.0375, -1.2164, -2.1259", \
          "0.6641, -0.6784, -1.7478", \
          "1.0824, -0.286, -1.3754" \
        );
      }
    }
  }
  pin ("RESET_B") {
    direction : "input";
    capacitance : 0.003578525;
    rise_capacitance : 0.003579163;
    fall_capacitance : 0.003577887;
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
          "-0.3814, 0.7455, 2.0313", \
          "-1.2044, -0.2526, 0.8208", \
          "-1.7284, -0.8472, 0.1336" \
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
          "0.5644, 1.7559, 2.86", \
          "1.3184, 2.4951, 3.5836", \
          "1.805, 2.9652, 4.0443" \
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
          "0.7237, 3.4787, 5.8611" \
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
          "0.7062358, 0.7155942, 0.7403606, 0.8119901, 1.034083, 1.756187, 4.174093", \
          "0.7149031, 0.7242294, 0.7489387, 0.8204711, 1.042417, 1.764359, 4.182363", \
          "0.7390621, 0.748388, 0.7730954, 0.8446202, 1.066537, 1.788376, 4.206013", \
          "0.8077926, 0.8170862, 0.8417407, 0.9131924, 1.135062, 1.857124, 4.276257", \
          "0.9741614, 0.9833324, 1.007785, 1.078956, 1.300631, 2.023475, 4.448057", \
          "1.305817, 1.314834, 1.33902, 1.409768, 1.630914, 2.353676, 4.781242", \
          "1.961809, 1.970642, 1.994514, 2.064773, 2.28534, 3.008186, 5.439962" \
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
          "0.9744878, 0.9869797, 1.011763, 1.063148, 1.176944, 1.451648, 2.181297", \
          "0.9831911, 0.9956517, 1.020379, 1.071668, 1.185313, 1.459834, 2.189485", \
          "1.007, 1.019474, 1.044224, 1.095548, 1.209236, 1.483759, 2.213142", \
          "1.074195, 1.086678, 1.111443, 1.16279, 1.276498, 1.550983, 2.280029", \
          "1.237237, 1.249685, 1.274395, 1.325679, 1.439401, 1.714373, 2.44593", \
          "1.563411, 1.575767, 1.600323, 1.651377, 1.764877, 2.04015, 2.774759", \
          "2.208898, 2.221281, 2.245881, 2.296989, 2.410494, 2.685448, 3.418319" \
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
          "0.06956916, 0.07584658, 0.09795394, 0.1753654, 0.4456138, 1.387548, 4.667796", \
          "0.06956553, 0.07584794, 0.09796366, 0.1753875, 0.4456476, 1.387565, 4.667644", \
          "0.06957247, 0.07585379, 0.09796791, 0.1753902, 0.4456528, 1.387593, 4.667777", \
          "0.06957389, 0.07585726, 0.0979752, 0.1754046, 0.4456804, 1.387645, 4.667874", \
          "0.06958694, 0.07586698, 0.09797936, 0.1754007, 0.445669, 1.387646, 4.667994", \
          "0.06960747, 0.07589063, 0.09800766, 0.1754336, 0.4456964, 1.387614, 4.667681", \
          "0.06966835, 0.07594571, 0.09805311, 0.1754652, 0.4457169, 1.387665, 4.667962" \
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
          "0.1077552, 0.1110734, 0.1199471, 0.1458374, 0.2266195, 0.4903314, 1.375466", \
          "0.107745, 0.1110735, 0.1199654, 0.1458863, 0.226713, 0.4904657, 1.375528", \
          "0.1077374, 0.1110681, 0.1199659, 0.1459046, 0.2267882, 0.4907291, 1.376428", \
          "0.1077488, 0.1110785, 0.1199744, 0.1459086, 0.226781, 0.4906907, 1.376296", \
          "0.107759, 0.1110895, 0.1199853, 0.1459151, 0.2267641, 0.4905775, 1.375821", \
          "0.1077878, 0.1111124, 0.1199986, 0.1459143, 0.2267507, 0.4905882, 1.376042", \
          "0.1077867, 0.1111195, 0.1200205, 0.1459632, 0.2268472, 0.490764, 1.376333" \
        );
      }
    }
  }
}
