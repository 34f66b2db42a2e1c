// comb_mixed: written by tools/gen_nets.tcl from its own description (seed 1)
module comb_mixed (A, u1_Y, u2_Y, u3_Y, u4_Y);
  input A;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  output u4_Y;
  wire comb_mixed;

  BUFx4_ASAP7_75t_SL u0 (.A(A), .Y(comb_mixed));
  INVx1_ASAP7_75t_SL u1 (.A(comb_mixed), .Y(u1_Y));
  NAND2xp5_ASAP7_75t_SL u2 (.A(comb_mixed), .B(1'b1), .Y(u2_Y));
  INVx1_ASAP7_75t_SL u3 (.A(comb_mixed), .Y(u3_Y));
  NAND2xp5_ASAP7_75t_SL u4 (.A(comb_mixed), .B(1'b1), .Y(u4_Y));
endmodule
