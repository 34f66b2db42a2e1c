* line_long: written by tools/gen_nets.tcl from its own description (seed 1); not read through the SPEF reader
* ports: u0_Y u1_A
.subckt line_long u0_Y u1_A
R1 u0_Y n1 231.1555
R2 n1 n2 231.1555
R3 n2 n3 231.1555
R4 n3 n4 231.1555
R5 n4 n5 231.1555
R6 n5 n6 231.1555
R7 n6 n7 231.1555
R8 n7 n8 231.1555
R9 n8 n9 231.1555
R10 n9 n10 231.1555
R11 n10 n11 231.1555
R12 n11 n12 231.1555
R13 n12 n13 231.1555
R14 n13 n14 231.1555
R15 n14 n15 231.1555
R16 n15 n16 231.1555
R17 n16 n17 231.1555
R18 n17 n18 231.1555
R19 n18 n19 231.1555
R20 n19 n20 231.1555
R21 n20 n21 231.1555
R22 n21 n22 231.1555
R23 n22 n23 231.1555
R24 n23 n24 231.1555
R25 n24 n25 231.1555
R26 n25 n26 231.1555
R27 n26 n27 231.1555
R28 n27 n28 231.1555
R29 n28 n29 231.1555
R30 n29 n30 231.1555
R31 n30 n31 231.1555
R32 n31 u1_A 231.1555
C1 u0_Y 0 4.61355e-16
C2 u1_A 0 4.61355e-16
C3 n1 0 9.2271e-16
C4 n2 0 9.2271e-16
C5 n3 0 9.2271e-16
C6 n4 0 9.2271e-16
C7 n5 0 9.2271e-16
C8 n6 0 9.2271e-16
C9 n7 0 9.2271e-16
C10 n8 0 9.2271e-16
C11 n9 0 9.2271e-16
C12 n10 0 9.2271e-16
C13 n11 0 9.2271e-16
C14 n12 0 9.2271e-16
C15 n13 0 9.2271e-16
C16 n14 0 9.2271e-16
C17 n15 0 9.2271e-16
C18 n16 0 9.2271e-16
C19 n17 0 9.2271e-16
C20 n18 0 9.2271e-16
C21 n19 0 9.2271e-16
C22 n20 0 9.2271e-16
C23 n21 0 9.2271e-16
C24 n22 0 9.2271e-16
C25 n23 0 9.2271e-16
C26 n24 0 9.2271e-16
C27 n25 0 9.2271e-16
C28 n26 0 9.2271e-16
C29 n27 0 9.2271e-16
C30 n28 0 9.2271e-16
C31 n29 0 9.2271e-16
C32 n30 0 9.2271e-16
C33 n31 0 9.2271e-16
.ends line_long
