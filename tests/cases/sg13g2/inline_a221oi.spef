// inline_a221oi: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "inline_a221oi"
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

*1 inline_a221oi
*2 u0
*3 u1
*4 u2

*D_NET *1 112.296344

*CONN
*I *2:Y O *D sg13g2_a221oi_1
*I *3:A I *D sg13g2_inv_1
*I *4:A I *D sg13g2_inv_1

*CAP
1 *2:Y 0.4228025
2 *3:A 0.8447677673
3 *4:A 0.4219652673
4 *1:1 0.845605
5 *1:2 0.845605
6 *1:3 0.845605
7 *1:4 0.845605
8 *1:5 0.845605
9 *1:6 0.845605
10 *1:7 0.845605
11 *1:8 0.845605
12 *1:9 0.845605
13 *1:10 0.845605
14 *1:11 0.845605
15 *1:12 0.845605
16 *1:13 0.845605
17 *1:14 0.845605
18 *1:15 0.845605
19 *1:16 0.845605
20 *1:17 0.845605
21 *1:18 0.845605
22 *1:19 0.845605
23 *1:20 0.845605
24 *1:21 0.845605
25 *1:22 0.845605
26 *1:23 0.845605
27 *1:24 0.845605
28 *1:25 0.845605
29 *1:26 0.845605
30 *1:27 0.845605
31 *1:28 0.845605
32 *1:29 0.845605
33 *1:30 0.845605
34 *1:31 0.845605
35 *1:32 0.8439305347
36 *1:33 0.8439305347
37 *1:34 0.8439305347
38 *1:35 0.8439305347
39 *1:36 0.8439305347
40 *1:37 0.8439305347
41 *1:38 0.8439305347
42 *1:39 0.8439305347
43 *1:40 0.8439305347
44 *1:41 0.8439305347
45 *1:42 0.8439305347
46 *1:43 0.8439305347
47 *1:44 0.8439305347
48 *1:45 0.8439305347
49 *1:46 0.8439305347
50 *1:47 0.8439305347
51 *1:48 0.8439305347
52 *1:49 0.8439305347
53 *1:50 0.8439305347
54 *1:51 0.8439305347
55 *1:52 0.8439305347
56 *1:53 0.8439305347
57 *1:54 0.8439305347
58 *1:55 0.8439305347
59 *1:56 0.8439305347
60 *1:57 0.8439305347
61 *1:58 0.8439305347
62 *1:59 0.8439305347
63 *1:60 0.8439305347
64 *1:61 0.8439305347
65 *1:62 0.8439305347
66 *1:63 0.8439305347
67 *1:64 0.8439305347
68 *1:65 0.8439305347
69 *1:66 0.8439305347
70 *1:67 0.8439305347
71 *1:68 0.8439305347
72 *1:69 0.8439305347
73 *1:70 0.8439305347
74 *1:71 0.8439305347
75 *1:72 0.8439305347
76 *1:73 0.8439305347
77 *1:74 0.8439305347
78 *1:75 0.8439305347
79 *1:76 0.8439305347
80 *1:77 0.8439305347
81 *1:78 0.8439305347
82 *1:79 0.8439305347
83 *1:80 0.8439305347
84 *1:81 0.8439305347
85 *1:82 0.8439305347
86 *1:83 0.8439305347
87 *1:84 0.8439305347
88 *1:85 0.8439305347
89 *1:86 0.8439305347
90 *1:87 0.8439305347
91 *1:88 0.8439305347
92 *1:89 0.8439305347
93 *1:90 0.8439305347
94 *1:91 0.8439305347
95 *1:92 0.8439305347
96 *1:93 0.8439305347
97 *1:94 0.8439305347
98 *1:95 0.8439305347
99 *1:96 0.8439305347
100 *1:97 0.8439305347
101 *1:98 0.8439305347
102 *1:99 0.8439305347
103 *1:100 0.8439305347
104 *1:101 0.8439305347
105 *1:102 0.8439305347
106 *1:103 0.8439305347
107 *1:104 0.8439305347
108 *1:105 0.8439305347
109 *1:106 0.8439305347
110 *1:107 0.8439305347
111 *1:108 0.8439305347
112 *1:109 0.8439305347
113 *1:110 0.8439305347
114 *1:111 0.8439305347
115 *1:112 0.8439305347
116 *1:113 0.8439305347
117 *1:114 0.8439305347
118 *1:115 0.8439305347
119 *1:116 0.8439305347
120 *1:117 0.8439305347
121 *1:118 0.8439305347
122 *1:119 0.8439305347
123 *1:120 0.8439305347
124 *1:121 0.8439305347
125 *1:122 0.8439305347
126 *1:123 0.8439305347
127 *1:124 0.8439305347
128 *1:125 0.8439305347
129 *1:126 0.8439305347
130 *1:127 0.8439305347
131 *1:128 0.8439305347
132 *1:129 0.8439305347
133 *1:130 0.8439305347
134 *1:131 0.8439305347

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
32 *1:31 *3:A 0.01267595
33 *3:A *1:32 0.01265084911
34 *1:32 *1:33 0.01265084911
35 *1:33 *1:34 0.01265084911
36 *1:34 *1:35 0.01265084911
37 *1:35 *1:36 0.01265084911
38 *1:36 *1:37 0.01265084911
39 *1:37 *1:38 0.01265084911
40 *1:38 *1:39 0.01265084911
41 *1:39 *1:40 0.01265084911
42 *1:40 *1:41 0.01265084911
43 *1:41 *1:42 0.01265084911
44 *1:42 *1:43 0.01265084911
45 *1:43 *1:44 0.01265084911
46 *1:44 *1:45 0.01265084911
47 *1:45 *1:46 0.01265084911
48 *1:46 *1:47 0.01265084911
49 *1:47 *1:48 0.01265084911
50 *1:48 *1:49 0.01265084911
51 *1:49 *1:50 0.01265084911
52 *1:50 *1:51 0.01265084911
53 *1:51 *1:52 0.01265084911
54 *1:52 *1:53 0.01265084911
55 *1:53 *1:54 0.01265084911
56 *1:54 *1:55 0.01265084911
57 *1:55 *1:56 0.01265084911
58 *1:56 *1:57 0.01265084911
59 *1:57 *1:58 0.01265084911
60 *1:58 *1:59 0.01265084911
61 *1:59 *1:60 0.01265084911
62 *1:60 *1:61 0.01265084911
63 *1:61 *1:62 0.01265084911
64 *1:62 *1:63 0.01265084911
65 *1:63 *1:64 0.01265084911
66 *1:64 *1:65 0.01265084911
67 *1:65 *1:66 0.01265084911
68 *1:66 *1:67 0.01265084911
69 *1:67 *1:68 0.01265084911
70 *1:68 *1:69 0.01265084911
71 *1:69 *1:70 0.01265084911
72 *1:70 *1:71 0.01265084911
73 *1:71 *1:72 0.01265084911
74 *1:72 *1:73 0.01265084911
75 *1:73 *1:74 0.01265084911
76 *1:74 *1:75 0.01265084911
77 *1:75 *1:76 0.01265084911
78 *1:76 *1:77 0.01265084911
79 *1:77 *1:78 0.01265084911
80 *1:78 *1:79 0.01265084911
81 *1:79 *1:80 0.01265084911
82 *1:80 *1:81 0.01265084911
83 *1:81 *1:82 0.01265084911
84 *1:82 *1:83 0.01265084911
85 *1:83 *1:84 0.01265084911
86 *1:84 *1:85 0.01265084911
87 *1:85 *1:86 0.01265084911
88 *1:86 *1:87 0.01265084911
89 *1:87 *1:88 0.01265084911
90 *1:88 *1:89 0.01265084911
91 *1:89 *1:90 0.01265084911
92 *1:90 *1:91 0.01265084911
93 *1:91 *1:92 0.01265084911
94 *1:92 *1:93 0.01265084911
95 *1:93 *1:94 0.01265084911
96 *1:94 *1:95 0.01265084911
97 *1:95 *1:96 0.01265084911
98 *1:96 *1:97 0.01265084911
99 *1:97 *1:98 0.01265084911
100 *1:98 *1:99 0.01265084911
101 *1:99 *1:100 0.01265084911
102 *1:100 *1:101 0.01265084911
103 *1:101 *1:102 0.01265084911
104 *1:102 *1:103 0.01265084911
105 *1:103 *1:104 0.01265084911
106 *1:104 *1:105 0.01265084911
107 *1:105 *1:106 0.01265084911
108 *1:106 *1:107 0.01265084911
109 *1:107 *1:108 0.01265084911
110 *1:108 *1:109 0.01265084911
111 *1:109 *1:110 0.01265084911
112 *1:110 *1:111 0.01265084911
113 *1:111 *1:112 0.01265084911
114 *1:112 *1:113 0.01265084911
115 *1:113 *1:114 0.01265084911
116 *1:114 *1:115 0.01265084911
117 *1:115 *1:116 0.01265084911
118 *1:116 *1:117 0.01265084911
119 *1:117 *1:118 0.01265084911
120 *1:118 *1:119 0.01265084911
121 *1:119 *1:120 0.01265084911
122 *1:120 *1:121 0.01265084911
123 *1:121 *1:122 0.01265084911
124 *1:122 *1:123 0.01265084911
125 *1:123 *1:124 0.01265084911
126 *1:124 *1:125 0.01265084911
127 *1:125 *1:126 0.01265084911
128 *1:126 *1:127 0.01265084911
129 *1:127 *1:128 0.01265084911
130 *1:128 *1:129 0.01265084911
131 *1:129 *1:130 0.01265084911
132 *1:130 *1:131 0.01265084911
133 *1:131 *4:A 0.01265084911
*END
