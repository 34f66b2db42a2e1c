// inline_buf8: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "inline_buf8"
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
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*NAME_MAP

*1 inline_buf8
*2 u0
*3 u1
*4 u2

*D_NET *1 28.074086

*CONN
*I *2:X O *D sg13g2_buf_8
*I *3:A I *D sg13g2_inv_1
*I *4:A I *D sg13g2_inv_1

*CAP
1 *2:X 0.4228025
2 *3:A 0.8325956923
3 *4:A 0.4097931923
4 *1:1 0.845605
5 *1:2 0.845605
6 *1:3 0.845605
7 *1:4 0.845605
8 *1:5 0.845605
9 *1:6 0.845605
10 *1:7 0.845605
11 *1:8 0.8195863846
12 *1:9 0.8195863846
13 *1:10 0.8195863846
14 *1:11 0.8195863846
15 *1:12 0.8195863846
16 *1:13 0.8195863846
17 *1:14 0.8195863846
18 *1:15 0.8195863846
19 *1:16 0.8195863846
20 *1:17 0.8195863846
21 *1:18 0.8195863846
22 *1:19 0.8195863846
23 *1:20 0.8195863846
24 *1:21 0.8195863846
25 *1:22 0.8195863846
26 *1:23 0.8195863846
27 *1:24 0.8195863846
28 *1:25 0.8195863846
29 *1:26 0.8195863846
30 *1:27 0.8195863846
31 *1:28 0.8195863846
32 *1:29 0.8195863846
33 *1:30 0.8195863846
34 *1:31 0.8195863846
35 *1:32 0.8195863846

*RES
1 *2:X *1:1 0.01267595
2 *1:1 *1:2 0.01267595
3 *1:2 *1:3 0.01267595
4 *1:3 *1:4 0.01267595
5 *1:4 *1:5 0.01267595
6 *1:5 *1:6 0.01267595
7 *1:6 *1:7 0.01267595
8 *1:7 *3:A 0.01267595
9 *3:A *1:8 0.01228592077
10 *1:8 *1:9 0.01228592077
11 *1:9 *1:10 0.01228592077
12 *1:10 *1:11 0.01228592077
13 *1:11 *1:12 0.01228592077
14 *1:12 *1:13 0.01228592077
15 *1:13 *1:14 0.01228592077
16 *1:14 *1:15 0.01228592077
17 *1:15 *1:16 0.01228592077
18 *1:16 *1:17 0.01228592077
19 *1:17 *1:18 0.01228592077
20 *1:18 *1:19 0.01228592077
21 *1:19 *1:20 0.01228592077
22 *1:20 *1:21 0.01228592077
23 *1:21 *1:22 0.01228592077
24 *1:22 *1:23 0.01228592077
25 *1:23 *1:24 0.01228592077
26 *1:24 *1:25 0.01228592077
27 *1:25 *1:26 0.01228592077
28 *1:26 *1:27 0.01228592077
29 *1:27 *1:28 0.01228592077
30 *1:28 *1:29 0.01228592077
31 *1:29 *1:30 0.01228592077
32 *1:30 *1:31 0.01228592077
33 *1:31 *1:32 0.01228592077
34 *1:32 *4:A 0.01228592077
*END
