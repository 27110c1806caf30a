# ----------------------------------------------------------------------------
# cross_check_error_clear_garbled.toml    deliberate test bug: Error_SET fall garbled
# ----------------------------------------------------------------------------

pin    = "Error_SET"
timing = "falling_edge"
tables = ["cell_fall"]
text   = "0.7, 0.8, 1.x"
