// coupled: written by tools/gen_nets.tcl from its own description (seed 1)
module coupled (a0_A0, a0_A1, a0_S, b0_A0, b0_A1, b0_S, a1_Y, a2_Y, b1_Y);
  input a0_A0;
  input a0_A1;
  input a0_S;
  input b0_A0;
  input b0_A1;
  input b0_S;
  output a1_Y;
  output a2_Y;
  output b1_Y;
  wire coupled_a;
  wire coupled_b;

  sky130_fd_sc_hd__mux2i_1 a0 (.A0(a0_A0), .A1(a0_A1), .S(a0_S), .Y(coupled_a));
  sky130_fd_sc_hd__inv_1 a1 (.A(coupled_a), .Y(a1_Y));
  sky130_fd_sc_hd__inv_1 a2 (.A(coupled_a), .Y(a2_Y));
  sky130_fd_sc_hd__mux2i_1 b0 (.A0(b0_A0), .A1(b0_A1), .S(b0_S), .Y(coupled_b));
  sky130_fd_sc_hd__inv_1 b1 (.A(coupled_b), .Y(b1_Y));
endmodule
