# ----------------------------------------------------------------------------
# cross_check_d_capacitance_garbled.toml    deliberate test bug: rise capacitance of D garbled
# ----------------------------------------------------------------------------

pin        = "D"
attributes = ["rise_capacitance"]
text       = "0.022 1"
