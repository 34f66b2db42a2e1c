// inline: written by tools/gen_nets.tcl from its own description (seed 1)
module inline (A, u1_Y, u2_Y);
  input A;
  output u1_Y;
  output u2_Y;
  wire inline;

  BUFx4_ASAP7_75t_SL u0 (.A(A), .Y(inline));
  INVx1_ASAP7_75t_SL u1 (.A(inline), .Y(u1_Y));
  INVx1_ASAP7_75t_SL u2 (.A(inline), .Y(u2_Y));
endmodule
