// line_long_a221oi: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "line_long_a221oi"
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

*1 line_long_a221oi
*2 u0
*3 u1

*D_NET *1 0.10823744

*CONN
*I *2:Y O *D sg13g2_a221oi_1
*I *3:A I *D sg13g2_inv_1

*CAP
1 *2:Y 0.0004228025
2 *3:A 0.0004228025
3 *1:1 0.000845605
4 *1:2 0.000845605
5 *1:3 0.000845605
6 *1:4 0.000845605
7 *1:5 0.000845605
8 *1:6 0.000845605
9 *1:7 0.000845605
10 *1:8 0.000845605
11 *1:9 0.000845605
12 *1:10 0.000845605
13 *1:11 0.000845605
14 *1:12 0.000845605
15 *1:13 0.000845605
16 *1:14 0.000845605
17 *1:15 0.000845605
18 *1:16 0.000845605
19 *1:17 0.000845605
20 *1:18 0.000845605
21 *1:19 0.000845605
22 *1:20 0.000845605
23 *1:21 0.000845605
24 *1:22 0.000845605
25 *1:23 0.000845605
26 *1:24 0.000845605
27 *1:25 0.000845605
28 *1:26 0.000845605
29 *1:27 0.000845605
30 *1:28 0.000845605
31 *1:29 0.000845605
32 *1:30 0.000845605
33 *1:31 0.000845605
34 *1:32 0.000845605
35 *1:33 0.000845605
36 *1:34 0.000845605
37 *1:35 0.000845605
38 *1:36 0.000845605
39 *1:37 0.000845605
40 *1:38 0.000845605
41 *1:39 0.000845605
42 *1:40 0.000845605
43 *1:41 0.000845605
44 *1:42 0.000845605
45 *1:43 0.000845605
46 *1:44 0.000845605
47 *1:45 0.000845605
48 *1:46 0.000845605
49 *1:47 0.000845605
50 *1:48 0.000845605
51 *1:49 0.000845605
52 *1:50 0.000845605
53 *1:51 0.000845605
54 *1:52 0.000845605
55 *1:53 0.000845605
56 *1:54 0.000845605
57 *1:55 0.000845605
58 *1:56 0.000845605
59 *1:57 0.000845605
60 *1:58 0.000845605
61 *1:59 0.000845605
62 *1:60 0.000845605
63 *1:61 0.000845605
64 *1:62 0.000845605
65 *1:63 0.000845605
66 *1:64 0.000845605
67 *1:65 0.000845605
68 *1:66 0.000845605
69 *1:67 0.000845605
70 *1:68 0.000845605
71 *1:69 0.000845605
72 *1:70 0.000845605
73 *1:71 0.000845605
74 *1:72 0.000845605
75 *1:73 0.000845605
76 *1:74 0.000845605
77 *1:75 0.000845605
78 *1:76 0.000845605
79 *1:77 0.000845605
80 *1:78 0.000845605
81 *1:79 0.000845605
82 *1:80 0.000845605
83 *1:81 0.000845605
84 *1:82 0.000845605
85 *1:83 0.000845605
86 *1:84 0.000845605
87 *1:85 0.000845605
88 *1:86 0.000845605
89 *1:87 0.000845605
90 *1:88 0.000845605
91 *1:89 0.000845605
92 *1:90 0.000845605
93 *1:91 0.000845605
94 *1:92 0.000845605
95 *1:93 0.000845605
96 *1:94 0.000845605
97 *1:95 0.000845605
98 *1:96 0.000845605
99 *1:97 0.000845605
100 *1:98 0.000845605
101 *1:99 0.000845605
102 *1:100 0.000845605
103 *1:101 0.000845605
104 *1:102 0.000845605
105 *1:103 0.000845605
106 *1:104 0.000845605
107 *1:105 0.000845605
108 *1:106 0.000845605
109 *1:107 0.000845605
110 *1:108 0.000845605
111 *1:109 0.000845605
112 *1:110 0.000845605
113 *1:111 0.000845605
114 *1:112 0.000845605
115 *1:113 0.000845605
116 *1:114 0.000845605
117 *1:115 0.000845605
118 *1:116 0.000845605
119 *1:117 0.000845605
120 *1:118 0.000845605
121 *1:119 0.000845605
122 *1:120 0.000845605
123 *1:121 0.000845605
124 *1:122 0.000845605
125 *1:123 0.000845605
126 *1:124 0.000845605
127 *1:125 0.000845605
128 *1:126 0.000845605
129 *1:127 0.000845605

