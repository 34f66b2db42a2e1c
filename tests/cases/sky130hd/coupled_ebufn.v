// coupled_ebufn: written by tools/gen_nets.tcl from its own description (seed 1)
module coupled_ebufn (a0_A, a0_TE_B, b0_A, b0_TE_B, a1_Y, a2_Y, b1_Y);
  input a0_A;
  input a0_TE_B;
  input b0_A;
  input b0_TE_B;
  output a1_Y;
  output a2_Y;
  output b1_Y;
  wire coupled_a_ebufn;
  wire coupled_b_ebufn;

  sky130_fd_sc_hd__ebufn_4 a0 (.A(a0_A), .TE_B(a0_TE_B), .Z(coupled_a_ebufn));
  sky130_fd_sc_hd__inv_1 a1 (.A(coupled_a_ebufn), .Y(a1_Y));
  sky130_fd_sc_hd__inv_1 a2 (.A(coupled_a_ebufn), .Y(a2_Y));
  sky130_fd_sc_hd__ebufn_4 b0 (.A(b0_A), .TE_B(b0_TE_B), .Z(coupled_b_ebufn));
  sky130_fd_sc_hd__inv_1 b1 (.A(coupled_b_ebufn), .Y(b1_Y));
endmodule
