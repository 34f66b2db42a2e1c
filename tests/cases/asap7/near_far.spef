// near_far: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "near_far"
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

*D_NET near_far 0.012999225

*CONN
*I u0:Y O *D BUFx4_ASAP7_75t_SL
*I u1:A I *D INVx1_ASAP7_75t_SL
*I u2:A I *D INVx1_ASAP7_75t_SL

*CAP
1 u0:Y 0.0004333075
2 u1:A 0.0004333075
3 u2:A 0.0004333075
4 near_far:1 0.000866615
5 near_far:2 0.0012999225
6 near_far:3 0.000866615
7 near_far:4 0.000866615
8 near_far:5 0.000866615
9 near_far:6 0.000866615
10 near_far:7 0.000866615
11 near_far:8 0.000866615
12 near_far:9 0.000866615
13 near_far:10 0.000866615
14 near_far:11 0.000866615
15 near_far:12 0.000866615
16 near_far:13 0.000866615

*RES
1 u0:Y near_far:1 161.5755
2 near_far:1 near_far:2 161.5755
3 near_far:2 u1:A 161.5755
4 near_far:2 near_far:3 161.5755
5 near_far:3 near_far:4 161.5755
6 near_far:4 near_far:5 161.5755
7 near_far:5 near_far:6 161.5755
8 near_far:6 near_far:7 161.5755
9 near_far:7 near_far:8 161.5755
10 near_far:8 near_far:9 161.5755
11 near_far:9 near_far:10 161.5755
12 near_far:10 near_far:11 161.5755
13 near_far:11 near_far:12 161.5755
14 near_far:12 near_far:13 161.5755
15 near_far:13 u2:A 161.5755
*END
