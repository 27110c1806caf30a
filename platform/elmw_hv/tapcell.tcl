# ----------------------------------------------------------------------------
# tapcell.tcl    end caps at both ends of every row
# ----------------------------------------------------------------------------

# Every cell ties its own wells, so rows carry no tap columns.
place_endcaps -left_edge elmw_hv_tap_1 -right_edge elmw_hv_tap_1
