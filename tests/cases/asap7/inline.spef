// inline: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "inline"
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

*1 inline
*2 u0
*3 u1
*4 u2

*D_NET *1 30.633972

*CONN
*I *2:Y O *D BUFx4_ASAP7_75t_SL
*I *3:A I *D INVx1_ASAP7_75t_SL
*I *4:A I *D INVx1_ASAP7_75t_SL

*CAP
1 *2:Y 0.461355
2 *3:A 0.9085144615
3 *4:A 0.4471594615
4 *1:1 0.92271
5 *1:2 0.92271
6 *1:3 0.92271
7 *1:4 0.92271
8 *1:5 0.92271
9 *1:6 0.92271
10 *1:7 0.92271
11 *1:8 0.8943189231
12 *1:9 0.8943189231
13 *1:10 0.8943189231
14 *1:11 0.8943189231
15 *1:12 0.8943189231
16 *1:13 0.8943189231
17 *1:14 0.8943189231
18 *1:15 0.8943189231
19 *1:16 0.8943189231
20 *1:17 0.8943189231
21 *1:18 0.8943189231
22 *1:19 0.8943189231
23 *1:20 0.8943189231
24 *1:21 0.8943189231
25 *1:22 0.8943189231
26 *1:23 0.8943189231
27 *1:24 0.8943189231
28 *1:25 0.8943189231
29 *1:26 0.8943189231
30 *1:27 0.8943189231
31 *1:28 0.8943189231
32 *1:29 0.8943189231
33 *1:30 0.8943189231
34 *1:31 0.8943189231
35 *1:32 0.8943189231

*RES
1 *2:Y *1:1 0.2311555
2 *1:1 *1:2 0.2311555
3 *1:2 *1:3 0.2311555
4 *1:3 *1:4 0.2311555
5 *1:4 *1:5 0.2311555
6 *1:5 *1:6 0.2311555
7 *1:6 *1:7 0.2311555
8 *1:7 *3:A 0.2311555
9 *3:A *1:8 0.2240430231
10 *1:8 *1:9 0.2240430231
11 *1:9 *1:10 0.2240430231
12 *1:10 *1:11 0.2240430231
13 *1:11 *1:12 0.2240430231
14 *1:12 *1:13 0.2240430231
15 *1:13 *1:14 0.2240430231
16 *1:14 *1:15 0.2240430231
17 *1:15 *1:16 0.2240430231
18 *1:16 *1:17 0.2240430231
19 *1:17 *1:18 0.2240430231
20 *1:18 *1:19 0.2240430231
21 *1:19 *1:20 0.2240430231
22 *1:20 *1:21 0.2240430231
23 *1:21 *1:22 0.2240430231
24 *1:22 *1:23 0.2240430231
25 *1:23 *1:24 0.2240430231
26 *1:24 *1:25 0.2240430231
27 *1:25 *1:26 0.2240430231
28 *1:26 *1:27 0.2240430231
29 *1:27 *1:28 0.2240430231
30 *1:28 *1:29 0.2240430231
31 *1:29 *1:30 0.2240430231
32 *1:30 *1:31 0.2240430231
33 *1:31 *1:32 0.2240430231
34 *1:32 *4:A 0.2240430231
*END
