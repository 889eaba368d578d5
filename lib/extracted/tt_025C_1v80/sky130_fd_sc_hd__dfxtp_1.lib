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
    capacitance : 0.002036506;
    rise_capacitance : 0.00203565;
    fall_capacitance : 0.002037361;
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
          "0.1542, 0.2818, 0.353" \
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
    capacitance : 0.001828803;
    rise_capacitance : 0.001827989;
    fall_capacitance : 0.001829617;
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
          "0.0731, 0.1836, 0.2548", \
          "0.0001, 0.0986, 0.154", \
          "-0.006, 0.0867, 0.136" \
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
          "0.114, 0.3362, 0.6672", \
          "0.0078, 0.2247, 0.5519", \
          "-0.0625, 0.1529, 0.4755" \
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
          "-0.0313, -0.1259, -0.1643", \
          "0.0249, -0.0642, -0.1016", \
          "0.0256, -0.0615, -0.0989" \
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
          "-0.0336, -0.2368, -0.4967", \
          "0.067, -0.1407, -0.4244", \
          "0.1293, -0.0769, -0.3636" \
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
          "0.2723635, 0.2790766, 0.2958278, 0.3383667, 0.4476475, 0.7304861, 1.465985", \
          "0.2771437, 0.2838545, 0.3006015, 0.3431321, 0.4523951, 0.7351937, 1.470599", \
          "0.2881646, 0.2948895, 0.3116576, 0.3542176, 0.463516, 0.7463399, 1.481702", \
          "0.3134602, 0.3201333, 0.3368407, 0.3793631, 0.4887599, 0.7721598, 1.509547", \
          "0.359023, 0.3657161, 0.3824658, 0.4250825, 0.5346996, 0.818634, 1.557352", \
          "0.4217633, 0.4283792, 0.4450246, 0.4875269, 0.5971016, 0.8813414, 1.621534", \
          "0.4944342, 0.5011479, 0.5179148, 0.5605171, 0.6700004, 0.9534283, 1.690567" \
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
          "0.2881018, 0.2926035, 0.3022596, 0.3240988, 0.3757217, 0.5019299, 0.8179908", \
          "0.2928391, 0.2973408, 0.3069965, 0.3288346, 0.3804542, 0.5066529, 0.8226879", \
          "0.3036424, 0.3081822, 0.3179004, 0.3398418, 0.3916344, 0.5181283, 0.8346808", \
          "0.3285573, 0.3329928, 0.3425769, 0.3643921, 0.4162186, 0.5433917, 0.8626798", \
          "0.3727787, 0.3772543, 0.3869057, 0.4088365, 0.4608673, 0.5884162, 0.9084306", \
          "0.4329879, 0.4373458, 0.4468359, 0.4685817, 0.5205132, 0.6484256, 0.9704027", \
          "0.5004844, 0.5049059, 0.514482, 0.5363229, 0.5882919, 0.7159606, 1.036745" \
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
          "0.02557051, 0.03314378, 0.05408365, 0.1107316, 0.2620595, 0.6633054, 1.722422", \
          "0.02554757, 0.03312793, 0.05407775, 0.1107379, 0.2620752, 0.6633094, 1.722336", \
          "0.02556793, 0.03314542, 0.05409212, 0.1107511, 0.2620969, 0.6633717, 1.722535", \
          "0.02555955, 0.03313345, 0.05407631, 0.1107343, 0.262092, 0.6634217, 1.722767", \
          "0.02558433, 0.03315728, 0.05409925, 0.1107574, 0.2621198, 0.6634686, 1.722875", \
          "0.02562501, 0.03318226, 0.05410207, 0.110733, 0.2620738, 0.6634468, 1.723047", \
          "0.02571024, 0.03325665, 0.05416087, 0.1107717, 0.2620934, 0.6634706, 1.72317" \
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
          "0.01853327, 0.02174813, 0.03030128, 0.05292444, 0.112551, 0.269367, 0.6812391", \
          "0.01854953, 0.02177301, 0.03033932, 0.05298173, 0.112634, 0.2694774, 0.6813566", \
          "0.01852426, 0.02175193, 0.03032789, 0.05299346, 0.112703, 0.269691, 0.6819399", \
          "0.01854372, 0.02176729, 0.0303394, 0.05300605, 0.1127365, 0.2698085, 0.682325", \
          "0.0185279, 0.02175448, 0.03033234, 0.05301062, 0.112766, 0.2698942, 0.6825433", \
          "0.01854862, 0.02176452, 0.03032907, 0.05299618, 0.1127607, 0.2699751, 0.6829511", \
          "0.01852352, 0.021759, 0.03034897, 0.05304078, 0.1128022, 0.2698984, 0.6823868" \
        );
      }
    }
  }
}
