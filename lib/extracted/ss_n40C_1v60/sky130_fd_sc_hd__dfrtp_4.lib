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
          "0.3128, 1.3385, 2.0068" \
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
          "0.1841, 0.9076, 1.3763", \
          "-0.291, 0.39, 0.833", \
          "-0.5302, 0.133, 0.5695" \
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
          "0.2636, 1.6905, 2.9104", \
          "-0.4215, 0.9617, 2.1607", \
          "-0.8444, 0.5275, 1.7159" \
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
          "-0.0762, -0.7407, -1.1412", \
          "0.3386, -0.3019, -0.7065", \
          "0.5747, -0.0571, -0.4629" \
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
          "-0.0377, -1.2159, -2.1257", \
          "0.6637, -0.6783, -1.7476", \
          "1.082, -0.2861, -1.3754" \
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
          "-0.3816, 0.7451, 2.0306", \
          "-1.2042, -0.2527, 0.821", \
          "-1.7283, -0.8472, 0.1338" \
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
          "1.8044, 2.9654, 4.0445" \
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
          "0.7246, 3.4776, 5.8611" \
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
          "0.7064002, 0.7157674, 0.7405494, 0.8122045, 1.034334, 1.756465, 4.17428", \
          "0.7149267, 0.7242868, 0.7490567, 0.8206941, 1.042807, 1.764962, 4.183016", \
          "0.739067, 0.7484068, 0.7731422, 0.8447267, 1.066781, 1.788967, 4.207565", \
          "0.8078248, 0.8171103, 0.8417533, 0.9131965, 1.135095, 1.857365, 4.277427", \
          "0.9741709, 0.9833486, 1.007808, 1.07897, 1.300555, 2.022979, 4.445892", \
          "1.305796, 1.314817, 1.339008, 1.409756, 1.63087, 2.353457, 4.780303", \
          "1.961772, 1.97061, 1.994488, 2.064749, 2.285295, 3.008007, 5.4392" \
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
          "0.9746188, 0.9871131, 1.011901, 1.063295, 1.17711, 1.451854, 2.1816", \
          "0.9831724, 0.9956668, 1.020455, 1.071849, 1.185663, 1.460406, 2.190143", \
          "1.006976, 1.019466, 1.044247, 1.09563, 1.209429, 1.484166, 2.213972", \
          "1.074197, 1.08667, 1.11142, 1.162754, 1.276489, 1.551203, 2.281304", \
          "1.237222, 1.249665, 1.274364, 1.325616, 1.439248, 1.713936, 2.444569", \
          "1.563237, 1.575637, 1.60026, 1.651392, 1.764868, 2.039512, 2.770914", \
          "2.208881, 2.221226, 2.245754, 2.296733, 2.410011, 2.684583, 3.416888" \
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
          "0.06957757, 0.07587318, 0.09801427, 0.175488, 0.4458501, 1.387989, 4.668589", \
          "0.0695727, 0.07586878, 0.09801167, 0.175492, 0.4458779, 1.3881, 4.668995", \
          "0.06957622, 0.07586297, 0.0979894, 0.1754422, 0.4457878, 1.387974, 4.668934", \
          "0.06958796, 0.07588013, 0.09801549, 0.1754809, 0.4458359, 1.38799, 4.668721", \
          "0.06959364, 0.07588236, 0.09801194, 0.1754688, 0.4458159, 1.387983, 4.668832", \
          "0.06962412, 0.07591194, 0.09803941, 0.1754908, 0.4458225, 1.387942, 4.66864", \
          "0.06967194, 0.07596924, 0.09811297, 0.1755898, 0.4459515, 1.388068, 4.66855" \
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
          "0.1077713, 0.111103, 0.1200019, 0.1459395, 0.2268102, 0.4906893, 1.376142", \
          "0.1077588, 0.1110975, 0.1200085, 0.1459648, 0.2268579, 0.4907343, 1.376028", \
          "0.1077784, 0.1111105, 0.1200097, 0.1459461, 0.2268092, 0.4906551, 1.37598", \
          "0.1077749, 0.1111095, 0.1200126, 0.1459544, 0.2268203, 0.4906461, 1.375846", \
          "0.1077897, 0.1111251, 0.1200295, 0.1459729, 0.2268387, 0.4906539, 1.375797", \
          "0.1078017, 0.1111374, 0.1200427, 0.1459894, 0.2268671, 0.4907239, 1.376013", \
          "0.1078249, 0.1111614, 0.1200676, 0.1460131, 0.2268794, 0.4906828, 1.37576" \
        );
      }
    }
  }
}
