// tree_r1_buf8: written by tools/gen_nets.tcl from its own description (seed 1)
module tree_r1_buf8 (A, u1_Y, u2_Y);
  input A;
  output u1_Y;
  output u2_Y;
  wire tree_r1_buf8;

  sg13g2_buf_8 u0 (.A(A), .X(tree_r1_buf8));
  sg13g2_inv_1 u1 (.A(tree_r1_buf8), .Y(u1_Y));
  sg13g2_inv_1 u2 (.A(tree_r1_buf8), .Y(u2_Y));
endmodule
