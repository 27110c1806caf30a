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

  // ---- written by elmwatch.characterise.specify from lib/elmw_hv_typ_3p30V_25C.lib, slew 0.1 ns, load 0.011 pF
  specify
  endspecify
  // ---- end of written lines
endmodule
`endcelldefine
