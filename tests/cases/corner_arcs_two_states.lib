/* corner_arcs_two_states.lib    a flop and a latch in one function */
library (case_two_states) {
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
  cell (case_two_states) {
    area : 40;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    latch (IT, ITN) {
      enable : "CLK";
      data_in : "1";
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
    }
    pin (Q) {
      direction : output;
      function : "!(IQ ^ IT)";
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
