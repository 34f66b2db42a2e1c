// coupled: written by tools/gen_nets.tcl from its own description (seed 1)
module coupled (a0_A, b0_A, a1_Y, a2_Y, b1_Y);
  input a0_A;
  input b0_A;
  output a1_Y;
  output a2_Y;
  output b1_Y;
  wire coupled_a;
  wire coupled_b;

  BUFx4_ASAP7_75t_SL a0 (.A(a0_A), .Y(coupled_a));
  INVx1_ASAP7_75t_SL a1 (.A(coupled_a), .Y(a1_Y));
  INVx1_ASAP7_75t_SL a2 (.A(coupled_a), .Y(a2_Y));
  BUFx4_ASAP7_75t_SL b0 (.A(b0_A), .Y(coupled_b));
  INVx1_ASAP7_75t_SL b1 (.A(coupled_b), .Y(b1_Y));
endmodule
