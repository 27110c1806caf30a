# ----------------------------------------------------------------------------
# cross_check_q_load_garbled.toml    deliberate test bug: max_capacitance of Q garbled
# ----------------------------------------------------------------------------

pin        = "Q"
attributes = ["max_capacitance"]
text       = "0.0.57"
