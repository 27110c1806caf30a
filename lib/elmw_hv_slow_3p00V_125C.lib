/* elmw_hv_slow_3p00V_125C.lib, written by elmwatch.characterise from build/extracted
   elmw_hv_settoff_1 is characterised at the rated high phase of CLK. Its constraints on D are taken
   with 0.02 pF on Q and named by the direction of the D transition that each is about.
   Delays and transitions of Q are the worse of the first capture after power-up and a normal one
   where the two differ by more than 10 %. min_pulse_width of CLK high is taken with
   max_capacitance on Q, and low with max_capacitance on every output. Q's energy is what a cycle with
   a capture draws beyond the energy of both CLK edges, which the CLK pin states over the CLK slew. */
library (elmw_hv_slow_3p00V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 3;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.005;
  default_input_pin_cap : 0.005;
  default_output_pin_cap : 0;
  default_max_transition : 1.6;
  default_max_capacitance : 0.176;
  default_leakage_power_density : 0;
  voltage_map (VDD, 3);
  voltage_map (VSS, 0);
  default_operating_conditions : elmw_hv_slow_3p00V_125C;
  operating_conditions (elmw_hv_slow_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 3;
  }
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
    );
    index_2 ( \
      "0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176" \
    );
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
    );
    index_2 ( \
      "0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176" \
    );
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.05, 1.6" \
    );
    index_2 ( \
      "0.05, 1.6" \
    );
  }
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.02, 0.1, 1.6" \
    );
    index_2 ( \
      "0.001, 0.011, 0.176" \
    );
  }
  power_lut_template (energy_7) {
    variable_1 : input_transition_time;
    index_1 ( \
      "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
    );
  }
  cell (elmw_hv_inv_1) {
    area : 7.2576;
    cell_footprint : "inv";
    cell_leakage_power : 56.3224;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      value : 18.3101;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 94.3346;
      when : "A";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00439937;
      rise_capacitance : 0.00439673;
      fall_capacitance : 0.004402;
      max_transition : 1.6;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.145;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
          );
          index_2 ( \
            "0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176" \
          );
          values ( \
            "0.0363958, 0.067682, 0.112094, 0.192224, 0.35166, 0.670043, 1.30654", \
            "0.0455771, 0.076218, 0.120819, 0.201245, 0.360926, 0.679466, 1.31605", \
            "0.0566317, 0.0924216, 0.136579, 0.216912, 0.376667, 0.6953, 1.33196", \
            "0.0714248, 0.118638, 0.170082, 0.249732, 0.409046, 0.72747, 1.36403", \
            "0.0925853, 0.154106, 0.22143, 0.317071, 0.476019, 0.793298, 1.42908", \
            "0.121867, 0.203854, 0.292075, 0.416959, 0.6106, 0.92849, 1.56171", \
            "0.161943, 0.272286, 0.390285, 0.554841, 0.807927, 1.19768, 1.83344" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
          );
          index_2 ( \
            "0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176" \
          );
          values ( \
            "0.029322, 0.070774, 0.133053, 0.247259, 0.475685, 0.932541, 1.84626", \
            "0.0322197, 0.0707687, 0.133062, 0.247265, 0.475687, 0.932542, 1.84626", \
            "0.0456252, 0.076641, 0.133417, 0.247279, 0.475697, 0.932548, 1.84626", \
            "0.0607495, 0.0996967, 0.147661, 0.25, 0.475705, 0.932549, 1.84626", \
            "0.0872732, 0.134973, 0.191515, 0.280756, 0.483211, 0.932551, 1.84626", \
            "0.131597, 0.193787, 0.262523, 0.366702, 0.546945, 0.949681, 1.84626", \
            "0.204241, 0.290416, 0.380161, 0.507585, 0.71745, 1.07929, 1.88265" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
          );
          index_2 ( \
            "0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176" \
          );
          values ( \
            "0.0382602, 0.0694362, 0.113625, 0.19304, 0.350774, 0.665572, 1.2948", \
            "0.0460138, 0.0767261, 0.121173, 0.200989, 0.359069, 0.674092, 1.30344", \
            "0.0571276, 0.0914815, 0.135399, 0.215118, 0.373306, 0.688468, 1.31792", \
            "0.0704334, 0.116551, 0.166794, 0.245479, 0.403068, 0.717948, 1.34728", \
            "0.087658, 0.148446, 0.215004, 0.309102, 0.46572, 0.778955, 1.4072", \
            "0.108959, 0.18995, 0.277692, 0.401778, 0.593369, 0.906218, 1.5307", \
            "0.133062, 0.241903, 0.35906, 0.523063, 0.775099, 1.16172, 1.78723" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
          );
          index_2 ( \
            "0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176" \
          );
          values ( \
            "0.0251807, 0.0638909, 0.12211, 0.228894, 0.44249, 0.869698, 1.72412", \
            "0.0267072, 0.0639092, 0.122122, 0.228901, 0.442493, 0.869699, 1.72412", \
            "0.0378255, 0.0684187, 0.122331, 0.228926, 0.442508, 0.869707, 1.72413", \
            "0.0551536, 0.0909382, 0.135726, 0.231441, 0.442513, 0.869709, 1.72413", \
            "0.0822217, 0.129218, 0.181281, 0.262943, 0.450416, 0.869711, 1.72413", \
            "0.126766, 0.19022, 0.25736, 0.354303, 0.517821, 0.888869, 1.72413", \
            "0.199844, 0.288758, 0.379211, 0.503917, 0.700365, 1.02779, 1.76602" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_7x7) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
          );
          index_2 ( \
            "0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176" \
          );
          values ( \
            "0.0317516, 0.0331769, 0.0337994, 0.0341519, 0.0343556, 0.0344636, 0.0345206", \
            "0.0313742, 0.0324212, 0.0331862, 0.0337448, 0.0341156, 0.0343316, 0.0344486", \
            "0.0325189, 0.032617, 0.0330424, 0.0335242, 0.0339355, 0.0342115, 0.0343705", \
            "0.0362044, 0.0350104, 0.0344569, 0.0342634, 0.0342835, 0.0343735, 0.0344485", \
            "0.0449164, 0.042127, 0.0400174, 0.038182, 0.0367525, 0.0358105, 0.0352435", \
            "0.0637141, 0.0591064, 0.0548578, 0.0503128, 0.0456865, 0.0417445, 0.0388555", \
            "0.10267, 0.0961546, 0.0893254, 0.0809395, 0.0709855, 0.0607375, 0.0517405" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
          );
          index_2 ( \
            "0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176" \
          );
          values ( \
            "-0.0104332, -0.00888963, -0.00810519, -0.00763647, -0.0073596, -0.00720936, -0.00713127", \
            "-0.011225, -0.009915, -0.00893214, -0.00818403, -0.00767241, -0.00737082, -0.00720699", \
            "-0.0103448, -0.0098926, -0.00922318, -0.00851707, -0.00792133, -0.00752194, -0.00728872", \
            "-0.00675192, -0.00759171, -0.0078792, -0.00784071, -0.00762213, -0.00739383, -0.00723309", \
            "0.00203035, -0.000258696, -0.00210147, -0.00371094, -0.00496419, -0.00580683, -0.00633981", \
            "0.0210223, 0.0172672, 0.0135204, 0.00926982, 0.00480357, 0.000873681, -0.00213885", \
            "0.0602476, 0.0550501, 0.0492781, 0.0417211, 0.0321721, 0.0219281, 0.012594" \
          );
        }
      }
    }
  }
  cell (elmw_hv_buf_1) {
    area : 12.0960;
    cell_footprint : "buf";
    cell_leakage_power : 102.559;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      value : 109.092;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 96.0253;
      when : "A";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00391905;
      rise_capacitance : 0.00391577;
      fall_capacitance : 0.00392233;
      max_transition : 1.6;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.151;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
          );
          index_2 ( \
            "0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176" \
          );
          values ( \
            "0.132474, 0.169497, 0.216362, 0.297545, 0.457461, 0.776094, 1.41272", \
            "0.138965, 0.175912, 0.222741, 0.303932, 0.463866, 0.782513, 1.41915", \
            "0.153269, 0.190064, 0.236807, 0.318009, 0.478007, 0.796709, 1.43337", \
            "0.183503, 0.220165, 0.266689, 0.347778, 0.507807, 0.826586, 1.46331", \
            "0.227065, 0.26625, 0.313894, 0.395398, 0.555285, 0.874036, 1.51079", \
            "0.287689, 0.330603, 0.380437, 0.462624, 0.623001, 0.941897, 1.57854", \
            "0.372151, 0.420571, 0.475145, 0.560573, 0.722534, 1.04214, 1.67928" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
          );
          index_2 ( \
            "0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176" \
          );
          values ( \
            "0.041835, 0.0798782, 0.138796, 0.250785, 0.478417, 0.935226, 1.84897", \
            "0.0419246, 0.0799281, 0.138816, 0.250788, 0.478419, 0.935227, 1.84897", \
            "0.0421911, 0.080141, 0.138896, 0.25081, 0.478426, 0.935231, 1.84897", \
            "0.0443595, 0.0812699, 0.139435, 0.250958, 0.478446, 0.935236, 1.84897", \
            "0.0504504, 0.0871795, 0.143462, 0.252741, 0.478734, 0.935238, 1.84897", \
            "0.0592574, 0.096699, 0.150614, 0.256892, 0.480993, 0.936197, 1.84897", \
            "0.072644, 0.112232, 0.165506, 0.267869, 0.487183, 0.939502, 1.85052" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
          );
          index_2 ( \
            "0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176" \
          );
          values ( \
            "0.126767, 0.163446, 0.210253, 0.290892, 0.449175, 0.764275, 1.39366", \
            "0.135126, 0.171709, 0.218503, 0.299166, 0.457479, 0.772599, 1.402", \
            "0.150769, 0.187141, 0.233871, 0.314586, 0.472997, 0.788199, 1.41765", \
            "0.180236, 0.216569, 0.263099, 0.343719, 0.502174, 0.81747, 1.447", \
            "0.219555, 0.257853, 0.305472, 0.386971, 0.545334, 0.860601, 1.49016", \
            "0.273425, 0.314846, 0.363602, 0.445085, 0.604375, 0.92025, 1.54967", \
            "0.343313, 0.390139, 0.442993, 0.526989, 0.68734, 1.00375, 1.6344" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
          );
          index_2 ( \
            "0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176" \
          );
          values ( \
            "0.0365899, 0.0729296, 0.128182, 0.232535, 0.445006, 0.87205, 1.72648", \
            "0.0366894, 0.0729952, 0.128207, 0.232543, 0.445008, 0.872051, 1.72648", \
            "0.0369879, 0.073227, 0.128339, 0.232583, 0.445018, 0.872056, 1.72648", \
            "0.0396765, 0.0747264, 0.129081, 0.232829, 0.445059, 0.872062, 1.72649", \
            "0.0450649, 0.0802062, 0.13358, 0.235423, 0.445669, 0.872071, 1.72648", \
            "0.0537514, 0.0887864, 0.139389, 0.239228, 0.448991, 0.873902, 1.7265", \
            "0.0673085, 0.104721, 0.154112, 0.249882, 0.455106, 0.878172, 1.72924" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_7x7) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
          );
          index_2 ( \
            "0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176" \
          );
          values ( \
            "0.0236602, 0.0243094, 0.0249994, 0.025528, 0.0258637, 0.0260437, 0.0261337", \
            "0.0225895, 0.0231898, 0.0238606, 0.0243985, 0.0247477, 0.0249367, 0.0250327", \
            "0.0224686, 0.0229594, 0.0235762, 0.0241342, 0.0245347, 0.0247627, 0.0248827", \
            "0.0248098, 0.024835, 0.0252025, 0.0256798, 0.0261097, 0.0263947, 0.0265567", \
            "0.0318948, 0.031257, 0.0311823, 0.0313833, 0.0317106, 0.0319986, 0.0321876", \
            "0.0478416, 0.0463494, 0.0456657, 0.0453501, 0.0453336, 0.0454776, 0.0456366", \
            "0.0811511, 0.0784502, 0.076907, 0.0757526, 0.0750155, 0.0746945, 0.0746315" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
          );
          index_2 ( \
            "0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176" \
          );
          values ( \
            "0.0591901, 0.060166, 0.0610408, 0.061732, 0.0622036, 0.0624775, 0.0626242", \
            "0.0584731, 0.0593815, 0.0602503, 0.0609616, 0.0614551, 0.0617434, 0.0618976", \
            "0.0584047, 0.05914, 0.0599662, 0.0607204, 0.061285, 0.0616291, 0.0618178", \
            "0.0605737, 0.0608035, 0.0613615, 0.0620359, 0.0626434, 0.0630577, 0.0632989", \
            "0.0669714, 0.0665718, 0.0666876, 0.0670965, 0.0676278, 0.068073, 0.0683619", \
            "0.0820523, 0.0808349, 0.0802973, 0.0801473, 0.0803285, 0.0806501, 0.0809288", \
            "0.114405, 0.112153, 0.110721, 0.109652, 0.109034, 0.108861, 0.108919" \
          );
        }
      }
    }
  }
  cell (elmw_hv_tie_1) {
    area : 7.2576;
    cell_footprint : "tie";
    cell_leakage_power : 3.25261e-06;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (HI) {
      direction : output;
      function : "1";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (LO) {
      direction : output;
      function : "0";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (elmw_hv_settoff_1) {
    area : 191.1168;
    cell_footprint : "settoff";
    dont_use : true;
    cell_leakage_power : 819.072;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      value : 877.035;
      when : "!D&!CLK&!Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 908.132;
      when : "!D&!CLK&!Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 891.634;
      when : "!D&!CLK&Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 831.278;
      when : "!D&!CLK&Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 835.79;
      when : "!D&CLK&!Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 813.186;
      when : "!D&CLK&!Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 718.522;
      when : "!D&CLK&Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 669.864;
      when : "!D&CLK&Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 935.401;
      when : "D&!CLK&!Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 875.035;
      when : "D&!CLK&!Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 755.172;
      when : "D&!CLK&Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 786.259;
      when : "D&!CLK&Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 924.657;
      when : "D&CLK&!Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 876;
      when : "D&CLK&!Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 714.895;
      when : "D&CLK&Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 692.29;
      when : "D&CLK&Q&Error_SET";
      related_pg_pin : VDD;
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
    pin (TD) {
      direction : internal;
      function : "IT";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00707703;
      rise_capacitance : 0.007076;
      fall_capacitance : 0.00707807;
      max_transition : 1.6;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ( \
            "0.112205" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.241734" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ( \
            "0.05, 1.6" \
          );
          index_2 ( \
            "0.05, 1.6" \
          );
          values ( \
            "0.237305, 0.128805", \
            "0.626305, 0.496305" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ( \
            "0.05, 1.6" \
          );
          index_2 ( \
            "0.05, 1.6" \
          );
          values ( \
            "0.65332, 0.77532", \
            "1.37671, 1.50721" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ( \
            "0.05, 1.6" \
          );
          index_2 ( \
            "0.05, 1.6" \
          );
          values ( \
            "0.253906, 0.251406", \
            "-0.0955938, -0.0175938" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ( \
            "0.05, 1.6" \
          );
          index_2 ( \
            "0.05, 1.6" \
          );
          values ( \
            "-0.289062, -0.367063", \
            "-0.995051, -1.11105" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          index_1 ( \
            "0.05, 1.6" \
          );
          index_2 ( \
            "0.05, 1.6" \
          );
          values ( \
            "0.274902, 0.793902", \
            "0.134402, 0.564402" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ( \
            "0.05, 1.6" \
          );
          index_2 ( \
            "0.05, 1.6" \
          );
          values ( \
            "0.149219, 0.647219", \
            "-0.115, 0.316" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00654706;
      rise_capacitance : 0.00654478;
      fall_capacitance : 0.00654933;
      max_transition : 1.6;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (energy_7) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
          );
          values ( \
            "0.131717, 0.131355, 0.131108, 0.131365, 0.134058, 0.143183, 0.166426" \
          );
        }
        fall_power (energy_7) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
          );
          values ( \
            "0.1844, 0.18331, 0.182294, 0.181883, 0.18387, 0.192686, 0.216865" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ( \
            "1.74379" \
          );
        }
        fall_constraint (scalar) {
          values ( \
            "1.18104" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(IQ ^ TD)";
      max_capacitance : 0.149;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
          );
          index_2 ( \
            "0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176" \
          );
          values ( \
            "0.729573, 0.778415, 0.840084, 0.938149, 1.11346, 1.44124, 2.08166", \
            "0.738551, 0.787385, 0.849051, 0.947128, 1.12246, 1.45023, 2.09067", \
            "0.754338, 0.803178, 0.864854, 0.962951, 1.13828, 1.46606, 2.1065", \
            "0.788052, 0.836938, 0.898656, 0.996751, 1.17209, 1.49988, 2.14036", \
            "0.857269, 0.906218, 0.967943, 1.06614, 1.24157, 1.5694, 2.20987", \
            "0.977094, 1.02619, 1.08805, 1.1864, 1.36195, 1.68982, 2.33029", \
            "1.10537, 1.15452, 1.21647, 1.31488, 1.4905, 1.81832, 2.45857" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
          );
          index_2 ( \
            "0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176" \
          );
          values ( \
            "0.0867873, 0.133367, 0.19695, 0.306045, 0.522187, 0.963724, 1.86669", \
            "0.0867792, 0.133315, 0.196865, 0.306082, 0.522187, 0.963742, 1.86673", \
            "0.0867801, 0.13334, 0.196889, 0.306109, 0.522209, 0.963748, 1.86681", \
            "0.0868803, 0.133535, 0.196869, 0.306223, 0.522224, 0.963774, 1.86702", \
            "0.0869679, 0.133644, 0.197201, 0.306291, 0.522388, 0.963847, 1.86753", \
            "0.0874382, 0.134063, 0.197763, 0.306788, 0.52278, 0.964011, 1.86811", \
            "0.0877391, 0.134406, 0.197989, 0.307227, 0.523004, 0.963974, 1.86837" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
          );
          index_2 ( \
            "0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176" \
          );
          values ( \
            "0.860297, 0.91086, 0.970226, 1.05795, 1.20142, 1.44748, 1.74241", \
            "0.868579, 0.91913, 0.978489, 1.06622, 1.20969, 1.45576, 1.75053", \
            "0.882939, 0.93348, 0.992854, 1.08058, 1.22405, 1.47012, 1.76457", \
            "0.912635, 0.96326, 1.02263, 1.11035, 1.25382, 1.4999, 1.79373", \
            "0.970693, 1.02122, 1.08059, 1.16832, 1.31179, 1.55787, 1.84993", \
            "1.0575, 1.10806, 1.16743, 1.25517, 1.39861, 1.64469, 1.92942", \
            "1.14889, 1.19943, 1.25878, 1.34644, 1.48991, 1.73604, 2.00688" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
          );
          index_2 ( \
            "0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176" \
          );
          values ( \
            "0.117179, 0.159117, 0.2064, 0.279497, 0.414954, 0.687039, 1.25948", \
            "0.117212, 0.159143, 0.206464, 0.279578, 0.414898, 0.687068, 1.25948", \
            "0.117162, 0.15914, 0.206461, 0.27958, 0.414913, 0.687068, 1.25948", \
            "0.11711, 0.159113, 0.206417, 0.279583, 0.414918, 0.687039, 1.25948", \
            "0.117118, 0.159156, 0.206515, 0.279649, 0.414984, 0.687057, 1.25948", \
            "0.117776, 0.159715, 0.206968, 0.280062, 0.415313, 0.687197, 1.25972", \
            "0.119483, 0.161518, 0.208513, 0.281392, 0.415999, 0.68773, 1.26032" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy_7x7) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
          );
          index_2 ( \
            "0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176" \
          );
          values ( \
            "0.5362, 0.533755, 0.532435, 0.531736, 0.531532, 0.531861, 0.532383", \
            "0.536533, 0.534085, 0.532768, 0.532066, 0.531859, 0.532194, 0.53273", \
            "0.537306, 0.53487, 0.533553, 0.532851, 0.532638, 0.532994, 0.533517", \
            "0.539587, 0.537172, 0.535843, 0.535123, 0.534919, 0.535263, 0.535829", \
            "0.545845, 0.543454, 0.542077, 0.541357, 0.541177, 0.541511, 0.542063", \
            "0.561993, 0.559542, 0.558192, 0.557448, 0.557181, 0.557509, 0.558041", \
            "0.585219, 0.582702, 0.58131, 0.580452, 0.580164, 0.580471, 0.581" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
          );
          index_2 ( \
            "0.001, 0.005, 0.011, 0.022, 0.044, 0.088, 0.176" \
          );
          values ( \
            "0.534228, 0.53004, 0.526443, 0.523068, 0.520377, 0.518357, 0.516706", \
            "0.534132, 0.529944, 0.526356, 0.522957, 0.520257, 0.518264, 0.516613", \
            "0.533982, 0.529794, 0.526215, 0.522834, 0.520113, 0.518089, 0.516451", \
            "0.534039, 0.529878, 0.526254, 0.522876, 0.52017, 0.518164, 0.516523", \
            "0.536547, 0.532365, 0.528753, 0.525339, 0.522624, 0.520558, 0.518923", \
            "0.54401, 0.539774, 0.536069, 0.532538, 0.529724, 0.527592, 0.525932", \
            "0.560324, 0.555995, 0.552131, 0.548408, 0.545353, 0.543024, 0.541313" \
          );
        }
      }
    }
    pin (Error_SET) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IE";
      max_capacitance : 0.07;
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay_3x3) {
          index_1 ( \
            "0.02, 0.1, 1.6" \
          );
          index_2 ( \
            "0.001, 0.011, 0.176" \
          );
          values ( \
            "0.643864, 0.818839, 3.3856", \
            "0.662594, 0.837555, 3.40426", \
            "1.1552, 1.33066, 3.89544" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ( \
            "0.02, 0.1, 1.6" \
          );
          index_2 ( \
            "0.001, 0.011, 0.176" \
          );
          values ( \
            "0.0801273, 0.28586, 3.9372", \
            "0.0799915, 0.285783, 3.93718", \
            "0.0850204, 0.285867, 3.93704" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ( \
            "0.02, 0.1, 1.6" \
          );
          index_2 ( \
            "0.001, 0.011, 0.176" \
          );
          values ( \
            "0.895789, 1.06637, 2.94642", \
            "0.914538, 1.08513, 2.96523", \
            "1.44296, 1.61303, 3.49167" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ( \
            "0.02, 0.1, 1.6" \
          );
          index_2 ( \
            "0.001, 0.011, 0.176" \
          );
          values ( \
            "0.102666, 0.255019, 2.71192", \
            "0.102668, 0.254702, 2.71195", \
            "0.101614, 0.25424, 2.71197" \
          );
        }
      }
    }
    pin (Error_SEU_bar) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IT";
      max_capacitance : 0.053;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ( \
            "0.02, 0.1, 1.6" \
          );
          index_2 ( \
            "0.001, 0.011, 0.176" \
          );
          values ( \
            "0.698569, 0.917611, 4.29869", \
            "0.721233, 0.940261, 4.32134", \
            "0.985322, 1.20428, 4.5853" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ( \
            "0.02, 0.1, 1.6" \
          );
          index_2 ( \
            "0.001, 0.011, 0.176" \
          );
          values ( \
            "0.0798479, 0.355985, 5.17886", \
            "0.0797491, 0.355951, 5.17886", \
            "0.0801116, 0.356015, 5.17883" \
          );
        }
      }
    }
  }
  cell (elmw_hv_tap_1) {
    area : 4.8384;
    cell_footprint : "tap";
    dont_touch : true;
    dont_use : true;
    is_tap_cell : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (elmw_hv_fill_1) {
    area : 2.4192;
    cell_footprint : "fill";
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
}
