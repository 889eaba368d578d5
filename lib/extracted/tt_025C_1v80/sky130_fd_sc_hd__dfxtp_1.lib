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
    capacitance : 0.002037219;
    rise_capacitance : 0.002037211;
    fall_capacitance : 0.002037228;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
  }
  pin ("D") {
    direction : "input";
    capacitance : 0.001829469;
    rise_capacitance : 0.001829483;
    fall_capacitance : 0.001829456;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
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
          "0.2720218, 0.2791397, 0.296321, 0.3387925, 0.4473719, 0.7296978, 1.467565", \
          "0.2767092, 0.2839574, 0.3010832, 0.3434629, 0.452136, 0.7346431, 1.472212", \
          "0.28773, 0.2949831, 0.3121109, 0.3544841, 0.4631402, 0.7456206, 1.483159", \
          "0.3129539, 0.320206, 0.3373327, 0.3797049, 0.4883603, 0.7708404, 1.50838", \
          "0.358551, 0.3657986, 0.3829234, 0.4253008, 0.5339685, 0.8164611, 1.553993", \
          "0.4211978, 0.4284458, 0.4455696, 0.4879438, 0.5966079, 0.8791059, 1.616678", \
          "0.4939691, 0.5012364, 0.5183742, 0.5607436, 0.669387, 0.9518725, 1.689511" \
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
          "0.2869508, 0.2922892, 0.3035022, 0.3259236, 0.3755045, 0.4990065, 0.820785", \
          "0.2916481, 0.2969868, 0.3082004, 0.3306224, 0.3802038, 0.5037078, 0.8254937", \
          "0.3024959, 0.3078349, 0.3190491, 0.3414713, 0.391052, 0.5145557, 0.8363486", \
          "0.3272529, 0.3325923, 0.3438064, 0.3662296, 0.4158123, 0.5393089, 0.8610507", \
          "0.3715439, 0.3768828, 0.3880969, 0.4105181, 0.4600963, 0.5835969, 0.9053913", \
          "0.4315456, 0.4368875, 0.4481066, 0.4705308, 0.5201046, 0.6435906, 0.9653577", \
          "0.4991252, 0.5044692, 0.5156925, 0.5381192, 0.5876915, 0.7111853, 1.033017" \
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
          "0.02557168, 0.03313446, 0.05386725, 0.1108385, 0.2634337, 0.6647359, 1.714718", \
          "0.02557374, 0.03313711, 0.05387357, 0.1108456, 0.2634393, 0.6647724, 1.714935", \
          "0.02556669, 0.03313741, 0.05387938, 0.1108721, 0.2635056, 0.6648234, 1.714653", \
          "0.02556138, 0.03313575, 0.05388709, 0.1108723, 0.2634613, 0.66473, 1.71465", \
          "0.02557179, 0.03314244, 0.05388826, 0.1108769, 0.2634943, 0.6648316, 1.714884", \
          "0.02561276, 0.03317323, 0.05389923, 0.1108775, 0.2635092, 0.6648474, 1.714738", \
          "0.02573156, 0.03326905, 0.0539597, 0.110888, 0.2634558, 0.6647267, 1.714595" \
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
          "0.01823297, 0.02198355, 0.03069133, 0.05244931, 0.1104913, 0.2689135, 0.692819", \
          "0.01823488, 0.02198792, 0.03070117, 0.05246894, 0.1105184, 0.2689123, 0.6926721", \
          "0.01823425, 0.02198618, 0.0306976, 0.05246268, 0.1105097, 0.268907, 0.6926904", \
          "0.01823488, 0.02198789, 0.03069764, 0.05245553, 0.1104956, 0.2689216, 0.6928473", \
          "0.01823566, 0.02198794, 0.03069555, 0.05244928, 0.1104871, 0.2689323, 0.6929454", \
          "0.01823841, 0.02199192, 0.03070124, 0.0524568, 0.1104945, 0.2689301, 0.6929035", \
          "0.01824717, 0.02199661, 0.03070324, 0.05246109, 0.110507, 0.2689459, 0.6929052" \
        );
      }
    }
  }
}
