// two_pin: written by tools/gen_nets.tcl from its own description (seed 1)
module two_pin (A0, A1, S, u1_Y);
  input A0;
  input A1;
  input S;
  output u1_Y;
  wire two_pin;

  sky130_fd_sc_hd__mux2i_1 u0 (.A0(A0), .A1(A1), .S(S), .Y(two_pin));
  sky130_fd_sc_hd__inv_1 u1 (.A(two_pin), .Y(u1_Y));
endmodule
