/* written by: python -m nuance liberty --view extracted --corner tt_025C_1v80 */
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
    capacitance : 0.002037367;
    rise_capacitance : 0.002037417;
    fall_capacitance : 0.002037317;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
    timing () {
      related_pin : "CLK";
      timing_type : "min_pulse_width";
      rise_constraint ("nuance_pulse_3") {
        index_1 ( \
          "0.01, 0.5, 1.5" \
        );
        values ( \
          "0.1542, 0.2819, 0.3525" \
        );
      }
      fall_constraint ("nuance_pulse_3") {
        index_1 ( \
          "0.01, 0.5, 1.5" \
        );
        values ( \
          "0.2217, 0.504, 0.9199" \
        );
      }
    }
  }
  pin ("D") {
    direction : "input";
    capacitance : 0.001829597;
    rise_capacitance : 0.001829611;
    fall_capacitance : 0.001829583;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
    timing () {
      related_pin : "CLK";
      timing_type : "setup_rising";
      rise_constraint ("nuance_constraint_3x3") {
        index_1 ( \
          "0.01, 0.5, 1.5" \
        );
        index_2 ( \
          "0.01, 0.5, 1.5" \
        );
        values ( \
          "0.0737, 0.1837, 0.2549", \
          "0.0007, 0.0984, 0.1546", \
          "-0.0052, 0.0865, 0.1359" \
        );
      }
      fall_constraint ("nuance_constraint_3x3") {
        index_1 ( \
          "0.01, 0.5, 1.5" \
        );
        index_2 ( \
          "0.01, 0.5, 1.5" \
        );
        values ( \
          "0.1144, 0.3361, 0.6676", \
          "0.008, 0.2247, 0.5522", \
          "-0.0616, 0.1535, 0.476" \
        );
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : "hold_rising";
      rise_constraint ("nuance_constraint_3x3") {
        index_1 ( \
          "0.01, 0.5, 1.5" \
        );
        index_2 ( \
          "0.01, 0.5, 1.5" \
        );
        values ( \
          "-0.0312, -0.126, -0.1639", \
          "0.0249, -0.0636, -0.1015", \
          "0.0256, -0.0614, -0.0983" \
        );
      }
      fall_constraint ("nuance_constraint_3x3") {
        index_1 ( \
          "0.01, 0.5, 1.5" \
        );
        index_2 ( \
          "0.01, 0.5, 1.5" \
        );
        values ( \
          "-0.0329, -0.2362, -0.4964", \
          "0.0674, -0.1399, -0.4233", \
          "0.1291, -0.0764, -0.3636" \
        );
      }
    }
  }
  pin ("Q") {
    direction : "output";
    max_capacitance : 0.162058;
    function : "IQ";
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
    timing () {
      related_pin : "CLK";
      timing_type : "rising_edge";
      timing_sense : "non_unate";
      cell_rise ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
        );
        index_2 ( \
          "0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058" \
        );
        values ( \
          "0.2719638, 0.2792165, 0.2963438, 0.338717, 0.4473747, 0.7298613, 1.467419", \
          "0.27671, 0.283959, 0.301085, 0.3434631, 0.4521326, 0.7346353, 1.472203", \
          "0.287729, 0.2949808, 0.3121086, 0.3544855, 0.4631511, 0.7456503, 1.483225", \
          "0.3129513, 0.3202038, 0.3373316, 0.3797069, 0.4883686, 0.7708606, 1.508423", \
          "0.3585464, 0.3658017, 0.3829312, 0.425304, 0.5339578, 0.8164362, 1.553979", \
          "0.4211907, 0.4284521, 0.4455829, 0.4879452, 0.5965795, 0.8790483, 1.61665", \
          "0.4939641, 0.50124, 0.5183821, 0.5607438, 0.6693697, 0.9518443, 1.68953" \
        );
      }
      cell_fall ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
        );
        index_2 ( \
          "0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058" \
        );
        values ( \
          "0.2869493, 0.2922881, 0.3035016, 0.3259253, 0.3755121, 0.4990247, 0.8208181", \
          "0.2916468, 0.2969855, 0.3081985, 0.3306219, 0.3802087, 0.5037172, 0.8254876", \
          "0.3024938, 0.3078329, 0.3190473, 0.3414702, 0.3910532, 0.514564, 0.8363771", \
          "0.3272518, 0.3325907, 0.3438041, 0.3662272, 0.4158121, 0.5393175, 0.8610869", \
          "0.3715413, 0.3768824, 0.3880997, 0.4105246, 0.4601049, 0.5836019, 0.9053738", \
          "0.4315459, 0.4368879, 0.4481079, 0.4705326, 0.5201071, 0.6436048, 0.96543", \
          "0.4991262, 0.5044705, 0.5156944, 0.5381213, 0.5876929, 0.7111872, 1.033028" \
        );
      }
      rise_transition ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
        );
        index_2 ( \
          "0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058" \
        );
        values ( \
          "0.0255702, 0.03313885, 0.0538762, 0.1108658, 0.2634992, 0.6648032, 1.714549", \
          "0.02557545, 0.03313636, 0.05386967, 0.110829, 0.2633902, 0.6646739, 1.714798", \
          "0.02557358, 0.03313702, 0.05387355, 0.1108377, 0.263404, 0.6646822, 1.714755", \
          "0.02557067, 0.03313673, 0.05387302, 0.11085, 0.2634506, 0.6647347, 1.714601", \
          "0.0255759, 0.03313942, 0.05387629, 0.110835, 0.2633826, 0.6646262, 1.714655", \
          "0.02562645, 0.03318224, 0.05390019, 0.110866, 0.2634777, 0.6647771, 1.714582", \
          "0.0257311, 0.03327032, 0.05396192, 0.1109021, 0.2635032, 0.6648133, 1.714653" \
        );
      }
      fall_transition ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
        );
        index_2 ( \
          "0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058" \
        );
        values ( \
          "0.01823489, 0.0219883, 0.03069883, 0.05245752, 0.1104945, 0.2688991, 0.6927485", \
          "0.01822867, 0.02198331, 0.03069529, 0.05245639, 0.1105028, 0.268946, 0.6929165", \
          "0.01823512, 0.02198915, 0.03070074, 0.05246164, 0.1105046, 0.2689271, 0.6928264", \
          "0.01823268, 0.02198682, 0.03069833, 0.05245801, 0.1104951, 0.2688958, 0.6927285", \
          "0.01823187, 0.02198754, 0.03069997, 0.05245887, 0.1104952, 0.268907, 0.6927864", \
          "0.01823778, 0.02198945, 0.03069784, 0.05245522, 0.1104971, 0.2689299, 0.6928779", \
          "0.01824428, 0.02199936, 0.03071162, 0.05247148, 0.1105098, 0.268921, 0.6927911" \
        );
      }
    }
  }
}
