// comb: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "comb"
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

*NAME_MAP

*1 comb
*2 u0
*3 u1
*4 u2
*5 u3
*6 u4

*D_NET *1 10.39938

*CONN
*I *2:Y O *D BUFx4_ASAP7_75t_SL
*I *3:A I *D INVx1_ASAP7_75t_SL
*I *4:A I *D INVx1_ASAP7_75t_SL
*I *5:A I *D INVx1_ASAP7_75t_SL
*I *6:A I *D INVx1_ASAP7_75t_SL

*CAP
1 *2:Y 0.4333075
2 *3:A 0.4333075
3 *4:A 0.4333075
4 *5:A 0.4333075
5 *6:A 0.4333075
6 *1:1 0.866615
7 *1:2 1.2999225
8 *1:3 0.866615
9 *1:4 1.2999225
10 *1:5 0.866615
11 *1:6 1.2999225
12 *1:7 0.866615
13 *1:8 0.866615

*RES
1 *2:Y *1:1 161.5755
2 *1:1 *1:2 161.5755
3 *1:2 *1:3 161.5755
4 *1:3 *1:4 161.5755
5 *1:4 *1:5 161.5755
6 *1:5 *1:6 161.5755
7 *1:6 *1:7 161.5755
8 *1:7 *1:8 161.5755
9 *1:2 *3:A 161.5755
10 *1:4 *4:A 161.5755
11 *1:6 *5:A 161.5755
12 *1:8 *6:A 161.5755
*END
