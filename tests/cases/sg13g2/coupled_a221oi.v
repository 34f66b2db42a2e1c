// coupled_a221oi: written by tools/gen_nets.tcl from its own description (seed 1)
module coupled_a221oi (a0_A1, a0_A2, a0_B1, a0_B2, a0_C1, b0_A1, b0_A2, b0_B1, b0_B2, b0_C1, a1_Y, a2_Y, b1_Y);
  input a0_A1;
  input a0_A2;
  input a0_B1;
  input a0_B2;
  input a0_C1;
  input b0_A1;
  input b0_A2;
  input b0_B1;
  input b0_B2;
  input b0_C1;
  output a1_Y;
  output a2_Y;
  output b1_Y;
  wire coupled_a_a221oi;
  wire coupled_b_a221oi;

  sg13g2_a221oi_1 a0 (.A1(a0_A1), .A2(a0_A2), .B1(a0_B1), .B2(a0_B2), .C1(a0_C1), .Y(coupled_a_a221oi));
  sg13g2_inv_1 a1 (.A(coupled_a_a221oi), .Y(a1_Y));
  sg13g2_inv_1 a2 (.A(coupled_a_a221oi), .Y(a2_Y));
  sg13g2_a221oi_1 b0 (.A1(b0_A1), .A2(b0_A2), .B1(b0_B1), .B2(b0_B2), .C1(b0_C1), .Y(coupled_b_a221oi));
  sg13g2_inv_1 b1 (.A(coupled_b_a221oi), .Y(b1_Y));
endmodule
