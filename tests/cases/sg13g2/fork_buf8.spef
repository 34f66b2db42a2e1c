// fork_buf8: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "fork_buf8"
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

*D_NET fork_buf8 55.38304

*CONN
*I u0:X O *D sg13g2_buf_8
*I u1:A I *D sg13g2_inv_1
*I u2:A I *D sg13g2_inv_1

*CAP
1 u0:X 0.43268
2 u1:A 0.43268
3 u2:A 0.43268
4 fork_buf8:1 0.86536
5 fork_buf8:2 0.86536
6 fork_buf8:3 0.86536
7 fork_buf8:4 0.86536
8 fork_buf8:5 0.86536
9 fork_buf8:6 0.86536
10 fork_buf8:7 0.86536
11 fork_buf8:8 0.86536
12 fork_buf8:9 0.86536
13 fork_buf8:10 0.86536
14 fork_buf8:11 0.86536
15 fork_buf8:12 0.86536
16 fork_buf8:13 0.86536
17 fork_buf8:14 0.86536
18 fork_buf8:15 0.86536
19 fork_buf8:16 0.86536
20 fork_buf8:17 0.86536
21 fork_buf8:18 0.86536
22 fork_buf8:19 0.86536
23 fork_buf8:20 0.86536
24 fork_buf8:21 0.86536
25 fork_buf8:22 0.86536
26 fork_buf8:23 0.86536
27 fork_buf8:24 1.29804
28 fork_buf8:25 0.86536
29 fork_buf8:26 0.86536
30 fork_buf8:27 0.86536
31 fork_buf8:28 0.86536
32 fork_buf8:29 0.86536
33 fork_buf8:30 0.86536
34 fork_buf8:31 0.86536
35 fork_buf8:32 0.86536
36 fork_buf8:33 0.86536
37 fork_buf8:34 0.86536
38 fork_buf8:35 0.86536
39 fork_buf8:36 0.86536
40 fork_buf8:37 0.86536
41 fork_buf8:38 0.86536
42 fork_buf8:39 0.86536
43 fork_buf8:40 0.86536
44 fork_buf8:41 0.86536
45 fork_buf8:42 0.86536
46 fork_buf8:43 0.86536
47 fork_buf8:44 0.86536
48 fork_buf8:45 0.86536
49 fork_buf8:46 0.86536
50 fork_buf8:47 0.86536
51 fork_buf8:48 0.86536
52 fork_buf8:49 0.86536
53 fork_buf8:50 0.86536
54 fork_buf8:51 0.86536
55 fork_buf8:52 0.86536
56 fork_buf8:53 0.86536
57 fork_buf8:54 0.86536
58 fork_buf8:55 0.86536
59 fork_buf8:56 0.86536
60 fork_buf8:57 0.86536
61 fork_buf8:58 0.86536
62 fork_buf8:59 0.86536
63 fork_buf8:60 0.86536
64 fork_buf8:61 0.86536
65 fork_buf8:62 0.86536

*RES
1 u0:X fork_buf8:1 0.01036295
2 fork_buf8:1 fork_buf8:2 0.01036295
3 fork_buf8:2 fork_buf8:3 0.01036295
4 fork_buf8:3 fork_buf8:4 0.01036295
5 fork_buf8:4 fork_buf8:5 0.01036295
6 fork_buf8:5 fork_buf8:6 0.01036295
7 fork_buf8:6 fork_buf8:7 0.01036295
8 fork_buf8:7 fork_buf8:8 0.01036295
9 fork_buf8:8 fork_buf8:9 0.01036295
10 fork_buf8:9 fork_buf8:10 0.01036295
11 fork_buf8:10 fork_buf8:11 0.01036295
12 fork_buf8:11 fork_buf8:12 0.01036295
13 fork_buf8:12 fork_buf8:13 0.01036295
14 fork_buf8:13 fork_buf8:14 0.01036295
15 fork_buf8:14 fork_buf8:15 0.01036295
16 fork_buf8:15 fork_buf8:16 0.01036295
17 fork_buf8:16 fork_buf8:17 0.01036295
18 fork_buf8:17 fork_buf8:18 0.01036295
19 fork_buf8:18 fork_buf8:19 0.01036295
20 fork_buf8:19 fork_buf8:20 0.01036295
21 fork_buf8:20 fork_buf8:21 0.01036295
22 fork_buf8:21 fork_buf8:22 0.01036295
23 fork_buf8:22 fork_buf8:23 0.01036295
24 fork_buf8:23 fork_buf8:24 0.01036295
25 fork_buf8:24 fork_buf8:25 0.01036295
26 fork_buf8:25 fork_buf8:26 0.01036295
27 fork_buf8:26 fork_buf8:27 0.01036295
28 fork_buf8:27 fork_buf8:28 0.01036295
29 fork_buf8:28 fork_buf8:29 0.01036295
30 fork_buf8:29 fork_buf8:30 0.01036295
31 fork_buf8:30 fork_buf8:31 0.01036295
32 fork_buf8:31 fork_buf8:32 0.01036295
33 fork_buf8:32 fork_buf8:33 0.01036295
34 fork_buf8:33 fork_buf8:34 0.01036295
35 fork_buf8:34 fork_buf8:35 0.01036295
36 fork_buf8:35 fork_buf8:36 0.01036295
37 fork_buf8:36 fork_buf8:37 0.01036295
38 fork_buf8:37 fork_buf8:38 0.01036295
39 fork_buf8:38 fork_buf8:39 0.01036295
40 fork_buf8:39 fork_buf8:40 0.01036295
41 fork_buf8:40 fork_buf8:41 0.01036295
42 fork_buf8:41 fork_buf8:42 0.01036295
43 fork_buf8:42 fork_buf8:43 0.01036295
44 fork_buf8:43 u1:A 0.01036295
45 fork_buf8:24 fork_buf8:44 0.01036295
46 fork_buf8:44 fork_buf8:45 0.01036295
47 fork_buf8:45 fork_buf8:46 0.01036295
48 fork_buf8:46 fork_buf8:47 0.01036295
49 fork_buf8:47 fork_buf8:48 0.01036295
50 fork_buf8:48 fork_buf8:49 0.01036295
51 fork_buf8:49 fork_buf8:50 0.01036295
52 fork_buf8:50 fork_buf8:51 0.01036295
53 fork_buf8:51 fork_buf8:52 0.01036295
54 fork_buf8:52 fork_buf8:53 0.01036295
55 fork_buf8:53 fork_buf8:54 0.01036295
56 fork_buf8:54 fork_buf8:55 0.01036295
57 fork_buf8:55 fork_buf8:56 0.01036295
58 fork_buf8:56 fork_buf8:57 0.01036295
59 fork_buf8:57 fork_buf8:58 0.01036295
60 fork_buf8:58 fork_buf8:59 0.01036295
61 fork_buf8:59 fork_buf8:60 0.01036295
62 fork_buf8:60 fork_buf8:61 0.01036295
63 fork_buf8:61 fork_buf8:62 0.01036295
64 fork_buf8:62 u2:A 0.01036295
*END
