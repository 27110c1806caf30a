/* corner_arcs_b.lib    the other corner, B to Y positive_unate */
library (case_corner_b) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 3.0;
  cell (case_nand2) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.2");
        }
        rise_transition (scalar) {
          values ("0.1");
        }
        cell_fall (scalar) {
          values ("0.15");
        }
        fall_transition (scalar) {
          values ("0.08");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.2");
        }
        rise_transition (scalar) {
          values ("0.1");
        }
        cell_fall (scalar) {
          values ("0.15");
        }
        fall_transition (scalar) {
          values ("0.08");
        }
      }
    }
  }
  cell (case_dff) {
    area : 30;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.05");
        }
        fall_constraint (scalar) {
          values ("0.06");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.05");
        }
        fall_constraint (scalar) {
          values ("0.06");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (scalar) {
          values ("0.2");
        }
        rise_transition (scalar) {
          values ("0.1");
        }
        cell_fall (scalar) {
          values ("0.15");
        }
        fall_transition (scalar) {
          values ("0.08");
        }
      }
    }
  }
}
