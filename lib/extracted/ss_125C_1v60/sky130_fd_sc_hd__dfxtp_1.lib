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
    capacitance : 0.002008403;
    rise_capacitance : 0.002008419;
    fall_capacitance : 0.002008388;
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
          "0.2732, 0.9674, 1.2356" \
        );
      }
      fall_constraint ("nuance_pulse_3") {
        index_1 ( \
          "0.01, 2.5, 5" \
        );
        values ( \
          "0.3795, 1.4824, 2.1211" \
        );
      }
    }
  }
  pin ("D") {
    direction : "input";
    capacitance : 0.001791669;
    rise_capacitance : 0.001792125;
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
          "0.1522, 0.6419, 0.8311", \
          "-0.1123, 0.3032, 0.4499", \
          "-0.1804, 0.2181, 0.3507" \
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
          "0.2172, 1.2006, 1.8326", \
          "-0.2788, 0.6691, 1.3055", \
          "-0.4675, 0.4597, 1.09" \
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
          "-0.0727, -0.4833, -0.5939", \
          "0.1486, -0.2395, -0.3591", \
          "0.1943, -0.1912, -0.3097" \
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
          "-0.0493, -0.8692, -1.3183", \
          "0.3852, -0.4944, -1.0624", \
          "0.5565, -0.3167, -0.8919" \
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
          "0.4701191, 0.481979, 0.5151126, 0.6099731, 0.8857636, 1.695137, 4.083713", \
          "0.4776214, 0.4894609, 0.5225605, 0.6173664, 0.8930745, 1.70234, 4.090835", \
          "0.4988476, 0.5106996, 0.5438182, 0.6386498, 0.9143804, 1.723621, 4.11188", \
          "0.5594654, 0.5713013, 0.6044003, 0.6992221, 0.9750078, 1.784557, 4.173986", \
          "0.6986293, 0.7104198, 0.7434659, 0.8382718, 1.114254, 1.924808, 4.317949", \
          "0.9389289, 0.9506517, 0.9835939, 1.078258, 1.354107, 2.164762, 4.559066", \
          "1.314591, 1.32627, 1.359148, 1.453739, 1.72957, 2.540523, 4.936306" \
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
          "0.5114482, 0.5194553, 0.5396089, 0.5932381, 0.7418627, 1.165168, 2.391905", \
          "0.5189489, 0.5269351, 0.5470547, 0.6006315, 0.7491844, 1.172421, 2.399203", \
          "0.5400052, 0.5480105, 0.5681627, 0.6217952, 0.7704421, 1.193835, 2.420868", \
          "0.5997114, 0.6076999, 0.6278309, 0.6814496, 0.830141, 1.253813, 2.481932", \
          "0.7348188, 0.7427756, 0.7628736, 0.8164993, 0.9653927, 1.389979, 2.621355", \
          "0.9651038, 0.9729983, 0.9930056, 1.046525, 1.195385, 1.620358, 2.853724", \
          "1.309588, 1.317383, 1.337235, 1.390531, 1.539136, 1.964062, 3.198513" \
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
          "0.04189458, 0.05511799, 0.09650756, 0.2231707, 0.6060549, 1.755542, 5.192982", \
          "0.04189112, 0.05511748, 0.09651212, 0.223184, 0.6060828, 1.755595, 5.193075", \
          "0.04187693, 0.05510793, 0.09651059, 0.2231964, 0.6061195, 1.755674, 5.19323", \
          "0.04189383, 0.05511859, 0.09651212, 0.223187, 0.6061056, 1.755695, 5.193439", \
          "0.04191678, 0.05513705, 0.09652372, 0.2231894, 0.6061, 1.755699, 5.193528", \
          "0.04206039, 0.05525346, 0.09659731, 0.2232013, 0.6060418, 1.755627, 5.193755", \
          "0.04268813, 0.05577179, 0.09694692, 0.2233193, 0.6059372, 1.755665, 5.1956" \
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
          "0.03207388, 0.03863118, 0.05891168, 0.1205755, 0.3063057, 0.8627631, 2.524855", \
          "0.03206118, 0.03863538, 0.05894239, 0.1206441, 0.3064164, 0.8628771, 2.52477", \
          "0.03206804, 0.03864433, 0.05895656, 0.120672, 0.3064821, 0.86305, 2.525252", \
          "0.03208469, 0.03865644, 0.05896264, 0.1206731, 0.3064906, 0.8631193, 2.525568", \
          "0.03208026, 0.03865953, 0.05897573, 0.1206946, 0.3065005, 0.8630311, 2.525079", \
          "0.03211317, 0.03867277, 0.0589612, 0.1206504, 0.3064594, 0.8631569, 2.525973", \
          "0.03219055, 0.03874894, 0.05903329, 0.1207096, 0.3064785, 0.8630544, 2.525505" \
        );
      }
    }
  }
}
