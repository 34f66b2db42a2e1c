// line_short: written by tools/gen_nets.tcl from its own description (seed 1)
module line_short (A, u1_Y);
  input A;
  output u1_Y;
  wire line_short;

  BUFx4_ASAP7_75t_SL u0 (.A(A), .Y(line_short));
  INVx1_ASAP7_75t_SL u1 (.A(line_short), .Y(u1_Y));
endmodule
