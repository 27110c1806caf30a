// ----------------------------------------------------------------------------
// elmw_hv_buf_1.v    behavioural model of the buffer
// ----------------------------------------------------------------------------

`timescale 1ns/10ps
`celldefine
module elmw_hv_buf_1 (A, X);
  input  A;
  output X;

  buf (X, A);
endmodule
`endcelldefine
