# ----------------------------------------------------------------------------
# cross_check_q_fall_garbled.toml    deliberate test bug: clock to Q falling garbled
# ----------------------------------------------------------------------------

pin    = "Q"
timing = "rising_edge"
tables = ["cell_fall"]
text   = "1.7, 1.75, 1.8, 1.9, 2.1, 2.5, 3.4x"
