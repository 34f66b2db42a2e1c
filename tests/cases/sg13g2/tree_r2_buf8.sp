* tree_r2_buf8: written by tools/gen_nets.tcl from its own description (seed 1); not read through the SPEF reader
* ports: u0_X u1_A u2_A u3_A u4_A u5_A
.subckt tree_r2_buf8 u0_X u1_A u2_A u3_A u4_A u5_A
R1 u0_X n1 9.701327067
R2 n1 n2 9.701327067
R3 n2 n3 9.701327067
R4 n3 n4 8.9492207
R5 n4 u1_A 8.9492207
R6 n3 n5 8.991473867
R7 n5 n6 8.991473867
R8 n6 n7 8.991473867
R9 n7 u2_A 10.8506132
R10 u0_X n8 10.4449828
R11 n8 n9 10.4449828
R12 n9 n10 11.8646892
R13 n10 u3_A 11.8646892
R14 u0_X n11 8.9492207
R15 n11 n12 8.9492207
R16 n12 u4_A 11.5097626
R17 n7 n13 12.0421525
R18 n13 n14 12.0421525
R19 n14 n15 11.0534284
R20 n15 u5_A 11.0534284
C1 u0_X 0 9.704726717e-16
C2 u1_A 0 2.98498565e-16
C3 u2_A 0 3.6191894e-16
C4 u3_A 0 3.9574314e-16
C5 u4_A 0 3.8390467e-16
C6 u5_A 0 3.6868378e-16
C7 n1 0 6.471696933e-16
C8 n2 0 6.471696933e-16
C9 n3 0 9.219913183e-16
C10 n4 0 5.9699713e-16
C11 n5 0 5.998158133e-16
C12 n6 0 5.998158133e-16
C13 n7 0 1.063489222e-15
C14 n8 0 6.9677852e-16
C15 n9 0 7.441324e-16
C16 n10 0 7.9148628e-16
C17 n11 0 5.9699713e-16
C18 n12 0 6.82403235e-16
C19 n13 0 8.0332475e-16
C20 n14 0 7.70346155e-16
C21 n15 0 7.3736756e-16
.ends tree_r2_buf8
