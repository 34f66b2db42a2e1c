// tree_r2: written by tools/gen_nets.tcl from its own description (seed 1)
module tree_r2 (A, u1_Y, u2_Y, u3_Y, u4_Y, u5_Y);
  input A;
  output u1_Y;
  output u2_Y;
  output u3_Y;
  output u4_Y;
  output u5_Y;
  wire tree_r2;

  BUFx4_ASAP7_75t_SL u0 (.A(A), .Y(tree_r2));
  INVx1_ASAP7_75t_SL u1 (.A(tree_r2), .Y(u1_Y));
  INVx1_ASAP7_75t_SL u2 (.A(tree_r2), .Y(u2_Y));
  INVx1_ASAP7_75t_SL u3 (.A(tree_r2), .Y(u3_Y));
  INVx1_ASAP7_75t_SL u4 (.A(tree_r2), .Y(u4_Y));
  INVx1_ASAP7_75t_SL u5 (.A(tree_r2), .Y(u5_Y));
endmodule
