// ----------------------------------------------------------------------------
// elmw_hv_tie_1.v    behavioural model of the tie cell
// ----------------------------------------------------------------------------

`timescale 1ns/10ps
`celldefine
module elmw_hv_tie_1 (HI, LO);
  output HI;
  output LO;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
`endcelldefine
