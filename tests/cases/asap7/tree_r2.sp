* tree_r2: written by tools/gen_nets.tcl from its own description (seed 1); not read through the SPEF reader
* ports: u0_Y u1_A u2_A u3_A u4_A u5_A
.subckt tree_r2 u0_Y u1_A u2_A u3_A u4_A u5_A
R1 u0_Y n1 176.9110093
R2 n1 n2 176.9110093
R3 n2 n3 176.9110093
R4 n3 n4 163.195783
R5 n4 u1_A 163.195783
R6 n3 n5 163.9663013
R7 n5 n6 163.9663013
R8 n6 n7 163.9663013
R9 n7 u2_A 197.869108
R10 u0_Y n8 190.472132
R11 n8 n9 190.472132
R12 n9 n10 216.361548
R13 n10 u3_A 216.361548
R14 u0_Y n11 163.195783
R15 n11 n12 163.195783
R16 n12 u4_A 209.889194
R17 n7 n13 219.597725
R18 n13 n14 219.597725
R19 n14 n15 201.567596
R20 n15 u5_A 201.567596
C1 u0_Y 0 1.05896351e-15
C2 u1_A 0 3.2571663e-16
C3 u2_A 0 3.9491988e-16
C4 u3_A 0 4.3182828e-16
C5 u4_A 0 4.1891034e-16
C6 u5_A 0 4.0230156e-16
C7 n1 0 7.0618072e-16
C8 n2 0 7.0618072e-16
C9 n3 0 1.00606147e-15
C10 n4 0 6.5143326e-16
C11 n5 0 6.5450896e-16
C12 n6 0 6.5450896e-16
C13 n7 0 1.16046161e-15
C14 n8 0 7.6031304e-16
C15 n9 0 8.119848e-16
C16 n10 0 8.6365656e-16
C17 n11 0 6.5143326e-16
C18 n12 0 7.4462697e-16
C19 n13 0 8.765745e-16
C20 n14 0 8.4058881e-16
C21 n15 0 8.0460312e-16
.ends tree_r2
