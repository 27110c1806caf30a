// ----------------------------------------------------------------------------
// elmw_hv_inv_1.v    behavioural model of the inverter
// ----------------------------------------------------------------------------

`timescale 1ns/10ps
`celldefine
module elmw_hv_inv_1 (A, Y);
  input  A;
  output Y;

  not (Y, A);

  // ---- written by elmwatch.characterise.specify from lib/elmw_hv_typ_3p30V_25C.lib, slew 0.1 ns, load 0.011 pF
  specify
    (A => Y) = (0.1002, 0.1000);
  endspecify
  // ---- end of written lines
endmodule
`endcelldefine
