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
          "0.1577, 0.661, 0.8609", \
          "-0.1078, 0.3356, 0.5006", \
          "-0.1697, 0.2625, 0.4181" \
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
          "0.207, 1.1956, 1.8379", \
          "-0.2701, 0.668, 1.3033", \
          "-0.4555, 0.4619, 1.0898" \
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
          "-0.088, -0.5316, -0.6708", \
          "0.1435, -0.2733, -0.412", \
          "0.1971, -0.2186, -0.3557" \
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
          "-0.0482, -0.8518, -1.2851", \
          "0.4004, -0.454, -1", \
          "0.5748, -0.2717, -0.8246" \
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
          "-0.3659, 0.7119, 1.9204", \
          "-0.9908, -0.112, 0.8656", \
          "-1.2792, -0.4614, 0.4374" \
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
          "0.5078, 1.2494, 1.8042", \
          "1.0808, 1.7881, 2.3164", \
          "1.3575, 2.0342, 2.5484" \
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
          "0.6707666, 0.6820232, 0.7090642, 0.7809336, 0.9920251, 1.664757, 3.933985", \
          "0.678218, 0.6894647, 0.7164883, 0.7883298, 0.9993883, 1.67213, 3.941646", \
          "0.6994562, 0.7106738, 0.7376461, 0.8094057, 1.020367, 1.693138, 3.963496", \
          "0.7600582, 0.7712009, 0.7980415, 0.8695919, 1.080307, 1.753172, 4.025768", \
          "0.9007968, 0.9117896, 0.9383667, 1.009497, 1.219713, 1.892736, 4.169692", \
          "1.142516, 1.153314, 1.179549, 1.250132, 1.459695, 2.132903, 4.41545", \
          "1.515389, 1.525987, 1.551871, 1.621892, 1.830785, 2.504176, 4.792427" \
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
          "0.8333038, 0.8468539, 0.875079, 0.9375282, 1.087951, 1.488918, 2.669709", \
          "0.8407416, 0.8542881, 0.8825067, 0.9449453, 1.095354, 1.496316, 2.677183", \
          "0.8618295, 0.8753653, 0.903565, 0.9659728, 1.116342, 1.517301, 2.698424", \
          "0.9217722, 0.935275, 0.9634161, 1.025728, 1.175972, 1.576907, 2.75876", \
          "1.058517, 1.071959, 1.099991, 1.162124, 1.312137, 1.713034, 2.896286", \
          "1.290986, 1.304344, 1.332228, 1.394118, 1.543813, 1.944639, 3.129716", \
          "1.638109, 1.651383, 1.679118, 1.740763, 1.890136, 2.290873, 3.477711" \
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
          "0.07708403, 0.08280257, 0.1022983, 0.1708446, 0.41611, 1.302148, 4.519523", \
          "0.07708683, 0.0828057, 0.1023022, 0.17085, 0.4161195, 1.302169, 4.519579", \
          "0.07709509, 0.08281238, 0.1023051, 0.170843, 0.4160835, 1.302041, 4.519142", \
          "0.07709281, 0.08281234, 0.1023092, 0.1708548, 0.4161088, 1.302088, 4.519214", \
          "0.07712014, 0.08283075, 0.1023127, 0.1708375, 0.4160801, 1.302141, 4.519799", \
          "0.0771728, 0.08288782, 0.1023763, 0.1709067, 0.4161344, 1.302074, 4.519162", \
          "0.07740165, 0.0831065, 0.1025764, 0.1710739, 0.4162496, 1.302128, 4.51924" \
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
          "0.09816212, 0.1029699, 0.1160698, 0.1553912, 0.2827134, 0.716587, 2.241667", \
          "0.09815055, 0.102965, 0.1160768, 0.1554182, 0.2827686, 0.7166596, 2.24164", \
          "0.09815636, 0.1029714, 0.1160838, 0.1554247, 0.2827682, 0.716624, 2.241456", \
          "0.09818144, 0.1029904, 0.1160921, 0.1554155, 0.2827363, 0.7165886, 2.241559", \
          "0.09817992, 0.1029926, 0.1161008, 0.1554348, 0.282769, 0.7166216, 2.241501", \
          "0.09822042, 0.1030216, 0.1161091, 0.1554079, 0.2826906, 0.7165027, 2.241516", \
          "0.09822807, 0.1030351, 0.1161333, 0.1554505, 0.2827618, 0.7166038, 2.241584" \
        );
      }
    }
  }
}
