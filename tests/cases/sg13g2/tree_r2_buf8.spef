// tree_r2_buf8: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "tree_r2_buf8"
*DATE ""
*VENDOR "RELIQ"
*PROGRAM "tools/gen_nets.tcl"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET tree_r2_buf8 13.67850648

*CONN
*I u0:X O *D sg13g2_buf_8
*I u1:A I *D sg13g2_inv_1
*I u2:A I *D sg13g2_inv_1
*I u3:A I *D sg13g2_inv_1
*I u4:A I *D sg13g2_inv_1
*I u5:A I *D sg13g2_inv_1

*CAP
1 u0:X 0.9704726717
2 u1:A 0.298498565
3 u2:A 0.36191894
4 u3:A 0.39574314
5 u4:A 0.38390467
6 u5:A 0.36868378
7 tree_r2_buf8:1 0.6471696933
8 tree_r2_buf8:2 0.6471696933
9 tree_r2_buf8:3 0.9219913183
10 tree_r2_buf8:4 0.59699713
11 tree_r2_buf8:5 0.5998158133
12 tree_r2_buf8:6 0.5998158133
13 tree_r2_buf8:7 1.063489222
14 tree_r2_buf8:8 0.69677852
15 tree_r2_buf8:9 0.7441324
16 tree_r2_buf8:10 0.79148628
17 tree_r2_buf8:11 0.59699713
18 tree_r2_buf8:12 0.682403235
19 tree_r2_buf8:13 0.80332475
20 tree_r2_buf8:14 0.770346155
21 tree_r2_buf8:15 0.73736756

*RES
1 u0:X tree_r2_buf8:1 9.701327067
2 tree_r2_buf8:1 tree_r2_buf8:2 9.701327067
3 tree_r2_buf8:2 tree_r2_buf8:3 9.701327067
4 tree_r2_buf8:3 tree_r2_buf8:4 8.9492207
5 tree_r2_buf8:4 u1:A 8.9492207
6 tree_r2_buf8:3 tree_r2_buf8:5 8.991473867
7 tree_r2_buf8:5 tree_r2_buf8:6 8.991473867
8 tree_r2_buf8:6 tree_r2_buf8:7 8.991473867
9 tree_r2_buf8:7 u2:A 10.8506132
10 u0:X tree_r2_buf8:8 10.4449828
11 tree_r2_buf8:8 tree_r2_buf8:9 10.4449828
12 tree_r2_buf8:9 tree_r2_buf8:10 11.8646892
13 tree_r2_buf8:10 u3:A 11.8646892
14 u0:X tree_r2_buf8:11 8.9492207
15 tree_r2_buf8:11 tree_r2_buf8:12 8.9492207
16 tree_r2_buf8:12 u4:A 11.5097626
17 tree_r2_buf8:7 tree_r2_buf8:13 12.0421525
18 tree_r2_buf8:13 tree_r2_buf8:14 12.0421525
19 tree_r2_buf8:14 tree_r2_buf8:15 11.0534284
20 tree_r2_buf8:15 u5:A 11.0534284
*END
