// line_short_buf8: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "line_short_buf8"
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

*D_NET line_short_buf8 13.84576

*CONN
*I u0:X O *D sg13g2_buf_8
*I u1:A I *D sg13g2_inv_1

*CAP
1 u0:X 0.43268
2 u1:A 0.43268
3 line_short_buf8:1 0.86536
4 line_short_buf8:2 0.86536
5 line_short_buf8:3 0.86536
6 line_short_buf8:4 0.86536
7 line_short_buf8:5 0.86536
8 line_short_buf8:6 0.86536
9 line_short_buf8:7 0.86536
10 line_short_buf8:8 0.86536
11 line_short_buf8:9 0.86536
12 line_short_buf8:10 0.86536
13 line_short_buf8:11 0.86536
14 line_short_buf8:12 0.86536
15 line_short_buf8:13 0.86536
16 line_short_buf8:14 0.86536
17 line_short_buf8:15 0.86536

*RES
1 u0:X line_short_buf8:1 10.36295
2 line_short_buf8:1 line_short_buf8:2 10.36295
3 line_short_buf8:2 line_short_buf8:3 10.36295
4 line_short_buf8:3 line_short_buf8:4 10.36295
5 line_short_buf8:4 line_short_buf8:5 10.36295
6 line_short_buf8:5 line_short_buf8:6 10.36295
7 line_short_buf8:6 line_short_buf8:7 10.36295
8 line_short_buf8:7 line_short_buf8:8 10.36295
9 line_short_buf8:8 line_short_buf8:9 10.36295
10 line_short_buf8:9 line_short_buf8:10 10.36295
11 line_short_buf8:10 line_short_buf8:11 10.36295
12 line_short_buf8:11 line_short_buf8:12 10.36295
13 line_short_buf8:12 line_short_buf8:13 10.36295
14 line_short_buf8:13 line_short_buf8:14 10.36295
15 line_short_buf8:14 line_short_buf8:15 10.36295
16 line_short_buf8:15 u1:A 10.36295
*END
