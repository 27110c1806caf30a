# ----------------------------------------------------------------------------
# cross_check_q_fall_energy_doubled.toml    deliberate test bug: Q fall energy doubled
# ----------------------------------------------------------------------------

pin    = "Q"
power  = true
tables = ["fall_power"]
scale  = 2.0
