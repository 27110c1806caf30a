# ----------------------------------------------------------------------------
# cross_check_d_capacitance_doubled.toml    deliberate test bug: capacitance of D doubled
# ----------------------------------------------------------------------------

pin        = "D"
attributes = ["capacitance", "rise_capacitance", "fall_capacitance"]
scale      = 2.0
