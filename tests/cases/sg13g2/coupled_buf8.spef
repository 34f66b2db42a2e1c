// coupled_buf8: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "coupled_buf8"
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

*1 coupled_a_buf8
*2 a0
*3 a1
*4 a2

*D_NET *1 0.07615168

*CONN
*I *2:X O *D sg13g2_buf_8
*I *3:A I *D sg13g2_inv_1
*I *4:A I *D sg13g2_inv_1

*CAP
1 *2:X 0.000346144
2 *3:A 0.000346144
3 *4:A 0.00043268
4 *1:1 0.000692288
5 *1:2 0.000778824
6 *1:3 0.00086536
7 *1:4 0.00086536
8 *1:5 0.00086536
9 *1:6 0.00086536
10 *1:7 0.00086536
11 *1:8 0.00086536
12 *1:9 0.00086536
13 *1:10 0.00086536
14 *1:11 0.00086536
15 *1:12 0.00086536
16 *1:13 0.00086536
17 *1:14 0.00086536
18 *1:15 0.00086536
19 *1:16 0.00086536
20 *1:17 0.00086536
21 *1:18 0.00086536
22 *1:19 0.00086536
23 *1:20 0.00086536
24 *1:21 0.00086536
25 *1:22 0.00086536
26 *1:23 0.00086536
27 *1:24 0.00086536
28 *1:25 0.00086536
29 *1:26 0.00086536
30 *1:27 0.00086536
31 *1:28 0.00086536
32 *1:29 0.00086536
33 *1:30 0.00086536
34 *1:31 0.00086536
35 *1:32 0.00086536
36 *1:33 0.00086536
37 *1:34 0.00086536
38 *1:35 0.00086536
39 *1:36 0.00086536
40 *1:37 0.00086536
41 *1:38 0.00086536
42 *1:39 0.00086536
43 *1:40 0.00086536
44 *1:41 0.00086536
45 *1:42 0.001211504
46 *1:43 0.000692288
47 *1:44 0.000692288
48 *1:45 0.00086536
49 *1:46 0.00086536
50 *1:47 0.00086536
51 *1:2 coupled_b_buf8:2 0.00043268
52 *1:3 coupled_b_buf8:3 0.00086536
53 *1:4 coupled_b_buf8:4 0.00086536
54 *1:5 coupled_b_buf8:5 0.00086536
55 *1:6 coupled_b_buf8:6 0.00086536
56 *1:7 coupled_b_buf8:7 0.00086536
57 *1:8 coupled_b_buf8:8 0.00086536
58 *1:9 coupled_b_buf8:9 0.00086536
59 *1:10 coupled_b_buf8:10 0.00086536
60 *1:11 coupled_b_buf8:11 0.00086536
61 *1:12 coupled_b_buf8:12 0.00086536
62 *1:13 coupled_b_buf8:13 0.00086536
63 *1:14 coupled_b_buf8:14 0.00086536
64 *1:15 coupled_b_buf8:15 0.00086536
65 *1:16 coupled_b_buf8:16 0.00086536
66 *1:17 coupled_b_buf8:17 0.00086536
67 *1:18 coupled_b_buf8:18 0.00086536
68 *1:19 coupled_b_buf8:19 0.00086536
69 *1:20 coupled_b_buf8:20 0.00086536
70 *1:21 coupled_b_buf8:21 0.00086536
71 *1:22 coupled_b_buf8:22 0.00086536
72 *1:23 coupled_b_buf8:23 0.00086536
73 *1:24 coupled_b_buf8:24 0.00086536
74 *1:25 coupled_b_buf8:25 0.00086536
75 *1:26 coupled_b_buf8:26 0.00086536
76 *1:27 coupled_b_buf8:27 0.00086536
77 *1:28 coupled_b_buf8:28 0.00086536
78 *1:29 coupled_b_buf8:29 0.00086536
79 *1:30 coupled_b_buf8:30 0.00086536
80 *1:31 coupled_b_buf8:31 0.00086536
81 *1:32 coupled_b_buf8:32 0.00086536
82 *1:33 coupled_b_buf8:33 0.00086536
83 *1:34 coupled_b_buf8:34 0.00086536
84 *1:35 coupled_b_buf8:35 0.00086536
85 *1:36 coupled_b_buf8:36 0.00086536
86 *1:37 coupled_b_buf8:37 0.00086536
87 *1:38 coupled_b_buf8:38 0.00086536
88 *1:39 coupled_b_buf8:39 0.00086536
89 *1:40 coupled_b_buf8:40 0.00086536
90 *1:41 coupled_b_buf8:41 0.00086536
91 *1:42 coupled_b_buf8:42 0.00043268

