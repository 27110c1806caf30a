// ----------------------------------------------------------------------------
// two_cells.v    an inverter driving a buffer
// ----------------------------------------------------------------------------

module two_cells (a, y);
  input  a;
  output y;

  wire a_n;

  elmw_hv_inv_1 u_inv (.A(a),   .Y(a_n));
  elmw_hv_buf_1 u_buf (.A(a_n), .X(y));
endmodule
