// line_long: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "line_long"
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

*1 line_long
*2 u0
*3 u1

*D_NET *1 0.02952672

*CONN
*I *2:Y O *D BUFx4_ASAP7_75t_SL
*I *3:A I *D INVx1_ASAP7_75t_SL

*CAP
1 *2:Y 0.000461355
2 *3:A 0.000461355
3 *1:1 0.00092271
4 *1:2 0.00092271
5 *1:3 0.00092271
6 *1:4 0.00092271
7 *1:5 0.00092271
8 *1:6 0.00092271
9 *1:7 0.00092271
10 *1:8 0.00092271
11 *1:9 0.00092271
12 *1:10 0.00092271
13 *1:11 0.00092271
14 *1:12 0.00092271
15 *1:13 0.00092271
16 *1:14 0.00092271
17 *1:15 0.00092271
18 *1:16 0.00092271
19 *1:17 0.00092271
20 *1:18 0.00092271
21 *1:19 0.00092271
22 *1:20 0.00092271
23 *1:21 0.00092271
24 *1:22 0.00092271
25 *1:23 0.00092271
26 *1:24 0.00092271
27 *1:25 0.00092271
28 *1:26 0.00092271
29 *1:27 0.00092271
30 *1:28 0.00092271
31 *1:29 0.00092271
32 *1:30 0.00092271
33 *1:31 0.00092271

*RES
1 *2:Y *1:1 0.2311555
2 *1:1 *1:2 0.2311555
3 *1:2 *1:3 0.2311555
4 *1:3 *1:4 0.2311555
5 *1:4 *1:5 0.2311555
6 *1:5 *1:6 0.2311555
7 *1:6 *1:7 0.2311555
8 *1:7 *1:8 0.2311555
9 *1:8 *1:9 0.2311555
10 *1:9 *1:10 0.2311555
11 *1:10 *1:11 0.2311555
12 *1:11 *1:12 0.2311555
13 *1:12 *1:13 0.2311555
14 *1:13 *1:14 0.2311555
15 *1:14 *1:15 0.2311555
16 *1:15 *1:16 0.2311555
17 *1:16 *1:17 0.2311555
18 *1:17 *1:18 0.2311555
19 *1:18 *1:19 0.2311555
20 *1:19 *1:20 0.2311555
21 *1:20 *1:21 0.2311555
22 *1:21 *1:22 0.2311555
23 *1:22 *1:23 0.2311555
24 *1:23 *1:24 0.2311555
25 *1:24 *1:25 0.2311555
26 *1:25 *1:26 0.2311555
27 *1:26 *1:27 0.2311555
28 *1:27 *1:28 0.2311555
29 *1:28 *1:29 0.2311555
30 *1:29 *1:30 0.2311555
31 *1:30 *1:31 0.2311555
32 *1:31 *3:A 0.2311555
*END
