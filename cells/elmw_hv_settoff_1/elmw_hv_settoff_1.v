// ----------------------------------------------------------------------------
// elmw_hv_settoff_1.v    behavioural model of the SETTOFF flop
// ----------------------------------------------------------------------------

`timescale 1ns/10ps
`celldefine
module elmw_hv_settoff_1 (D, CLK, Q, Error_SET, Error_SEU_bar);
  input  D;
  input  CLK;
  output Q;
  output Error_SET;
  output Error_SEU_bar;

  reg N;
  reg td;
  reg error;

  // The dynamic node is discharged at power-up. N and the error flop stay x until the
  // first rising and falling edges, as in a plain flop.
  initial td = 1'b0;

  // ---- main flop
  always @(posedge CLK)
    N <= D;

  // ---- TD part
  always @(CLK)
    if (CLK)
      td <= 1'b1;

  // Only a move of N while the clock is low discharges the node. A capture moves N after
  // the rising edge, while the node is held precharged.
  always @(N)
    if (!CLK)
      td <= 1'b0;

  xnor (Q, td, N);
  buf (Error_SEU_bar, td);

  // ---- TRD part
  // The detection XOR compares D with the corrected output, so a TD discharged in the
  // high phase raises Error_SET.
  always @(negedge CLK)
    error <= D ^ Q;

  buf (Error_SET, error);

  // ---- written by elmwatch.characterise.specify from lib/elmw_hv_typ_3p30V_25C.lib, slew 0.1 ns, load 0.011 pF
  specify
    (posedge CLK => (Q +: D)) = (0.5701, 0.6445);
    (negedge CLK => (Error_SET +: D)) = (0.5404, 0.6875);
    (posedge CLK => (Error_SEU_bar +: 1'b1)) = (0.6197);
    $setup(D, posedge CLK, 0.3691);
    $hold(posedge CLK, D, 0.0938);
    $hold(negedge CLK, D, 0.1712);
    $width(posedge CLK, 1.1405);
    $width(negedge CLK, 0.8836);
  endspecify
  // ---- end of written lines
endmodule
`endcelldefine