*RES
1 *2:X *1:1 0.00829036
2 *1:1 *1:2 0.00829036
3 *1:2 *1:3 0.01036295
4 *1:3 *1:4 0.01036295
5 *1:4 *1:5 0.01036295
6 *1:5 *1:6 0.01036295
7 *1:6 *1:7 0.01036295
8 *1:7 *1:8 0.01036295
9 *1:8 *1:9 0.01036295
10 *1:9 *1:10 0.01036295
11 *1:10 *1:11 0.01036295
12 *1:11 *1:12 0.01036295
13 *1:12 *1:13 0.01036295
14 *1:13 *1:14 0.01036295
15 *1:14 *1:15 0.01036295
16 *1:15 *1:16 0.01036295
17 *1:16 *1:17 0.01036295
18 *1:17 *1:18 0.01036295
19 *1:18 *1:19 0.01036295
20 *1:19 *1:20 0.01036295
21 *1:20 *1:21 0.01036295
22 *1:21 *1:22 0.01036295
23 *1:22 *1:23 0.01036295
24 *1:23 *1:24 0.01036295
25 *1:24 *1:25 0.01036295
26 *1:25 *1:26 0.01036295
27 *1:26 *1:27 0.01036295
28 *1:27 *1:28 0.01036295
29 *1:28 *1:29 0.01036295
30 *1:29 *1:30 0.01036295
31 *1:30 *1:31 0.01036295
32 *1:31 *1:32 0.01036295
33 *1:32 *1:33 0.01036295
34 *1:33 *1:34 0.01036295
35 *1:34 *1:35 0.01036295
36 *1:35 *1:36 0.01036295
37 *1:36 *1:37 0.01036295
38 *1:37 *1:38 0.01036295
39 *1:38 *1:39 0.01036295
40 *1:39 *1:40 0.01036295
41 *1:40 *1:41 0.01036295
42 *1:41 *1:42 0.01036295
43 *1:42 *1:43 0.00829036
44 *1:43 *1:44 0.00829036
45 *1:44 *3:A 0.00829036
46 *1:42 *1:45 0.01036295
47 *1:45 *1:46 0.01036295
48 *1:46 *1:47 0.01036295
49 *1:47 *4:A 0.01036295
*END

*D_NET coupled_b_buf8 0.07269024

*CONN
*I b0:X O *D sg13g2_buf_8
*I b1:A I *D sg13g2_inv_1

