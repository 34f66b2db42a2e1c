// comb_ebufn: written by tools/gen_nets.tcl from its own description (seed 1)
module comb_ebufn (A, TE_B, u1_Y, u2_Y, u3_Y, u4_Y);
  input A;
  input TE_B;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  output u4_Y;
  wire comb_ebufn;

  sky130_fd_sc_hd__ebufn_4 u0 (.A(A), .TE_B(TE_B), .Z(comb_ebufn));
  sky130_fd_sc_hd__inv_1 u1 (.A(comb_ebufn), .Y(u1_Y));
  sky130_fd_sc_hd__inv_1 u2 (.A(comb_ebufn), .Y(u2_Y));
  sky130_fd_sc_hd__inv_1 u3 (.A(comb_ebufn), .Y(u3_Y));
  sky130_fd_sc_hd__inv_1 u4 (.A(comb_ebufn), .Y(u4_Y));
endmodule
