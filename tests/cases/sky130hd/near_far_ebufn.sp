* near_far_ebufn: written by tools/gen_nets.tcl from its own description (seed 1); not read through the SPEF reader
* ports: u0_Z u1_A u2_A
.subckt near_far_ebufn u0_Z u1_A u2_A
R1 u0_Z n1 4.4645
R2 n1 n2 4.4645
R3 n2 u1_A 4.4645
R4 n2 n3 4.4645
R5 n3 n4 4.4645
R6 n4 n5 4.4645
R7 n5 n6 4.4645
R8 n6 n7 4.4645
R9 n7 n8 4.4645
R10 n8 n9 4.4645
R11 n9 n10 4.4645
R12 n10 n11 4.4645
R13 n11 n12 4.4645
R14 n12 n13 4.4645
R15 n13 u2_A 4.4645
C1 u0_Z 0 4.309375e-16
C2 u1_A 0 4.309375e-16
C3 u2_A 0 4.309375e-16
C4 n1 0 8.61875e-16
C5 n2 0 1.2928125e-15
C6 n3 0 8.61875e-16
C7 n4 0 8.61875e-16
C8 n5 0 8.61875e-16
C9 n6 0 8.61875e-16
C10 n7 0 8.61875e-16
C11 n8 0 8.61875e-16
C12 n9 0 8.61875e-16
C13 n10 0 8.61875e-16
C14 n11 0 8.61875e-16
C15 n12 0 8.61875e-16
C16 n13 0 8.61875e-16
.ends near_far_ebufn
