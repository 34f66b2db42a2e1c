// comb_mixed: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "comb_mixed"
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

*D_NET comb_mixed 0.01039938

*CONN
*I u0:Y O *D BUFx4_ASAP7_75t_SL
*I u1:A I *D INVx1_ASAP7_75t_SL
*I u2:A I *D NAND2xp5_ASAP7_75t_SL
*I u3:A I *D INVx1_ASAP7_75t_SL
*I u4:A I *D NAND2xp5_ASAP7_75t_SL

*CAP
1 u0:Y 0.0004333075
2 u1:A 0.0004333075
3 u2:A 0.0004333075
4 u3:A 0.0004333075
5 u4:A 0.0004333075
6 comb_mixed:1 0.000866615
7 comb_mixed:2 0.0012999225
8 comb_mixed:3 0.000866615
9 comb_mixed:4 0.0012999225
10 comb_mixed:5 0.000866615
11 comb_mixed:6 0.0012999225
12 comb_mixed:7 0.000866615
13 comb_mixed:8 0.000866615

*RES
1 u0:Y comb_mixed:1 161.5755
2 comb_mixed:1 comb_mixed:2 161.5755
3 comb_mixed:2 comb_mixed:3 161.5755
4 comb_mixed:3 comb_mixed:4 161.5755
5 comb_mixed:4 comb_mixed:5 161.5755
6 comb_mixed:5 comb_mixed:6 161.5755
7 comb_mixed:6 comb_mixed:7 161.5755
8 comb_mixed:7 comb_mixed:8 161.5755
9 comb_mixed:2 u1:A 161.5755
10 comb_mixed:4 u2:A 161.5755
11 comb_mixed:6 u3:A 161.5755
12 comb_mixed:8 u4:A 161.5755
*END
