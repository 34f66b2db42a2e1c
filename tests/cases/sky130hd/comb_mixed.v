// comb_mixed: written by tools/gen_nets.tcl from its own description (seed 1)
module comb_mixed (A0, A1, S, u1_Y, u2_Y, u3_Y, u4_Y);
  input A0;
  input A1;
  input S;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  output u4_Y;
  wire comb_mixed;

  sky130_fd_sc_hd__mux2i_1 u0 (.A0(A0), .A1(A1), .S(S), .Y(comb_mixed));
  sky130_fd_sc_hd__inv_1 u1 (.A(comb_mixed), .Y(u1_Y));
  sky130_fd_sc_hd__nand2_1 u2 (.A(comb_mixed), .B(1'b1), .Y(u2_Y));
  sky130_fd_sc_hd__inv_1 u3 (.A(comb_mixed), .Y(u3_Y));
  sky130_fd_sc_hd__nand2_1 u4 (.A(comb_mixed), .B(1'b1), .Y(u4_Y));
endmodule
