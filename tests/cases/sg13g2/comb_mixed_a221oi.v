// comb_mixed_a221oi: written by tools/gen_nets.tcl from its own description (seed 1)
module comb_mixed_a221oi (A1, A2, B1, B2, C1, u1_Y, u2_Y, u3_Y, u4_Y);
  input A1;
  input A2;
  input B1;
  input B2;
  input C1;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  output u4_Y;
  wire comb_mixed_a221oi;

  sg13g2_a221oi_1 u0 (.A1(A1), .A2(A2), .B1(B1), .B2(B2), .C1(C1), .Y(comb_mixed_a221oi));
  sg13g2_inv_1 u1 (.A(comb_mixed_a221oi), .Y(u1_Y));
  sg13g2_nand2_1 u2 (.A(comb_mixed_a221oi), .B(1'b1), .Y(u2_Y));
  sg13g2_inv_1 u3 (.A(comb_mixed_a221oi), .Y(u3_Y));
  sg13g2_nand2_1 u4 (.A(comb_mixed_a221oi), .B(1'b1), .Y(u4_Y));
endmodule
