# ----------------------------------------------------------------------------
# cross_check_hold_falling_edge.toml    deliberate test bug: hold of D timed from the falling clock edge
# ----------------------------------------------------------------------------

pin    = "D"
timing = "hold_rising"
tables = ["rise_constraint", "fall_constraint"]
add    = -3.0
