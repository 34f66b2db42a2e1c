// line_long_ebufn: written by tools/gen_nets.tcl from its own description (seed 1)
module line_long_ebufn (A, TE_B, u1_Y);
  input A;
  input TE_B;
  output u1_Y;
  wire line_long_ebufn;

  sky130_fd_sc_hd__ebufn_4 u0 (.A(A), .TE_B(TE_B), .Z(line_long_ebufn));
  sky130_fd_sc_hd__inv_1 u1 (.A(line_long_ebufn), .Y(u1_Y));
endmodule
