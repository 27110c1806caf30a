/* corner_arcs_roles.lib, hand-written case: one arc of each timing_type that the arc reading knows */
library (case_roles) {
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
  nom_temperature : 25;
  nom_voltage : 3.3;
  cell (case_roles) {
    area : 50;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RN";
    }
    latch (IL, ILN) {
      enable : "G";
      data_in : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (scalar) {
          values ("0.1");
        }
        fall_constraint (scalar) {
          values ("0.1");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : minimum_period;
        rise_constraint (scalar) {
          values ("0.1");
        }
        fall_constraint (scalar) {
          values ("0.1");
        }
      }
    }
    pin (G) {
      direction : input;
      capacitance : 0.002;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.002;
    }
    pin (RN) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (scalar) {
          values ("0.1");
        }
        fall_constraint (scalar) {
          values ("0.1");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (scalar) {
          values ("0.1");
        }
        fall_constraint (scalar) {
          values ("0.1");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.1");
        }
        fall_constraint (scalar) {
          values ("0.1");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.1");
        }
        fall_constraint (scalar) {
          values ("0.1");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("0.1");
        }
        fall_constraint (scalar) {
          values ("0.1");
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
          values ("0.2");
        }
        fall_transition (scalar) {
          values ("0.1");
        }
      }
      timing () {
        related_pin : "RN";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (scalar) {
          values ("0.2");
        }
        fall_transition (scalar) {
          values ("0.1");
        }
      }
    }
    pin (L) {
      direction : output;
      function : "IL";
      timing () {
        related_pin : "G";
        timing_type : rising_edge;
        cell_rise (scalar) {
          values ("0.2");
        }
        rise_transition (scalar) {
          values ("0.1");
        }
        cell_fall (scalar) {
          values ("0.2");
        }
        fall_transition (scalar) {
          values ("0.1");
        }
      }
      timing () {
        related_pin : "D";
        timing_type : rising_edge;
        cell_rise (scalar) {
          values ("0.2");
        }
        rise_transition (scalar) {
          values ("0.1");
        }
        cell_fall (scalar) {
          values ("0.2");
        }
        fall_transition (scalar) {
          values ("0.1");
        }
      }
    }
    pin (Z) {
      direction : output;
      function : "D";
      three_state : "EN";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (scalar) {
          values ("0.2");
        }
        rise_transition (scalar) {
          values ("0.1");
        }
      }
      timing () {
        related_pin : "EN";
        timing_type : three_state_enable;
        cell_rise (scalar) {
          values ("0.2");
        }
        rise_transition (scalar) {
          values ("0.1");
        }
        cell_fall (scalar) {
          values ("0.2");
        }
        fall_transition (scalar) {
          values ("0.1");
        }
      }
      timing () {
        related_pin : "EN";
        timing_type : three_state_disable;
        cell_rise (scalar) {
          values ("0.2");
        }
        rise_transition (scalar) {
          values ("0.1");
        }
        cell_fall (scalar) {
          values ("0.2");
        }
        fall_transition (scalar) {
          values ("0.1");
        }
      }
    }
  }
}
