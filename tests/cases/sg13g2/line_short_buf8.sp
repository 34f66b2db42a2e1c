* line_short_buf8: written by tools/gen_nets.tcl from its own description (seed 1); not read through the SPEF reader
* ports: u0_X u1_A
.subckt line_short_buf8 u0_X u1_A
R1 u0_X n1 10.36295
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
R16 n15 u1_A 10.36295
C1 u0_X 0 4.3268e-16
C2 u1_A 0 4.3268e-16
C3 n1 0 8.6536e-16
C4 n2 0 8.6536e-16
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
.ends line_short_buf8
