// comb: written by tools/gen_nets.tcl from its own description (seed 1)
module comb (A, u1_Y, u2_Y, u3_Y, u4_Y);
  input A;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  output u4_Y;
  wire comb;

  BUFx4_ASAP7_75t_SL u0 (.A(A), .Y(comb));
  INVx1_ASAP7_75t_SL u1 (.A(comb), .Y(u1_Y));
  INVx1_ASAP7_75t_SL u2 (.A(comb), .Y(u2_Y));
  INVx1_ASAP7_75t_SL u3 (.A(comb), .Y(u3_Y));
  INVx1_ASAP7_75t_SL u4 (.A(comb), .Y(u4_Y));
endmodule
