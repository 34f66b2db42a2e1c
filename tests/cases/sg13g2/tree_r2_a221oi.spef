// tree_r2_a221oi: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "tree_r2_a221oi"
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

*D_NET tree_r2_a221oi 54.71402592

*CONN
*I u0:Y O *D sg13g2_a221oi_1
*I u1:A I *D sg13g2_inv_1
*I u2:A I *D sg13g2_inv_1
*I u3:A I *D sg13g2_inv_1
*I u4:A I *D sg13g2_inv_1
*I u5:A I *D sg13g2_inv_1

*CAP
1 u0:Y 1.184459057
2 u1:A 0.3979980867
3 u2:A 0.36191894
4 u3:A 0.39574314
5 u4:A 0.38390467
6 u5:A 0.4213528914
7 tree_r2_a221oi:1 0.776603632
8 tree_r2_a221oi:2 0.776603632
9 tree_r2_a221oi:3 0.776603632
10 tree_r2_a221oi:4 0.776603632
11 tree_r2_a221oi:5 0.776603632
12 tree_r2_a221oi:6 0.776603632
13 tree_r2_a221oi:7 0.776603632
14 tree_r2_a221oi:8 0.776603632
15 tree_r2_a221oi:9 0.776603632
16 tree_r2_a221oi:10 1.186177112
17 tree_r2_a221oi:11 0.7959961733
18 tree_r2_a221oi:12 0.7959961733
19 tree_r2_a221oi:13 0.7959961733
20 tree_r2_a221oi:14 0.7959961733
21 tree_r2_a221oi:15 0.7959961733
22 tree_r2_a221oi:16 0.7997544178
23 tree_r2_a221oi:17 0.7997544178
24 tree_r2_a221oi:18 0.7997544178
25 tree_r2_a221oi:19 0.7997544178
26 tree_r2_a221oi:20 0.7997544178
27 tree_r2_a221oi:21 0.7997544178
28 tree_r2_a221oi:22 0.7997544178
29 tree_r2_a221oi:23 0.7997544178
30 tree_r2_a221oi:24 1.163458524
31 tree_r2_a221oi:25 0.72383788
32 tree_r2_a221oi:26 0.72383788
33 tree_r2_a221oi:27 0.72383788
34 tree_r2_a221oi:28 0.7963183086
35 tree_r2_a221oi:29 0.7963183086
36 tree_r2_a221oi:30 0.7963183086
37 tree_r2_a221oi:31 0.7963183086
38 tree_r2_a221oi:32 0.7963183086
39 tree_r2_a221oi:33 0.7963183086
40 tree_r2_a221oi:34 0.7939022943
41 tree_r2_a221oi:35 0.79148628
42 tree_r2_a221oi:36 0.79148628
43 tree_r2_a221oi:37 0.79148628
44 tree_r2_a221oi:38 0.79148628
45 tree_r2_a221oi:39 0.79148628
46 tree_r2_a221oi:40 0.79148628
47 tree_r2_a221oi:41 0.79148628
48 tree_r2_a221oi:42 0.7959961733
49 tree_r2_a221oi:43 0.7959961733
50 tree_r2_a221oi:44 0.7959961733
51 tree_r2_a221oi:45 0.7959961733
52 tree_r2_a221oi:46 0.7959961733
53 tree_r2_a221oi:47 0.7819027567
54 tree_r2_a221oi:48 0.76780934
55 tree_r2_a221oi:49 0.76780934
56 tree_r2_a221oi:50 0.76780934
57 tree_r2_a221oi:51 0.80332475
58 tree_r2_a221oi:52 0.80332475
59 tree_r2_a221oi:53 0.80332475
60 tree_r2_a221oi:54 0.80332475
61 tree_r2_a221oi:55 0.80332475
62 tree_r2_a221oi:56 0.80332475
63 tree_r2_a221oi:57 0.80332475
64 tree_r2_a221oi:58 0.8230152664
65 tree_r2_a221oi:59 0.8427057829
66 tree_r2_a221oi:60 0.8427057829
67 tree_r2_a221oi:61 0.8427057829
68 tree_r2_a221oi:62 0.8427057829
69 tree_r2_a221oi:63 0.8427057829
70 tree_r2_a221oi:64 0.8427057829

