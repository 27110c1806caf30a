# ----------------------------------------------------------------------------
# garbled.toml    a cell description with its rectangle cut short
# ----------------------------------------------------------------------------

name  = "garbled"
sites = 3

[[shape]]
type = "hvndiff"
rect = [0.155, 0.58, 1.285]
