// line_short_a221oi: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "line_short_a221oi"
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

*D_NET line_short_a221oi 13.84576

*CONN
*I u0:Y O *D sg13g2_a221oi_1
*I u1:A I *D sg13g2_inv_1

*CAP
1 u0:Y 0.43268
2 u1:A 0.43268
3 line_short_a221oi:1 0.86536
4 line_short_a221oi:2 0.86536
5 line_short_a221oi:3 0.86536
6 line_short_a221oi:4 0.86536
7 line_short_a221oi:5 0.86536
8 line_short_a221oi:6 0.86536
9 line_short_a221oi:7 0.86536
10 line_short_a221oi:8 0.86536
11 line_short_a221oi:9 0.86536
12 line_short_a221oi:10 0.86536
13 line_short_a221oi:11 0.86536
14 line_short_a221oi:12 0.86536
15 line_short_a221oi:13 0.86536
16 line_short_a221oi:14 0.86536
17 line_short_a221oi:15 0.86536

*RES
1 u0:Y line_short_a221oi:1 10.36295
2 line_short_a221oi:1 line_short_a221oi:2 10.36295
3 line_short_a221oi:2 line_short_a221oi:3 10.36295
4 line_short_a221oi:3 line_short_a221oi:4 10.36295
5 line_short_a221oi:4 line_short_a221oi:5 10.36295
6 line_short_a221oi:5 line_short_a221oi:6 10.36295
7 line_short_a221oi:6 line_short_a221oi:7 10.36295
8 line_short_a221oi:7 line_short_a221oi:8 10.36295
9 line_short_a221oi:8 line_short_a221oi:9 10.36295
10 line_short_a221oi:9 line_short_a221oi:10 10.36295
11 line_short_a221oi:10 line_short_a221oi:11 10.36295
12 line_short_a221oi:11 line_short_a221oi:12 10.36295
13 line_short_a221oi:12 line_short_a221oi:13 10.36295
14 line_short_a221oi:13 line_short_a221oi:14 10.36295
15 line_short_a221oi:14 line_short_a221oi:15 10.36295
16 line_short_a221oi:15 u1:A 10.36295
*END
