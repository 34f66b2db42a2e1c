* inline: written by tools/gen_nets.tcl from its own description (seed 1); not read through the SPEF reader
* ports: u0_Y u1_A u2_A
.subckt inline u0_Y u1_A u2_A
R1 u0_Y n1 231.1555
R2 n1 n2 231.1555
R3 n2 n3 231.1555
R4 n3 n4 231.1555
R5 n4 n5 231.1555
R6 n5 n6 231.1555
R7 n6 n7 231.1555
R8 n7 u1_A 231.1555
R9 u1_A n8 224.0430231
R10 n8 n9 224.0430231
R11 n9 n10 224.0430231
R12 n10 n11 224.0430231
R13 n11 n12 224.0430231
R14 n12 n13 224.0430231
R15 n13 n14 224.0430231
R16 n14 n15 224.0430231
R17 n15 n16 224.0430231
R18 n16 n17 224.0430231
R19 n17 n18 224.0430231
R20 n18 n19 224.0430231
R21 n19 n20 224.0430231
R22 n20 n21 224.0430231
R23 n21 n22 224.0430231
R24 n22 n23 224.0430231
R25 n23 n24 224.0430231
R26 n24 n25 224.0430231
R27 n25 n26 224.0430231
R28 n26 n27 224.0430231
R29 n27 n28 224.0430231
R30 n28 n29 224.0430231
R31 n29 n30 224.0430231
R32 n30 n31 224.0430231
R33 n31 n32 224.0430231
R34 n32 u2_A 224.0430231
C1 u0_Y 0 4.61355e-16
C2 u1_A 0 9.085144615e-16
C3 u2_A 0 4.471594615e-16
C4 n1 0 9.2271e-16
C5 n2 0 9.2271e-16
C6 n3 0 9.2271e-16
C7 n4 0 9.2271e-16
C8 n5 0 9.2271e-16
C9 n6 0 9.2271e-16
C10 n7 0 9.2271e-16
C11 n8 0 8.943189231e-16
C12 n9 0 8.943189231e-16
C13 n10 0 8.943189231e-16
C14 n11 0 8.943189231e-16
C15 n12 0 8.943189231e-16
C16 n13 0 8.943189231e-16
C17 n14 0 8.943189231e-16
C18 n15 0 8.943189231e-16
C19 n16 0 8.943189231e-16
C20 n17 0 8.943189231e-16
C21 n18 0 8.943189231e-16
C22 n19 0 8.943189231e-16
C23 n20 0 8.943189231e-16
C24 n21 0 8.943189231e-16
C25 n22 0 8.943189231e-16
C26 n23 0 8.943189231e-16
C27 n24 0 8.943189231e-16
C28 n25 0 8.943189231e-16
C29 n26 0 8.943189231e-16
C30 n27 0 8.943189231e-16
C31 n28 0 8.943189231e-16
C32 n29 0 8.943189231e-16
C33 n30 0 8.943189231e-16
C34 n31 0 8.943189231e-16
C35 n32 0 8.943189231e-16
.ends inline
