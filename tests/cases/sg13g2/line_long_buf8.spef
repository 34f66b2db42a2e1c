// line_long_buf8: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "line_long_buf8"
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

*NAME_MAP

*1 line_long_buf8
*2 u0
*3 u1

*D_NET *1 0.02705936

*CONN
*I *2:X O *D sg13g2_buf_8
*I *3:A I *D sg13g2_inv_1

*CAP
1 *2:X 0.0004228025
2 *3:A 0.0004228025
3 *1:1 0.000845605
4 *1:2 0.000845605
5 *1:3 0.000845605
6 *1:4 0.000845605
7 *1:5 0.000845605
8 *1:6 0.000845605
9 *1:7 0.000845605
10 *1:8 0.000845605
11 *1:9 0.000845605
12 *1:10 0.000845605
13 *1:11 0.000845605
14 *1:12 0.000845605
15 *1:13 0.000845605
16 *1:14 0.000845605
17 *1:15 0.000845605
18 *1:16 0.000845605
19 *1:17 0.000845605
20 *1:18 0.000845605
21 *1:19 0.000845605
22 *1:20 0.000845605
23 *1:21 0.000845605
24 *1:22 0.000845605
25 *1:23 0.000845605
26 *1:24 0.000845605
27 *1:25 0.000845605
28 *1:26 0.000845605
29 *1:27 0.000845605
30 *1:28 0.000845605
31 *1:29 0.000845605
32 *1:30 0.000845605
33 *1:31 0.000845605

*RES
1 *2:X *1:1 0.01267595
2 *1:1 *1:2 0.01267595
3 *1:2 *1:3 0.01267595
4 *1:3 *1:4 0.01267595
5 *1:4 *1:5 0.01267595
6 *1:5 *1:6 0.01267595
7 *1:6 *1:7 0.01267595
8 *1:7 *1:8 0.01267595
9 *1:8 *1:9 0.01267595
10 *1:9 *1:10 0.01267595
11 *1:10 *1:11 0.01267595
12 *1:11 *1:12 0.01267595
13 *1:12 *1:13 0.01267595
14 *1:13 *1:14 0.01267595
15 *1:14 *1:15 0.01267595
16 *1:15 *1:16 0.01267595
17 *1:16 *1:17 0.01267595
18 *1:17 *1:18 0.01267595
19 *1:18 *1:19 0.01267595
20 *1:19 *1:20 0.01267595
21 *1:20 *1:21 0.01267595
22 *1:21 *1:22 0.01267595
23 *1:22 *1:23 0.01267595
24 *1:23 *1:24 0.01267595
25 *1:24 *1:25 0.01267595
26 *1:25 *1:26 0.01267595
27 *1:26 *1:27 0.01267595
28 *1:27 *1:28 0.01267595
29 *1:28 *1:29 0.01267595
30 *1:29 *1:30 0.01267595
31 *1:30 *1:31 0.01267595
32 *1:31 *3:A 0.01267595
*END
