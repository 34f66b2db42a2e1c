// coupled_buf8: written by tools/gen_nets.tcl from its own description (seed 1)
module coupled_buf8 (a0_A, b0_A, a1_Y, a2_Y, b1_Y);
  input a0_A;
  input b0_A;
  output a1_Y;
  output a2_Y;
  output b1_Y;
  wire coupled_a_buf8;
  wire coupled_b_buf8;

  sg13g2_buf_8 a0 (.A(a0_A), .X(coupled_a_buf8));
  sg13g2_inv_1 a1 (.A(coupled_a_buf8), .Y(a1_Y));
  sg13g2_inv_1 a2 (.A(coupled_a_buf8), .Y(a2_Y));
  sg13g2_buf_8 b0 (.A(b0_A), .X(coupled_b_buf8));
  sg13g2_inv_1 b1 (.A(coupled_b_buf8), .Y(b1_Y));
endmodule
