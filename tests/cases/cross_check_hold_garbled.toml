# ----------------------------------------------------------------------------
# cross_check_hold_garbled.toml    deliberate test bug: hold of D rising garbled
# ----------------------------------------------------------------------------

pin    = "D"
timing = "hold_rising"
tables = ["rise_constraint"]
text   = "0.0356, 0.18 6"
