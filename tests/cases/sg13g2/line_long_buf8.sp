* line_long_buf8: written by tools/gen_nets.tcl from its own description (seed 1); not read through the SPEF reader
* ports: u0_X u1_A
.subckt line_long_buf8 u0_X u1_A
R1 u0_X n1 12.67595
R2 n1 n2 12.67595
R3 n2 n3 12.67595
R4 n3 n4 12.67595
R5 n4 n5 12.67595
R6 n5 n6 12.67595
R7 n6 n7 12.67595
R8 n7 n8 12.67595
R9 n8 n9 12.67595
R10 n9 n10 12.67595
R11 n10 n11 12.67595
R12 n11 n12 12.67595
R13 n12 n13 12.67595
R14 n13 n14 12.67595
R15 n14 n15 12.67595
R16 n15 n16 12.67595
R17 n16 n17 12.67595
R18 n17 n18 12.67595
R19 n18 n19 12.67595
R20 n19 n20 12.67595
R21 n20 n21 12.67595
R22 n21 n22 12.67595
R23 n22 n23 12.67595
R24 n23 n24 12.67595
R25 n24 n25 12.67595
R26 n25 n26 12.67595
R27 n26 n27 12.67595
R28 n27 n28 12.67595
R29 n28 n29 12.67595
R30 n29 n30 12.67595
R31 n30 n31 12.67595
R32 n31 u1_A 12.67595
C1 u0_X 0 4.228025e-16
C2 u1_A 0 4.228025e-16
C3 n1 0 8.45605e-16
C4 n2 0 8.45605e-16
C5 n3 0 8.45605e-16
C6 n4 0 8.45605e-16
C7 n5 0 8.45605e-16
C8 n6 0 8.45605e-16
C9 n7 0 8.45605e-16
C10 n8 0 8.45605e-16
C11 n9 0 8.45605e-16
C12 n10 0 8.45605e-16
C13 n11 0 8.45605e-16
C14 n12 0 8.45605e-16
C15 n13 0 8.45605e-16
C16 n14 0 8.45605e-16
C17 n15 0 8.45605e-16
C18 n16 0 8.45605e-16
C19 n17 0 8.45605e-16
C20 n18 0 8.45605e-16
C21 n19 0 8.45605e-16
C22 n20 0 8.45605e-16
C23 n21 0 8.45605e-16
C24 n22 0 8.45605e-16
C25 n23 0 8.45605e-16
C26 n24 0 8.45605e-16
C27 n25 0 8.45605e-16
C28 n26 0 8.45605e-16
C29 n27 0 8.45605e-16
C30 n28 0 8.45605e-16
C31 n29 0 8.45605e-16
C32 n30 0 8.45605e-16
C33 n31 0 8.45605e-16
.ends line_long_buf8
