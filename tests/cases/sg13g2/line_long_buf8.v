// line_long_buf8: written by tools/gen_nets.tcl from its own description (seed 1)
module line_long_buf8 (A, u1_Y);
  input A;
  output u1_Y;
  wire line_long_buf8;

  sg13g2_buf_8 u0 (.A(A), .X(line_long_buf8));
  sg13g2_inv_1 u1 (.A(line_long_buf8), .Y(u1_Y));
endmodule
