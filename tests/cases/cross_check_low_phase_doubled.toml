# ----------------------------------------------------------------------------
# cross_check_low_phase_doubled.toml    deliberate test bug: least low phase doubled
# ----------------------------------------------------------------------------

pin    = "CLK"
timing = "min_pulse_width"
tables = ["fall_constraint"]
scale  = 2.0
