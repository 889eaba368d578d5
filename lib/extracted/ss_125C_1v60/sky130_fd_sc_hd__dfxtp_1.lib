/* written by: python -m nuance liberty --view extracted --corner ss_125C_1v60 */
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
    capacitance : 0.002008481;
    rise_capacitance : 0.002008537;
    fall_capacitance : 0.002008425;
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
          "0.2736, 0.9671, 1.2352" \
        );
      }
      fall_constraint ("nuance_pulse_3") {
        index_1 ( \
          "0.01, 2.5, 5" \
        );
        values ( \
          "0.3792, 1.4821, 2.1207" \
        );
      }
    }
  }
  pin ("D") {
    direction : "input";
    capacitance : 0.001791872;
    rise_capacitance : 0.001792531;
    fall_capacitance : 0.001791213;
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
          "0.1527, 0.6419, 0.8308", \
          "-0.112, 0.3032, 0.4502", \
          "-0.1794, 0.218, 0.3512" \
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
          "0.2175, 1.2007, 1.8332", \
          "-0.2776, 0.6696, 1.3061", \
          "-0.4664, 0.4606, 1.0905" \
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
          "-0.0723, -0.4826, -0.593", \
          "0.1488, -0.2392, -0.3587", \
          "0.1946, -0.1911, -0.31" \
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
          "-0.0492, -0.8683, -1.3172", \
          "0.3856, -0.4947, -1.0618", \
          "0.5565, -0.3163, -0.8918" \
        );
      }
    }
  }
  pin ("Q") {
    direction : "output";
    max_capacitance : 0.346384;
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
          "0.0005, 0.00148731, 0.00442418, 0.0131603, 0.0391467, 0.116447, 0.346384" \
        );
        values ( \
          "0.4687845, 0.4821025, 0.5169315, 0.6113635, 0.884012, 1.691426, 4.093421", \
          "0.4762085, 0.4895278, 0.5243586, 0.6187911, 0.8914376, 1.698846, 4.10083", \
          "0.4974115, 0.5107289, 0.5455573, 0.6399904, 0.9126407, 1.72005, 4.122008", \
          "0.5579894, 0.5713038, 0.6061293, 0.7005662, 0.9732289, 1.780648, 4.182573", \
          "0.6970612, 0.7103687, 0.7451866, 0.8396274, 1.112311, 1.919756, 4.321662", \
          "0.9372181, 0.9505272, 0.9853504, 1.079812, 1.352539, 2.160048, 4.562012", \
          "1.312647, 1.326007, 1.360908, 1.455465, 1.728306, 2.535949, 4.93801" \
        );
      }
      cell_fall ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
        );
        index_2 ( \
          "0.0005, 0.00148731, 0.00442418, 0.0131603, 0.0391467, 0.116447, 0.346384" \
        );
        values ( \
          "0.5086353, 0.5192921, 0.5423244, 0.5968348, 0.7406672, 1.157985, 2.401942", \
          "0.5160536, 0.5267094, 0.5497406, 0.6042502, 0.7480833, 1.165403, 2.409361", \
          "0.5370884, 0.5477469, 0.5707803, 0.6252883, 0.7691099, 1.186411, 2.430367", \
          "0.596744, 0.6073961, 0.6304228, 0.6849297, 0.8287648, 1.246078, 2.489967", \
          "0.7317981, 0.7424432, 0.7654633, 0.8199711, 0.963826, 1.381159, 2.624968", \
          "0.9619818, 0.9726257, 0.9956451, 1.050155, 1.194017, 1.611346, 2.855076", \
          "1.306172, 1.31682, 1.33985, 1.394385, 1.538294, 1.95566, 3.199262" \
        );
      }
      rise_transition ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
        );
        index_2 ( \
          "0.0005, 0.00148731, 0.00442418, 0.0131603, 0.0391467, 0.116447, 0.346384" \
        );
        values ( \
          "0.04182289, 0.05533312, 0.09636756, 0.2226818, 0.6072914, 1.759337, 5.188376", \
          "0.04180805, 0.05534658, 0.09634066, 0.2226038, 0.6073373, 1.759481, 5.18717", \
          "0.04180959, 0.05532993, 0.09636011, 0.2226673, 0.6073019, 1.75933, 5.187889", \
          "0.04182845, 0.05534591, 0.0963662, 0.2226637, 0.6073155, 1.759416, 5.18814", \
          "0.04182853, 0.05536447, 0.09637334, 0.2226542, 0.6073589, 1.759448, 5.187296", \
          "0.04197633, 0.05548481, 0.09645914, 0.2226719, 0.6072083, 1.758978, 5.186382", \
          "0.04260519, 0.05600654, 0.09677369, 0.2227241, 0.6071797, 1.75949, 5.189184" \
        );
      }
      fall_transition ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5" \
        );
        index_2 ( \
          "0.0005, 0.00148731, 0.00442418, 0.0131603, 0.0391467, 0.116447, 0.346384" \
        );
        values ( \
          "0.03169698, 0.0391367, 0.0594947, 0.1192313, 0.3030083, 0.8659448, 2.549961", \
          "0.03168987, 0.03914138, 0.05950442, 0.1192241, 0.3029625, 0.8658554, 2.549701", \
          "0.03168961, 0.0391393, 0.05950038, 0.1192231, 0.3029948, 0.8660369, 2.550389", \
          "0.03168985, 0.03913488, 0.05949364, 0.1192195, 0.302985, 0.8659562, 2.550088", \
          "0.03169279, 0.03915022, 0.05951505, 0.1192276, 0.3029727, 0.8659727, 2.550164", \
          "0.0317278, 0.03917612, 0.05953123, 0.1192373, 0.3029762, 0.8659605, 2.550173", \
          "0.03181165, 0.03924372, 0.05957567, 0.1192533, 0.3029679, 0.865976, 2.550449" \
        );
      }
    }
  }
}
