* coupled_a_buf8: written by tools/gen_nets.tcl from its own description (seed 1); coupling capacitors grounded at this net's nodes, factor 1; not read through the SPEF reader
* ports: a0_X a1_A a2_A
.subckt coupled_a_buf8 a0_X a1_A a2_A
R1 a0_X n1 8.29036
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
R45 n44 a1_A 8.29036
R46 n42 n45 10.36295
R47 n45 n46 10.36295
R48 n46 n47 10.36295
R49 n47 a2_A 10.36295
C1 a0_X 0 3.46144e-16
C2 a1_A 0 3.46144e-16
C3 a2_A 0 4.3268e-16
C4 n1 0 6.92288e-16
C5 n2 0 7.78824e-16
C6 n3 0 8.6536e-16
C7 n4 0 8.6536e-16
C8 n5 0 8.6536e-16
C9 n6 0 8.6536e-16
C10 n7 0 8.6536e-16
C11 n8 0 8.6536e-16
C12 n9 0 8.6536e-16
C13 n10 0 8.6536e-16
C14 n11 0 8.6536e-16
C15 n12 0 8.6536e-16
C16 n13 0 8.6536e-16
C17 n14 0 8.6536e-16
C18 n15 0 8.6536e-16
C19 n16 0 8.6536e-16
C20 n17 0 8.6536e-16
C21 n18 0 8.6536e-16
C22 n19 0 8.6536e-16
C23 n20 0 8.6536e-16
C24 n21 0 8.6536e-16
C25 n22 0 8.6536e-16
C26 n23 0 8.6536e-16
C27 n24 0 8.6536e-16
C28 n25 0 8.6536e-16
C29 n26 0 8.6536e-16
C30 n27 0 8.6536e-16
C31 n28 0 8.6536e-16
C32 n29 0 8.6536e-16
C33 n30 0 8.6536e-16
C34 n31 0 8.6536e-16
C35 n32 0 8.6536e-16
C36 n33 0 8.6536e-16
C37 n34 0 8.6536e-16
C38 n35 0 8.6536e-16
C39 n36 0 8.6536e-16
C40 n37 0 8.6536e-16
C41 n38 0 8.6536e-16
C42 n39 0 8.6536e-16
C43 n40 0 8.6536e-16
C44 n41 0 8.6536e-16
C45 n42 0 1.211504e-15
C46 n43 0 6.92288e-16
C47 n44 0 6.92288e-16
C48 n45 0 8.6536e-16
C49 n46 0 8.6536e-16
C50 n47 0 8.6536e-16
C51 n2 0 4.3268e-16
C52 n3 0 8.6536e-16
C53 n4 0 8.6536e-16
C54 n5 0 8.6536e-16
C55 n6 0 8.6536e-16
C56 n7 0 8.6536e-16
C57 n8 0 8.6536e-16
C58 n9 0 8.6536e-16
C59 n10 0 8.6536e-16
C60 n11 0 8.6536e-16
C61 n12 0 8.6536e-16
C62 n13 0 8.6536e-16
C63 n14 0 8.6536e-16
C64 n15 0 8.6536e-16
C65 n16 0 8.6536e-16
C66 n17 0 8.6536e-16
C67 n18 0 8.6536e-16
C68 n19 0 8.6536e-16
C69 n20 0 8.6536e-16
C70 n21 0 8.6536e-16
C71 n22 0 8.6536e-16
C72 n23 0 8.6536e-16
C73 n24 0 8.6536e-16
C74 n25 0 8.6536e-16
C75 n26 0 8.6536e-16
C76 n27 0 8.6536e-16
C77 n28 0 8.6536e-16
C78 n29 0 8.6536e-16
C79 n30 0 8.6536e-16
C80 n31 0 8.6536e-16
C81 n32 0 8.6536e-16
C82 n33 0 8.6536e-16
C83 n34 0 8.6536e-16
C84 n35 0 8.6536e-16
C85 n36 0 8.6536e-16
C86 n37 0 8.6536e-16
C87 n38 0 8.6536e-16
C88 n39 0 8.6536e-16
C89 n40 0 8.6536e-16
C90 n41 0 8.6536e-16
C91 n42 0 4.3268e-16
.ends coupled_a_buf8