*CAP
1 b0:X 0.000346144
2 b1:A 0.000346144
3 coupled_b_buf8:1 0.000692288
4 coupled_b_buf8:2 0.000778824
5 coupled_b_buf8:3 0.00086536
6 coupled_b_buf8:4 0.00086536
7 coupled_b_buf8:5 0.00086536
8 coupled_b_buf8:6 0.00086536
9 coupled_b_buf8:7 0.00086536
10 coupled_b_buf8:8 0.00086536
11 coupled_b_buf8:9 0.00086536
12 coupled_b_buf8:10 0.00086536
13 coupled_b_buf8:11 0.00086536
14 coupled_b_buf8:12 0.00086536
15 coupled_b_buf8:13 0.00086536
16 coupled_b_buf8:14 0.00086536
17 coupled_b_buf8:15 0.00086536
18 coupled_b_buf8:16 0.00086536
19 coupled_b_buf8:17 0.00086536
20 coupled_b_buf8:18 0.00086536
21 coupled_b_buf8:19 0.00086536
22 coupled_b_buf8:20 0.00086536
23 coupled_b_buf8:21 0.00086536
24 coupled_b_buf8:22 0.00086536
25 coupled_b_buf8:23 0.00086536
26 coupled_b_buf8:24 0.00086536
27 coupled_b_buf8:25 0.00086536
28 coupled_b_buf8:26 0.00086536
29 coupled_b_buf8:27 0.00086536
30 coupled_b_buf8:28 0.00086536
31 coupled_b_buf8:29 0.00086536
32 coupled_b_buf8:30 0.00086536
33 coupled_b_buf8:31 0.00086536
34 coupled_b_buf8:32 0.00086536
35 coupled_b_buf8:33 0.00086536
36 coupled_b_buf8:34 0.00086536
37 coupled_b_buf8:35 0.00086536
38 coupled_b_buf8:36 0.00086536
39 coupled_b_buf8:37 0.00086536
40 coupled_b_buf8:38 0.00086536
41 coupled_b_buf8:39 0.00086536
42 coupled_b_buf8:40 0.00086536
43 coupled_b_buf8:41 0.00086536
44 coupled_b_buf8:42 0.000778824
45 coupled_b_buf8:43 0.000692288
46 coupled_b_buf8:44 0.000692288
47 *1:2 coupled_b_buf8:2 0.00043268
48 *1:3 coupled_b_buf8:3 0.00086536
49 *1:4 coupled_b_buf8:4 0.00086536
50 *1:5 coupled_b_buf8:5 0.00086536
51 *1:6 coupled_b_buf8:6 0.00086536
52 *1:7 coupled_b_buf8:7 0.00086536
53 *1:8 coupled_b_buf8:8 0.00086536
54 *1:9 coupled_b_buf8:9 0.00086536
55 *1:10 coupled_b_buf8:10 0.00086536
56 *1:11 coupled_b_buf8:11 0.00086536
57 *1:12 coupled_b_buf8:12 0.00086536
58 *1:13 coupled_b_buf8:13 0.00086536
59 *1:14 coupled_b_buf8:14 0.00086536
60 *1:15 coupled_b_buf8:15 0.00086536
61 *1:16 coupled_b_buf8:16 0.00086536
62 *1:17 coupled_b_buf8:17 0.00086536
63 *1:18 coupled_b_buf8:18 0.00086536
64 *1:19 coupled_b_buf8:19 0.00086536
65 *1:20 coupled_b_buf8:20 0.00086536
66 *1:21 coupled_b_buf8:21 0.00086536
67 *1:22 coupled_b_buf8:22 0.00086536
68 *1:23 coupled_b_buf8:23 0.00086536
69 *1:24 coupled_b_buf8:24 0.00086536
70 *1:25 coupled_b_buf8:25 0.00086536
71 *1:26 coupled_b_buf8:26 0.00086536
72 *1:27 coupled_b_buf8:27 0.00086536
73 *1:28 coupled_b_buf8:28 0.00086536
74 *1:29 coupled_b_buf8:29 0.00086536
75 *1:30 coupled_b_buf8:30 0.00086536
76 *1:31 coupled_b_buf8:31 0.00086536
77 *1:32 coupled_b_buf8:32 0.00086536
78 *1:33 coupled_b_buf8:33 0.00086536
79 *1:34 coupled_b_buf8:34 0.00086536
80 *1:35 coupled_b_buf8:35 0.00086536
81 *1:36 coupled_b_buf8:36 0.00086536
82 *1:37 coupled_b_buf8:37 0.00086536
83 *1:38 coupled_b_buf8:38 0.00086536
84 *1:39 coupled_b_buf8:39 0.00086536
85 *1:40 coupled_b_buf8:40 0.00086536
86 *1:41 coupled_b_buf8:41 0.00086536
87 *1:42 coupled_b_buf8:42 0.00043268

