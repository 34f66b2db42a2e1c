// inline_ebufn: written by tools/gen_nets.tcl from its own description (seed 1)
module inline_ebufn (A, TE_B, u1_Y, u2_Y);
  input A;
  input TE_B;
  output u1_Y;
  output u2_Y;
  wire inline_ebufn;

  sky130_fd_sc_hd__ebufn_4 u0 (.A(A), .TE_B(TE_B), .Z(inline_ebufn));
  sky130_fd_sc_hd__inv_1 u1 (.A(inline_ebufn), .Y(u1_Y));
  sky130_fd_sc_hd__inv_1 u2 (.A(inline_ebufn), .Y(u2_Y));
endmodule
