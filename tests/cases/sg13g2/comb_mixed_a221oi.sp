* comb_mixed_a221oi: written by tools/gen_nets.tcl from its own description (seed 1); not read through the SPEF reader
* ports: u0_Y u1_A u2_A u3_A u4_A
.subckt comb_mixed_a221oi u0_Y u1_A u2_A u3_A u4_A
R1 u0_Y n1 10.36295
R2 n1 n2 10.36295
R3 n2 n3 10.36295
R4 n3 n4 10.36295
R5 n4 n5 10.36295
R6 n5 n6 10.36295
R7 n6 n7 10.36295
R8 n7 n8 10.36295
R9 n8 n9 10.36295
R10 n9 n10 10.36295
R11 n10 n11 10.36295
R12 n11 n12 10.36295
R13 n12 n13 10.36295
R14 n13 n14 10.36295
R15 n14 n15 10.36295
R16 n15 n16 10.36295
R17 n16 n17 10.36295
R18 n17 n18 10.36295
R19 n18 n19 10.36295
R20 n19 n20 10.36295
R21 n20 n21 10.36295
R22 n21 n22 10.36295
R23 n22 n23 10.36295
R24 n23 n24 10.36295
R25 n24 n25 10.36295
R26 n25 n26 10.36295
R27 n26 n27 10.36295
R28 n27 n28 10.36295
R29 n28 n29 10.36295
R30 n29 n30 10.36295
R31 n30 n31 10.36295
R32 n31 n32 10.36295
R33 n8 n33 10.36295
R34 n33 n34 10.36295
R35 n34 n35 10.36295
R36 n35 u1_A 10.36295
R37 n16 n36 10.36295
R38 n36 n37 10.36295
R39 n37 n38 10.36295
R40 n38 u2_A 10.36295
R41 n24 n39 10.36295
R42 n39 n40 10.36295
R43 n40 n41 10.36295
R44 n41 u3_A 10.36295
R45 n32 n42 10.36295
R46 n42 n43 10.36295
R47 n43 n44 10.36295
R48 n44 u4_A 10.36295
C1 u0_Y 0 4.3268e-16
C2 u1_A 0 4.3268e-16
C3 u2_A 0 4.3268e-16
C4 u3_A 0 4.3268e-16
C5 u4_A 0 4.3268e-16
C6 n1 0 8.6536e-16
C7 n2 0 8.6536e-16
C8 n3 0 8.6536e-16
C9 n4 0 8.6536e-16
C10 n5 0 8.6536e-16
C11 n6 0 8.6536e-16
C12 n7 0 8.6536e-16
C13 n8 0 1.29804e-15
C14 n9 0 8.6536e-16
C15 n10 0 8.6536e-16
C16 n11 0 8.6536e-16
C17 n12 0 8.6536e-16
C18 n13 0 8.6536e-16
C19 n14 0 8.6536e-16
C20 n15 0 8.6536e-16
C21 n16 0 1.29804e-15
C22 n17 0 8.6536e-16
C23 n18 0 8.6536e-16
C24 n19 0 8.6536e-16
C25 n20 0 8.6536e-16
C26 n21 0 8.6536e-16
C27 n22 0 8.6536e-16
C28 n23 0 8.6536e-16
C29 n24 0 1.29804e-15
C30 n25 0 8.6536e-16
C31 n26 0 8.6536e-16
C32 n27 0 8.6536e-16
C33 n28 0 8.6536e-16
C34 n29 0 8.6536e-16
C35 n30 0 8.6536e-16
C36 n31 0 8.6536e-16
C37 n32 0 8.6536e-16
C38 n33 0 8.6536e-16
C39 n34 0 8.6536e-16
C40 n35 0 8.6536e-16
C41 n36 0 8.6536e-16
C42 n37 0 8.6536e-16
C43 n38 0 8.6536e-16
C44 n39 0 8.6536e-16
C45 n40 0 8.6536e-16
C46 n41 0 8.6536e-16
C47 n42 0 8.6536e-16
C48 n43 0 8.6536e-16
C49 n44 0 8.6536e-16
.ends comb_mixed_a221oi
