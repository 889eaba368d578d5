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
    capacitance : 0.002070317;
    rise_capacitance : 0.002069467;
    fall_capacitance : 0.002071167;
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
    capacitance : 0.002151439;
    rise_capacitance : 0.002150544;
    fall_capacitance : 0.002152333;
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
          "0.0721, 0.1859, 0.2623", \
          "0.0008, 0.1041, 0.1671", \
          "-0.0054, 0.0932, 0.1503" \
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
          "0.1093, 0.3314, 0.6643", \
          "0.0076, 0.2224, 0.5493", \
          "-0.0593, 0.1533, 0.4734" \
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
          "-0.0373, -0.1397, -0.1905", \
          "0.0204, -0.0752, -0.1218", \
          "0.0249, -0.0685, -0.1151" \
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
          "-0.0297, -0.2296, -0.4795", \
          "0.0744, -0.1285, -0.4034", \
          "0.1365, -0.0626, -0.3407" \
        );
      }
    }
  }
  pin ("RESET_B") {
    direction : "input";
    capacitance : 0.003762075;
    rise_capacitance : 0.003763872;
    fall_capacitance : 0.003760278;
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
          "-0.2068, -0.0578, 0.3515", \
          "-0.3465, -0.2102, 0.1586", \
          "-0.4506, -0.3217, 0.0201" \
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
          "0.5087, 0.6468, 0.9145" \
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
          "0.3714514, 0.3772518, 0.390185, 0.4215171, 0.5038688, 0.7356519, 1.421635", \
          "0.376297, 0.382081, 0.3949861, 0.4262723, 0.5085562, 0.7402638, 1.42626", \
          "0.3873749, 0.3931624, 0.4060729, 0.437366, 0.5196526, 0.7513348, 1.437188", \
          "0.4127538, 0.4185274, 0.431415, 0.462673, 0.5449169, 0.7765869, 1.462625", \
          "0.4592023, 0.4649197, 0.4777272, 0.5089082, 0.5912276, 0.8237197, 1.513438", \
          "0.5225962, 0.5282891, 0.5410542, 0.5721641, 0.6543718, 0.8867141, 1.576327", \
          "0.5956185, 0.6012849, 0.6140064, 0.6450504, 0.7271793, 0.9595073, 1.649502" \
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
          "0.4636736, 0.4717324, 0.48691, 0.5164672, 0.5769996, 0.709765, 1.025707", \
          "0.4684699, 0.4765169, 0.4916748, 0.5212001, 0.5816871, 0.7144087, 1.030393", \
          "0.4793509, 0.4874032, 0.5025715, 0.5321183, 0.5926533, 0.7254907, 1.041779", \
          "0.5043317, 0.5123199, 0.527392, 0.556827, 0.6173558, 0.7508069, 1.070203", \
          "0.549179, 0.5571897, 0.572302, 0.601809, 0.6624663, 0.7961466, 1.115949", \
          "0.609995, 0.6179624, 0.633011, 0.6624479, 0.7231214, 0.8572862, 1.179422", \
          "0.6782351, 0.6863149, 0.7015314, 0.7311619, 0.7918373, 0.9248965, 1.241485" \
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
          "0.04100699, 0.04409447, 0.05357001, 0.08322222, 0.1770861, 0.4761881, 1.432892", \
          "0.04102214, 0.04411543, 0.05360051, 0.08326696, 0.1771472, 0.4762489, 1.432857", \
          "0.04101013, 0.0441036, 0.05358954, 0.08325927, 0.177151, 0.4762911, 1.433025", \
          "0.04101906, 0.04411507, 0.05360568, 0.08328421, 0.177193, 0.4763683, 1.43318", \
          "0.0409778, 0.04408577, 0.05359524, 0.0832992, 0.1772267, 0.4763491, 1.432788", \
          "0.04102616, 0.04411678, 0.05359886, 0.08326568, 0.1771651, 0.4763606, 1.433328", \
          "0.04101725, 0.04412152, 0.05362478, 0.08331894, 0.1772332, 0.4763456, 1.432811" \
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
          "0.05354822, 0.05669768, 0.06364891, 0.08030514, 0.1236462, 0.2446729, 0.6008996", \
          "0.05354498, 0.056705, 0.06367427, 0.08035997, 0.1237446, 0.2448197, 0.6010378", \
          "0.05354276, 0.05669962, 0.06366491, 0.0803489, 0.1237479, 0.2449049, 0.60145", \
          "0.05354018, 0.05669801, 0.06366794, 0.08036959, 0.1238303, 0.2451944, 0.602421", \
          "0.05354969, 0.05670617, 0.06367388, 0.0803722, 0.1238289, 0.2451924, 0.6024388", \
          "0.05354788, 0.0567072, 0.06367946, 0.08038415, 0.1238466, 0.2452021, 0.6023754", \
          "0.05354833, 0.05670262, 0.06366659, 0.08035882, 0.1238066, 0.2451604, 0.6024099" \
        );
      }
    }
  }
}
