/* elmw_hv_typ_3p30V_25C.lib, written by elmwatch.characterise from build/extracted */
library (elmw_hv_typ_3p30V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 3.3;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.005;
  default_input_pin_cap : 0.005;
  default_output_pin_cap : 0;
  default_max_transition : 1.6;
  default_max_capacitance : 0.176;
  default_leakage_power_density : 0;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);
  default_operating_conditions : elmw_hv_typ_3p30V_25C;
  operating_conditions (elmw_hv_typ_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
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
    cell_leakage_power : 0.444052;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      value : 0.254741;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.633363;
      when : "A";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00458438;
      rise_capacitance : 0.00458355;
      fall_capacitance : 0.00458521;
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
            "0.0253241, 0.0454773, 0.0741792, 0.125736, 0.228059, 0.432194, 0.840172", \
            "0.0341414, 0.054858, 0.083351, 0.134973, 0.237438, 0.441692, 0.849746", \
            "0.0434847, 0.0706721, 0.100192, 0.15136, 0.253601, 0.45778, 0.865816", \
            "0.0578247, 0.0929146, 0.131447, 0.186056, 0.287371, 0.49087, 0.898497", \
            "0.0793274, 0.126057, 0.176037, 0.247223, 0.357679, 0.559335, 0.965368", \
            "0.111728, 0.174924, 0.241834, 0.334819, 0.478735, 0.700865, 1.10324", \
            "0.162076, 0.247688, 0.338378, 0.463366, 0.652232, 0.941697, 1.38717" \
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
            "0.0182854, 0.0447173, 0.0843091, 0.156901, 0.302092, 0.592479, 1.17325", \
            "0.0246985, 0.0460026, 0.0843124, 0.156911, 0.302096, 0.592481, 1.17325", \
            "0.0342862, 0.0559922, 0.0886025, 0.156916, 0.302108, 0.59249, 1.17326", \
            "0.0487823, 0.0764099, 0.108548, 0.167708, 0.302695, 0.592494, 1.17326", \
            "0.0726731, 0.107971, 0.14784, 0.208225, 0.325898, 0.594296, 1.17326", \
            "0.111728, 0.160598, 0.211441, 0.285002, 0.407411, 0.642292, 1.17754", \
            "0.1763, 0.245526, 0.315885, 0.411043, 0.559588, 0.805486, 1.27507" \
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
            "0.02725, 0.0492261, 0.0803667, 0.136115, 0.246589, 0.46687, 0.907054", \
            "0.0339802, 0.0560458, 0.086972, 0.142822, 0.253486, 0.473924, 0.914207", \
            "0.0400572, 0.0683425, 0.100011, 0.155308, 0.2657, 0.48604, 0.926293", \
            "0.0471353, 0.0836683, 0.124313, 0.182899, 0.292013, 0.511459, 0.951161", \
            "0.054456, 0.102196, 0.154567, 0.23, 0.348699, 0.565416, 1.00295", \
            "0.0590546, 0.122486, 0.191205, 0.288565, 0.441176, 0.680289, 1.1122", \
            "0.0544511, 0.139165, 0.230624, 0.358923, 0.556466, 0.863457, 1.34348" \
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
            "0.0166954, 0.0432306, 0.0830723, 0.156149, 0.302326, 0.594688, 1.17942", \
            "0.0215564, 0.0440466, 0.0830904, 0.156161, 0.302332, 0.594691, 1.17942", \
            "0.0314628, 0.053678, 0.0868899, 0.156168, 0.30235, 0.594699, 1.17942", \
            "0.0465355, 0.0751084, 0.107942, 0.16715, 0.303065, 0.594704, 1.17943", \
            "0.0713973, 0.108911, 0.149853, 0.211115, 0.327991, 0.597122, 1.17943", \
            "0.112458, 0.164304, 0.217627, 0.293269, 0.417028, 0.649849, 1.18542", \
            "0.181172, 0.254624, 0.328278, 0.427496, 0.580168, 0.828947, 1.2936" \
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
            "0.0388687, 0.0406887, 0.0417311, 0.042405, 0.0428208, 0.0430551, 0.0430978", \
            "0.0397831, 0.0403174, 0.0410959, 0.0418546, 0.0424545, 0.0428373, 0.0429774", \
            "0.0435706, 0.0424604, 0.042178, 0.0422803, 0.0425634, 0.042834, 0.0429471", \
            "0.0528571, 0.0498821, 0.0477061, 0.0459947, 0.0447876, 0.0440748, 0.0436188", \
            "0.0728604, 0.0677506, 0.0631726, 0.0583737, 0.0536613, 0.0498102, 0.0470401", \
            "0.114409, 0.107104, 0.0995204, 0.0903923, 0.0797346, 0.0689964, 0.059789", \
            "0.198985, 0.189463, 0.178707, 0.164162, 0.14491, 0.122486, 0.0996482" \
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
            "-0.0147625, -0.0127452, -0.0115497, -0.0107667, -0.0102804, -0.0100092, -0.00986624", \
            "-0.0142884, -0.0133459, -0.0123366, -0.0114081, -0.0106914, -0.0102365, -0.00997913", \
            "-0.0107568, -0.011377, -0.011352, -0.0110144, -0.0105703, -0.0102059, -0.00997085", \
            "-0.00162083, -0.00413019, -0.00592773, -0.00732934, -0.00830502, -0.00890274, -0.00925563", \
            "0.0183835, 0.0139703, 0.00977387, 0.00527458, 0.000830948, -0.00287283, -0.00558851", \
            "0.0600362, 0.0537563, 0.0469379, 0.0383014, 0.0278833, 0.0172701, 0.00805142", \
            "0.144817, 0.136689, 0.127226, 0.113976, 0.0955218, 0.0732095, 0.0502085" \
          );
        }
      }
    }
  }
  cell (elmw_hv_buf_1) {
    area : 12.0960;
    cell_leakage_power : 0.800777;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      value : 0.818978;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0.782576;
      when : "A";
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00405874;
      rise_capacitance : 0.00405615;
      fall_capacitance : 0.00406133;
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
            "0.0921087, 0.116001, 0.146157, 0.198299, 0.300885, 0.505165, 0.913219", \
            "0.0985711, 0.1224, 0.152494, 0.204628, 0.307238, 0.511543, 0.919613", \
            "0.112365, 0.135945, 0.165888, 0.217948, 0.320584, 0.524937, 0.933045", \
            "0.13522, 0.159727, 0.189962, 0.241876, 0.344376, 0.548712, 0.956838", \
            "0.165892, 0.192197, 0.223272, 0.275491, 0.378235, 0.582416, 0.990485", \
            "0.207147, 0.236408, 0.269703, 0.323029, 0.42586, 0.630394, 1.03844", \
            "0.259644, 0.293237, 0.330444, 0.387211, 0.492851, 0.699874, 1.10869" \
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
            "0.0272972, 0.0512922, 0.0884608, 0.159474, 0.304109, 0.594466, 1.17526", \
            "0.0274223, 0.0513673, 0.0884991, 0.159485, 0.304112, 0.594468, 1.17526", \
            "0.0276775, 0.0516849, 0.0886793, 0.159544, 0.304121, 0.594477, 1.17527", \
            "0.0309363, 0.0544537, 0.0902955, 0.160068, 0.304183, 0.594482, 1.17527", \
            "0.035956, 0.0593502, 0.0939147, 0.162333, 0.305216, 0.594716, 1.17527", \
            "0.043602, 0.0678602, 0.101465, 0.167106, 0.307717, 0.596168, 1.17589", \
            "0.0550614, 0.081123, 0.115298, 0.179293, 0.31732, 0.602713, 1.17879" \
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
            "0.0841856, 0.1092, 0.141554, 0.197775, 0.308452, 0.52885, 0.969093", \
            "0.0932897, 0.118164, 0.150476, 0.206728, 0.317462, 0.537906, 0.978176", \
            "0.109519, 0.134011, 0.166116, 0.222305, 0.333083, 0.553594, 0.993914", \
            "0.134167, 0.159743, 0.192188, 0.248199, 0.358832, 0.579329, 1.01967", \
            "0.169159, 0.19627, 0.229103, 0.285397, 0.396348, 0.616629, 1.0569", \
            "0.218255, 0.24841, 0.283202, 0.340256, 0.450988, 0.671806, 1.11181", \
            "0.285265, 0.319558, 0.358364, 0.4184, 0.531883, 0.754807, 1.19546" \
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
            "0.0238276, 0.0483986, 0.0862925, 0.157977, 0.303622, 0.595934, 1.18067", \
            "0.0239664, 0.0484878, 0.0863402, 0.157992, 0.303627, 0.595937, 1.18067", \
            "0.0245272, 0.0489408, 0.0866051, 0.158082, 0.303645, 0.595945, 1.18068", \
            "0.0280597, 0.0520061, 0.0884139, 0.158682, 0.303713, 0.595954, 1.18068", \
            "0.0330551, 0.0566826, 0.0917782, 0.161221, 0.305018, 0.59611, 1.18068", \
            "0.041161, 0.0658634, 0.0997286, 0.165956, 0.307706, 0.597923, 1.18134", \
            "0.0532132, 0.0803387, 0.11456, 0.178922, 0.318126, 0.604968, 1.18438" \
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
            "0.0283655, 0.0287978, 0.0295918, 0.0303131, 0.0308187, 0.0311058, 0.0311665", \
            "0.0276358, 0.02798, 0.028707, 0.029431, 0.0299739, 0.0302973, 0.0303803", \
            "0.0294502, 0.0294228, 0.0299462, 0.0306108, 0.0312048, 0.0315975, 0.0317368", \
            "0.0367528, 0.0358571, 0.0358555, 0.0361759, 0.0366432, 0.0370392, 0.037222", \
            "0.0535135, 0.0516513, 0.0508883, 0.0505669, 0.0506352, 0.0508794, 0.0510498", \
            "0.0890785, 0.0857525, 0.0839408, 0.0826013, 0.0817905, 0.0814935, 0.0814416", \
            "0.161092, 0.155749, 0.152482, 0.149632, 0.147286, 0.145768, 0.144989" \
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
            "0.0729448, 0.0740302, 0.0750905, 0.0759439, 0.0765253, 0.0768603, 0.0770394", \
            "0.0723472, 0.0732517, 0.0742688, 0.0751704, 0.0758241, 0.0762135, 0.0764243", \
            "0.0742279, 0.0745978, 0.0753562, 0.0762069, 0.0769293, 0.0774022, 0.077672", \
            "0.0809533, 0.0805408, 0.0807487, 0.0812879, 0.0819255, 0.08243, 0.0827484", \
            "0.0969811, 0.0955716, 0.0949776, 0.0948578, 0.0951113, 0.0954908, 0.0958006", \
            "0.131746, 0.129013, 0.12731, 0.126076, 0.125389, 0.125211, 0.125278", \
            "0.20292, 0.198543, 0.195394, 0.192514, 0.190134, 0.188623, 0.187882" \
          );
        }
      }
    }
  }
  cell (elmw_hv_tie_1) {
    area : 7.2576;
    cell_leakage_power : 2.03938e-05;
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
