* coupled_b_buf8: written by tools/gen_nets.tcl from its own description (seed 1); coupling capacitors grounded at this net's nodes, factor 1; not read through the SPEF reader
* ports: b0_X b1_A
.subckt coupled_b_buf8 b0_X b1_A
R1 b0_X n1 8.29036
R2 n1 n2 8.29036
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
R33 n32 n33 10.36295
R34 n33 n34 10.36295
R35 n34 n35 10.36295
R36 n35 n36 10.36295
R37 n36 n37 10.36295
R38 n37 n38 10.36295
R39 n38 n39 10.36295
R40 n39 n40 10.36295
R41 n40 n41 10.36295
R42 n41 n42 10.36295
R43 n42 n43 8.29036
R44 n43 n44 8.29036
R45 n44 b1_A 8.29036
C1 b0_X 0 3.46144e-16
C2 b1_A 0 3.46144e-16
C3 n1 0 6.92288e-16
C4 n2 0 7.78824e-16
C5 n3 0 8.6536e-16
C6 n4 0 8.6536e-16
C7 n5 0 8.6536e-16
C8 n6 0 8.6536e-16
C9 n7 0 8.6536e-16
C10 n8 0 8.6536e-16
C11 n9 0 8.6536e-16
C12 n10 0 8.6536e-16
C13 n11 0 8.6536e-16
C14 n12 0 8.6536e-16
C15 n13 0 8.6536e-16
C16 n14 0 8.6536e-16
C17 n15 0 8.6536e-16
C18 n16 0 8.6536e-16
C19 n17 0 8.6536e-16
C20 n18 0 8.6536e-16
C21 n19 0 8.6536e-16
C22 n20 0 8.6536e-16
C23 n21 0 8.6536e-16
C24 n22 0 8.6536e-16
C25 n23 0 8.6536e-16
C26 n24 0 8.6536e-16
C27 n25 0 8.6536e-16
C28 n26 0 8.6536e-16
C29 n27 0 8.6536e-16
C30 n28 0 8.6536e-16
C31 n29 0 8.6536e-16
C32 n30 0 8.6536e-16
C33 n31 0 8.6536e-16
C34 n32 0 8.6536e-16
C35 n33 0 8.6536e-16
C36 n34 0 8.6536e-16
C37 n35 0 8.6536e-16
C38 n36 0 8.6536e-16
C39 n37 0 8.6536e-16
C40 n38 0 8.6536e-16
C41 n39 0 8.6536e-16
C42 n40 0 8.6536e-16
C43 n41 0 8.6536e-16
C44 n42 0 7.78824e-16
C45 n43 0 6.92288e-16
C46 n44 0 6.92288e-16
C47 n2 0 4.3268e-16
C48 n3 0 8.6536e-16
C49 n4 0 8.6536e-16
C50 n5 0 8.6536e-16
C51 n6 0 8.6536e-16
C52 n7 0 8.6536e-16
C53 n8 0 8.6536e-16
C54 n9 0 8.6536e-16
C55 n10 0 8.6536e-16
C56 n11 0 8.6536e-16
C57 n12 0 8.6536e-16
C58 n13 0 8.6536e-16
C59 n14 0 8.6536e-16
C60 n15 0 8.6536e-16
C61 n16 0 8.6536e-16
C62 n17 0 8.6536e-16
C63 n18 0 8.6536e-16
C64 n19 0 8.6536e-16
C65 n20 0 8.6536e-16
C66 n21 0 8.6536e-16
C67 n22 0 8.6536e-16
C68 n23 0 8.6536e-16
C69 n24 0 8.6536e-16
C70 n25 0 8.6536e-16
C71 n26 0 8.6536e-16
C72 n27 0 8.6536e-16
C73 n28 0 8.6536e-16
C74 n29 0 8.6536e-16
C75 n30 0 8.6536e-16
C76 n31 0 8.6536e-16
C77 n32 0 8.6536e-16
C78 n33 0 8.6536e-16
C79 n34 0 8.6536e-16
C80 n35 0 8.6536e-16
C81 n36 0 8.6536e-16
C82 n37 0 8.6536e-16
C83 n38 0 8.6536e-16
C84 n39 0 8.6536e-16
C85 n40 0 8.6536e-16
C86 n41 0 8.6536e-16
C87 n42 0 4.3268e-16
.ends coupled_b_buf8
