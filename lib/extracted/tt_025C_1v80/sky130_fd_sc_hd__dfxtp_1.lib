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
          "0.1542, 0.2818, 0.352" \
        );
      }
      fall_constraint ("nuance_pulse_3") {
        index_1 ( \
          "0.01, 0.5, 1.5" \
        );
        values ( \
          "0.2219, 0.5042, 0.9198" \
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
          "0.0736, 0.1835, 0.2551", \
          "0.0003, 0.0986, 0.154", \
          "-0.0058, 0.0866, 0.1358" \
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
          "0.1139, 0.3359, 0.667", \
          "0.008, 0.2247, 0.5518", \
          "-0.0624, 0.1528, 0.4755" \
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
          "-0.0313, -0.1256, -0.1644", \
          "0.0247, -0.064, -0.1014", \
          "0.0254, -0.0611, -0.099" \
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
          "-0.0336, -0.2366, -0.4965", \
          "0.068, -0.1404, -0.4239", \
          "0.1291, -0.0767, -0.3636" \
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
          "0.2723845, 0.2791157, 0.2958935, 0.3384685, 0.4477892, 0.7306436, 1.466041", \
          "0.2771293, 0.28386, 0.3006377, 0.3432136, 0.452539, 0.7354096, 1.470855", \
          "0.2881556, 0.2948834, 0.3116569, 0.3542278, 0.4635494, 0.7464256, 1.481911", \
          "0.3133896, 0.3201108, 0.336875, 0.3794342, 0.4887461, 0.7716304, 1.507192", \
          "0.3590044, 0.3657157, 0.3824657, 0.4250071, 0.5343037, 0.8171982, 1.552868", \
          "0.421677, 0.4283733, 0.4451023, 0.4876178, 0.5968931, 0.8798082, 1.615655", \
          "0.4944814, 0.5011681, 0.517884, 0.5603849, 0.6696543, 0.9526056, 1.688631" \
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
          "0.2881321, 0.2926451, 0.3023185, 0.3241832, 0.3758409, 0.5020887, 0.8181694", \
          "0.2928352, 0.2973455, 0.3070149, 0.3288744, 0.3805265, 0.5067726, 0.8228703", \
          "0.3036984, 0.3082007, 0.3178589, 0.3397048, 0.3913474, 0.5176103, 0.8338199", \
          "0.3284839, 0.332973, 0.3426124, 0.3644343, 0.4160551, 0.5423273, 0.8586683", \
          "0.3728214, 0.3772891, 0.3868981, 0.408682, 0.4602705, 0.5865674, 0.9031502", \
          "0.4328801, 0.4373223, 0.4468954, 0.4686349, 0.5201877, 0.646521, 0.9634103", \
          "0.5005086, 0.5049299, 0.5144733, 0.5361758, 0.5876973, 0.7140558, 1.031184" \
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
          "0.02554432, 0.03312981, 0.05409088, 0.1107769, 0.2621763, 0.6635639, 1.722977", \
          "0.02555056, 0.03312767, 0.05407603, 0.1107437, 0.2621193, 0.6634837, 1.7229", \
          "0.02554865, 0.03312832, 0.05408026, 0.1107523, 0.2621309, 0.66349, 1.722871", \
          "0.02554521, 0.03312783, 0.05408425, 0.1107626, 0.2621494, 0.6635158, 1.722893", \
          "0.02555111, 0.03313075, 0.05408178, 0.1107501, 0.2621168, 0.6634413, 1.722726", \
          "0.02560038, 0.03317314, 0.05411568, 0.1107771, 0.2621508, 0.6635337, 1.723037", \
          "0.02570449, 0.03326106, 0.05418043, 0.1108123, 0.2621591, 0.6635534, 1.723218" \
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
          "0.01849418, 0.02170049, 0.03024458, 0.05286558, 0.1125215, 0.2694708, 0.6817839", \
          "0.01848842, 0.021695, 0.03024032, 0.05286545, 0.1125336, 0.2695173, 0.6819245", \
          "0.0184945, 0.02170128, 0.03024645, 0.05287005, 0.1125324, 0.2694979, 0.6818527", \
          "0.01849192, 0.02169903, 0.03024415, 0.05286621, 0.1125221, 0.2694672, 0.681762", \
          "0.01849173, 0.02169904, 0.03024464, 0.05286789, 0.1125269, 0.2694798, 0.6817949", \
          "0.01849728, 0.0217016, 0.03024345, 0.05286346, 0.1125246, 0.2695007, 0.6819044", \
          "0.01850401, 0.02171123, 0.03025673, 0.05287991, 0.112539, 0.2694929, 0.6818115" \
        );
      }
    }
  }
}
