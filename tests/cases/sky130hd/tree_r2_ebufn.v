// tree_r2_ebufn: written by tools/gen_nets.tcl from its own description (seed 1)
module tree_r2_ebufn (A, TE_B, u1_Y, u2_Y, u3_Y, u4_Y, u5_Y);
  input A;
  input TE_B;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  output u4_Y;
  output u5_Y;
  wire tree_r2_ebufn;

  sky130_fd_sc_hd__ebufn_4 u0 (.A(A), .TE_B(TE_B), .Z(tree_r2_ebufn));
  sky130_fd_sc_hd__inv_1 u1 (.A(tree_r2_ebufn), .Y(u1_Y));
  sky130_fd_sc_hd__inv_1 u2 (.A(tree_r2_ebufn), .Y(u2_Y));
  sky130_fd_sc_hd__inv_1 u3 (.A(tree_r2_ebufn), .Y(u3_Y));
  sky130_fd_sc_hd__inv_1 u4 (.A(tree_r2_ebufn), .Y(u4_Y));
  sky130_fd_sc_hd__inv_1 u5 (.A(tree_r2_ebufn), .Y(u5_Y));
endmodule
