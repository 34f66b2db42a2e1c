// tree_r1: written by tools/gen_nets.tcl from its own description (seed 1)
module tree_r1 (A, u1_Y, u2_Y);
  input A;
  output u1_Y;
  output u2_Y;
  wire tree_r1;

  BUFx4_ASAP7_75t_SL u0 (.A(A), .Y(tree_r1));
  INVx1_ASAP7_75t_SL u1 (.A(tree_r1), .Y(u1_Y));
  INVx1_ASAP7_75t_SL u2 (.A(tree_r1), .Y(u2_Y));
endmodule
