/* elmw_hv_slow_3p00V_125C.lib, written by elmwatch.characterise from build/extracted */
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
    cell_leakage_power : 673.011;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      value : 627.583;
      when : "!D&!CLK&!Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 662.191;
      when : "!D&!CLK&!Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 682.159;
      when : "!D&!CLK&Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 633.785;
      when : "!D&!CLK&Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 605.067;
      when : "!D&CLK&!Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 618.097;
      when : "!D&CLK&!Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 709.793;
      when : "!D&CLK&Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 650.851;
      when : "!D&CLK&Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 779.893;
      when : "D&!CLK&!Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 731.519;
      when : "D&!CLK&!Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 687.123;
      when : "D&!CLK&Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 721.73;
      when : "D&!CLK&Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 687.898;
      when : "D&CLK&!Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 628.955;
      when : "D&CLK&!Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 664.254;
      when : "D&CLK&Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 677.285;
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
      capacitance : 0.020708;
      rise_capacitance : 0.0221138;
      fall_capacitance : 0.0193021;
      max_transition : 1.6;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ( \
            "-0.00237314" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.152841" \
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
            "0.0715332, -0.107467", \
            "0.848443, 0.830943" \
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
            "-0.020752, -0.272252", \
            "0.410248, 0.347748" \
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
            "0.0437012, 0.285701", \
            "-0.346799, -0.344799" \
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
            "0.0883789, 0.270879", \
            "-0.7666, -0.7411" \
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
            "0.0806641, 0.506664", \
            "-0.0478359, 0.223164" \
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
            "0.325, 0.7935", \
            "-0.0564844, 0.367516" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00327783;
      rise_capacitance : 0.0032772;
      fall_capacitance : 0.00327845;
      max_transition : 1.6;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ( \
            "0.162" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.176997" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ( \
            "2.83652" \
          );
        }
        fall_constraint (scalar) {
          values ( \
            "0.987305" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(IQ ^ TD)";
      max_capacitance : 0.057;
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
            "1.01272, 1.07839, 1.1715, 1.33023, 1.62467, 2.18231, 3.2506", \
            "1.0209, 1.08652, 1.17966, 1.33841, 1.63283, 2.19053, 3.25891", \
            "1.0351, 1.10075, 1.19385, 1.35258, 1.64699, 2.20477, 3.27335", \
            "1.06486, 1.13047, 1.22361, 1.38232, 1.67673, 2.23462, 3.3035", \
            "1.12676, 1.19235, 1.28542, 1.44402, 1.73836, 2.29645, 3.36597", \
            "1.24114, 1.30666, 1.39957, 1.55795, 1.8521, 2.41037, 3.48086", \
            "1.39739, 1.46279, 1.55546, 1.71348, 2.00727, 2.56549, 3.63705" \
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
            "0.433606, 0.513764, 0.637737, 0.864665, 1.31934, 2.26571, 4.22347", \
            "0.433681, 0.513763, 0.637711, 0.864657, 1.31934, 2.26574, 4.22349", \
            "0.433607, 0.513765, 0.637738, 0.864652, 1.31934, 2.26574, 4.22347", \
            "0.433674, 0.513771, 0.637741, 0.864656, 1.31934, 2.26574, 4.22347", \
            "0.433605, 0.513764, 0.637749, 0.864727, 1.31935, 2.26573, 4.22346", \
            "0.433603, 0.513827, 0.637744, 0.864765, 1.31935, 2.26572, 4.22345", \
            "0.433969, 0.514118, 0.637921, 0.864841, 1.31937, 2.2657, 4.22341" \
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
            "1.71235, 1.75502, 1.81033, 1.90573, 2.10131, 2.5172, 3.37767", \
            "1.72056, 1.76323, 1.81851, 1.91392, 2.10951, 2.52539, 3.38587", \
            "1.73473, 1.77741, 1.83269, 1.92815, 2.12374, 2.53963, 3.40007", \
            "1.76459, 1.80726, 1.86254, 1.95796, 2.15354, 2.56943, 3.4299", \
            "1.82688, 1.86955, 1.92482, 2.02026, 2.21584, 2.63174, 3.4922", \
            "1.9492, 1.99189, 2.04718, 2.14264, 2.33823, 2.75413, 3.61458", \
            "2.14598, 2.18863, 2.24392, 2.33933, 2.53492, 2.95084, 3.81132" \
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
            "0.165838, 0.222504, 0.304042, 0.459972, 0.79023, 1.48134, 2.87735", \
            "0.165855, 0.222505, 0.304047, 0.460037, 0.790225, 1.48133, 2.87735", \
            "0.165844, 0.222526, 0.30388, 0.460057, 0.790234, 1.48132, 2.87734", \
            "0.165854, 0.222617, 0.304167, 0.46004, 0.790233, 1.48133, 2.87735", \
            "0.165702, 0.222627, 0.303991, 0.460019, 0.790238, 1.48133, 2.87736", \
            "0.165845, 0.2225, 0.303981, 0.460057, 0.790229, 1.48133, 2.87734", \
            "0.165863, 0.222519, 0.304063, 0.459988, 0.790224, 1.48133, 2.87735" \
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
            "0.604741, 0.636576, 0.662169, 0.687089, 0.715783, 0.754756, 0.802739", \
            "0.605839, 0.637338, 0.662211, 0.68696, 0.715519, 0.754513, 0.802538", \
            "0.607948, 0.63882, 0.66255, 0.686963, 0.715348, 0.754375, 0.802487", \
            "0.61272, 0.64197, 0.663903, 0.687689, 0.715699, 0.754762, 0.803095", \
            "0.623871, 0.648804, 0.668178, 0.690845, 0.718167, 0.757297, 0.806014", \
            "0.647934, 0.664316, 0.680504, 0.701038, 0.726852, 0.765864, 0.816187", \
            "0.685685, 0.696041, 0.708451, 0.725032, 0.74774, 0.785393, 0.841332" \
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
            "0.720055, 0.75076, 0.772881, 0.793839, 0.816622, 0.84686, 0.891012", \
            "0.720868, 0.751141, 0.772767, 0.793581, 0.816337, 0.846533, 0.890667", \
            "0.722506, 0.751974, 0.77286, 0.793473, 0.816148, 0.846281, 0.890379", \
            "0.7264, 0.754005, 0.773742, 0.793958, 0.816487, 0.846515, 0.890547", \
            "0.735954, 0.7593, 0.777519, 0.797027, 0.819337, 0.849127, 0.892958", \
            "0.758217, 0.774861, 0.7913, 0.809708, 0.831691, 0.861106, 0.904472", \
            "0.798569, 0.811571, 0.825611, 0.842581, 0.864333, 0.89358, 0.936343" \
          );
        }
      }
    }
    pin (Error_SET) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IE";
      max_capacitance : 0.061;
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
            "0.7902, 0.969849, 3.64841", \
            "0.814065, 0.993697, 3.67221", \
            "1.27046, 1.44795, 4.12707" \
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
            "0.248442, 0.466743, 4.15736", \
            "0.248408, 0.466726, 4.15737", \
            "0.250716, 0.46765, 4.15737" \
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
            "1.35911, 1.64463, 5.19326", \
            "1.3827, 1.66812, 5.21689", \
            "1.86924, 2.15385, 5.70109" \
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
            "0.396902, 0.603272, 3.53439", \
            "0.396925, 0.60315, 3.53438", \
            "0.397093, 0.603224, 3.53439" \
          );
        }
      }
    }
    pin (Error_SEU_bar) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IT";
      max_capacitance : 0.078;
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
            "1.64797, 1.78806, 3.85997", \
            "1.67035, 1.81045, 3.88235", \
            "2.08159, 2.22162, 4.29347" \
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
            "0.23918, 0.399148, 3.32118", \
            "0.239123, 0.399181, 3.3212", \
            "0.239172, 0.399144, 3.32119" \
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
