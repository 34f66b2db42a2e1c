* fork: written by tools/gen_nets.tcl from its own description (seed 1); not read through the SPEF reader
* ports: u0_Y u1_A u2_A
.subckt fork u0_Y u1_A u2_A
R1 u0_Y n1 161.5755
R2 n1 n2 161.5755
R3 n2 n3 161.5755
R4 n3 n4 161.5755
R5 n4 n5 161.5755
R6 n5 n6 161.5755
R7 n6 n7 161.5755
R8 n7 n8 161.5755
R9 n8 n9 161.5755
R10 n9 n10 161.5755
R11 n10 u1_A 161.5755
R12 n6 n11 161.5755
R13 n11 n12 161.5755
R14 n12 n13 161.5755
R15 n13 n14 161.5755
R16 n14 u2_A 161.5755
C1 u0_Y 0 4.333075e-16
C2 u1_A 0 4.333075e-16
C3 u2_A 0 4.333075e-16
C4 n1 0 8.66615e-16
C5 n2 0 8.66615e-16
C6 n3 0 8.66615e-16
C7 n4 0 8.66615e-16
C8 n5 0 8.66615e-16
C9 n6 0 1.2999225e-15
C10 n7 0 8.66615e-16
C11 n8 0 8.66615e-16
C12 n9 0 8.66615e-16
C13 n10 0 8.66615e-16
C14 n11 0 8.66615e-16
C15 n12 0 8.66615e-16
C16 n13 0 8.66615e-16
C17 n14 0 8.66615e-16
.ends fork
