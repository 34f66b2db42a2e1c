* line_short_ebufn: written by tools/gen_nets.tcl from its own description (seed 1); not read through the SPEF reader
* ports: u0_Z u1_A
.subckt line_short_ebufn u0_Z u1_A
R1 u0_Z n1 4.4645
R2 n1 n2 4.4645
R3 n2 n3 4.4645
R4 n3 u1_A 4.4645
C1 u0_Z 0 4.309375e-16
C2 u1_A 0 4.309375e-16
C3 n1 0 8.61875e-16
C4 n2 0 8.61875e-16
C5 n3 0 8.61875e-16
.ends line_short_ebufn
