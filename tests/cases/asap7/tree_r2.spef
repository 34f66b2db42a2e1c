// tree_r2: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "tree_r2"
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

*D_NET tree_r2 14.92575696

*CONN
*I u0:Y O *D BUFx4_ASAP7_75t_SL
*I u1:A I *D INVx1_ASAP7_75t_SL
*I u2:A I *D INVx1_ASAP7_75t_SL
*I u3:A I *D INVx1_ASAP7_75t_SL
*I u4:A I *D INVx1_ASAP7_75t_SL
*I u5:A I *D INVx1_ASAP7_75t_SL

*CAP
1 u0:Y 1.05896351
2 u1:A 0.32571663
3 u2:A 0.39491988
4 u3:A 0.43182828
5 u4:A 0.41891034
6 u5:A 0.40230156
7 tree_r2:1 0.70618072
8 tree_r2:2 0.70618072
9 tree_r2:3 1.00606147
10 tree_r2:4 0.65143326
11 tree_r2:5 0.65450896
12 tree_r2:6 0.65450896
13 tree_r2:7 1.16046161
14 tree_r2:8 0.76031304
15 tree_r2:9 0.8119848
16 tree_r2:10 0.86365656
17 tree_r2:11 0.65143326
18 tree_r2:12 0.74462697
19 tree_r2:13 0.8765745
20 tree_r2:14 0.84058881
21 tree_r2:15 0.80460312

*RES
1 u0:Y tree_r2:1 176.9110093
2 tree_r2:1 tree_r2:2 176.9110093
3 tree_r2:2 tree_r2:3 176.9110093
4 tree_r2:3 tree_r2:4 163.195783
5 tree_r2:4 u1:A 163.195783
6 tree_r2:3 tree_r2:5 163.9663013
7 tree_r2:5 tree_r2:6 163.9663013
8 tree_r2:6 tree_r2:7 163.9663013
9 tree_r2:7 u2:A 197.869108
10 u0:Y tree_r2:8 190.472132
11 tree_r2:8 tree_r2:9 190.472132
12 tree_r2:9 tree_r2:10 216.361548
13 tree_r2:10 u3:A 216.361548
14 u0:Y tree_r2:11 163.195783
15 tree_r2:11 tree_r2:12 163.195783
16 tree_r2:12 u4:A 209.889194
17 tree_r2:7 tree_r2:13 219.597725
18 tree_r2:13 tree_r2:14 219.597725
19 tree_r2:14 tree_r2:15 201.567596
20 tree_r2:15 u5:A 201.567596
*END
