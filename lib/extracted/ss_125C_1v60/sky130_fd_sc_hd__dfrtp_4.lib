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
    capacitance : 0.0020422;
    rise_capacitance : 0.002042119;
    fall_capacitance : 0.002042281;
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
          "0.3273, 0.9785, 1.2441" \
        );
      }
      fall_constraint ("nuance_pulse_3") {
        index_1 ( \
          "0.01, 2.5, 5" \
        );
        values ( \
          "0.3843, 1.4794, 2.1124" \
        );
      }
    }
  }
  pin ("D") {
    direction : "input";
    capacitance : 0.002115144;
    rise_capacitance : 0.002114981;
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
          "0.1577, 0.6613, 0.8615", \
          "-0.1077, 0.3355, 0.5006", \
          "-0.17, 0.2625, 0.418" \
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
          "0.208, 1.1959, 1.8382", \
          "-0.2704, 0.668, 1.3033", \
          "-0.4557, 0.4619, 1.0897" \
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
          "-0.0876, -0.5322, -0.6709", \
          "0.1444, -0.2732, -0.4119", \
          "0.1971, -0.2188, -0.3557" \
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
          "-0.0482, -0.8525, -1.2851", \
          "0.4003, -0.454, -1.0001", \
          "0.575, -0.2717, -0.8246" \
        );
      }
    }
  }
  pin ("RESET_B") {
    direction : "input";
    capacitance : 0.003697459;
    rise_capacitance : 0.003698106;
    fall_capacitance : 0.003696812;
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
          "-0.3655, 0.7126, 1.922", \
          "-0.9913, -0.1126, 0.8645", \
          "-1.2792, -0.4612, 0.4375" \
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
          "0.5078, 1.2488, 1.8042", \
          "1.081, 1.7877, 2.3158", \
          "1.3579, 2.034, 2.5488" \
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
          "0.6018, 2.5128, 3.7574" \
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
          "0.670623, 0.6818687, 0.7088897, 0.7807243, 0.9917622, 1.664438, 3.93373", \
          "0.6782059, 0.6894168, 0.7163748, 0.7881007, 0.9989742, 1.671494, 3.941067", \
          "0.6994744, 0.7106706, 0.7376015, 0.8092794, 1.020075, 1.692495, 3.962059", \
          "0.7600219, 0.7711715, 0.798023, 0.8695844, 1.080286, 1.752998, 4.024836", \
          "0.9007664, 0.9117652, 0.9383542, 1.009508, 1.219774, 1.892908, 4.170133", \
          "1.142457, 1.153264, 1.179517, 1.250139, 1.459798, 2.133262, 4.416559", \
          "1.515374, 1.525978, 1.551871, 1.621915, 1.830863, 2.504411, 4.793141" \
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
          "0.8331754, 0.8467192, 0.8749325, 0.9373609, 1.08775, 1.488675, 2.669467", \
          "0.8407366, 0.854254, 0.8824192, 0.9447638, 1.095022, 1.495805, 2.676719", \
          "0.8618494, 0.8753711, 0.9035439, 0.9659016, 1.116179, 1.516976, 2.697837", \
          "0.9216782, 0.9352201, 0.9634316, 1.025863, 1.176278, 1.577334, 2.758671", \
          "1.058424, 1.071901, 1.100004, 1.162277, 1.312574, 1.714074, 2.89871", \
          "1.290904, 1.304293, 1.332239, 1.394261, 1.544255, 1.945821, 3.13293", \
          "1.638013, 1.651311, 1.679092, 1.740831, 1.8904, 2.291576, 3.479485" \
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
          "0.07706553, 0.08277155, 0.1022435, 0.1707448, 0.4159261, 1.30181, 4.518913", \
          "0.077057, 0.08276948, 0.1022532, 0.1707744, 0.4159853, 1.301895, 4.518931", \
          "0.0770446, 0.08275623, 0.1022388, 0.17076, 0.4159781, 1.301928, 4.519138", \
          "0.07707123, 0.08278277, 0.1022651, 0.1707854, 0.4160003, 1.301939, 4.519111", \
          "0.07708541, 0.082797, 0.10228, 0.1708038, 0.4160335, 1.302029, 4.519417", \
          "0.0771472, 0.08285802, 0.1023388, 0.1708554, 0.4160609, 1.301972, 4.51906", \
          "0.07738848, 0.08308238, 0.1025328, 0.1709989, 0.4161344, 1.30201, 4.519386" \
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
          "0.09816834, 0.1029594, 0.1160275, 0.1552892, 0.2825009, 0.7161768, 2.240928", \
          "0.09816298, 0.1029595, 0.1160378, 0.1553175, 0.2825586, 0.7162725, 2.241029", \
          "0.09815099, 0.1029547, 0.1160461, 0.1553497, 0.2826312, 0.7164034, 2.241203", \
          "0.09815487, 0.1029579, 0.1160503, 0.1553625, 0.2826868, 0.7166363, 2.242123", \
          "0.09816049, 0.1029665, 0.1160629, 0.1553773, 0.2826855, 0.7165299, 2.241545", \
          "0.09818196, 0.1029848, 0.1160761, 0.1553846, 0.2826947, 0.7165916, 2.241885", \
          "0.09820805, 0.1030098, 0.1160988, 0.1554012, 0.2826942, 0.7165387, 2.241659" \
        );
      }
    }
  }
}
