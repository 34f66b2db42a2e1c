// comb_buf8: written by tools/gen_nets.tcl from its own description (seed 1)
module comb_buf8 (A, u1_Y, u2_Y, u3_Y, u4_Y);
  input A;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  output u4_Y;
  wire comb_buf8;

  sg13g2_buf_8 u0 (.A(A), .X(comb_buf8));
  sg13g2_inv_1 u1 (.A(comb_buf8), .Y(u1_Y));
  sg13g2_inv_1 u2 (.A(comb_buf8), .Y(u2_Y));
  sg13g2_inv_1 u3 (.A(comb_buf8), .Y(u3_Y));
  sg13g2_inv_1 u4 (.A(comb_buf8), .Y(u4_Y));
endmodule
