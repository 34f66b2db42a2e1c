* two_pin: written by tools/gen_nets.tcl from its own description (seed 1); not read through the SPEF reader
* ports: u0_Y u1_A
.subckt two_pin u0_Y u1_A
R1 u0_Y u1_A 739.6976
C1 u0_Y 0 1.476336e-15
C2 u1_A 0 1.476336e-15
.ends two_pin
