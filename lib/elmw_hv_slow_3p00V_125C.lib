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
  cell (elmw_hv_inv_1) {
    area : 7.2576;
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
      capacitance : 0.00439915;
      rise_capacitance : 0.00439673;
      fall_capacitance : 0.00440157;
      max_transition : 1.6;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.176;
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
            "0.0364007, 0.0676888, 0.1121, 0.192231, 0.351668, 0.670051, 1.30631", \
            "0.0455845, 0.0762253, 0.120826, 0.201253, 0.360934, 0.679474, 1.31583", \
            "0.0566276, 0.0924096, 0.136565, 0.216907, 0.376659, 0.695292, 1.33174", \
            "0.0714352, 0.118642, 0.170089, 0.249745, 0.409056, 0.727477, 1.36387", \
            "0.0925831, 0.154103, 0.221425, 0.317063, 0.476011, 0.79329, 1.42895", \
            "0.12187, 0.203858, 0.292082, 0.416968, 0.610613, 0.928504, 1.56167", \
            "0.16194, 0.272281, 0.390278, 0.554832, 0.807915, 1.19766, 1.83341" \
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
            "0.0293232, 0.0707738, 0.133053, 0.247259, 0.475685, 0.932541, 1.84626", \
            "0.0322233, 0.0707679, 0.133063, 0.247265, 0.475687, 0.932542, 1.84626", \
            "0.0455691, 0.0766555, 0.133409, 0.247286, 0.475693, 0.932545, 1.84626", \
            "0.060723, 0.0997096, 0.147637, 0.249986, 0.475698, 0.932551, 1.84626", \
            "0.0872703, 0.134977, 0.191508, 0.280748, 0.483212, 0.93255, 1.84626", \
            "0.1316, 0.193792, 0.26253, 0.36671, 0.546954, 0.949685, 1.84626", \
            "0.204235, 0.29041, 0.380153, 0.507576, 0.717439, 1.07927, 1.88265" \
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
            "0.0317507, 0.033176, 0.0337988, 0.0341519, 0.0343559, 0.0344621, 0.0248539", \
            "0.0313757, 0.0324224, 0.0331874, 0.033746, 0.0341189, 0.0343332, 0.0249087", \
            "0.0325199, 0.0326186, 0.0330452, 0.033527, 0.0339389, 0.0342102, 0.0250396", \
            "0.0362006, 0.0350063, 0.0344537, 0.0342599, 0.0342809, 0.0343664, 0.0255125", \
            "0.0449153, 0.0421262, 0.0400166, 0.0381818, 0.0367529, 0.0358097, 0.0270497", \
            "0.0637162, 0.0591082, 0.0548596, 0.0503143, 0.0456898, 0.041744, 0.0319545", \
            "0.102667, 0.0961516, 0.0893224, 0.0809368, 0.0709858, 0.0607374, 0.0468549" \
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
            "-0.0104332, -0.00888963, -0.00810519, -0.00763647, -0.0073596, -0.00720936, -0.00713792", \
            "-0.011225, -0.009915, -0.00893214, -0.00818403, -0.00767241, -0.00737079, -0.00721354", \
            "-0.0103449, -0.0098926, -0.00922315, -0.00851707, -0.00792133, -0.00752194, -0.00729505", \
            "-0.00675192, -0.00759171, -0.0078792, -0.00784068, -0.00762213, -0.0073938, -0.00723905", \
            "0.00203036, -0.000258696, -0.00210147, -0.00371091, -0.00496419, -0.00580683, -0.00634505", \
            "0.0210223, 0.0172672, 0.0135204, 0.00926982, 0.00480357, 0.000873681, -0.00214295", \
            "0.0602478, 0.05505, 0.0492783, 0.0417213, 0.0321723, 0.0219281, 0.0125915" \
          );
        }
      }
    }
  }
  cell (elmw_hv_buf_1) {
    area : 12.0960;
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
      capacitance : 0.00391842;
      rise_capacitance : 0.00391577;
      fall_capacitance : 0.00392107;
      max_transition : 1.6;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.176;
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
            "0.126773, 0.163452, 0.210259, 0.290898, 0.449181, 0.764281, 1.39214", \
            "0.135132, 0.171716, 0.21851, 0.299173, 0.457486, 0.772606, 1.40057", \
            "0.150761, 0.187133, 0.233863, 0.314578, 0.472989, 0.788191, 1.41634", \
            "0.180242, 0.216576, 0.263107, 0.343728, 0.50218, 0.817476, 1.44593", \
            "0.219552, 0.257849, 0.305468, 0.386966, 0.545331, 0.860597, 1.48942", \
            "0.273429, 0.314851, 0.363608, 0.44509, 0.60438, 0.920255, 1.54933", \
            "0.343308, 0.390135, 0.442988, 0.526984, 0.687335, 1.00374, 1.63432" \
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
            "0.0365902, 0.0729296, 0.128182, 0.232535, 0.445006, 0.87205, 1.72648", \
            "0.0366974, 0.072997, 0.12821, 0.232544, 0.445008, 0.872051, 1.72648", \
            "0.0369838, 0.0732283, 0.128338, 0.232584, 0.445019, 0.872056, 1.72648", \
            "0.0396903, 0.0746937, 0.129091, 0.232825, 0.445059, 0.872063, 1.72649", \
            "0.0450655, 0.080203, 0.133586, 0.235417, 0.445671, 0.872072, 1.72649", \
            "0.053752, 0.0887866, 0.13939, 0.239229, 0.448991, 0.873903, 1.7265", \
            "0.0673068, 0.104723, 0.154109, 0.249881, 0.455105, 0.878169, 1.72924" \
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
            "0.0236603, 0.0243092, 0.0249992, 0.0255281, 0.0258623, 0.02604, 0.015292", \
            "0.0225896, 0.0231899, 0.0238607, 0.0243986, 0.0247493, 0.0249361, 0.0143646", \
            "0.0224684, 0.0229595, 0.023576, 0.024134, 0.0245333, 0.0247622, 0.0144565", \
            "0.0248099, 0.0248351, 0.0252026, 0.0256799, 0.0261113, 0.0263944, 0.0165789", \
            "0.0318946, 0.0312571, 0.0311824, 0.0313834, 0.0317092, 0.0319988, 0.0232024", \
            "0.0478414, 0.0463495, 0.0456658, 0.0453502, 0.0453322, 0.0454783, 0.0386039", \
            "0.0811508, 0.0784502, 0.076907, 0.0757523, 0.075014, 0.0746958, 0.070563" \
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
            "0.0591919, 0.0601675, 0.0610423, 0.0617335, 0.0622051, 0.062479, 0.0627092", \
            "0.0584782, 0.059386, 0.0602551, 0.0609661, 0.0614596, 0.0617479, 0.0620222", \
            "0.0583987, 0.0591346, 0.0599605, 0.060715, 0.0612796, 0.0616237, 0.0619873", \
            "0.0605764, 0.0608065, 0.0613642, 0.0620386, 0.0626458, 0.0630604, 0.0635618", \
            "0.0669702, 0.0665706, 0.0666867, 0.0670956, 0.0676266, 0.0680718, 0.0687147", \
            "0.0820515, 0.0808344, 0.0802968, 0.0801468, 0.0803277, 0.0806493, 0.0813114", \
            "0.114402, 0.11215, 0.110718, 0.109649, 0.109031, 0.108858, 0.109177" \
          );
        }
      }
    }
  }
  cell (elmw_hv_tie_1) {
    area : 7.2576;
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
  cell (elmw_hv_tap_1) {
    area : 4.8384;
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
