* inline_ebufn: written by tools/gen_nets.tcl from its own description (seed 1); not read through the SPEF reader
* ports: u0_Z u1_A u2_A
.subckt inline_ebufn u0_Z u1_A u2_A
R1 u0_Z n1 358.8
R2 n1 n2 358.8
R3 n2 n3 358.8
R4 n3 u1_A 358.8
R5 u1_A n4 347.76
R6 n4 n5 347.76
R7 n5 n6 347.76
R8 n6 n7 347.76
R9 n7 n8 347.76
R10 n8 n9 347.76
R11 n9 n10 347.76
R12 n10 n11 347.76
R13 n11 n12 347.76
R14 n12 n13 347.76
R15 n13 n14 347.76
R16 n14 n15 347.76
R17 n15 u2_A 347.76
C1 u0_Z 0 3.7475e-16
C2 u1_A 0 7.379692308e-16
C3 u2_A 0 3.632192308e-16
C4 n1 0 7.495e-16
C5 n2 0 7.495e-16
C6 n3 0 7.495e-16
C7 n4 0 7.264384615e-16
C8 n5 0 7.264384615e-16
C9 n6 0 7.264384615e-16
C10 n7 0 7.264384615e-16
C11 n8 0 7.264384615e-16
C12 n9 0 7.264384615e-16
C13 n10 0 7.264384615e-16
C14 n11 0 7.264384615e-16
C15 n12 0 7.264384615e-16
C16 n13 0 7.264384615e-16
C17 n14 0 7.264384615e-16
C18 n15 0 7.264384615e-16
.ends inline_ebufn