*RES
1 *2:Y *1:1 0.01267595
2 *1:1 *1:2 0.01267595
3 *1:2 *1:3 0.01267595
4 *1:3 *1:4 0.01267595
5 *1:4 *1:5 0.01267595
6 *1:5 *1:6 0.01267595
7 *1:6 *1:7 0.01267595
8 *1:7 *1:8 0.01267595
9 *1:8 *1:9 0.01267595
10 *1:9 *1:10 0.01267595
11 *1:10 *1:11 0.01267595
12 *1:11 *1:12 0.01267595
13 *1:12 *1:13 0.01267595
14 *1:13 *1:14 0.01267595
15 *1:14 *1:15 0.01267595
16 *1:15 *1:16 0.01267595
17 *1:16 *1:17 0.01267595
18 *1:17 *1:18 0.01267595
19 *1:18 *1:19 0.01267595
20 *1:19 *1:20 0.01267595
21 *1:20 *1:21 0.01267595
22 *1:21 *1:22 0.01267595
23 *1:22 *1:23 0.01267595
24 *1:23 *1:24 0.01267595
25 *1:24 *1:25 0.01267595
26 *1:25 *1:26 0.01267595
27 *1:26 *1:27 0.01267595
28 *1:27 *1:28 0.01267595
29 *1:28 *1:29 0.01267595
30 *1:29 *1:30 0.01267595
31 *1:30 *1:31 0.01267595
32 *1:31 *1:32 0.01267595
33 *1:32 *1:33 0.01267595
34 *1:33 *1:34 0.01267595
35 *1:34 *1:35 0.01267595
36 *1:35 *1:36 0.01267595
37 *1:36 *1:37 0.01267595
38 *1:37 *1:38 0.01267595
39 *1:38 *1:39 0.01267595
40 *1:39 *1:40 0.01267595
41 *1:40 *1:41 0.01267595
42 *1:41 *1:42 0.01267595
43 *1:42 *1:43 0.01267595
44 *1:43 *1:44 0.01267595
45 *1:44 *1:45 0.01267595
46 *1:45 *1:46 0.01267595
47 *1:46 *1:47 0.01267595
48 *1:47 *1:48 0.01267595
49 *1:48 *1:49 0.01267595
50 *1:49 *1:50 0.01267595
51 *1:50 *1:51 0.01267595
52 *1:51 *1:52 0.01267595
53 *1:52 *1:53 0.01267595
54 *1:53 *1:54 0.01267595
55 *1:54 *1:55 0.01267595
56 *1:55 *1:56 0.01267595
57 *1:56 *1:57 0.01267595
58 *1:57 *1:58 0.01267595
59 *1:58 *1:59 0.01267595
60 *1:59 *1:60 0.01267595
61 *1:60 *1:61 0.01267595
62 *1:61 *1:62 0.01267595
63 *1:62 *1:63 0.01267595
64 *1:63 *1:64 0.01267595
65 *1:64 *1:65 0.01267595
66 *1:65 *1:66 0.01267595
67 *1:66 *1:67 0.01267595
68 *1:67 *1:68 0.01267595
69 *1:68 *1:69 0.01267595
70 *1:69 *1:70 0.01267595
71 *1:70 *1:71 0.01267595
72 *1:71 *1:72 0.01267595
73 *1:72 *1:73 0.01267595
74 *1:73 *1:74 0.01267595
75 *1:74 *1:75 0.01267595
76 *1:75 *1:76 0.01267595
77 *1:76 *1:77 0.01267595
78 *1:77 *1:78 0.01267595
79 *1:78 *1:79 0.01267595
80 *1:79 *1:80 0.01267595
81 *1:80 *1:81 0.01267595
82 *1:81 *1:82 0.01267595
83 *1:82 *1:83 0.01267595
84 *1:83 *1:84 0.01267595
85 *1:84 *1:85 0.01267595
86 *1:85 *1:86 0.01267595
87 *1:86 *1:87 0.01267595
88 *1:87 *1:88 0.01267595
89 *1:88 *1:89 0.01267595
90 *1:89 *1:90 0.01267595
91 *1:90 *1:91 0.01267595
92 *1:91 *1:92 0.01267595
93 *1:92 *1:93 0.01267595
94 *1:93 *1:94 0.01267595
95 *1:94 *1:95 0.01267595
96 *1:95 *1:96 0.01267595
97 *1:96 *1:97 0.01267595
98 *1:97 *1:98 0.01267595
99 *1:98 *1:99 0.01267595
100 *1:99 *1:100 0.01267595
101 *1:100 *1:101 0.01267595
102 *1:101 *1:102 0.01267595
103 *1:102 *1:103 0.01267595
104 *1:103 *1:104 0.01267595
105 *1:104 *1:105 0.01267595
106 *1:105 *1:106 0.01267595
107 *1:106 *1:107 0.01267595
108 *1:107 *1:108 0.01267595
109 *1:108 *1:109 0.01267595
110 *1:109 *1:110 0.01267595
111 *1:110 *1:111 0.01267595
112 *1:111 *1:112 0.01267595
113 *1:112 *1:113 0.01267595
114 *1:113 *1:114 0.01267595
115 *1:114 *1:115 0.01267595
116 *1:115 *1:116 0.01267595
117 *1:116 *1:117 0.01267595
118 *1:117 *1:118 0.01267595
119 *1:118 *1:119 0.01267595
120 *1:119 *1:120 0.01267595
121 *1:120 *1:121 0.01267595
122 *1:121 *1:122 0.01267595
123 *1:122 *1:123 0.01267595
124 *1:123 *1:124 0.01267595
125 *1:124 *1:125 0.01267595
126 *1:125 *1:126 0.01267595
127 *1:126 *1:127 0.01267595
128 *1:127 *3:A 0.01267595
*END
