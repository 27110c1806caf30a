// ----------------------------------------------------------------------------
// elmw_rows.v    first routed block of the row cells
// ----------------------------------------------------------------------------

module elmw_rows (clk, a, d, clk_out, y, q, error_set, error_seu_bar, hi, lo);
  input        clk;
  input  [3:0] a;
  input        d;
  output       clk_out;
  output [3:0] y;
  output       q;
  output       error_set;
  output       error_seu_bar;
  output       hi;
  output       lo;

  // CTS names its buffers after the clock net, and OpenROAD's SPEF reader finds no instance
  // whose name keeps the brackets of a bus bit, so the clock taps are scalar nets.
  wire       clk_tap0, clk_tap1, clk_tap2, clk_tap3;
  wire [3:0] a_n;
  wire [3:0] a_b;
  wire [3:0] a_bb;

  // ---- clock spine

  elmw_hv_buf_1 u_clk0 (.A(clk),      .X(clk_tap0));
  elmw_hv_buf_1 u_clk1 (.A(clk_tap0), .X(clk_tap1));
  elmw_hv_buf_1 u_clk2 (.A(clk_tap1), .X(clk_tap2));
  elmw_hv_buf_1 u_clk3 (.A(clk_tap2), .X(clk_tap3));
  elmw_hv_inv_1 u_clk4 (.A(clk_tap3), .Y(clk_out));

  // ---- four data lanes

  elmw_hv_inv_1 u_in0  (.A(a[0]),    .Y(a_n[0]));
  elmw_hv_buf_1 u_mid0 (.A(a_n[0]),  .X(a_b[0]));
  elmw_hv_buf_1 u_bf0  (.A(a_b[0]),  .X(a_bb[0]));
  elmw_hv_inv_1 u_out0 (.A(a_bb[0]), .Y(y[0]));

  elmw_hv_inv_1 u_in1  (.A(a[1]),    .Y(a_n[1]));
  elmw_hv_buf_1 u_mid1 (.A(a_n[1]),  .X(a_b[1]));
  elmw_hv_buf_1 u_bf1  (.A(a_b[1]),  .X(a_bb[1]));
  elmw_hv_inv_1 u_out1 (.A(a_bb[1]), .Y(y[1]));

  elmw_hv_inv_1 u_in2  (.A(a[2]),    .Y(a_n[2]));
  elmw_hv_buf_1 u_mid2 (.A(a_n[2]),  .X(a_b[2]));
  elmw_hv_buf_1 u_bf2  (.A(a_b[2]),  .X(a_bb[2]));
  elmw_hv_inv_1 u_out2 (.A(a_bb[2]), .Y(y[2]));

  elmw_hv_inv_1 u_in3  (.A(a[3]),    .Y(a_n[3]));
  elmw_hv_buf_1 u_mid3 (.A(a_n[3]),  .X(a_b[3]));
  elmw_hv_buf_1 u_bf3  (.A(a_b[3]),  .X(a_bb[3]));
  elmw_hv_inv_1 u_out3 (.A(a_bb[3]), .Y(y[3]));

  // ---- SETTOFF flop

  elmw_hv_settoff_1 u_flop (.D(d), .CLK(clk_tap1), .Q(q), .Error_SET(error_set), .Error_SEU_bar(error_seu_bar));

  // ---- constants

  elmw_hv_tie_1 u_tie (.HI(hi), .LO(lo));
endmodule
