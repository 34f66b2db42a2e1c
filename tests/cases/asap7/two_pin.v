// two_pin: written by tools/gen_nets.tcl from its own description (seed 1)
module two_pin (A, u1_Y);
  input A;
  output u1_Y;
  wire two_pin;

  BUFx4_ASAP7_75t_SL u0 (.A(A), .Y(two_pin));
  INVx1_ASAP7_75t_SL u1 (.A(two_pin), .Y(u1_Y));
endmodule
