# ----------------------------------------------------------------------------
# cell.toml    test buffer with net1 kept 1.0 um off the edges
# ----------------------------------------------------------------------------

name     = "elmw_hv_buf_1"
sites    = 9
function = "X = A"

[[pin]]
name      = "A"
direction = "input"
use       = "signal"

[[pin]]
name      = "X"
direction = "output"
use       = "signal"

[[pin]]
name      = "VDD"
direction = "inout"
use       = "power"

[[pin]]
name      = "VSS"
direction = "inout"
use       = "ground"

[spacing]
pairs = [
    ["net1", "edge", 1.0],
]
