# ----------------------------------------------------------------------------
# cell.toml    buffer for the drawing tests, no edge pair
# ----------------------------------------------------------------------------

name     = "elmw_hv_buf_1"
sites    = 7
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
pairs  = []
reason = "combinational: it stores no state, so no node has a redundant twin"
