// tree_r1: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "tree_r1"
*DATE ""
*VENDOR "RELIQ"
*PROGRAM "tools/gen_nets.tcl"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET tree_r1 0.00241265616

*CONN
*I u0:Y O *D BUFx4_ASAP7_75t_SL
*I u1:A I *D INVx1_ASAP7_75t_SL
*I u2:A I *D INVx1_ASAP7_75t_SL

*CAP
1 u0:Y 0.000217520365
2 u1:A 0.000331913545
3 u2:A 0.000189788685
4 tree_r1:1 0.00043504073
5 tree_r1:2 0.00079901903
6 tree_r1:3 0.000439373805

*RES
1 u0:Y tree_r1:1 0.081110901
2 tree_r1:1 tree_r1:2 0.081110901
3 tree_r1:2 u1:A 0.123766833
4 tree_r1:2 tree_r1:3 0.093067488
5 tree_r1:3 u2:A 0.070770069
*END
