# ----------------------------------------------------------------------------
# edge_active_limit.toml    diffusion exactly 0.105 um from both edges
# ----------------------------------------------------------------------------

name  = "edge_active_limit"
sites = 3

[[shape]]
type = "hvndiff"
rect = [0.105, 0.58, 1.335, 1.22]

[[shape]]
type = "hvnfet"
rect = [0.495, 0.58, 0.945, 1.22]

[[shape]]
type = "poly"
rect = [0.495, 0.40, 0.945, 4.64]

[[port]]
name      = "A"
rect      = [0.455, 1.985, 0.875, 2.215]
direction = "input"

[[port]]
name      = "Y"
rect      = [1.055, 0.60, 1.305, 4.44]
direction = "output"
