# ----------------------------------------------------------------------------
# cross_check_q_load_lowered.toml    deliberate test bug: max_capacitance of Q at 0.3 times
# ----------------------------------------------------------------------------

pin        = "Q"
attributes = ["max_capacitance"]
scale      = 0.3
