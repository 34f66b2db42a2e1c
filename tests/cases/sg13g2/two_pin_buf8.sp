* two_pin_buf8: written by tools/gen_nets.tcl from its own description (seed 1); not read through the SPEF reader
* ports: u0_X u1_A
.subckt two_pin_buf8 u0_X u1_A
R1 u0_X u1_A 40.56304
C1 u0_X 0 1.352968e-15
C2 u1_A 0 1.352968e-15
.ends two_pin_buf8
