// fork_a221oi: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "fork_a221oi"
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

*D_NET fork_a221oi 55.38304

*CONN
*I u0:Y O *D sg13g2_a221oi_1
*I u1:A I *D sg13g2_inv_1
*I u2:A I *D sg13g2_inv_1

*CAP
1 u0:Y 0.43268
2 u1:A 0.43268
3 u2:A 0.43268
4 fork_a221oi:1 0.86536
5 fork_a221oi:2 0.86536
6 fork_a221oi:3 0.86536
7 fork_a221oi:4 0.86536
8 fork_a221oi:5 0.86536
9 fork_a221oi:6 0.86536
10 fork_a221oi:7 0.86536
11 fork_a221oi:8 0.86536
12 fork_a221oi:9 0.86536
13 fork_a221oi:10 0.86536
14 fork_a221oi:11 0.86536
15 fork_a221oi:12 0.86536
16 fork_a221oi:13 0.86536
17 fork_a221oi:14 0.86536
18 fork_a221oi:15 0.86536
19 fork_a221oi:16 0.86536
20 fork_a221oi:17 0.86536
21 fork_a221oi:18 0.86536
22 fork_a221oi:19 0.86536
23 fork_a221oi:20 0.86536
24 fork_a221oi:21 0.86536
25 fork_a221oi:22 0.86536
26 fork_a221oi:23 0.86536
27 fork_a221oi:24 1.29804
28 fork_a221oi:25 0.86536
29 fork_a221oi:26 0.86536
30 fork_a221oi:27 0.86536
31 fork_a221oi:28 0.86536
32 fork_a221oi:29 0.86536
33 fork_a221oi:30 0.86536
34 fork_a221oi:31 0.86536
35 fork_a221oi:32 0.86536
36 fork_a221oi:33 0.86536
37 fork_a221oi:34 0.86536
38 fork_a221oi:35 0.86536
39 fork_a221oi:36 0.86536
40 fork_a221oi:37 0.86536
41 fork_a221oi:38 0.86536
42 fork_a221oi:39 0.86536
43 fork_a221oi:40 0.86536
44 fork_a221oi:41 0.86536
45 fork_a221oi:42 0.86536
46 fork_a221oi:43 0.86536
47 fork_a221oi:44 0.86536
48 fork_a221oi:45 0.86536
49 fork_a221oi:46 0.86536
50 fork_a221oi:47 0.86536
51 fork_a221oi:48 0.86536
52 fork_a221oi:49 0.86536
53 fork_a221oi:50 0.86536
54 fork_a221oi:51 0.86536
55 fork_a221oi:52 0.86536
56 fork_a221oi:53 0.86536
57 fork_a221oi:54 0.86536
58 fork_a221oi:55 0.86536
59 fork_a221oi:56 0.86536
60 fork_a221oi:57 0.86536
61 fork_a221oi:58 0.86536
62 fork_a221oi:59 0.86536
63 fork_a221oi:60 0.86536
64 fork_a221oi:61 0.86536
65 fork_a221oi:62 0.86536

*RES
1 u0:Y fork_a221oi:1 0.01036295
2 fork_a221oi:1 fork_a221oi:2 0.01036295
3 fork_a221oi:2 fork_a221oi:3 0.01036295
4 fork_a221oi:3 fork_a221oi:4 0.01036295
5 fork_a221oi:4 fork_a221oi:5 0.01036295
6 fork_a221oi:5 fork_a221oi:6 0.01036295
7 fork_a221oi:6 fork_a221oi:7 0.01036295
8 fork_a221oi:7 fork_a221oi:8 0.01036295
9 fork_a221oi:8 fork_a221oi:9 0.01036295
10 fork_a221oi:9 fork_a221oi:10 0.01036295
11 fork_a221oi:10 fork_a221oi:11 0.01036295
12 fork_a221oi:11 fork_a221oi:12 0.01036295
13 fork_a221oi:12 fork_a221oi:13 0.01036295
14 fork_a221oi:13 fork_a221oi:14 0.01036295
15 fork_a221oi:14 fork_a221oi:15 0.01036295
16 fork_a221oi:15 fork_a221oi:16 0.01036295
17 fork_a221oi:16 fork_a221oi:17 0.01036295
18 fork_a221oi:17 fork_a221oi:18 0.01036295
19 fork_a221oi:18 fork_a221oi:19 0.01036295
20 fork_a221oi:19 fork_a221oi:20 0.01036295
21 fork_a221oi:20 fork_a221oi:21 0.01036295
22 fork_a221oi:21 fork_a221oi:22 0.01036295
23 fork_a221oi:22 fork_a221oi:23 0.01036295
24 fork_a221oi:23 fork_a221oi:24 0.01036295
25 fork_a221oi:24 fork_a221oi:25 0.01036295
26 fork_a221oi:25 fork_a221oi:26 0.01036295
27 fork_a221oi:26 fork_a221oi:27 0.01036295
28 fork_a221oi:27 fork_a221oi:28 0.01036295
29 fork_a221oi:28 fork_a221oi:29 0.01036295
30 fork_a221oi:29 fork_a221oi:30 0.01036295
31 fork_a221oi:30 fork_a221oi:31 0.01036295
32 fork_a221oi:31 fork_a221oi:32 0.01036295
33 fork_a221oi:32 fork_a221oi:33 0.01036295
34 fork_a221oi:33 fork_a221oi:34 0.01036295
35 fork_a221oi:34 fork_a221oi:35 0.01036295
36 fork_a221oi:35 fork_a221oi:36 0.01036295
37 fork_a221oi:36 fork_a221oi:37 0.01036295
38 fork_a221oi:37 fork_a221oi:38 0.01036295
39 fork_a221oi:38 fork_a221oi:39 0.01036295
40 fork_a221oi:39 fork_a221oi:40 0.01036295
41 fork_a221oi:40 fork_a221oi:41 0.01036295
42 fork_a221oi:41 fork_a221oi:42 0.01036295
43 fork_a221oi:42 fork_a221oi:43 0.01036295
44 fork_a221oi:43 u1:A 0.01036295
45 fork_a221oi:24 fork_a221oi:44 0.01036295
46 fork_a221oi:44 fork_a221oi:45 0.01036295
47 fork_a221oi:45 fork_a221oi:46 0.01036295
48 fork_a221oi:46 fork_a221oi:47 0.01036295
49 fork_a221oi:47 fork_a221oi:48 0.01036295
50 fork_a221oi:48 fork_a221oi:49 0.01036295
51 fork_a221oi:49 fork_a221oi:50 0.01036295
52 fork_a221oi:50 fork_a221oi:51 0.01036295
53 fork_a221oi:51 fork_a221oi:52 0.01036295
54 fork_a221oi:52 fork_a221oi:53 0.01036295
55 fork_a221oi:53 fork_a221oi:54 0.01036295
56 fork_a221oi:54 fork_a221oi:55 0.01036295
57 fork_a221oi:55 fork_a221oi:56 0.01036295
58 fork_a221oi:56 fork_a221oi:57 0.01036295
59 fork_a221oi:57 fork_a221oi:58 0.01036295
60 fork_a221oi:58 fork_a221oi:59 0.01036295
61 fork_a221oi:59 fork_a221oi:60 0.01036295
62 fork_a221oi:60 fork_a221oi:61 0.01036295
63 fork_a221oi:61 fork_a221oi:62 0.01036295
64 fork_a221oi:62 u2:A 0.01036295
*END
