// fork_buf8: written by tools/gen_nets.tcl from its own description (seed 1)
module fork_buf8 (A, u1_Y, u2_Y);
  input A;
  output u1_Y;
  output u2_Y;
  wire fork_buf8;

  sg13g2_buf_8 u0 (.A(A), .X(fork_buf8));
  sg13g2_inv_1 u1 (.A(fork_buf8), .Y(u1_Y));
  sg13g2_inv_1 u2 (.A(fork_buf8), .Y(u2_Y));
endmodule
