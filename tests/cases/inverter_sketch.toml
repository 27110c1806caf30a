# ----------------------------------------------------------------------------
# inverter_sketch.toml    a legal three-site cell for the writer tests
# ----------------------------------------------------------------------------

name  = "sketch_inv"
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
rect      = [0.455, 1.985, 0.875, 2.215]
direction = "input"

[[port]]
name      = "Y"
rect      = [1.055, 0.60, 1.305, 4.44]
direction = "output"
