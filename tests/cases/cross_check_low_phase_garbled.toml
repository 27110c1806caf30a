# ----------------------------------------------------------------------------
# cross_check_low_phase_garbled.toml    deliberate test bug: least low phase garbled
# ----------------------------------------------------------------------------

pin    = "CLK"
timing = "min_pulse_width"
tables = ["fall_constraint"]
text   = "0.6x5"
