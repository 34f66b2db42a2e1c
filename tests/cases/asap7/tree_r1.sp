* tree_r1: written by tools/gen_nets.tcl from its own description (seed 1); not read through the SPEF reader
* ports: u0_Y u1_A u2_A
.subckt tree_r1 u0_Y u1_A u2_A
R1 u0_Y n1 81.110901
R2 n1 n2 81.110901
R3 n2 u1_A 123.766833
R4 n2 n3 93.067488
R5 n3 u2_A 70.770069
C1 u0_Y 0 2.17520365e-16
C2 u1_A 0 3.31913545e-16
C3 u2_A 0 1.89788685e-16
C4 n1 0 4.3504073e-16
C5 n2 0 7.9901903e-16
C6 n3 0 4.39373805e-16
.ends tree_r1
