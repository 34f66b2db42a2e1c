* two_pin_a221oi: written by tools/gen_nets.tcl from its own description (seed 1); not read through the SPEF reader
* ports: u0_Y u1_A
.subckt two_pin_a221oi u0_Y u1_A
R1 u0_Y u1_A 162.25216
C1 u0_Y 0 5.411872e-15
C2 u1_A 0 5.411872e-15
.ends two_pin_a221oi
