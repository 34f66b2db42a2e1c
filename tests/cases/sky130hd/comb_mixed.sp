* comb_mixed: written by tools/gen_nets.tcl from its own description (seed 1); not read through the SPEF reader
* ports: u0_Y u1_A u2_A u3_A u4_A
.subckt comb_mixed u0_Y u1_A u2_A u3_A u4_A
R1 u0_Y n1 4.4645
R2 n1 n2 4.4645
R3 n2 n3 4.4645
R4 n3 n4 4.4645
R5 n4 n5 4.4645
R6 n5 n6 4.4645
R7 n6 n7 4.4645
R8 n7 n8 4.4645
R9 n2 u1_A 4.4645
R10 n4 u2_A 4.4645
R11 n6 u3_A 4.4645
R12 n8 u4_A 4.4645
C1 u0_Y 0 4.309375e-16
C2 u1_A 0 4.309375e-16
C3 u2_A 0 4.309375e-16
C4 u3_A 0 4.309375e-16
C5 u4_A 0 4.309375e-16
C6 n1 0 8.61875e-16
C7 n2 0 1.2928125e-15
C8 n3 0 8.61875e-16
C9 n4 0 1.2928125e-15
C10 n5 0 8.61875e-16
C11 n6 0 1.2928125e-15
C12 n7 0 8.61875e-16
C13 n8 0 8.61875e-16
.ends comb_mixed
