// fork: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "fork"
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

*D_NET fork 13.86584

*CONN
*I u0:Y O *D BUFx4_ASAP7_75t_SL
*I u1:A I *D INVx1_ASAP7_75t_SL
*I u2:A I *D INVx1_ASAP7_75t_SL

*CAP
1 u0:Y 0.4333075
2 u1:A 0.4333075
3 u2:A 0.4333075
4 fork:1 0.866615
5 fork:2 0.866615
6 fork:3 0.866615
7 fork:4 0.866615
8 fork:5 0.866615
9 fork:6 1.2999225
10 fork:7 0.866615
11 fork:8 0.866615
12 fork:9 0.866615
13 fork:10 0.866615
14 fork:11 0.866615
15 fork:12 0.866615
16 fork:13 0.866615
17 fork:14 0.866615

*RES
1 u0:Y fork:1 0.1615755
2 fork:1 fork:2 0.1615755
3 fork:2 fork:3 0.1615755
4 fork:3 fork:4 0.1615755
5 fork:4 fork:5 0.1615755
6 fork:5 fork:6 0.1615755
7 fork:6 fork:7 0.1615755
8 fork:7 fork:8 0.1615755
9 fork:8 fork:9 0.1615755
10 fork:9 fork:10 0.1615755
11 fork:10 u1:A 0.1615755
12 fork:6 fork:11 0.1615755
13 fork:11 fork:12 0.1615755
14 fork:12 fork:13 0.1615755
15 fork:13 fork:14 0.1615755
16 fork:14 u2:A 0.1615755
*END
