// tree_r1_ebufn: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "tree_r1_ebufn"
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

*D_NET tree_r1_ebufn 0.00239946

*CONN
*I u0:Z O *D sky130_fd_sc_hd__ebufn_4
*I u1:A I *D sky130_fd_sc_hd__inv_1
*I u2:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 u0:Z 0.000216330625
2 u1:A 0.000330098125
3 u2:A 0.000188750625
4 tree_r1_ebufn:1 0.00043266125
5 tree_r1_ebufn:2 0.00079464875
6 tree_r1_ebufn:3 0.000436970625

*RES
1 u0:Z tree_r1_ebufn:1 0.002241179
2 tree_r1_ebufn:1 tree_r1_ebufn:2 0.002241179
3 tree_r1_ebufn:2 u1:A 0.003419807
4 tree_r1_ebufn:2 tree_r1_ebufn:3 0.002571552
5 tree_r1_ebufn:3 u2:A 0.001955451
*END
