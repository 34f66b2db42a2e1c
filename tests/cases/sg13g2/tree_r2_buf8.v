// tree_r2_buf8: written by tools/gen_nets.tcl from its own description (seed 1)
module tree_r2_buf8 (A, u1_Y, u2_Y, u3_Y, u4_Y, u5_Y);
  input A;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  output u4_Y;
  output u5_Y;
  wire tree_r2_buf8;

  sg13g2_buf_8 u0 (.A(A), .X(tree_r2_buf8));
  sg13g2_inv_1 u1 (.A(tree_r2_buf8), .Y(u1_Y));
  sg13g2_inv_1 u2 (.A(tree_r2_buf8), .Y(u2_Y));
  sg13g2_inv_1 u3 (.A(tree_r2_buf8), .Y(u3_Y));
  sg13g2_inv_1 u4 (.A(tree_r2_buf8), .Y(u4_Y));
  sg13g2_inv_1 u5 (.A(tree_r2_buf8), .Y(u5_Y));
endmodule
