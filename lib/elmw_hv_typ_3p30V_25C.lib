/* elmw_hv_typ_3p30V_25C.lib, written by elmwatch.characterise from build/extracted
   elmw_hv_settoff_1 is characterised at the rated high phase of CLK. Its constraints on D are taken
   with 0.02 pF on Q and named by the direction of the D transition that each is about.
   Delays and transitions of Q are the worse of the first capture after power-up and a normal one
   where the two differ by more than 10 %. min_pulse_width of CLK high is taken with
   max_capacitance on Q, and low with max_capacitance on every output. Q's energy is what a cycle with
   a capture draws beyond the energy of both CLK edges, which the CLK pin states over the CLK slew. */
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
  power_lut_template (energy_7) {
    variable_1 : input_transition_time;
    index_1 ( \
      "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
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
    cell_leakage_power : 6.68945;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      value : 7.3893;
      when : "!D&!CLK&!Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 7.62567;
      when : "!D&!CLK&!Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 7.51172;
      when : "!D&!CLK&Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 6.90082;
      when : "!D&!CLK&Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 6.07945;
      when : "!D&CLK&!Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 6.01527;
      when : "!D&CLK&!Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 6.23111;
      when : "!D&CLK&Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5.91289;
      when : "!D&CLK&Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 7.89166;
      when : "D&!CLK&!Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 7.2808;
      when : "D&!CLK&!Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 6.34287;
      when : "D&!CLK&Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 6.57865;
      when : "D&!CLK&Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 7.03647;
      when : "D&CLK&!Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 6.71761;
      when : "D&CLK&!Q&Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5.79035;
      when : "D&CLK&Q&!Error_SET";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 5.72648;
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
      capacitance : 0.00725692;
      rise_capacitance : 0.00725555;
      fall_capacitance : 0.0072583;
      max_transition : 1.6;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ( \
            "0.146189" \
          );
        }
        fall_power (scalar) {
          values ( \
            "0.28522" \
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
            "0.160156, 0.160156", \
            "0.473656, 0.454156" \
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
            "0.369141, 0.630141", \
            "1.07672, 1.35172" \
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
            "0.09375, 0.07775", \
            "-0.15125, -0.17125" \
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
            "-0.163086, -0.221586", \
            "-0.857269, -0.996269" \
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
            "0.171191, 0.694191", \
            "0.00921967, 0.55522" \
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
            "0.0859375, 0.601438", \
            "-0.115, 0.2845" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.00672262;
      rise_capacitance : 0.00671991;
      fall_capacitance : 0.00672533;
      max_transition : 1.6;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (energy_7) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
          );
          values ( \
            "0.161466, 0.161047, 0.161243, 0.16363, 0.17316, 0.197502, 0.253646" \
          );
        }
        fall_power (energy_7) {
          index_1 ( \
            "0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6" \
          );
          values ( \
            "0.226943, 0.225236, 0.224446, 0.226016, 0.234565, 0.260175, 0.316759" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ( \
            "1.14053" \
          );
        }
        fall_constraint (scalar) {
          values ( \
            "0.883594" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(IQ ^ TD)";
      max_capacitance : 0.176;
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
            "0.477174, 0.508455, 0.54757, 0.61003, 0.722027, 0.931709, 1.34202", \
            "0.485095, 0.516375, 0.555506, 0.617959, 0.729974, 0.939658, 1.34996", \
            "0.49961, 0.530921, 0.57006, 0.632544, 0.744544, 0.954241, 1.36452", \
            "0.53078, 0.562136, 0.601303, 0.663823, 0.775883, 0.985585, 1.39589", \
            "0.589465, 0.620852, 0.660088, 0.722686, 0.834835, 1.04456, 1.45482", \
            "0.662653, 0.694124, 0.733397, 0.796038, 0.908254, 1.11802, 1.52826", \
            "0.705896, 0.737399, 0.77671, 0.83942, 0.951708, 1.16147, 1.57171" \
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
            "0.0565816, 0.0857332, 0.126107, 0.19559, 0.332397, 0.612508, 1.1868", \
            "0.0566581, 0.0857384, 0.126175, 0.195594, 0.33241, 0.612514, 1.1868", \
            "0.0567096, 0.0857647, 0.126144, 0.19562, 0.332415, 0.61253, 1.18681", \
            "0.0566139, 0.0859867, 0.126424, 0.19575, 0.332485, 0.612571, 1.18681", \
            "0.0568481, 0.0861115, 0.126584, 0.196009, 0.332746, 0.612671, 1.18684", \
            "0.0572707, 0.0864593, 0.126959, 0.19641, 0.333017, 0.61286, 1.18687", \
            "0.0573995, 0.0867235, 0.127314, 0.196788, 0.333361, 0.613047, 1.18686" \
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
            "0.553845, 0.586242, 0.625131, 0.683743, 0.780731, 0.949562, 1.15809", \
            "0.560762, 0.593192, 0.632086, 0.690687, 0.787689, 0.956519, 1.16525", \
            "0.573202, 0.605561, 0.644454, 0.70306, 0.800058, 0.968886, 1.17793", \
            "0.598511, 0.630905, 0.669795, 0.7284, 0.825402, 0.994229, 1.20395", \
            "0.640813, 0.673197, 0.712084, 0.770698, 0.867684, 1.03652, 1.24523", \
            "0.6845, 0.71703, 0.755949, 0.814576, 0.911584, 1.08042, 1.28457", \
            "0.707634, 0.740013, 0.778897, 0.837486, 0.934436, 1.1032, 1.2963" \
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
            "0.0729672, 0.101214, 0.133905, 0.184217, 0.276224, 0.46287, 0.857539", \
            "0.0729866, 0.10125, 0.133812, 0.184177, 0.276261, 0.462879, 0.857482", \
            "0.0729661, 0.101202, 0.133889, 0.184222, 0.276217, 0.462882, 0.857468", \
            "0.0729452, 0.101247, 0.133835, 0.184235, 0.276212, 0.462873, 0.857485", \
            "0.0731399, 0.101384, 0.134048, 0.184332, 0.276367, 0.462925, 0.857488", \
            "0.0739446, 0.10242, 0.134885, 0.185332, 0.277047, 0.463172, 0.857639", \
            "0.0758878, 0.104526, 0.136981, 0.186858, 0.277994, 0.463543, 0.857654" \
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
            "0.676656, 0.672887, 0.670594, 0.66896, 0.66828, 0.6683, 0.668836", \
            "0.67731, 0.673502, 0.671202, 0.669585, 0.668899, 0.668932, 0.669461", \
            "0.679019, 0.675211, 0.672931, 0.671321, 0.670578, 0.670624, 0.671192", \
            "0.684366, 0.680594, 0.67831, 0.676664, 0.675938, 0.67598, 0.676519", \
            "0.699847, 0.696026, 0.693693, 0.692049, 0.69128, 0.691231, 0.691753", \
            "0.730089, 0.726179, 0.723806, 0.72211, 0.721212, 0.721073, 0.721559", \
            "0.766221, 0.762237, 0.759792, 0.758023, 0.757119, 0.756809, 0.757192" \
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
            "0.666799, 0.661413, 0.656575, 0.652094, 0.648292, 0.645276, 0.642946", \
            "0.666856, 0.661437, 0.656626, 0.652092, 0.648336, 0.64531, 0.642971", \
            "0.667186, 0.66176, 0.656972, 0.652448, 0.648689, 0.64566, 0.643327", \
            "0.669879, 0.664463, 0.659619, 0.655095, 0.651316, 0.648277, 0.645967", \
            "0.679014, 0.673605, 0.668649, 0.664016, 0.660194, 0.657135, 0.654795", \
            "0.698211, 0.69271, 0.687631, 0.682757, 0.678629, 0.675418, 0.673009", \
            "0.735676, 0.729957, 0.724591, 0.719318, 0.714731, 0.711167, 0.708546" \
          );
        }
      }
    }
    pin (Error_SET) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IE";
      max_capacitance : 0.113;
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
            "0.409159, 0.519053, 2.14119", \
            "0.430463, 0.540358, 2.1625", \
            "0.912896, 1.02385, 2.64361" \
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
            "0.0505275, 0.178743, 2.46441", \
            "0.0505254, 0.178784, 2.46441", \
            "0.056068, 0.179757, 2.46444" \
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
            "0.555222, 0.666407, 1.96349", \
            "0.576381, 0.687528, 1.98458", \
            "1.10345, 1.21364, 2.50963" \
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
            "0.0678877, 0.166571, 1.84919", \
            "0.067896, 0.16662, 1.84923", \
            "0.0672023, 0.166187, 1.84924" \
          );
        }
      }
    }
    pin (Error_SEU_bar) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IT";
      max_capacitance : 0.087;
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
            "0.463233, 0.600377, 2.71899", \
            "0.482551, 0.619696, 2.7383", \
            "0.614609, 0.75164, 2.87028" \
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
            "0.0498029, 0.220776, 3.21189", \
            "0.0499571, 0.220767, 3.21199", \
            "0.0504593, 0.220885, 3.21194" \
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
