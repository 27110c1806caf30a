# ----------------------------------------------------------------------------
# cross_check_error_load_garbled.toml    deliberate test bug: Error_SET load limit garbled
# ----------------------------------------------------------------------------

pin        = "Error_SET"
attributes = ["max_capacitance"]
text       = "0.11x3"
