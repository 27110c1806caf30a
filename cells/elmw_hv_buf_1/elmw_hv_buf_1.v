// ----------------------------------------------------------------------------
// elmw_hv_buf_1.v    behavioural model of the buffer
// ----------------------------------------------------------------------------

`timescale 1ns/10ps
`celldefine
module elmw_hv_buf_1 (A, X);
  input  A;
  output X;

  buf (X, A);

  // ---- written by elmwatch.characterise.specify from lib/elmw_hv_typ_3p30V_25C.lib, slew 0.1 ns, load 0.011 pF
  specify
    (A => X) = (0.1659, 0.1661);
  endspecify
  // ---- end of written lines
endmodule
`endcelldefine
