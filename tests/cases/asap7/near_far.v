// near_far: written by tools/gen_nets.tcl from its own description (seed 1)
module near_far (A, u1_Y, u2_Y);
  input A;
  output u1_Y;
  output u2_Y;
  wire near_far;

  BUFx4_ASAP7_75t_SL u0 (.A(A), .Y(near_far));
  INVx1_ASAP7_75t_SL u1 (.A(near_far), .Y(u1_Y));
  INVx1_ASAP7_75t_SL u2 (.A(near_far), .Y(u2_Y));
endmodule
