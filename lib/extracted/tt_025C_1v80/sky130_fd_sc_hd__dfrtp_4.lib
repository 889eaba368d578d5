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
          "0.1862, 0.2903, 0.361" \
        );
      }
      fall_constraint ("nuance_pulse_3") {
        index_1 ( \
          "0.01, 0.5, 1.5" \
        );
        values ( \
          "0.2229, 0.5095, 0.9283" \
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
          "0.0721, 0.1857, 0.2625", \
          "0.001, 0.1042, 0.1664", \
          "-0.0052, 0.0931, 0.1505" \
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
          "0.1093, 0.3311, 0.664", \
          "0.0078, 0.2223, 0.5487", \
          "-0.0587, 0.1531, 0.4734" \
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
          "-0.0373, -0.1395, -0.1904", \
          "0.0203, -0.0751, -0.1217", \
          "0.0247, -0.0688, -0.1149" \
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
          "-0.0297, -0.2294, -0.4787", \
          "0.0748, -0.1283, -0.4022", \
          "0.1364, -0.063, -0.3397" \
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
          "-0.2067, -0.0582, 0.352", \
          "-0.3468, -0.2098, 0.1592", \
          "-0.4504, -0.3218, 0.02" \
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
          "0.286, 0.4312, 0.713", \
          "0.4114, 0.5551, 0.8307", \
          "0.508, 0.6469, 0.9146" \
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
          "0.3447, 0.7584, 1.4137" \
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
          "0.3715602, 0.3773675, 0.3903125, 0.421664, 0.5040441, 0.7358585, 1.421834", \
          "0.3763101, 0.3821128, 0.3950503, 0.4263909, 0.50876, 0.7405816, 1.426657", \
          "0.3873702, 0.3931649, 0.4060893, 0.4374102, 0.5197568, 0.7515782, 1.437783", \
          "0.4127466, 0.4185228, 0.4314174, 0.4626949, 0.5449961, 0.776841, 1.463425", \
          "0.459152, 0.464899, 0.477746, 0.5089542, 0.5911818, 0.8230582, 1.510223", \
          "0.5225674, 0.5282786, 0.5410669, 0.5721884, 0.6543197, 0.8862133, 1.574019", \
          "0.5956032, 0.6012821, 0.6140183, 0.6450633, 0.7271135, 0.9590406, 1.647483" \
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
          "0.4637637, 0.4718244, 0.4870056, 0.5165696, 0.5771152, 0.7099077, 1.02591", \
          "0.4684671, 0.4765267, 0.4917063, 0.5212678, 0.5818105, 0.7146027, 1.030619", \
          "0.4793193, 0.4873797, 0.5025605, 0.5321239, 0.5926688, 0.7254613, 1.041467", \
          "0.5041872, 0.5122445, 0.5274203, 0.5569758, 0.6175106, 0.7502979, 1.066336", \
          "0.5490849, 0.5571394, 0.5723103, 0.6018586, 0.6623849, 0.7951712, 1.111253", \
          "0.6098337, 0.6178859, 0.6330532, 0.6625959, 0.7231155, 0.8559001, 1.172012", \
          "0.6782652, 0.6863146, 0.7014774, 0.7310134, 0.7915256, 0.9243116, 1.240473" \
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
          "0.04093797, 0.0440444, 0.05355259, 0.08325906, 0.1772066, 0.4764144, 1.433166", \
          "0.04093913, 0.04403775, 0.05353307, 0.08322011, 0.1771444, 0.4763482, 1.433213", \
          "0.04094935, 0.04404876, 0.05354479, 0.08323078, 0.1771458, 0.4763089, 1.433024", \
          "0.04094948, 0.04405344, 0.05355722, 0.0832558, 0.1771892, 0.4763719, 1.433079", \
          "0.0409508, 0.04405509, 0.05355968, 0.08326046, 0.1772002, 0.4764017, 1.433167", \
          "0.04096465, 0.04406664, 0.05356746, 0.08326262, 0.1771959, 0.4763979, 1.433202", \
          "0.04100822, 0.04410465, 0.05359631, 0.0832776, 0.1771943, 0.4763928, 1.433276" \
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
          "0.05352505, 0.05668145, 0.0636456, 0.08032658, 0.123717, 0.2448484, 0.6013148", \
          "0.05354759, 0.05669975, 0.06365695, 0.08032759, 0.1237063, 0.2448386, 0.6013771", \
          "0.05355479, 0.05670767, 0.06366582, 0.08033706, 0.1237133, 0.2448299, 0.6013038", \
          "0.05354146, 0.05669618, 0.06365744, 0.08033355, 0.1237163, 0.2448372, 0.6012956", \
          "0.05355889, 0.05671066, 0.06366705, 0.08033578, 0.1237097, 0.2448289, 0.6013293", \
          "0.05353813, 0.05669363, 0.06365613, 0.08033395, 0.1237182, 0.2448366, 0.601274", \
          "0.05355318, 0.0567043, 0.0636599, 0.08032844, 0.1237059, 0.2448442, 0.6014192" \
        );
      }
    }
  }
}
