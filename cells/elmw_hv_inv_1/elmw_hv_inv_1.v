// ----------------------------------------------------------------------------
// elmw_hv_inv_1.v    behavioural model of the inverter
// ----------------------------------------------------------------------------

`timescale 1ns/10ps
`celldefine
module elmw_hv_inv_1 (A, Y);
  input  A;
  output Y;

  not (Y, A);
endmodule
`endcelldefine
