// two_pin_ebufn: written by tools/gen_nets.tcl from its own description (seed 1)
module two_pin_ebufn (A, TE_B, u1_Y);
  input A;
  input TE_B;
  output u1_Y;
  wire two_pin_ebufn;

  sky130_fd_sc_hd__ebufn_4 u0 (.A(A), .TE_B(TE_B), .Z(two_pin_ebufn));
  sky130_fd_sc_hd__inv_1 u1 (.A(two_pin_ebufn), .Y(u1_Y));
endmodule
