// coupled: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "coupled"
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

*1 coupled_a
*2 a0
*3 a1
*4 a2

*D_NET *1 0.01906553

*CONN
*I *2:Y O *D BUFx4_ASAP7_75t_SL
*I *3:A I *D INVx1_ASAP7_75t_SL
*I *4:A I *D INVx1_ASAP7_75t_SL

*CAP
1 *2:Y 0.000173323
2 *3:A 0.0002599845
3 *4:A 0.0004333075
4 *1:1 0.0006066305
5 *1:2 0.000866615
6 *1:3 0.000866615
7 *1:4 0.000866615
8 *1:5 0.000866615
9 *1:6 0.000866615
10 *1:7 0.000866615
11 *1:8 0.000866615
12 *1:9 0.000866615
13 *1:10 0.000866615
14 *1:11 0.0011265995
15 *1:1 coupled_b:1 0.0004333075
16 *1:2 coupled_b:2 0.000866615
17 *1:3 coupled_b:3 0.000866615
18 *1:4 coupled_b:4 0.000866615
19 *1:5 coupled_b:5 0.000866615
20 *1:6 coupled_b:6 0.000866615
21 *1:7 coupled_b:7 0.000866615
22 *1:8 coupled_b:8 0.000866615
23 *1:9 coupled_b:9 0.000866615
24 *1:10 coupled_b:10 0.000866615
25 *1:11 coupled_b:11 0.0004333075

*RES
1 *2:Y *1:1 0.0646302
2 *1:1 *1:2 0.1615755
3 *1:2 *1:3 0.1615755
4 *1:3 *1:4 0.1615755
5 *1:4 *1:5 0.1615755
6 *1:5 *1:6 0.1615755
7 *1:6 *1:7 0.1615755
8 *1:7 *1:8 0.1615755
9 *1:8 *1:9 0.1615755
10 *1:9 *1:10 0.1615755
11 *1:10 *1:11 0.1615755
12 *1:11 *3:A 0.0969453
13 *1:11 *4:A 0.1615755
*END

*D_NET coupled_b 0.018198915

*CONN
*I b0:Y O *D BUFx4_ASAP7_75t_SL
*I b1:A I *D INVx1_ASAP7_75t_SL

*CAP
1 b0:Y 0.000173323
2 b1:A 0.0002599845
3 coupled_b:1 0.0006066305
4 coupled_b:2 0.000866615
5 coupled_b:3 0.000866615
6 coupled_b:4 0.000866615
7 coupled_b:5 0.000866615
8 coupled_b:6 0.000866615
9 coupled_b:7 0.000866615
10 coupled_b:8 0.000866615
11 coupled_b:9 0.000866615
12 coupled_b:10 0.000866615
13 coupled_b:11 0.000693292
14 *1:1 coupled_b:1 0.0004333075
15 *1:2 coupled_b:2 0.000866615
16 *1:3 coupled_b:3 0.000866615
17 *1:4 coupled_b:4 0.000866615
18 *1:5 coupled_b:5 0.000866615
19 *1:6 coupled_b:6 0.000866615
20 *1:7 coupled_b:7 0.000866615
21 *1:8 coupled_b:8 0.000866615
22 *1:9 coupled_b:9 0.000866615
23 *1:10 coupled_b:10 0.000866615
24 *1:11 coupled_b:11 0.0004333075

*RES
1 b0:Y coupled_b:1 0.0646302
2 coupled_b:1 coupled_b:2 0.1615755
3 coupled_b:2 coupled_b:3 0.1615755
4 coupled_b:3 coupled_b:4 0.1615755
5 coupled_b:4 coupled_b:5 0.1615755
6 coupled_b:5 coupled_b:6 0.1615755
7 coupled_b:6 coupled_b:7 0.1615755
8 coupled_b:7 coupled_b:8 0.1615755
9 coupled_b:8 coupled_b:9 0.1615755
10 coupled_b:9 coupled_b:10 0.1615755
11 coupled_b:10 coupled_b:11 0.1615755
12 coupled_b:11 b1:A 0.0969453
*END
