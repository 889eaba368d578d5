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
    capacitance : 0.002008503;
    rise_capacitance : 0.002008575;
    fall_capacitance : 0.002008431;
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
    }
  }
  pin ("D") {
    direction : "input";
    capacitance : 0.001791862;
    rise_capacitance : 0.001792506;
    fall_capacitance : 0.001791219;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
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
          "0.4687885, 0.4821005, 0.5169221, 0.6113526, 0.8840083, 1.691431, 4.093411", \
          "0.4762088, 0.4895253, 0.5243527, 0.6187851, 0.8914362, 1.698851, 4.100827", \
          "0.4974105, 0.5107267, 0.5455539, 0.6399873, 0.9126411, 1.720059, 4.122038", \
          "0.5579925, 0.5713046, 0.6061266, 0.7005596, 0.9732184, 1.780634, 4.182559", \
          "0.6970688, 0.7103704, 0.7451812, 0.839622, 1.112316, 1.919772, 4.321656", \
          "0.9372255, 0.9505336, 0.9853546, 1.079809, 1.352524, 2.160023, 4.562011", \
          "1.31265, 1.326011, 1.360913, 1.455469, 1.728305, 2.535942, 4.938002" \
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
          "0.508636, 0.5192919, 0.5423224, 0.5968292, 0.7406551, 1.157968, 2.40194", \
          "0.5160526, 0.5267091, 0.549741, 0.6042505, 0.7480807, 1.165393, 2.409334", \
          "0.5370921, 0.547746, 0.5707747, 0.6252821, 0.7691142, 1.186428, 2.430352", \
          "0.5967452, 0.6073959, 0.6304213, 0.6849284, 0.828768, 1.24609, 2.489982", \
          "0.7317986, 0.7424426, 0.7654608, 0.8199664, 0.9638191, 1.381153, 2.624975", \
          "0.9619771, 0.9726234, 0.9956449, 1.050154, 1.194005, 1.611319, 2.855054", \
          "1.306173, 1.316823, 1.339855, 1.394392, 1.538304, 1.955671, 3.199275" \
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
          "0.04180033, 0.05534628, 0.09634132, 0.2226082, 0.6073752, 1.759558, 5.187106", \
          "0.04182005, 0.05534497, 0.09633605, 0.2225967, 0.6073018, 1.759477, 5.187704", \
          "0.0418129, 0.05534, 0.09638231, 0.222705, 0.6073461, 1.759344, 5.187755", \
          "0.04181832, 0.05534883, 0.09637374, 0.2226706, 0.6073201, 1.759296, 5.187262", \
          "0.04184119, 0.0553687, 0.09636957, 0.2226418, 0.6073396, 1.759477, 5.187648", \
          "0.04198442, 0.05549212, 0.09645468, 0.2226635, 0.6072679, 1.759252, 5.187123", \
          "0.04260094, 0.05600148, 0.09678194, 0.2227464, 0.6071708, 1.759401, 5.189095" \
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
          "0.03168811, 0.03913986, 0.05949936, 0.1192101, 0.3029548, 0.8659463, 2.550148", \
          "0.03169972, 0.03912437, 0.05947934, 0.1192464, 0.303072, 0.8659964, 2.549979", \
          "0.03168912, 0.03913949, 0.05950538, 0.1192387, 0.3030075, 0.8659595, 2.549973", \
          "0.03169909, 0.03914722, 0.05950266, 0.1192104, 0.3029531, 0.8659442, 2.550176", \
          "0.03169154, 0.03913467, 0.05949933, 0.1192479, 0.3030408, 0.8659861, 2.549978", \
          "0.03173029, 0.03917281, 0.05953054, 0.1192591, 0.303025, 0.8659707, 2.550024", \
          "0.03179132, 0.03923796, 0.05958951, 0.1192891, 0.3030215, 0.8660126, 2.550277" \
        );
      }
    }
  }
}
