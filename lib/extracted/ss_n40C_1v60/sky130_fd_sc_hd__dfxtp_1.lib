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
    capacitance : 0.001910622;
    rise_capacitance : 0.001910631;
    fall_capacitance : 0.001910612;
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
          "0.2915, 1.3325, 2.004" \
        );
      }
      fall_constraint ("nuance_pulse_3") {
        index_1 ( \
          "0.01, 2.5, 5" \
        );
        values ( \
          "0.4917, 2.8293, 4.8051" \
        );
      }
    }
  }
  pin ("D") {
    direction : "input";
    capacitance : 0.001732331;
    rise_capacitance : 0.001733044;
    fall_capacitance : 0.001731619;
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
          "0.1727, 0.8814, 1.3384", \
          "-0.2894, 0.3686, 0.7939", \
          "-0.5198, 0.1209, 0.5392" \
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
          "0.2735, 1.6993, 2.9185", \
          "-0.4331, 0.9594, 2.1636", \
          "-0.8617, 0.5211, 1.7148" \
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
          "-0.0648, -0.6991, -1.0714", \
          "0.3409, -0.2735, -0.6589", \
          "0.5694, -0.0377, -0.4241" \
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
          "-0.0461, -1.2705, -2.2118", \
          "0.6383, -0.7172, -1.8093", \
          "1.0663, -0.3177, -1.4256" \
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
          "0.520499, 0.5352562, 0.5759847, 0.689686, 1.009354, 1.911942, 4.466984", \
          "0.5290853, 0.5438195, 0.5845102, 0.6981502, 1.017722, 1.920167, 4.475025", \
          "0.553211, 0.5679674, 0.6086891, 0.7223637, 1.041943, 1.944259, 4.49849", \
          "0.6218607, 0.6366072, 0.6773226, 0.7910161, 1.110711, 2.01346, 4.569098", \
          "0.785849, 0.8005849, 0.8412901, 0.9549873, 1.274749, 2.17778, 4.73438", \
          "1.114563, 1.129205, 1.16978, 1.283335, 1.603072, 2.506677, 5.065992", \
          "1.767109, 1.781731, 1.822273, 1.935779, 2.255456, 3.159023, 5.718451" \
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
          "0.5981216, 0.6050019, 0.6209929, 0.6604318, 0.7623858, 1.035044, 1.781081", \
          "0.6067723, 0.6136119, 0.6295383, 0.6688791, 0.7706988, 1.043219, 1.789273", \
          "0.6305522, 0.6374005, 0.65334, 0.6926989, 0.7945373, 1.067056, 1.813012", \
          "0.6973149, 0.7042599, 0.7203516, 0.7599358, 0.862066, 1.134826, 1.880477", \
          "0.8587264, 0.8655814, 0.8815528, 0.9210242, 1.023219, 1.296812, 2.045927", \
          "1.182442, 1.189189, 1.205005, 1.244285, 1.34636, 1.620331, 2.371724", \
          "1.824747, 1.831461, 1.847215, 1.886382, 1.988239, 2.26176, 3.012168" \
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
          "0.04671443, 0.0647837, 0.1170797, 0.2672848, 0.6968082, 1.921885, 5.410711", \
          "0.04670506, 0.06478226, 0.1170899, 0.2673099, 0.6968447, 1.921902, 5.410584", \
          "0.04669971, 0.06478207, 0.1170976, 0.2673285, 0.6968752, 1.921933, 5.410565", \
          "0.04672141, 0.06479167, 0.1170896, 0.267299, 0.6968322, 1.921933, 5.41082", \
          "0.04672629, 0.06479633, 0.1170945, 0.2673061, 0.6968478, 1.921977, 5.410952", \
          "0.04676463, 0.06483179, 0.1171251, 0.2673284, 0.6968562, 1.921961, 5.410895", \
          "0.04685387, 0.0649028, 0.1171692, 0.2673378, 0.6968375, 1.921982, 5.411228" \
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
          "0.03128813, 0.03606801, 0.05022991, 0.09144874, 0.2102226, 0.550503, 1.522115", \
          "0.03128165, 0.03607361, 0.05025518, 0.09150515, 0.2103258, 0.5506688, 1.52234", \
          "0.03128317, 0.0360817, 0.0502765, 0.09155493, 0.210441, 0.5509442, 1.523027", \
          "0.03129029, 0.0360723, 0.05024252, 0.09148889, 0.2103475, 0.5508797, 1.523226", \
          "0.03129228, 0.03608675, 0.05027589, 0.09154817, 0.2104335, 0.5509626, 1.523167", \
          "0.0313022, 0.03609265, 0.05027551, 0.09153858, 0.2104124, 0.5509333, 1.523156", \
          "0.0313289, 0.03610757, 0.05027382, 0.09151811, 0.2103864, 0.5509725, 1.523516" \
        );
      }
    }
  }
}
