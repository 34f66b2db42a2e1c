// line_long_a221oi: written by tools/gen_nets.tcl from its own description (seed 1)
module line_long_a221oi (A1, A2, B1, B2, C1, u1_Y);
  input A1;
  input A2;
  input B1;
  input B2;
  input C1;
  output u1_Y;
  wire line_long_a221oi;

  sg13g2_a221oi_1 u0 (.A1(A1), .A2(A2), .B1(B1), .B2(B2), .C1(C1), .Y(line_long_a221oi));
  sg13g2_inv_1 u1 (.A(line_long_a221oi), .Y(u1_Y));
endmodule
