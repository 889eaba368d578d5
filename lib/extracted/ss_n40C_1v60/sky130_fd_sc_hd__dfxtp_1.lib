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
          "0.2915, 1.3325, 2.003" \
        );
      }
      fall_constraint ("nuance_pulse_3") {
        index_1 ( \
          "0.01, 2.5, 5" \
        );
        values ( \
          "0.4917, 2.8283, 4.8051" \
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
          "0.1727, 0.8811, 1.3381", \
          "-0.289, 0.3685, 0.7945", \
          "-0.5195, 0.1206, 0.5391" \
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
          "0.2736, 1.6993, 2.9182", \
          "-0.4324, 0.9593, 2.1635", \
          "-0.8611, 0.5211, 1.7149" \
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
          "-0.0648, -0.6986, -1.0711", \
          "0.3406, -0.2734, -0.6589", \
          "0.5691, -0.0377, -0.4242" \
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
          "-0.0463, -1.2702, -2.2119", \
          "0.6378, -0.7171, -1.8091", \
          "1.0653, -0.3174, -1.4258" \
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
          "0.5205393, 0.535323, 0.5760925, 0.6898519, 1.009587, 1.912201, 4.467037", \
          "0.5290442, 0.5438304, 0.5846039, 0.6983696, 1.018114, 1.92074, 4.475587", \
          "0.5531766, 0.5679537, 0.6087137, 0.7224622, 1.042193, 1.94484, 4.499847", \
          "0.6218264, 0.6365848, 0.6773176, 0.7910323, 1.110741, 2.013449, 4.568839", \
          "0.7858246, 0.8005492, 0.8412326, 0.9548851, 1.274549, 2.177352, 4.733387", \
          "1.114472, 1.12915, 1.169765, 1.283332, 1.602938, 2.505886, 5.062856", \
          "1.767053, 1.781678, 1.822215, 1.935686, 2.255225, 3.158333, 5.71635" \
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
          "0.5981761, 0.6050771, 0.6211007, 0.6605878, 0.7626033, 1.03531, 1.78127", \
          "0.6067253, 0.613621, 0.6296365, 0.6691125, 0.771117, 1.043826, 1.789852", \
          "0.6304986, 0.6373805, 0.6533756, 0.6928246, 0.7948053, 1.067536, 1.813772", \
          "0.697477, 0.7043259, 0.7202715, 0.7596544, 0.8615728, 1.134338, 1.88103", \
          "0.8588423, 0.8656269, 0.8814757, 0.9207293, 1.022525, 1.295356, 2.042927", \
          "1.182511, 1.189215, 1.204943, 1.244034, 1.345674, 1.61858, 2.367237", \
          "1.824943, 1.831559, 1.847154, 1.886064, 1.987523, 2.260473, 3.010198" \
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
          "0.04671086, 0.06482012, 0.1171794, 0.2674794, 0.6971295, 1.922325, 5.411082", \
          "0.04673814, 0.06482978, 0.1171616, 0.2674219, 0.6970233, 1.922189, 5.411043", \
          "0.0467086, 0.06481195, 0.1171633, 0.2674559, 0.6971101, 1.92236, 5.411343", \
          "0.04672641, 0.06482348, 0.1171673, 0.2674558, 0.6971278, 1.922477, 5.411827", \
          "0.04674752, 0.06483835, 0.1171714, 0.2674413, 0.6970801, 1.922369, 5.411603", \
          "0.04680128, 0.06488582, 0.1172078, 0.2674577, 0.6970589, 1.922273, 5.411352", \
          "0.04688819, 0.06495363, 0.1172434, 0.2674391, 0.696949, 1.92201, 5.41083" \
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
          "0.03127798, 0.03605395, 0.05021345, 0.09144022, 0.2102614, 0.5507184, 1.522903", \
          "0.03127502, 0.03605346, 0.05021695, 0.0914499, 0.21028, 0.5507476, 1.522937", \
          "0.03127595, 0.03605464, 0.05021818, 0.09145012, 0.2102755, 0.5507264, 1.522864", \
          "0.03128266, 0.03605895, 0.0502193, 0.09144831, 0.2102757, 0.5507496, 1.522982", \
          "0.03128578, 0.03606244, 0.0502232, 0.09145225, 0.2102778, 0.5507436, 1.522947", \
          "0.03130313, 0.03607608, 0.05023136, 0.09145343, 0.2102736, 0.5507484, 1.523018", \
          "0.03132732, 0.03609659, 0.0502462, 0.09146023, 0.2102712, 0.5507426, 1.523042" \
        );
      }
    }
  }
}
