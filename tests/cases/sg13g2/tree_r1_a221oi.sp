* tree_r1_a221oi: written by tools/gen_nets.tcl from its own description (seed 1); not read through the SPEF reader
* ports: u0_Y u1_A u2_A
.subckt tree_r1_a221oi u0_Y u1_A u2_A
R1 u0_Y n1 8.32352144
R2 n1 n2 8.32352144
R3 n2 n3 8.32352144
R4 n3 n4 8.32352144
R5 n4 n5 8.32352144
R6 n5 n6 7.9380197
R7 n6 n7 7.9380197
R8 n7 n8 7.9380197
R9 n8 u1_A 7.9380197
R10 n5 n9 7.9587456
R11 n9 n10 7.9587456
R12 n10 n11 7.9587456
R13 n11 n12 9.0779442
R14 n12 u2_A 9.0779442
C1 u0_Y 0 3.47528576e-16
C2 u1_A 0 3.3143288e-16
C3 u2_A 0 3.7902768e-16
C4 n1 0 6.95057152e-16
C5 n2 0 6.95057152e-16
C6 n3 0 6.95057152e-16
C7 n4 0 6.95057152e-16
C8 n5 0 1.011259696e-15
C9 n6 0 6.6286576e-16
C10 n7 0 6.6286576e-16
C11 n8 0 6.6286576e-16
C12 n9 0 6.6459648e-16
C13 n10 0 6.6459648e-16
C14 n11 0 7.1132592e-16
C15 n12 0 7.5805536e-16
.ends tree_r1_a221oi
