/* written by: python -m nuance liberty --view extracted --corner tt_025C_1v80 */
cell ("sky130_fd_sc_hd__dfrtp_4") {
  area : 28.7776;
  ff ("IQ", "IQ_N") {
    clocked_on : "CLK";
    next_state : "D";
    clear : "!RESET_B";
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
    capacitance : 0.002071142;
    rise_capacitance : 0.002071272;
    fall_capacitance : 0.002071011;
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
          "0.1861, 0.2906, 0.3611" \
        );
      }
      fall_constraint ("nuance_pulse_3") {
        index_1 ( \
          "0.01, 0.5, 1.5" \
        );
        values ( \
          "0.2224, 0.5097, 0.9283" \
        );
      }
    }
  }
  pin ("D") {
    direction : "input";
    capacitance : 0.002152375;
    rise_capacitance : 0.002152333;
    fall_capacitance : 0.002152417;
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
          "0.0728, 0.1859, 0.2625", \
          "0.001, 0.1044, 0.167", \
          "-0.0049, 0.0935, 0.1511" \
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
          "0.1095, 0.3314, 0.6644", \
          "0.0078, 0.2227, 0.5493", \
          "-0.0587, 0.1535, 0.4738" \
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
          "-0.0375, -0.1392, -0.1899", \
          "0.0203, -0.0754, -0.1219", \
          "0.0249, -0.0682, -0.1147" \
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
          "-0.0291, -0.2289, -0.4785", \
          "0.0748, -0.1276, -0.4026", \
          "0.1368, -0.0624, -0.3399" \
        );
      }
    }
  }
  pin ("RESET_B") {
    direction : "input";
    capacitance : 0.003763811;
    rise_capacitance : 0.003764022;
    fall_capacitance : 0.0037636;
    related_power_pin : "VPWR";
    related_ground_pin : "VGND";
    timing () {
      related_pin : "CLK";
      timing_type : "recovery_rising";
      rise_constraint ("nuance_constraint_3x3") {
        index_1 ( \
          "0.01, 0.5, 1.5" \
        );
        index_2 ( \
          "0.01, 0.5, 1.5" \
        );
        values ( \
          "-0.2065, -0.0579, 0.3521", \
          "-0.3463, -0.2095, 0.1593", \
          "-0.4505, -0.3215, 0.0204" \
        );
      }
    }
    timing () {
      related_pin : "CLK";
      timing_type : "removal_rising";
      rise_constraint ("nuance_constraint_3x3") {
        index_1 ( \
          "0.01, 0.5, 1.5" \
        );
        index_2 ( \
          "0.01, 0.5, 1.5" \
        );
        values ( \
          "0.2857, 0.4314, 0.7132", \
          "0.4113, 0.5552, 0.8308", \
          "0.508, 0.6469, 0.915" \
        );
      }
    }
    timing () {
      related_pin : "RESET_B";
      timing_type : "min_pulse_width";
      fall_constraint ("nuance_pulse_3") {
        index_1 ( \
          "0.01, 0.5, 1.5" \
        );
        values ( \
          "0.3449, 0.7581, 1.4138" \
        );
      }
    }
  }
  pin ("Q") {
    direction : "output";
    max_capacitance : 0.551157;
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
          "0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157" \
        );
        values ( \
          "0.3703052, 0.3760946, 0.3911232, 0.4252403, 0.5047417, 0.7290537, 1.428188", \
          "0.3750455, 0.380834, 0.3958615, 0.4299771, 0.5094763, 0.73379, 1.432953", \
          "0.3860837, 0.3918727, 0.4069014, 0.4410183, 0.5205154, 0.7448179, 1.443945", \
          "0.4114108, 0.4171996, 0.4322325, 0.4663551, 0.5458474, 0.7701394, 1.469311", \
          "0.4577329, 0.4635225, 0.4785662, 0.5127037, 0.5921862, 0.8164477, 1.515679", \
          "0.521047, 0.5268358, 0.5418933, 0.5760484, 0.6555054, 0.879702, 1.579001", \
          "0.593986, 0.5997763, 0.6148482, 0.6490232, 0.7284721, 0.9526384, 1.65202" \
        );
      }
      cell_fall ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
        );
        index_2 ( \
          "0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157" \
        );
        values ( \
          "0.4655168, 0.4713867, 0.4849724, 0.5158887, 0.5794938, 0.7088289, 1.026059", \
          "0.4702252, 0.476088, 0.4896674, 0.5205847, 0.584195, 0.7135202, 1.030771", \
          "0.4810826, 0.4869401, 0.5005162, 0.5314382, 0.595058, 0.7243745, 1.041622", \
          "0.5059487, 0.5118062, 0.525379, 0.5562896, 0.6198926, 0.7492097, 1.066496", \
          "0.5508547, 0.5567, 0.5702605, 0.6011674, 0.6647718, 0.7940744, 1.111421", \
          "0.6116114, 0.6174452, 0.6309946, 0.6618998, 0.7255078, 0.854795, 1.172188", \
          "0.6800601, 0.6858697, 0.6993987, 0.7303091, 0.793938, 0.9231936, 1.240655" \
        );
      }
      rise_transition ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
        );
        index_2 ( \
          "0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157" \
        );
        values ( \
          "0.04024475, 0.0443172, 0.05468073, 0.08365475, 0.1730723, 0.471072, 1.466825", \
          "0.04024765, 0.04430977, 0.05465818, 0.08361459, 0.1730206, 0.4710193, 1.466785", \
          "0.04025618, 0.04432141, 0.0546726, 0.08362629, 0.1730124, 0.4709689, 1.466683", \
          "0.04025612, 0.04432616, 0.05468538, 0.08365168, 0.1730554, 0.4710299, 1.466736", \
          "0.04026148, 0.04432598, 0.05468079, 0.08365364, 0.1730909, 0.4710908, 1.466617", \
          "0.04051952, 0.04392028, 0.0547883, 0.08394552, 0.1728334, 0.4707423, 1.467202", \
          "0.04031471, 0.04437673, 0.05472376, 0.08367467, 0.1730671, 0.4710554, 1.466875" \
        );
      }
      fall_transition ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
        );
        index_2 ( \
          "0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157" \
        );
        values ( \
          "0.05327078, 0.05609692, 0.06416893, 0.08227144, 0.1227325, 0.2387341, 0.6128803", \
          "0.05329204, 0.05611261, 0.06418254, 0.08228103, 0.1227184, 0.2386998, 0.6129945", \
          "0.05330089, 0.0561246, 0.0641876, 0.08227654, 0.1227322, 0.2387334, 0.6128314", \
          "0.05328771, 0.05611336, 0.06417903, 0.08227225, 0.1227353, 0.2387426, 0.6128197", \
          "0.05330503, 0.05612777, 0.06418861, 0.08227452, 0.122729, 0.2387347, 0.6128528", \
          "0.0532839, 0.05610953, 0.06417904, 0.08227734, 0.122735, 0.2387277, 0.6128261", \
          "0.05329886, 0.05612006, 0.06418272, 0.08227181, 0.1227226, 0.2387354, 0.6129751" \
        );
      }
    }
    timing () {
      related_pin : "RESET_B";
      timing_type : "clear";
      timing_sense : "positive_unate";
      cell_fall ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
        );
        index_2 ( \
          "0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157" \
        );
        values ( \
          "0.2747305, 0.2816052, 0.2980514, 0.3327524, 0.3944529, 0.5149021, 0.8231335", \
          "0.2801438, 0.2870002, 0.3034507, 0.3381916, 0.3998832, 0.5201795, 0.8283488", \
          "0.2932252, 0.3000576, 0.3165097, 0.3512931, 0.412965, 0.5330668, 0.8411565", \
          "0.3245416, 0.3312958, 0.3477411, 0.3826328, 0.444222, 0.5637269, 0.8716358", \
          "0.3991489, 0.4058601, 0.4223132, 0.4572869, 0.5188012, 0.6377506, 0.9448589", \
          "0.576323, 0.5828474, 0.5990281, 0.6336007, 0.6944318, 0.812434, 1.119596", \
          "0.9235581, 0.9257139, 0.9384195, 0.9778576, 1.055882, 1.179956, 1.481133" \
        );
      }
      fall_transition ("nuance_delay_7x7") {
        index_1 ( \
          "0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5" \
        );
        index_2 ( \
          "0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157" \
        );
        values ( \
          "0.05419721, 0.05920436, 0.06845053, 0.08612542, 0.1235081, 0.2252923, 0.5944739", \
          "0.0542085, 0.05922027, 0.06846547, 0.08611143, 0.123379, 0.2249374, 0.5944877", \
          "0.0542148, 0.05923394, 0.06848082, 0.08609576, 0.1232265, 0.2244921, 0.5943396", \
          "0.05421515, 0.05925328, 0.06850068, 0.08601822, 0.1227462, 0.223225, 0.5944976", \
          "0.05412481, 0.05925987, 0.06858895, 0.0859805, 0.1218259, 0.2202765, 0.5940603", \
          "0.05534225, 0.06040712, 0.0696029, 0.08673543, 0.1220896, 0.2198579, 0.5943544", \
          "0.08359404, 0.08525884, 0.09621105, 0.1169634, 0.142877, 0.2250668, 0.5948608" \
        );
      }
    }
  }
}