*RES
1 b0:X coupled_b_buf8:1 0.00829036
2 coupled_b_buf8:1 coupled_b_buf8:2 0.00829036
3 coupled_b_buf8:2 coupled_b_buf8:3 0.01036295
4 coupled_b_buf8:3 coupled_b_buf8:4 0.01036295
5 coupled_b_buf8:4 coupled_b_buf8:5 0.01036295
6 coupled_b_buf8:5 coupled_b_buf8:6 0.01036295
7 coupled_b_buf8:6 coupled_b_buf8:7 0.01036295
8 coupled_b_buf8:7 coupled_b_buf8:8 0.01036295
9 coupled_b_buf8:8 coupled_b_buf8:9 0.01036295
10 coupled_b_buf8:9 coupled_b_buf8:10 0.01036295
11 coupled_b_buf8:10 coupled_b_buf8:11 0.01036295
12 coupled_b_buf8:11 coupled_b_buf8:12 0.01036295
13 coupled_b_buf8:12 coupled_b_buf8:13 0.01036295
14 coupled_b_buf8:13 coupled_b_buf8:14 0.01036295
15 coupled_b_buf8:14 coupled_b_buf8:15 0.01036295
16 coupled_b_buf8:15 coupled_b_buf8:16 0.01036295
17 coupled_b_buf8:16 coupled_b_buf8:17 0.01036295
18 coupled_b_buf8:17 coupled_b_buf8:18 0.01036295
19 coupled_b_buf8:18 coupled_b_buf8:19 0.01036295
20 coupled_b_buf8:19 coupled_b_buf8:20 0.01036295
21 coupled_b_buf8:20 coupled_b_buf8:21 0.01036295
22 coupled_b_buf8:21 coupled_b_buf8:22 0.01036295
23 coupled_b_buf8:22 coupled_b_buf8:23 0.01036295
24 coupled_b_buf8:23 coupled_b_buf8:24 0.01036295
25 coupled_b_buf8:24 coupled_b_buf8:25 0.01036295
26 coupled_b_buf8:25 coupled_b_buf8:26 0.01036295
27 coupled_b_buf8:26 coupled_b_buf8:27 0.01036295
28 coupled_b_buf8:27 coupled_b_buf8:28 0.01036295
29 coupled_b_buf8:28 coupled_b_buf8:29 0.01036295
30 coupled_b_buf8:29 coupled_b_buf8:30 0.01036295
31 coupled_b_buf8:30 coupled_b_buf8:31 0.01036295
32 coupled_b_buf8:31 coupled_b_buf8:32 0.01036295
33 coupled_b_buf8:32 coupled_b_buf8:33 0.01036295
34 coupled_b_buf8:33 coupled_b_buf8:34 0.01036295
35 coupled_b_buf8:34 coupled_b_buf8:35 0.01036295
36 coupled_b_buf8:35 coupled_b_buf8:36 0.01036295
37 coupled_b_buf8:36 coupled_b_buf8:37 0.01036295
38 coupled_b_buf8:37 coupled_b_buf8:38 0.01036295
39 coupled_b_buf8:38 coupled_b_buf8:39 0.01036295
40 coupled_b_buf8:39 coupled_b_buf8:40 0.01036295
41 coupled_b_buf8:40 coupled_b_buf8:41 0.01036295
42 coupled_b_buf8:41 coupled_b_buf8:42 0.01036295
43 coupled_b_buf8:42 coupled_b_buf8:43 0.00829036
44 coupled_b_buf8:43 coupled_b_buf8:44 0.00829036
45 coupled_b_buf8:44 b1:A 0.00829036
*END
