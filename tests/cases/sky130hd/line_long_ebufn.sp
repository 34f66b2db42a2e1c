* line_long_ebufn: written by tools/gen_nets.tcl from its own description (seed 1); not read through the SPEF reader
* ports: u0_Z u1_A
.subckt line_long_ebufn u0_Z u1_A
R1 u0_Z n1 358.8
R2 n1 n2 358.8
R3 n2 n3 358.8
R4 n3 n4 358.8
R5 n4 n5 358.8
R6 n5 n6 358.8
R7 n6 n7 358.8
R8 n7 n8 358.8
R9 n8 n9 358.8
R10 n9 n10 358.8
R11 n10 n11 358.8
R12 n11 n12 358.8
R13 n12 n13 358.8
R14 n13 n14 358.8
R15 n14 n15 358.8
R16 n15 u1_A 358.8
C1 u0_Z 0 3.7475e-16
C2 u1_A 0 3.7475e-16
C3 n1 0 7.495e-16
C4 n2 0 7.495e-16
C5 n3 0 7.495e-16
C6 n4 0 7.495e-16
C7 n5 0 7.495e-16
C8 n6 0 7.495e-16
C9 n7 0 7.495e-16
C10 n8 0 7.495e-16
C11 n9 0 7.495e-16
C12 n10 0 7.495e-16
C13 n11 0 7.495e-16
C14 n12 0 7.495e-16
C15 n13 0 7.495e-16
C16 n14 0 7.495e-16
C17 n15 0 7.495e-16
.ends line_long_ebufn
