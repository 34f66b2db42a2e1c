// comb_mixed_a221oi: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "comb_mixed_a221oi"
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

*D_NET comb_mixed_a221oi 0.04153728

*CONN
*I u0:Y O *D sg13g2_a221oi_1
*I u1:A I *D sg13g2_inv_1
*I u2:A I *D sg13g2_nand2_1
*I u3:A I *D sg13g2_inv_1
*I u4:A I *D sg13g2_nand2_1

*CAP
1 u0:Y 0.00043268
2 u1:A 0.00043268
3 u2:A 0.00043268
4 u3:A 0.00043268
5 u4:A 0.00043268
6 comb_mixed_a221oi:1 0.00086536
7 comb_mixed_a221oi:2 0.00086536
8 comb_mixed_a221oi:3 0.00086536
9 comb_mixed_a221oi:4 0.00086536
10 comb_mixed_a221oi:5 0.00086536
11 comb_mixed_a221oi:6 0.00086536
12 comb_mixed_a221oi:7 0.00086536
13 comb_mixed_a221oi:8 0.00129804
14 comb_mixed_a221oi:9 0.00086536
15 comb_mixed_a221oi:10 0.00086536
16 comb_mixed_a221oi:11 0.00086536
17 comb_mixed_a221oi:12 0.00086536
18 comb_mixed_a221oi:13 0.00086536
19 comb_mixed_a221oi:14 0.00086536
20 comb_mixed_a221oi:15 0.00086536
21 comb_mixed_a221oi:16 0.00129804
22 comb_mixed_a221oi:17 0.00086536
23 comb_mixed_a221oi:18 0.00086536
24 comb_mixed_a221oi:19 0.00086536
25 comb_mixed_a221oi:20 0.00086536
26 comb_mixed_a221oi:21 0.00086536
27 comb_mixed_a221oi:22 0.00086536
28 comb_mixed_a221oi:23 0.00086536
29 comb_mixed_a221oi:24 0.00129804
30 comb_mixed_a221oi:25 0.00086536
31 comb_mixed_a221oi:26 0.00086536
32 comb_mixed_a221oi:27 0.00086536
33 comb_mixed_a221oi:28 0.00086536
34 comb_mixed_a221oi:29 0.00086536
35 comb_mixed_a221oi:30 0.00086536
36 comb_mixed_a221oi:31 0.00086536
37 comb_mixed_a221oi:32 0.00086536
38 comb_mixed_a221oi:33 0.00086536
39 comb_mixed_a221oi:34 0.00086536
40 comb_mixed_a221oi:35 0.00086536
41 comb_mixed_a221oi:36 0.00086536
42 comb_mixed_a221oi:37 0.00086536
43 comb_mixed_a221oi:38 0.00086536
44 comb_mixed_a221oi:39 0.00086536
45 comb_mixed_a221oi:40 0.00086536
46 comb_mixed_a221oi:41 0.00086536
47 comb_mixed_a221oi:42 0.00086536
48 comb_mixed_a221oi:43 0.00086536
49 comb_mixed_a221oi:44 0.00086536

*RES
1 u0:Y comb_mixed_a221oi:1 10.36295
2 comb_mixed_a221oi:1 comb_mixed_a221oi:2 10.36295
3 comb_mixed_a221oi:2 comb_mixed_a221oi:3 10.36295
4 comb_mixed_a221oi:3 comb_mixed_a221oi:4 10.36295
5 comb_mixed_a221oi:4 comb_mixed_a221oi:5 10.36295
6 comb_mixed_a221oi:5 comb_mixed_a221oi:6 10.36295
7 comb_mixed_a221oi:6 comb_mixed_a221oi:7 10.36295
8 comb_mixed_a221oi:7 comb_mixed_a221oi:8 10.36295
9 comb_mixed_a221oi:8 comb_mixed_a221oi:9 10.36295
10 comb_mixed_a221oi:9 comb_mixed_a221oi:10 10.36295
11 comb_mixed_a221oi:10 comb_mixed_a221oi:11 10.36295
12 comb_mixed_a221oi:11 comb_mixed_a221oi:12 10.36295
13 comb_mixed_a221oi:12 comb_mixed_a221oi:13 10.36295
14 comb_mixed_a221oi:13 comb_mixed_a221oi:14 10.36295
15 comb_mixed_a221oi:14 comb_mixed_a221oi:15 10.36295
16 comb_mixed_a221oi:15 comb_mixed_a221oi:16 10.36295
17 comb_mixed_a221oi:16 comb_mixed_a221oi:17 10.36295
18 comb_mixed_a221oi:17 comb_mixed_a221oi:18 10.36295
19 comb_mixed_a221oi:18 comb_mixed_a221oi:19 10.36295
20 comb_mixed_a221oi:19 comb_mixed_a221oi:20 10.36295
21 comb_mixed_a221oi:20 comb_mixed_a221oi:21 10.36295
22 comb_mixed_a221oi:21 comb_mixed_a221oi:22 10.36295
23 comb_mixed_a221oi:22 comb_mixed_a221oi:23 10.36295
24 comb_mixed_a221oi:23 comb_mixed_a221oi:24 10.36295
25 comb_mixed_a221oi:24 comb_mixed_a221oi:25 10.36295
26 comb_mixed_a221oi:25 comb_mixed_a221oi:26 10.36295
27 comb_mixed_a221oi:26 comb_mixed_a221oi:27 10.36295
28 comb_mixed_a221oi:27 comb_mixed_a221oi:28 10.36295
29 comb_mixed_a221oi:28 comb_mixed_a221oi:29 10.36295
30 comb_mixed_a221oi:29 comb_mixed_a221oi:30 10.36295
31 comb_mixed_a221oi:30 comb_mixed_a221oi:31 10.36295
32 comb_mixed_a221oi:31 comb_mixed_a221oi:32 10.36295
33 comb_mixed_a221oi:8 comb_mixed_a221oi:33 10.36295
34 comb_mixed_a221oi:33 comb_mixed_a221oi:34 10.36295
35 comb_mixed_a221oi:34 comb_mixed_a221oi:35 10.36295
36 comb_mixed_a221oi:35 u1:A 10.36295
37 comb_mixed_a221oi:16 comb_mixed_a221oi:36 10.36295
38 comb_mixed_a221oi:36 comb_mixed_a221oi:37 10.36295
39 comb_mixed_a221oi:37 comb_mixed_a221oi:38 10.36295
40 comb_mixed_a221oi:38 u2:A 10.36295
41 comb_mixed_a221oi:24 comb_mixed_a221oi:39 10.36295
42 comb_mixed_a221oi:39 comb_mixed_a221oi:40 10.36295
43 comb_mixed_a221oi:40 comb_mixed_a221oi:41 10.36295
44 comb_mixed_a221oi:41 u3:A 10.36295
45 comb_mixed_a221oi:32 comb_mixed_a221oi:42 10.36295
46 comb_mixed_a221oi:42 comb_mixed_a221oi:43 10.36295
47 comb_mixed_a221oi:43 comb_mixed_a221oi:44 10.36295
48 comb_mixed_a221oi:44 u4:A 10.36295
*END