*RES
1 u0:Y tree_r2_a221oi:1 11.64159248
2 tree_r2_a221oi:1 tree_r2_a221oi:2 11.64159248
3 tree_r2_a221oi:2 tree_r2_a221oi:3 11.64159248
4 tree_r2_a221oi:3 tree_r2_a221oi:4 11.64159248
5 tree_r2_a221oi:4 tree_r2_a221oi:5 11.64159248
6 tree_r2_a221oi:5 tree_r2_a221oi:6 11.64159248
7 tree_r2_a221oi:6 tree_r2_a221oi:7 11.64159248
8 tree_r2_a221oi:7 tree_r2_a221oi:8 11.64159248
9 tree_r2_a221oi:8 tree_r2_a221oi:9 11.64159248
10 tree_r2_a221oi:9 tree_r2_a221oi:10 11.64159248
11 tree_r2_a221oi:10 tree_r2_a221oi:11 11.93229427
12 tree_r2_a221oi:11 tree_r2_a221oi:12 11.93229427
13 tree_r2_a221oi:12 tree_r2_a221oi:13 11.93229427
14 tree_r2_a221oi:13 tree_r2_a221oi:14 11.93229427
15 tree_r2_a221oi:14 tree_r2_a221oi:15 11.93229427
16 tree_r2_a221oi:15 u1:A 11.93229427
17 tree_r2_a221oi:10 tree_r2_a221oi:16 11.98863182
18 tree_r2_a221oi:16 tree_r2_a221oi:17 11.98863182
19 tree_r2_a221oi:17 tree_r2_a221oi:18 11.98863182
20 tree_r2_a221oi:18 tree_r2_a221oi:19 11.98863182
21 tree_r2_a221oi:19 tree_r2_a221oi:20 11.98863182
22 tree_r2_a221oi:20 tree_r2_a221oi:21 11.98863182
23 tree_r2_a221oi:21 tree_r2_a221oi:22 11.98863182
24 tree_r2_a221oi:22 tree_r2_a221oi:23 11.98863182
25 tree_r2_a221oi:23 tree_r2_a221oi:24 11.98863182
26 tree_r2_a221oi:24 tree_r2_a221oi:25 10.8506132
27 tree_r2_a221oi:25 tree_r2_a221oi:26 10.8506132
28 tree_r2_a221oi:26 tree_r2_a221oi:27 10.8506132
29 tree_r2_a221oi:27 u2:A 10.8506132
30 u0:Y tree_r2_a221oi:28 11.9371232
31 tree_r2_a221oi:28 tree_r2_a221oi:29 11.9371232
32 tree_r2_a221oi:29 tree_r2_a221oi:30 11.9371232
33 tree_r2_a221oi:30 tree_r2_a221oi:31 11.9371232
34 tree_r2_a221oi:31 tree_r2_a221oi:32 11.9371232
35 tree_r2_a221oi:32 tree_r2_a221oi:33 11.9371232
36 tree_r2_a221oi:33 tree_r2_a221oi:34 11.9371232
37 tree_r2_a221oi:34 tree_r2_a221oi:35 11.8646892
38 tree_r2_a221oi:35 tree_r2_a221oi:36 11.8646892
39 tree_r2_a221oi:36 tree_r2_a221oi:37 11.8646892
40 tree_r2_a221oi:37 tree_r2_a221oi:38 11.8646892
41 tree_r2_a221oi:38 tree_r2_a221oi:39 11.8646892
42 tree_r2_a221oi:39 tree_r2_a221oi:40 11.8646892
43 tree_r2_a221oi:40 tree_r2_a221oi:41 11.8646892
44 tree_r2_a221oi:41 u3:A 11.8646892
45 u0:Y tree_r2_a221oi:42 11.93229427
46 tree_r2_a221oi:42 tree_r2_a221oi:43 11.93229427
47 tree_r2_a221oi:43 tree_r2_a221oi:44 11.93229427
48 tree_r2_a221oi:44 tree_r2_a221oi:45 11.93229427
49 tree_r2_a221oi:45 tree_r2_a221oi:46 11.93229427
50 tree_r2_a221oi:46 tree_r2_a221oi:47 11.93229427
51 tree_r2_a221oi:47 tree_r2_a221oi:48 11.5097626
52 tree_r2_a221oi:48 tree_r2_a221oi:49 11.5097626
53 tree_r2_a221oi:49 tree_r2_a221oi:50 11.5097626
54 tree_r2_a221oi:50 u4:A 11.5097626
55 tree_r2_a221oi:24 tree_r2_a221oi:51 12.0421525
56 tree_r2_a221oi:51 tree_r2_a221oi:52 12.0421525
57 tree_r2_a221oi:52 tree_r2_a221oi:53 12.0421525
58 tree_r2_a221oi:53 tree_r2_a221oi:54 12.0421525
59 tree_r2_a221oi:54 tree_r2_a221oi:55 12.0421525
60 tree_r2_a221oi:55 tree_r2_a221oi:56 12.0421525
61 tree_r2_a221oi:56 tree_r2_a221oi:57 12.0421525
62 tree_r2_a221oi:57 tree_r2_a221oi:58 12.0421525
63 tree_r2_a221oi:58 tree_r2_a221oi:59 12.6324896
64 tree_r2_a221oi:59 tree_r2_a221oi:60 12.6324896
65 tree_r2_a221oi:60 tree_r2_a221oi:61 12.6324896
66 tree_r2_a221oi:61 tree_r2_a221oi:62 12.6324896
67 tree_r2_a221oi:62 tree_r2_a221oi:63 12.6324896
68 tree_r2_a221oi:63 tree_r2_a221oi:64 12.6324896
69 tree_r2_a221oi:64 u5:A 12.6324896
*END
