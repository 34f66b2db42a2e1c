// near_far_buf8: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "near_far_buf8"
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
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET near_far_buf8 0.0519216

*CONN
*I u0:X O *D sg13g2_buf_8
*I u1:A I *D sg13g2_inv_1
*I u2:A I *D sg13g2_inv_1

*CAP
1 u0:X 0.00043268
2 u1:A 0.00043268
3 u2:A 0.00043268
4 near_far_buf8:1 0.00086536
5 near_far_buf8:2 0.00086536
6 near_far_buf8:3 0.00086536
7 near_far_buf8:4 0.00086536
8 near_far_buf8:5 0.00086536
9 near_far_buf8:6 0.00086536
10 near_far_buf8:7 0.00086536
11 near_far_buf8:8 0.00129804
12 near_far_buf8:9 0.00086536
13 near_far_buf8:10 0.00086536
14 near_far_buf8:11 0.00086536
15 near_far_buf8:12 0.00086536
16 near_far_buf8:13 0.00086536
17 near_far_buf8:14 0.00086536
18 near_far_buf8:15 0.00086536
19 near_far_buf8:16 0.00086536
20 near_far_buf8:17 0.00086536
21 near_far_buf8:18 0.00086536
22 near_far_buf8:19 0.00086536
23 near_far_buf8:20 0.00086536
24 near_far_buf8:21 0.00086536
25 near_far_buf8:22 0.00086536
26 near_far_buf8:23 0.00086536
27 near_far_buf8:24 0.00086536
28 near_far_buf8:25 0.00086536
29 near_far_buf8:26 0.00086536
30 near_far_buf8:27 0.00086536
31 near_far_buf8:28 0.00086536
32 near_far_buf8:29 0.00086536
33 near_far_buf8:30 0.00086536
34 near_far_buf8:31 0.00086536
35 near_far_buf8:32 0.00086536
36 near_far_buf8:33 0.00086536
37 near_far_buf8:34 0.00086536
38 near_far_buf8:35 0.00086536
39 near_far_buf8:36 0.00086536
40 near_far_buf8:37 0.00086536
41 near_far_buf8:38 0.00086536
42 near_far_buf8:39 0.00086536
43 near_far_buf8:40 0.00086536
44 near_far_buf8:41 0.00086536
45 near_far_buf8:42 0.00086536
46 near_far_buf8:43 0.00086536
47 near_far_buf8:44 0.00086536
48 near_far_buf8:45 0.00086536
49 near_far_buf8:46 0.00086536
50 near_far_buf8:47 0.00086536
51 near_far_buf8:48 0.00086536
52 near_far_buf8:49 0.00086536
53 near_far_buf8:50 0.00086536
54 near_far_buf8:51 0.00086536
55 near_far_buf8:52 0.00086536
56 near_far_buf8:53 0.00086536
57 near_far_buf8:54 0.00086536
58 near_far_buf8:55 0.00086536
59 near_far_buf8:56 0.00086536
60 near_far_buf8:57 0.00086536
61 near_far_buf8:58 0.00086536

*RES
1 u0:X near_far_buf8:1 10.36295
2 near_far_buf8:1 near_far_buf8:2 10.36295
3 near_far_buf8:2 near_far_buf8:3 10.36295
4 near_far_buf8:3 near_far_buf8:4 10.36295
5 near_far_buf8:4 near_far_buf8:5 10.36295
6 near_far_buf8:5 near_far_buf8:6 10.36295
7 near_far_buf8:6 near_far_buf8:7 10.36295
8 near_far_buf8:7 near_far_buf8:8 10.36295
9 near_far_buf8:8 near_far_buf8:9 10.36295
10 near_far_buf8:9 near_far_buf8:10 10.36295
11 near_far_buf8:10 near_far_buf8:11 10.36295
12 near_far_buf8:11 u1:A 10.36295
13 near_far_buf8:8 near_far_buf8:12 10.36295
14 near_far_buf8:12 near_far_buf8:13 10.36295
15 near_far_buf8:13 near_far_buf8:14 10.36295
16 near_far_buf8:14 near_far_buf8:15 10.36295
17 near_far_buf8:15 near_far_buf8:16 10.36295
18 near_far_buf8:16 near_far_buf8:17 10.36295
19 near_far_buf8:17 near_far_buf8:18 10.36295
20 near_far_buf8:18 near_far_buf8:19 10.36295
21 near_far_buf8:19 near_far_buf8:20 10.36295
22 near_far_buf8:20 near_far_buf8:21 10.36295
23 near_far_buf8:21 near_far_buf8:22 10.36295
24 near_far_buf8:22 near_far_buf8:23 10.36295
25 near_far_buf8:23 near_far_buf8:24 10.36295
26 near_far_buf8:24 near_far_buf8:25 10.36295
27 near_far_buf8:25 near_far_buf8:26 10.36295
28 near_far_buf8:26 near_far_buf8:27 10.36295
29 near_far_buf8:27 near_far_buf8:28 10.36295
30 near_far_buf8:28 near_far_buf8:29 10.36295
31 near_far_buf8:29 near_far_buf8:30 10.36295
32 near_far_buf8:30 near_far_buf8:31 10.36295
33 near_far_buf8:31 near_far_buf8:32 10.36295
34 near_far_buf8:32 near_far_buf8:33 10.36295
35 near_far_buf8:33 near_far_buf8:34 10.36295
36 near_far_buf8:34 near_far_buf8:35 10.36295
37 near_far_buf8:35 near_far_buf8:36 10.36295
38 near_far_buf8:36 near_far_buf8:37 10.36295
39 near_far_buf8:37 near_far_buf8:38 10.36295
40 near_far_buf8:38 near_far_buf8:39 10.36295
41 near_far_buf8:39 near_far_buf8:40 10.36295
42 near_far_buf8:40 near_far_buf8:41 10.36295
43 near_far_buf8:41 near_far_buf8:42 10.36295
44 near_far_buf8:42 near_far_buf8:43 10.36295
45 near_far_buf8:43 near_far_buf8:44 10.36295
46 near_far_buf8:44 near_far_buf8:45 10.36295
47 near_far_buf8:45 near_far_buf8:46 10.36295
48 near_far_buf8:46 near_far_buf8:47 10.36295
49 near_far_buf8:47 near_far_buf8:48 10.36295
50 near_far_buf8:48 near_far_buf8:49 10.36295
51 near_far_buf8:49 near_far_buf8:50 10.36295
52 near_far_buf8:50 near_far_buf8:51 10.36295
53 near_far_buf8:51 near_far_buf8:52 10.36295
54 near_far_buf8:52 near_far_buf8:53 10.36295
55 near_far_buf8:53 near_far_buf8:54 10.36295
56 near_far_buf8:54 near_far_buf8:55 10.36295
57 near_far_buf8:55 near_far_buf8:56 10.36295
58 near_far_buf8:56 near_far_buf8:57 10.36295
59 near_far_buf8:57 near_far_buf8:58 10.36295
60 near_far_buf8:58 u2:A 10.36295
*END
