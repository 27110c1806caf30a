/* settoff_report_own.lib    test case in the form written by elmwatch.characterise */
library (settoff_report_own) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 3.3;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
    index_2 ("0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176");
  }
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.4, 1.6");
    index_2 ("0.005, 0.022, 0.088");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.4, 1.6");
    index_2 ("0.05, 0.4, 1.6");
  }
  lu_table_template (width_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.05, 0.4, 1.6");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
    index_2 ("0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176");
  }
  cell (elmw_hv_settoff_1) {
    area : 191.1168;
    cell_footprint : "settoff";
    cell_leakage_power : 850;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    ff (IE, IEN) {
      clocked_on : "!CLK";
      next_state : "D ^ IQ";
    }
    latch (IT, ITN) {
      enable : "CLK";
      data_in : "1";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0042;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (scalar) {
          values ("0.006");
        }
        fall_power (scalar) {
          values ("0.005");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 1.6");
          index_2 ("0.05, 0.4, 1.6");
          values ( \
            "0.2, 0.15, 0.1", \
            "0.34, 0.29, 0.24", \
            "0.8, 0.75, 0.7" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 1.6");
          index_2 ("0.05, 0.4, 1.6");
          values ( \
            "0.17, 0.12, 0.07", \
            "0.31, 0.26, 0.21", \
            "0.77, 0.72, 0.67" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 1.6");
          index_2 ("0.05, 0.4, 1.6");
          values ( \
            "0.05, 0.09, 0.13", \
            "0.02, 0.06, 0.1", \
            "-0.05, -0.01, 0.03" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 1.6");
          index_2 ("0.05, 0.4, 1.6");
          values ( \
            "0.07, 0.11, 0.15", \
            "0.04, 0.08, 0.12", \
            "-0.03, 0.01, 0.05" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 1.6");
          index_2 ("0.05, 0.4, 1.6");
          values ( \
            "0.4, 0.44, 0.48", \
            "0.47, 0.51, 0.55", \
            "0.6, 0.64, 0.68" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.4, 1.6");
          index_2 ("0.05, 0.4, 1.6");
          values ( \
            "0.35, 0.39, 0.43", \
            "0.42, 0.46, 0.5", \
            "0.55, 0.59, 0.63" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0061;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        rise_power (scalar) {
          values ("0.03");
        }
        fall_power (scalar) {
          values ("0.02");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ( \
            "0.9, 1.04, 1.5" \
          );
        }
        fall_constraint (width_3) {
          values ( \
            "0.6, 0.74, 1.2" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "!(IQ ^ IT)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176");
          values ( \
            "0.314, 0.338, 0.374, 0.44, 0.572, 0.836, 1.364", \
            "0.326, 0.35, 0.386, 0.452, 0.584, 0.848, 1.376", \
            "0.346, 0.37, 0.406, 0.472, 0.604, 0.868, 1.396", \
            "0.386, 0.41, 0.446, 0.512, 0.644, 0.908, 1.436", \
            "0.466, 0.49, 0.526, 0.592, 0.724, 0.988, 1.516", \
            "0.626, 0.65, 0.686, 0.752, 0.884, 1.148, 1.676", \
            "0.946, 0.97, 1.006, 1.072, 1.204, 1.468, 1.996" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176");
          values ( \
            "0.061, 0.097, 0.151, 0.25, 0.448, 0.844, 1.636", \
            "0.064, 0.1, 0.154, 0.253, 0.451, 0.847, 1.639", \
            "0.069, 0.105, 0.159, 0.258, 0.456, 0.852, 1.644", \
            "0.079, 0.115, 0.169, 0.268, 0.466, 0.862, 1.654", \
            "0.099, 0.135, 0.189, 0.288, 0.486, 0.882, 1.674", \
            "0.139, 0.175, 0.229, 0.328, 0.526, 0.922, 1.714", \
            "0.219, 0.255, 0.309, 0.408, 0.606, 1.002, 1.794" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176");
          values ( \
            "0.261, 0.281, 0.311, 0.366, 0.476, 0.696, 1.136", \
            "0.27, 0.29, 0.32, 0.375, 0.485, 0.705, 1.145", \
            "0.285, 0.305, 0.335, 0.39, 0.5, 0.72, 1.16", \
            "0.315, 0.335, 0.365, 0.42, 0.53, 0.75, 1.19", \
            "0.375, 0.395, 0.425, 0.48, 0.59, 0.81, 1.25", \
            "0.495, 0.515, 0.545, 0.6, 0.71, 0.93, 1.37", \
            "0.735, 0.755, 0.785, 0.84, 0.95, 1.17, 1.61" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176");
          values ( \
            "0.049, 0.077, 0.119, 0.196, 0.35, 0.658, 1.274", \
            "0.052, 0.08, 0.122, 0.199, 0.353, 0.661, 1.277", \
            "0.057, 0.085, 0.127, 0.204, 0.358, 0.666, 1.282", \
            "0.067, 0.095, 0.137, 0.214, 0.368, 0.676, 1.292", \
            "0.087, 0.115, 0.157, 0.234, 0.388, 0.696, 1.312", \
            "0.127, 0.155, 0.197, 0.274, 0.428, 0.736, 1.352", \
            "0.207, 0.235, 0.277, 0.354, 0.508, 0.816, 1.432" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176");
          values ( \
            "0.0504, 0.0512, 0.0524, 0.0546, 0.059, 0.0678, 0.0854", \
            "0.0507, 0.0515, 0.0527, 0.0549, 0.0593, 0.0681, 0.0857", \
            "0.0512, 0.052, 0.0532, 0.0554, 0.0598, 0.0686, 0.0862", \
            "0.0522, 0.053, 0.0542, 0.0564, 0.0608, 0.0696, 0.0872", \
            "0.0542, 0.055, 0.0562, 0.0584, 0.0628, 0.0716, 0.0892", \
            "0.0582, 0.059, 0.0602, 0.0624, 0.0668, 0.0756, 0.0932", \
            "0.0662, 0.067, 0.0682, 0.0704, 0.0748, 0.0836, 0.1012" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176");
          values ( \
            "0.0405, 0.0409, 0.0415, 0.0426, 0.0448, 0.0492, 0.058", \
            "0.0411, 0.0415, 0.0421, 0.0432, 0.0454, 0.0498, 0.0586", \
            "0.0421, 0.0425, 0.0431, 0.0442, 0.0464, 0.0508, 0.0596", \
            "0.0441, 0.0445, 0.0451, 0.0462, 0.0484, 0.0528, 0.0616", \
            "0.0481, 0.0485, 0.0491, 0.0502, 0.0524, 0.0568, 0.0656", \
            "0.0561, 0.0565, 0.0571, 0.0582, 0.0604, 0.0648, 0.0736", \
            "0.0721, 0.0725, 0.0731, 0.0742, 0.0764, 0.0808, 0.0896" \
          );
        }
      }
    }
    pin (Error_SET) {
      direction : output;
      function : "IE";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.4, 1.6");
          index_2 ("0.005, 0.022, 0.088");
          values ( \
            "0.55, 0.652, 1.048", \
            "0.69, 0.792, 1.188", \
            "1.17, 1.272, 1.668" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.4, 1.6");
          index_2 ("0.005, 0.022, 0.088");
          values ( \
            "0.11, 0.263, 0.857", \
            "0.145, 0.298, 0.892", \
            "0.265, 0.418, 1.012" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.4, 1.6");
          index_2 ("0.005, 0.022, 0.088");
          values ( \
            "0.49, 0.575, 0.905", \
            "0.595, 0.68, 1.01", \
            "0.955, 1.04, 1.37" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.4, 1.6");
          index_2 ("0.005, 0.022, 0.088");
          values ( \
            "0.09, 0.209, 0.671", \
            "0.125, 0.244, 0.706", \
            "0.245, 0.364, 0.826" \
          );
        }
      }
    }
    pin (Error_SEU_bar) {
      direction : output;
      function : "IT";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176");
          values ( \
            "0.714, 0.738, 0.774, 0.84, 0.972, 1.236, 1.764", \
            "0.726, 0.75, 0.786, 0.852, 0.984, 1.248, 1.776", \
            "0.746, 0.77, 0.806, 0.872, 1.004, 1.268, 1.796", \
            "0.786, 0.81, 0.846, 0.912, 1.044, 1.308, 1.836", \
            "0.866, 0.89, 0.926, 0.992, 1.124, 1.388, 1.916", \
            "1.026, 1.05, 1.086, 1.152, 1.284, 1.548, 2.076", \
            "1.346, 1.37, 1.406, 1.472, 1.604, 1.868, 2.396" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176");
          values ( \
            "0.081, 0.117, 0.171, 0.27, 0.468, 0.864, 1.656", \
            "0.084, 0.12, 0.174, 0.273, 0.471, 0.867, 1.659", \
            "0.089, 0.125, 0.179, 0.278, 0.476, 0.872, 1.664", \
            "0.099, 0.135, 0.189, 0.288, 0.486, 0.882, 1.674", \
            "0.119, 0.155, 0.209, 0.308, 0.506, 0.902, 1.694", \
            "0.159, 0.195, 0.249, 0.348, 0.546, 0.942, 1.734", \
            "0.239, 0.275, 0.329, 0.428, 0.626, 1.022, 1.814" \
          );
        }
      }
    }
  }
}
