# ----------------------------------------------------------------------------
# pin_limit.toml    pin A of exactly 0.09 um2
# ----------------------------------------------------------------------------

name  = "pin_limit"
sites = 3

[[shape]]
type = "hvndiff"
rect = [0.155, 0.58, 1.285, 1.22]

[[shape]]
type = "hvnfet"
rect = [0.495, 0.58, 0.945, 1.22]

[[shape]]
type = "poly"
rect = [0.495, 0.40, 0.945, 4.64]

[[port]]
name      = "A"
rect      = [0.570, 1.950, 0.870, 2.250]
direction = "input"

[[port]]
name      = "Y"
rect      = [1.055, 0.60, 1.305, 4.44]
direction = "output"
