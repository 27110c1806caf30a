/* settoff_report_kit.lib    test case in the form of the kit's Liberty */
library (settoff_report_kit) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (sg13g2_a21o_1) {
    area : 12.7008;
    cell_leakage_power : 150.5;
    pin (X) {
      direction : "output";
      function : "((A1*A2)+B1)";
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B1) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell (sg13g2_and2_1) {
    area : 9.072;
    cell_leakage_power : 110.25;
    pin (X) {
      direction : "output";
      function : "(A*B)";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 80.5;
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell (sg13g2_o21ai_1) {
    area : 9.072;
    cell_leakage_power : 60.25;
    pin (Y) {
      direction : "output";
      function : "!((A1+A2)*B1)";
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B1) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell (sg13g2_or2_1) {
    area : 9.072;
    cell_leakage_power : 120.75;
    pin (X) {
      direction : "output";
      function : "(A+B)";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell (sg13g2_dfrbpq_1) {
    area : 48.9888;
    cell_leakage_power : 510.25;
    leakage_power () {
      value : 400;
      when : "!CLK&!D&RESET_B&!Q";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1623, 0.2295, 0.2763, 0.3537, 0.4833, 0.6993, 1.0593", \
            "0.2013, 0.2685, 0.3153, 0.3927, 0.5223, 0.7383, 1.0983", \
            "0.24, 0.3072, 0.354, 0.4314, 0.561, 0.777, 1.137", \
            "0.3177, 0.3849, 0.4317, 0.5091, 0.6387, 0.8547, 1.2147", \
            "0.4734, 0.5406, 0.5874, 0.6648, 0.7944, 1.0104, 1.3704", \
            "0.7845, 0.8517, 0.8985, 0.9759, 1.1055, 1.3215, 1.6815", \
            "1.4067, 1.4739, 1.5207, 1.5981, 1.7277, 1.9437, 2.3037" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014, 0.1036, 0.166, 0.2692, 0.442, 0.73, 1.21", \
            "0.014, 0.1036, 0.166, 0.2692, 0.442, 0.73, 1.21", \
            "0.014, 0.1036, 0.166, 0.2692, 0.442, 0.73, 1.21", \
            "0.014, 0.1036, 0.166, 0.2692, 0.442, 0.73, 1.21", \
            "0.014, 0.1036, 0.166, 0.2692, 0.442, 0.73, 1.21", \
            "0.014, 0.1036, 0.166, 0.2692, 0.442, 0.73, 1.21", \
            "0.014, 0.1036, 0.166, 0.2692, 0.442, 0.73, 1.21" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17944, 0.22424, 0.25544, 0.30704, 0.39344, 0.53744, 0.77744", \
            "0.21064, 0.25544, 0.28664, 0.33824, 0.42464, 0.56864, 0.80864", \
            "0.2416, 0.2864, 0.3176, 0.3692, 0.4556, 0.5996, 0.8396", \
            "0.30376, 0.34856, 0.37976, 0.43136, 0.51776, 0.66176, 0.90176", \
            "0.42832, 0.47312, 0.50432, 0.55592, 0.64232, 0.78632, 1.02632", \
            "0.6772, 0.722, 0.7532, 0.8048, 0.8912, 1.0352, 1.2752", \
            "1.17496, 1.21976, 1.25096, 1.30256, 1.38896, 1.53296, 1.77296" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013, 0.0802, 0.127, 0.2044, 0.334, 0.55, 0.91", \
            "0.013, 0.0802, 0.127, 0.2044, 0.334, 0.55, 0.91", \
            "0.013, 0.0802, 0.127, 0.2044, 0.334, 0.55, 0.91", \
            "0.013, 0.0802, 0.127, 0.2044, 0.334, 0.55, 0.91", \
            "0.013, 0.0802, 0.127, 0.2044, 0.334, 0.55, 0.91", \
            "0.013, 0.0802, 0.127, 0.2044, 0.334, 0.55, 0.91", \
            "0.013, 0.0802, 0.127, 0.2044, 0.334, 0.55, 0.91" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.30944, 0.35424, 0.38544, 0.43704, 0.52344, 0.66744, 0.90744", \
            "0.34064, 0.38544, 0.41664, 0.46824, 0.55464, 0.69864, 0.93864", \
            "0.3716, 0.4164, 0.4476, 0.4992, 0.5856, 0.7296, 0.9696", \
            "0.43376, 0.47856, 0.50976, 0.56136, 0.64776, 0.79176, 1.03176", \
            "0.55832, 0.60312, 0.63432, 0.68592, 0.77232, 0.91632, 1.15632", \
            "0.8072, 0.852, 0.8832, 0.9348, 1.0212, 1.1652, 1.4052", \
            "1.30496, 1.34976, 1.38096, 1.43256, 1.51896, 1.66296, 1.90296" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013, 0.0802, 0.127, 0.2044, 0.334, 0.55, 0.91", \
            "0.013, 0.0802, 0.127, 0.2044, 0.334, 0.55, 0.91", \
            "0.013, 0.0802, 0.127, 0.2044, 0.334, 0.55, 0.91", \
            "0.013, 0.0802, 0.127, 0.2044, 0.334, 0.55, 0.91", \
            "0.013, 0.0802, 0.127, 0.2044, 0.334, 0.55, 0.91", \
            "0.013, 0.0802, 0.127, 0.2044, 0.334, 0.55, 0.91", \
            "0.013, 0.0802, 0.127, 0.2044, 0.334, 0.55, 0.91" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.008103, 0.008327, 0.008483, 0.008741, 0.009173, 0.009893, 0.011093", \
            "0.008493, 0.008717, 0.008873, 0.009131, 0.009563, 0.010283, 0.011483", \
            "0.00888, 0.009104, 0.00926, 0.009518, 0.00995, 0.01067, 0.01187", \
            "0.009657, 0.009881, 0.010037, 0.010295, 0.010727, 0.011447, 0.012647", \
            "0.011214, 0.011438, 0.011594, 0.011852, 0.012284, 0.013004, 0.014204", \
            "0.014325, 0.014549, 0.014705, 0.014963, 0.015395, 0.016115, 0.017315", \
            "0.020547, 0.020771, 0.020927, 0.021185, 0.021617, 0.022337, 0.023537" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.009206, 0.009654, 0.009966, 0.010482, 0.011346, 0.012786, 0.015186", \
            "0.009986, 0.010434, 0.010746, 0.011262, 0.012126, 0.013566, 0.015966", \
            "0.01076, 0.011208, 0.01152, 0.012036, 0.0129, 0.01434, 0.01674", \
            "0.012314, 0.012762, 0.013074, 0.01359, 0.014454, 0.015894, 0.018294", \
            "0.015428, 0.015876, 0.016188, 0.016704, 0.017568, 0.019008, 0.021408", \
            "0.02165, 0.022098, 0.02241, 0.022926, 0.02379, 0.02523, 0.02763", \
            "0.034094, 0.034542, 0.034854, 0.03537, 0.036234, 0.037674, 0.040074" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0030186, 0.0030186, 0.0030186, 0.0030186, 0.0030186, 0.0030186, 0.0030186", \
            "0.0030966, 0.0030966, 0.0030966, 0.0030966, 0.0030966, 0.0030966, 0.0030966", \
            "0.003174, 0.003174, 0.003174, 0.003174, 0.003174, 0.003174, 0.003174", \
            "0.0033294, 0.0033294, 0.0033294, 0.0033294, 0.0033294, 0.0033294, 0.0033294", \
            "0.0036408, 0.0036408, 0.0036408, 0.0036408, 0.0036408, 0.0036408, 0.0036408", \
            "0.004263, 0.004263, 0.004263, 0.004263, 0.004263, 0.004263, 0.004263", \
            "0.0055074, 0.0055074, 0.0055074, 0.0055074, 0.0055074, 0.0055074, 0.0055074" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.00277;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.09, 0.85, 2.08, 4.14" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.13, 0.85, 2.08, 4.14" \
          );
        }
      }
      internal_power () {
        when : "(D * RESET_B * Q)";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.030186, 0.030966, 0.03174, 0.033294, 0.036408, 0.04263, 0.055074" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.040186, 0.040966, 0.04174, 0.043294, 0.046408, 0.05263, 0.065074" \
          );
        }
      }
      internal_power () {
        when : "(D * RESET_B * !Q)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.050186, 0.050966, 0.05174, 0.053294, 0.056408, 0.06263, 0.075074" \
          );
        }
      }
      internal_power () {
        when : "(!D * !RESET_B * !Q)";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.060186, 0.060966, 0.06174, 0.063294, 0.066408, 0.07263, 0.085074" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.070186, 0.070966, 0.07174, 0.073294, 0.076408, 0.08263, 0.095074" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.010372, 0.011932, 0.01348, 0.016588, 0.022816, 0.03526, 0.060148" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.020186, 0.020966, 0.02174, 0.023294, 0.026408, 0.03263, 0.045074" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.00142;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.05186, -0.002084, 0.07258, 0.19702", \
            "-0.151412, -0.101636, -0.026972, 0.097468", \
            "-0.30074, -0.250964, -0.1763, -0.05186", \
            "-0.54962, -0.499844, -0.42518, -0.30074" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.02186, 0.027916, 0.10258, 0.22702", \
            "-0.121412, -0.071636, 0.003028, 0.127468", \
            "-0.27074, -0.220964, -0.1463, -0.02186", \
            "-0.51962, -0.469844, -0.39518, -0.27074" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.09372, 0.043944, -0.03072, -0.15516", \
            "0.243048, 0.193272, 0.118608, -0.005832", \
            "0.46704, 0.417264, 0.3426, 0.21816", \
            "0.84036, 0.790584, 0.71592, 0.59148" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.07372, 0.023944, -0.05072, -0.17516", \
            "0.223048, 0.173272, 0.098608, -0.025832", \
            "0.44704, 0.397264, 0.3226, 0.19816", \
            "0.82036, 0.770584, 0.69592, 0.57148" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0015186, 0.0015966, 0.001674, 0.0018294, 0.0021408, 0.002763, 0.0040074" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0011186, 0.0011966, 0.001274, 0.0014294, 0.0017408, 0.002363, 0.0036074" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0015186, 0.0015966, 0.001674, 0.0018294, 0.0021408, 0.002763, 0.0040074" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0011186, 0.0011966, 0.001274, 0.0014294, 0.0017408, 0.002363, 0.0036074" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00509;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.05186, 0.05186, 0.05186, 0.05186", \
            "0.101636, 0.101636, 0.101636, 0.101636", \
            "0.1763, 0.1763, 0.1763, 0.1763", \
            "0.30074, 0.30074, 0.30074, 0.30074" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.04186, 0.04186, 0.04186, 0.04186", \
            "0.091636, 0.091636, 0.091636, 0.091636", \
            "0.1663, 0.1663, 0.1663, 0.1663", \
            "0.29074, 0.29074, 0.29074, 0.29074" \
          );
        }
      }
    }
  }
}
