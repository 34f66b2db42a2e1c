// tree_r1_buf8: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "tree_r1_buf8"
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

*D_NET tree_r1_buf8 0.00963664896

*CONN
*I u0:X O *D sg13g2_buf_8
*I u1:A I *D sg13g2_inv_1
*I u2:A I *D sg13g2_inv_1

*CAP
1 u0:X 0.000347528576
2 u1:A 0.00033143288
3 u2:A 0.00037902768
4 tree_r1_buf8:1 0.000695057152
5 tree_r1_buf8:2 0.000695057152
6 tree_r1_buf8:3 0.000695057152
7 tree_r1_buf8:4 0.000695057152
8 tree_r1_buf8:5 0.001011259696
9 tree_r1_buf8:6 0.00066286576
10 tree_r1_buf8:7 0.00066286576
11 tree_r1_buf8:8 0.00066286576
12 tree_r1_buf8:9 0.00066459648
13 tree_r1_buf8:10 0.00066459648
14 tree_r1_buf8:11 0.00071132592
15 tree_r1_buf8:12 0.00075805536

*RES
1 u0:X tree_r1_buf8:1 0.00832352144
2 tree_r1_buf8:1 tree_r1_buf8:2 0.00832352144
3 tree_r1_buf8:2 tree_r1_buf8:3 0.00832352144
4 tree_r1_buf8:3 tree_r1_buf8:4 0.00832352144
5 tree_r1_buf8:4 tree_r1_buf8:5 0.00832352144
6 tree_r1_buf8:5 tree_r1_buf8:6 0.0079380197
7 tree_r1_buf8:6 tree_r1_buf8:7 0.0079380197
8 tree_r1_buf8:7 tree_r1_buf8:8 0.0079380197
9 tree_r1_buf8:8 u1:A 0.0079380197
10 tree_r1_buf8:5 tree_r1_buf8:9 0.0079587456
11 tree_r1_buf8:9 tree_r1_buf8:10 0.0079587456
12 tree_r1_buf8:10 tree_r1_buf8:11 0.0079587456
13 tree_r1_buf8:11 tree_r1_buf8:12 0.0090779442
14 tree_r1_buf8:12 u2:A 0.0090779442
*END
