# ----------------------------------------------------------------------------
# cross_check_q_rise_doubled.toml    deliberate test bug: clock to Q rising doubled
# ----------------------------------------------------------------------------

pin    = "Q"
timing = "rising_edge"
tables = ["cell_rise"]
scale  = 2.0
