# ----------------------------------------------------------------------------
# cross_check_error_clear_doubled.toml    deliberate test bug: Error_SET fall doubled
# ----------------------------------------------------------------------------

pin    = "Error_SET"
timing = "falling_edge"
tables = ["cell_fall"]
scale  = 2.0
