* line_short: written by tools/gen_nets.tcl from its own description (seed 1); not read through the SPEF reader
* ports: u0_Y u1_A
.subckt line_short u0_Y u1_A
R1 u0_Y n1 161.5755
R2 n1 n2 161.5755
R3 n2 n3 161.5755
R4 n3 u1_A 161.5755
C1 u0_Y 0 4.333075e-16
C2 u1_A 0 4.333075e-16
C3 n1 0 8.66615e-16
C4 n2 0 8.66615e-16
C5 n3 0 8.66615e-16
.ends line_short
