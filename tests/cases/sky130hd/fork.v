// fork: written by tools/gen_nets.tcl from its own description (seed 1)
module \fork  (A0, A1, S, u1_Y, u2_Y);
  input A0;
  input A1;
  input S;
  output u1_Y;
  output u2_Y;
  wire \fork ;

  sky130_fd_sc_hd__mux2i_1 u0 (.A0(A0), .A1(A1), .S(S), .Y(\fork ));
  sky130_fd_sc_hd__inv_1 u1 (.A(\fork ), .Y(u1_Y));
  sky130_fd_sc_hd__inv_1 u2 (.A(\fork ), .Y(u2_Y));
endmodule
