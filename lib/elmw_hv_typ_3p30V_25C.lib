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
      capacitance : 0.00458485;
      rise_capacitance : 0.00458355;
      fall_capacitance : 0.00458615;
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
            "0.0253145, 0.0454702, 0.0741728, 0.125729, 0.228052, 0.432186, 0.840165", \
            "0.0341414, 0.054855, 0.0833405, 0.134964, 0.237429, 0.441684, 0.849738", \
            "0.0434858, 0.0706795, 0.100207, 0.15137, 0.253608, 0.457787, 0.865823", \
            "0.0578181, 0.092908, 0.131441, 0.186055, 0.287364, 0.490863, 0.898489", \
            "0.0793169, 0.126062, 0.176042, 0.247232, 0.357683, 0.559344, 0.965377", \
            "0.111724, 0.17493, 0.241826, 0.334815, 0.478723, 0.70085, 1.10323", \
            "0.16208, 0.247694, 0.338384, 0.463374, 0.652243, 0.941712, 1.38719" \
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
            "0.0182884, 0.044719, 0.0843089, 0.1569, 0.302093, 0.592479, 1.17325", \
            "0.0246979, 0.0459871, 0.0843169, 0.156908, 0.302097, 0.592481, 1.17325", \
            "0.0343808, 0.0560102, 0.0885858, 0.156906, 0.302115, 0.592487, 1.17326", \
            "0.0486918, 0.0763848, 0.108488, 0.167721, 0.302683, 0.592495, 1.17326", \
            "0.0726814, 0.107999, 0.147852, 0.20822, 0.32591, 0.594293, 1.17326", \
            "0.111781, 0.160606, 0.211444, 0.285023, 0.407397, 0.642281, 1.17754", \
            "0.176306, 0.245531, 0.315893, 0.41105, 0.559598, 0.805499, 1.27508" \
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
            "0.0388714, 0.040692, 0.0417341, 0.0424073, 0.0428241, 0.0430551, 0.0431772", \
            "0.0397765, 0.0403118, 0.0410906, 0.0418496, 0.0424479, 0.0428307, 0.0430485", \
            "0.0435729, 0.0424621, 0.042178, 0.0422789, 0.0425601, 0.042834, 0.0430188", \
            "0.0528502, 0.0498821, 0.0477038, 0.0459924, 0.0447876, 0.0440748, 0.0436854", \
            "0.0728604, 0.0677506, 0.0631719, 0.0583724, 0.0536613, 0.0498102, 0.0470943", \
            "0.114405, 0.1071, 0.0995164, 0.0903886, 0.0797313, 0.0689964, 0.059829", \
            "0.19899, 0.189468, 0.178712, 0.164168, 0.144916, 0.122493, 0.0996732" \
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
            "-0.0147625, -0.0127452, -0.0115497, -0.0107668, -0.0102804, -0.0100092, -0.00986622", \
            "-0.0142884, -0.0133459, -0.0123366, -0.0114081, -0.0106914, -0.0102365, -0.00997911", \
            "-0.0107568, -0.011377, -0.011352, -0.0110144, -0.0105703, -0.0102059, -0.00997083", \
            "-0.00162083, -0.00413016, -0.00592773, -0.00732934, -0.00830502, -0.00890272, -0.00925562", \
            "0.0183835, 0.0139704, 0.0097739, 0.00527458, 0.000830949, -0.00287283, -0.0055885", \
            "0.0600362, 0.0537563, 0.0469379, 0.0383014, 0.0278833, 0.0172701, 0.00805143", \
            "0.144817, 0.136689, 0.127226, 0.113976, 0.0955218, 0.0732095, 0.0502085" \
          );
        }
      }
    }
  }
  cell (elmw_hv_buf_1) {
    area : 12.0960;
    cell_footprint : "buf";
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
      capacitance : 0.00405948;
      rise_capacitance : 0.00405615;
      fall_capacitance : 0.00406282;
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
            "0.0841789, 0.109194, 0.141547, 0.197769, 0.308446, 0.528844, 0.969091", \
            "0.093281, 0.118158, 0.150467, 0.206719, 0.317454, 0.537898, 0.978173", \
            "0.109527, 0.134018, 0.166123, 0.222311, 0.333091, 0.553602, 0.993926", \
            "0.13417, 0.15974, 0.192183, 0.248193, 0.358827, 0.579324, 1.01967", \
            "0.169163, 0.196274, 0.229106, 0.285401, 0.396352, 0.616633, 1.0569", \
            "0.218252, 0.248408, 0.283199, 0.340252, 0.450984, 0.671802, 1.11181", \
            "0.285255, 0.31956, 0.358363, 0.418405, 0.531887, 0.754813, 1.19546" \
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
            "0.0238291, 0.0483994, 0.0862929, 0.157977, 0.303622, 0.595934, 1.18067", \
            "0.0239536, 0.0485014, 0.0863355, 0.157987, 0.303626, 0.595936, 1.18067", \
            "0.0245171, 0.0489252, 0.0866047, 0.158084, 0.303643, 0.595943, 1.18068", \
            "0.028039, 0.0520154, 0.0884286, 0.158668, 0.303706, 0.595953, 1.18068", \
            "0.033047, 0.0566789, 0.0917763, 0.161221, 0.305018, 0.59611, 1.18068", \
            "0.0411044, 0.0658707, 0.0997393, 0.165954, 0.307706, 0.597923, 1.18134", \
            "0.0532209, 0.0804166, 0.114514, 0.178931, 0.318133, 0.604971, 1.18438" \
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
            "0.0283655, 0.0287978, 0.0295917, 0.0303131, 0.0308187, 0.0311058, 0.0312576", \
            "0.0276358, 0.02798, 0.028707, 0.029431, 0.0299739, 0.0302973, 0.0304689", \
            "0.0294502, 0.0294228, 0.0299462, 0.0306108, 0.0312048, 0.0315975, 0.0318219", \
            "0.0367527, 0.0358571, 0.0358555, 0.0361759, 0.0366432, 0.0370392, 0.0372966", \
            "0.0535134, 0.0516513, 0.0508883, 0.0505669, 0.0506352, 0.0508794, 0.0511104", \
            "0.0890785, 0.0857525, 0.0839408, 0.0826013, 0.0817905, 0.0814935, 0.081477", \
            "0.161092, 0.155749, 0.152482, 0.149632, 0.147286, 0.145768, 0.145002" \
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
            "0.0729462, 0.0740319, 0.0750921, 0.0759452, 0.0765267, 0.0768619, 0.0770401", \
            "0.0723376, 0.0732438, 0.0742612, 0.0751634, 0.0758168, 0.0762062, 0.0764161", \
            "0.0742546, 0.0746226, 0.0753802, 0.076231, 0.0769533, 0.0774266, 0.0776952", \
            "0.0809635, 0.0805494, 0.0807563, 0.0812958, 0.0819334, 0.0824383, 0.0827547", \
            "0.096985, 0.0955752, 0.0949816, 0.0948615, 0.0951146, 0.0954941, 0.0958023", \
            "0.131747, 0.129013, 0.12731, 0.126075, 0.125389, 0.125211, 0.125276", \
            "0.202923, 0.198547, 0.195399, 0.192519, 0.190139, 0.188627, 0.187885" \
          );
        }
      }
    }
  }
  cell (elmw_hv_tie_1) {
    area : 7.2576;
    cell_footprint : "tie";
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
  cell (elmw_hv_settoff_1) {
    area : 191.1168;
    cell_footprint : "settoff";
    dont_use : true;
    cell_leakage_power : 5.42651;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      value : 4.98213;
      when : "!D&!CLK&!Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5.254;
      when : "!D&!CLK&!Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5.96312;
      when : "!D&!CLK&Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5.46499;
      when : "!D&!CLK&Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4.65446;
      when : "!D&CLK&!Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4.94566;
      when : "!D&CLK&!Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5.6874;
      when : "!D&CLK&Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5.25611;
      when : "!D&CLK&Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 6.29522;
      when : "D&!CLK&!Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5.7972;
      when : "D&!CLK&!Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5.69517;
      when : "D&!CLK&Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5.96708;
      when : "D&!CLK&Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5.60683;
      when : "D&CLK&!Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5.17556;
      when : "D&CLK&!Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 4.89412;
      when : "D&CLK&Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5.1851;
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
      capacitance : 0.0210307;
      rise_capacitance : 0.022341;
      fall_capacitance : 0.0197203;
      max_transition : 1.6;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ( \
            "-0.00676823" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.175515" \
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
            "0.0202637, -0.0937363", \
            "0.626764, 0.815264" \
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
            "-0.020752, -0.178252", \
            "0.353248, 0.402748" \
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
            "0.0356445, 0.186145", \
            "-0.305855, -0.404355" \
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
            "0.0766602, 0.19416", \
            "-0.600872, -0.801972" \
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
            "0.0305664, 0.463066", \
            "-0.115, 0.213" \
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
            "0.208984, 0.654484", \
            "-0.0951425, 0.304357" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00339958;
      rise_capacitance : 0.00339961;
      fall_capacitance : 0.00339955;
      max_transition : 1.6;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ( \
            "0.19513" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.217294" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ( \
            "1.8438" \
          );
        }
        fall_constraint (scalar) {
          values ( \
            "0.580383" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(IQ ^ TD)";
      max_capacitance : 0.102;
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
            "0.666741, 0.706116, 0.762917, 0.861424, 1.04545, 1.39454, 2.06298", \
            "0.673643, 0.713027, 0.769801, 0.868312, 1.05236, 1.40146, 2.06995", \
            "0.68604, 0.725419, 0.782225, 0.880716, 1.06476, 1.41385, 2.08241", \
            "0.712538, 0.751944, 0.808707, 0.907145, 1.09117, 1.44028, 2.10902", \
            "0.766184, 0.805537, 0.86224, 0.960605, 1.14451, 1.49362, 2.16264", \
            "0.8461, 0.885384, 0.941974, 1.04013, 1.22381, 1.57286, 2.24224", \
            "0.938182, 0.977382, 1.03383, 1.13175, 1.31513, 1.66396, 2.33356" \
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
            "0.27961, 0.328796, 0.404718, 0.544893, 0.823844, 1.4039, 2.60836", \
            "0.27961, 0.328797, 0.404654, 0.544924, 0.823861, 1.40392, 2.60836", \
            "0.279612, 0.328805, 0.404713, 0.544886, 0.823844, 1.40392, 2.60836", \
            "0.27961, 0.328809, 0.404662, 0.544846, 0.823847, 1.40393, 2.60838", \
            "0.279626, 0.328817, 0.404694, 0.544964, 0.823824, 1.40392, 2.60837", \
            "0.279635, 0.328869, 0.404812, 0.544938, 0.823842, 1.40394, 2.60835", \
            "0.279906, 0.329157, 0.405166, 0.545079, 0.823896, 1.40395, 2.60835" \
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
            "1.10379, 1.13126, 1.16673, 1.22782, 1.35312, 1.62161, 2.17971", \
            "1.1107, 1.13818, 1.17364, 1.23474, 1.36003, 1.62853, 2.18662", \
            "1.12317, 1.15059, 1.18608, 1.24716, 1.37244, 1.64092, 2.19903", \
            "1.14967, 1.17709, 1.21254, 1.27365, 1.39894, 1.66743, 2.22554", \
            "1.20485, 1.23227, 1.26775, 1.32884, 1.45413, 1.72263, 2.28074", \
            "1.30131, 1.32872, 1.36418, 1.42526, 1.55064, 1.81912, 2.37717", \
            "1.43095, 1.45837, 1.49385, 1.55498, 1.68026, 1.94874, 2.50682" \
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
            "0.104351, 0.140689, 0.193189, 0.293122, 0.504488, 0.947716, 1.84407", \
            "0.104374, 0.140883, 0.193156, 0.293121, 0.504435, 0.947724, 1.84408", \
            "0.104592, 0.140722, 0.193088, 0.293125, 0.504436, 0.947715, 1.84408", \
            "0.104571, 0.140772, 0.193131, 0.293116, 0.504437, 0.947715, 1.84408", \
            "0.104588, 0.140715, 0.193072, 0.293095, 0.504437, 0.947686, 1.84408", \
            "0.10457, 0.140646, 0.193078, 0.293105, 0.504446, 0.947695, 1.84408", \
            "0.104534, 0.140705, 0.193062, 0.293055, 0.504432, 0.947706, 1.84408" \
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
            "0.830075, 0.840764, 0.8547, 0.875939, 0.90979, 0.955043, 1.0083", \
            "0.830032, 0.840645, 0.854512, 0.875665, 0.909513, 0.954743, 1.00807", \
            "0.830676, 0.841173, 0.854911, 0.875952, 0.909698, 0.954987, 1.00839", \
            "0.833623, 0.843939, 0.857436, 0.878226, 0.911813, 0.957129, 1.01075", \
            "0.844315, 0.854188, 0.867217, 0.887446, 0.92068, 0.966273, 1.02034", \
            "0.871164, 0.880176, 0.892109, 0.911028, 0.94317, 0.990822, 1.04659", \
            "0.930102, 0.937876, 0.948255, 0.965092, 0.994914, 1.04564, 1.10605" \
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
            "0.942751, 0.957053, 0.973879, 0.99694, 1.03063, 1.08091, 1.1609", \
            "0.942477, 0.956762, 0.973599, 0.996649, 1.03033, 1.08058, 1.16053", \
            "0.94281, 0.957089, 0.973893, 0.996933, 1.03057, 1.08078, 1.16065", \
            "0.945169, 0.959386, 0.976206, 0.999273, 1.03288, 1.08298, 1.16267", \
            "0.956244, 0.97048, 0.987353, 1.01051, 1.04411, 1.094, 1.17329", \
            "0.988637, 1.00293, 1.01997, 1.04341, 1.07718, 1.12687, 1.20568", \
            "1.05984, 1.07426, 1.09158, 1.11552, 1.14984, 1.19971, 1.27814" \
          );
        }
      }
    }
    pin (Error_SET) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IE";
      max_capacitance : 0.103;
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
            "0.507896, 0.621812, 2.32422", \
            "0.532672, 0.646622, 2.34904", \
            "0.961962, 1.07317, 2.77538" \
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
            "0.161228, 0.298583, 2.61231", \
            "0.161234, 0.298588, 2.61231", \
            "0.164343, 0.299756, 2.61233" \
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
            "0.812887, 0.983973, 3.20842", \
            "0.837647, 1.00881, 3.23319", \
            "1.31282, 1.48387, 3.70652" \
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
            "0.242568, 0.37745, 2.35322", \
            "0.242564, 0.377462, 2.35322", \
            "0.244466, 0.378742, 2.3532" \
          );
        }
      }
    }
    pin (Error_SEU_bar) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IT";
      max_capacitance : 0.131;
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
            "1.06671, 1.15517, 2.47009", \
            "1.08605, 1.17445, 2.48939", \
            "1.39384, 1.48222, 2.79703" \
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
            "0.15435, 0.254236, 2.09182", \
            "0.15439, 0.254236, 2.09182", \
            "0.154406, 0.254249, 2.0918" \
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
