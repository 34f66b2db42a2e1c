* tree_r1_ebufn: written by tools/gen_nets.tcl from its own description (seed 1); not read through the SPEF reader
* ports: u0_Z u1_A u2_A
.subckt tree_r1_ebufn u0_Z u1_A u2_A
R1 u0_Z n1 2.241179
R2 n1 n2 2.241179
R3 n2 u1_A 3.419807
R4 n2 n3 2.571552
R5 n3 u2_A 1.955451
C1 u0_Z 0 2.16330625e-16
C2 u1_A 0 3.30098125e-16
C3 u2_A 0 1.88750625e-16
C4 n1 0 4.3266125e-16
C5 n2 0 7.9464875e-16
C6 n3 0 4.36970625e-16
.ends tree_r1_ebufn
