// tree_r1_a221oi: written by tools/gen_nets.tcl from its own description (seed 1)
module tree_r1_a221oi (A1, A2, B1, B2, C1, u1_Y, u2_Y);
  input A1;
  input A2;
  input B1;
  input B2;
  input C1;
  output u1_Y;
  output u2_Y;
  wire tree_r1_a221oi;

  sg13g2_a221oi_1 u0 (.A1(A1), .A2(A2), .B1(B1), .B2(B2), .C1(C1), .Y(tree_r1_a221oi));
  sg13g2_inv_1 u1 (.A(tree_r1_a221oi), .Y(u1_Y));
  sg13g2_inv_1 u2 (.A(tree_r1_a221oi), .Y(u2_Y));
endmodule
