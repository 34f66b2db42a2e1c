* coupled_b_ebufn: written by tools/gen_nets.tcl from its own description (seed 1); coupling capacitors grounded at this net's nodes, factor 1; not read through the SPEF reader
* ports: b0_Z b1_A
.subckt coupled_b_ebufn b0_Z b1_A
R1 b0_Z n1 1.7858
R2 n1 n2 4.4645
R3 n2 n3 4.4645
R4 n3 n4 4.4645
R5 n4 n5 4.4645
R6 n5 n6 4.4645
R7 n6 n7 4.4645
R8 n7 n8 4.4645
R9 n8 n9 4.4645
R10 n9 n10 4.4645
R11 n10 n11 4.4645
R12 n11 b1_A 2.6787
C1 b0_Z 0 1.72375e-16
C2 b1_A 0 2.585625e-16
C3 n1 0 6.033125e-16
C4 n2 0 8.61875e-16
C5 n3 0 8.61875e-16
C6 n4 0 8.61875e-16
C7 n5 0 8.61875e-16
C8 n6 0 8.61875e-16
C9 n7 0 8.61875e-16
C10 n8 0 8.61875e-16
C11 n9 0 8.61875e-16
C12 n10 0 8.61875e-16
C13 n11 0 6.895e-16
C14 n1 0 4.309375e-16
C15 n2 0 8.61875e-16
C16 n3 0 8.61875e-16
C17 n4 0 8.61875e-16
C18 n5 0 8.61875e-16
C19 n6 0 8.61875e-16
C20 n7 0 8.61875e-16
C21 n8 0 8.61875e-16
C22 n9 0 8.61875e-16
C23 n10 0 8.61875e-16
C24 n11 0 4.309375e-16
.ends coupled_b_ebufn
