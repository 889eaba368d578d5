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
          "0.2732, 0.9674, 1.2356" \
        );
      }
      fall_constraint ("nuance_pulse_3") {
        index_1 ( \
          "0.01, 2.5, 5" \
        );
        values ( \
          "0.3795, 1.4824, 2.1203" \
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
          "0.1522, 0.6417, 0.8308", \
          "-0.1126, 0.3032, 0.45", \
          "-0.1799, 0.2182, 0.3511" \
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
          "0.2171, 1.2003, 1.8323", \
          "-0.2781, 0.6692, 1.3055", \
          "-0.4667, 0.4597, 1.09" \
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
          "-0.0727, -0.483, -0.5936", \
          "0.1484, -0.2396, -0.3591", \
          "0.1941, -0.1911, -0.3096" \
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
          "-0.0492, -0.8684, -1.318", \
          "0.3849, -0.4949, -1.0623", \
          "0.5562, -0.3167, -0.892" \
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
          "0.4701721, 0.4820593, 0.5152366, 0.6101623, 0.8860346, 1.695458, 4.08385", \
          "0.4776061, 0.4894887, 0.5226591, 0.6175756, 0.8934406, 1.702877, 4.091366", \
          "0.4988326, 0.5107012, 0.5438503, 0.6387392, 0.9145835, 1.724064, 4.112867", \
          "0.5594733, 0.5713065, 0.6044024, 0.6992226, 0.9750172, 1.784616, 4.174233", \
          "0.6986645, 0.7104313, 0.7434267, 0.8381163, 1.113812, 1.923616, 4.314704", \
          "0.938978, 0.9506699, 0.9835528, 1.078097, 1.353689, 2.163748, 4.556567", \
          "1.314594, 1.326241, 1.359059, 1.45353, 1.72911, 2.539487, 4.933864" \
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
          "0.511509, 0.5195365, 0.5397229, 0.593402, 0.7420928, 1.165452, 2.392105", \
          "0.5189409, 0.5269613, 0.5471369, 0.6008016, 0.7494795, 1.172853, 2.399637", \
          "0.5400188, 0.54802, 0.5681658, 0.6217897, 0.7704283, 1.193827, 2.42093", \
          "0.5997685, 0.607723, 0.6277974, 0.6813245, 0.8298754, 1.253358, 2.481304", \
          "0.7350019, 0.7428723, 0.7628176, 0.8161696, 0.9645594, 1.388184, 2.617624", \
          "0.9654159, 0.9731853, 0.9929748, 1.046113, 1.194298, 1.618054, 2.84917", \
          "1.309827, 1.31751, 1.337168, 1.390125, 1.53814, 1.962025, 3.194611" \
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
          "0.04189912, 0.05512474, 0.09652587, 0.2232321, 0.606259, 1.756196, 5.19502", \
          "0.04189195, 0.05511689, 0.09651488, 0.2232097, 0.6061996, 1.756021, 5.19449", \
          "0.04188755, 0.05511667, 0.09652208, 0.2232304, 0.6062455, 1.756116, 5.194687", \
          "0.04190704, 0.055131, 0.09652936, 0.223231, 0.6062509, 1.756178, 5.194992", \
          "0.04191069, 0.05513968, 0.0965439, 0.2232473, 0.6062453, 1.756061, 5.194462", \
          "0.04205739, 0.0552634, 0.09662662, 0.2232552, 0.606112, 1.755648, 5.193458", \
          "0.04269173, 0.05577282, 0.09694826, 0.2233353, 0.6060205, 1.755989, 5.196712" \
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
          "0.03205926, 0.03862958, 0.05893318, 0.1206388, 0.3064468, 0.8630556, 2.52546", \
          "0.0320552, 0.03862961, 0.05893781, 0.120644, 0.3064313, 0.8629397, 2.524979", \
          "0.03205532, 0.03862684, 0.05893306, 0.1206448, 0.3064682, 0.863118, 2.525636", \
          "0.03205423, 0.03862484, 0.05892883, 0.1206348, 0.3064426, 0.8630483, 2.52544", \
          "0.03206046, 0.03863497, 0.05894451, 0.1206565, 0.3064641, 0.8630383, 2.525282", \
          "0.03209466, 0.0386627, 0.05896225, 0.1206605, 0.3064549, 0.8630372, 2.525387", \
          "0.03217883, 0.038731, 0.05900641, 0.1206726, 0.3064402, 0.8630611, 2.52573" \
        );
      }
    }
  }
}
