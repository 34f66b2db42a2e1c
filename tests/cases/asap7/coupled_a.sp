* coupled_a: written by tools/gen_nets.tcl from its own description (seed 1); coupling capacitors grounded at this net's nodes, factor 1; not read through the SPEF reader
* ports: a0_Y a1_A a2_A
.subckt coupled_a a0_Y a1_A a2_A
R1 a0_Y n1 64.6302
R2 n1 n2 161.5755
R3 n2 n3 161.5755
R4 n3 n4 161.5755
R5 n4 n5 161.5755
R6 n5 n6 161.5755
R7 n6 n7 161.5755
R8 n7 n8 161.5755
R9 n8 n9 161.5755
R10 n9 n10 161.5755
R11 n10 n11 161.5755
R12 n11 a1_A 96.9453
R13 n11 a2_A 161.5755
C1 a0_Y 0 1.73323e-16
C2 a1_A 0 2.599845e-16
C3 a2_A 0 4.333075e-16
C4 n1 0 6.066305e-16
C5 n2 0 8.66615e-16
C6 n3 0 8.66615e-16
C7 n4 0 8.66615e-16
C8 n5 0 8.66615e-16
C9 n6 0 8.66615e-16
C10 n7 0 8.66615e-16
C11 n8 0 8.66615e-16
C12 n9 0 8.66615e-16
C13 n10 0 8.66615e-16
C14 n11 0 1.1265995e-15
C15 n1 0 4.333075e-16
C16 n2 0 8.66615e-16
C17 n3 0 8.66615e-16
C18 n4 0 8.66615e-16
C19 n5 0 8.66615e-16
C20 n6 0 8.66615e-16
C21 n7 0 8.66615e-16
C22 n8 0 8.66615e-16
C23 n9 0 8.66615e-16
C24 n10 0 8.66615e-16
C25 n11 0 4.333075e-16
.ends coupled_a
