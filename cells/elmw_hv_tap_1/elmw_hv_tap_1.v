// ----------------------------------------------------------------------------
// elmw_hv_tap_1.v    row end cap, no logic
// ----------------------------------------------------------------------------

`timescale 1ns/10ps
`celldefine
module elmw_hv_tap_1 ();
endmodule
`endcelldefine
