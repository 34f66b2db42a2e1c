* two_pin_ebufn: written by tools/gen_nets.tcl from its own description (seed 1); not read through the SPEF reader
* ports: u0_Z u1_A
.subckt two_pin_ebufn u0_Z u1_A
R1 u0_Z u1_A 574.08
C1 u0_Z 0 5.996e-16
C2 u1_A 0 5.996e-16
.ends two_pin_ebufn
