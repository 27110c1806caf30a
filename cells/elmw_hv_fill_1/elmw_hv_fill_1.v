// ----------------------------------------------------------------------------
// elmw_hv_fill_1.v    filler, no logic
// ----------------------------------------------------------------------------

`timescale 1ns/10ps
`celldefine
module elmw_hv_fill_1 ();
endmodule
`endcelldefine
