// comb_buf8: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "comb_buf8"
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

*NAME_MAP

*1 comb_buf8
*2 u0
*3 u1
*4 u2
*5 u3
*6 u4

*D_NET *1 41.53728

*CONN
*I *2:X O *D sg13g2_buf_8
*I *3:A I *D sg13g2_inv_1
*I *4:A I *D sg13g2_inv_1
*I *5:A I *D sg13g2_inv_1
*I *6:A I *D sg13g2_inv_1

*CAP
1 *2:X 0.43268
2 *3:A 0.43268
3 *4:A 0.43268
4 *5:A 0.43268
5 *6:A 0.43268
6 *1:1 0.86536
7 *1:2 0.86536
8 *1:3 0.86536
9 *1:4 0.86536
10 *1:5 0.86536
11 *1:6 0.86536
12 *1:7 0.86536
13 *1:8 1.29804
14 *1:9 0.86536
15 *1:10 0.86536
16 *1:11 0.86536
17 *1:12 0.86536
18 *1:13 0.86536
19 *1:14 0.86536
20 *1:15 0.86536
21 *1:16 1.29804
22 *1:17 0.86536
23 *1:18 0.86536
24 *1:19 0.86536
25 *1:20 0.86536
26 *1:21 0.86536
27 *1:22 0.86536
28 *1:23 0.86536
29 *1:24 1.29804
30 *1:25 0.86536
31 *1:26 0.86536
32 *1:27 0.86536
33 *1:28 0.86536
34 *1:29 0.86536
35 *1:30 0.86536
36 *1:31 0.86536
37 *1:32 0.86536
38 *1:33 0.86536
39 *1:34 0.86536
40 *1:35 0.86536
41 *1:36 0.86536
42 *1:37 0.86536
43 *1:38 0.86536
44 *1:39 0.86536
45 *1:40 0.86536
46 *1:41 0.86536
47 *1:42 0.86536
48 *1:43 0.86536
49 *1:44 0.86536

*RES
1 *2:X *1:1 10.36295
2 *1:1 *1:2 10.36295
3 *1:2 *1:3 10.36295
4 *1:3 *1:4 10.36295
5 *1:4 *1:5 10.36295
6 *1:5 *1:6 10.36295
7 *1:6 *1:7 10.36295
8 *1:7 *1:8 10.36295
9 *1:8 *1:9 10.36295
10 *1:9 *1:10 10.36295
11 *1:10 *1:11 10.36295
12 *1:11 *1:12 10.36295
13 *1:12 *1:13 10.36295
14 *1:13 *1:14 10.36295
15 *1:14 *1:15 10.36295
16 *1:15 *1:16 10.36295
17 *1:16 *1:17 10.36295
18 *1:17 *1:18 10.36295
19 *1:18 *1:19 10.36295
20 *1:19 *1:20 10.36295
21 *1:20 *1:21 10.36295
22 *1:21 *1:22 10.36295
23 *1:22 *1:23 10.36295
24 *1:23 *1:24 10.36295
25 *1:24 *1:25 10.36295
26 *1:25 *1:26 10.36295
27 *1:26 *1:27 10.36295
28 *1:27 *1:28 10.36295
29 *1:28 *1:29 10.36295
30 *1:29 *1:30 10.36295
31 *1:30 *1:31 10.36295
32 *1:31 *1:32 10.36295
33 *1:8 *1:33 10.36295
34 *1:33 *1:34 10.36295
35 *1:34 *1:35 10.36295
36 *1:35 *3:A 10.36295
37 *1:16 *1:36 10.36295
38 *1:36 *1:37 10.36295
39 *1:37 *1:38 10.36295
40 *1:38 *4:A 10.36295
41 *1:24 *1:39 10.36295
42 *1:39 *1:40 10.36295
43 *1:40 *1:41 10.36295
44 *1:41 *5:A 10.36295
45 *1:32 *1:42 10.36295
46 *1:42 *1:43 10.36295
47 *1:43 *1:44 10.36295
48 *1:44 *6:A 10.36295
*END
