// tree_r2: written by tools/gen_nets.tcl from its own description (seed 1)
module tree_r2 (A0, A1, S, u1_Y, u2_Y, u3_Y, u4_Y, u5_Y);
  input A0;
  input A1;
  input S;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  output u4_Y;
  output u5_Y;
  wire tree_r2;

  sky130_fd_sc_hd__mux2i_1 u0 (.A0(A0), .A1(A1), .S(S), .Y(tree_r2));
  sky130_fd_sc_hd__inv_1 u1 (.A(tree_r2), .Y(u1_Y));
  sky130_fd_sc_hd__inv_1 u2 (.A(tree_r2), .Y(u2_Y));
  sky130_fd_sc_hd__inv_1 u3 (.A(tree_r2), .Y(u3_Y));
  sky130_fd_sc_hd__inv_1 u4 (.A(tree_r2), .Y(u4_Y));
  sky130_fd_sc_hd__inv_1 u5 (.A(tree_r2), .Y(u5_Y));
endmodule
