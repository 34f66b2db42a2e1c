* tree_r2_ebufn: written by tools/gen_nets.tcl from its own description (seed 1); not read through the SPEF reader
* ports: u0_Z u1_A u2_A u3_A u4_A u5_A
.subckt tree_r2_ebufn u0_Z u1_A u2_A u3_A u4_A u5_A
R1 u0_Z n1 205.9512
R2 n1 n2 205.9512
R3 n2 u1_A 253.3128
R4 n2 n3 190.8816
R5 n3 n4 190.8816
R6 n4 u2_A 153.5664
R7 u0_Z n5 295.6512
R8 n5 u3_A 335.8368
R9 u0_Z n6 253.3128
R10 n6 u4_A 162.8952
R11 n4 n7 340.86
R12 n7 u5_A 312.8736
C1 u0_Z 0 7.88474e-16
C2 u1_A 0 2.645735e-16
C3 u2_A 0 1.60393e-16
C4 u3_A 0 3.50766e-16
C5 u4_A 0 1.701365e-16
C6 u5_A 0 3.26782e-16
C7 n1 0 4.30213e-16
C8 n2 0 6.79047e-16
C9 n3 0 3.98734e-16
C10 n4 0 7.157725e-16
C11 n5 0 6.5956e-16
C12 n6 0 4.3471e-16
C13 n7 0 6.827945e-16
.ends tree_r2_ebufn
