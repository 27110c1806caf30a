/* ----------------------------------------------------------------------------
   hold_directions.lib    a made-up flop with unequal constraints by D direction
   ---------------------------------------------------------------------------- */

library (hold_directions) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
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
  cell (probe_ff) {
    area : 10;
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.3");
        }
        fall_constraint (scalar) {
          values ("0.2");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("0.5");
        }
        fall_constraint (scalar) {
          values ("0.1");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (scalar) {
          values ("0.2");
        }
        cell_fall (scalar) {
          values ("0.2");
        }
        rise_transition (scalar) {
          values ("0.1");
        }
        fall_transition (scalar) {
          values ("0.1");
        }
      }
    }
  }
}
