// line_short: written by tools/gen_nets.tcl from its own description (seed 1)
module line_short (A0, A1, S, u1_Y);
  input A0;
  input A1;
  input S;
  output u1_Y;
  wire line_short;

  sky130_fd_sc_hd__mux2i_1 u0 (.A0(A0), .A1(A1), .S(S), .Y(line_short));
  sky130_fd_sc_hd__inv_1 u1 (.A(line_short), .Y(u1_Y));
endmodule
