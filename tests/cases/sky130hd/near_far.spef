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

*D_NET near_far 0.012928125

*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_1
*I u1:A I *D sky130_fd_sc_hd__inv_1
*I u2:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 u0:Y 0.0004309375
2 u1:A 0.0004309375
3 u2:A 0.0004309375
4 near_far:1 0.000861875
5 near_far:2 0.0012928125
6 near_far:3 0.000861875
7 near_far:4 0.000861875
8 near_far:5 0.000861875
9 near_far:6 0.000861875
10 near_far:7 0.000861875
11 near_far:8 0.000861875
12 near_far:9 0.000861875
13 near_far:10 0.000861875
14 near_far:11 0.000861875
15 near_far:12 0.000861875
16 near_far:13 0.000861875

*RES
1 u0:Y near_far:1 4.4645
2 near_far:1 near_far:2 4.4645
3 near_far:2 u1:A 4.4645
4 near_far:2 near_far:3 4.4645
5 near_far:3 near_far:4 4.4645
6 near_far:4 near_far:5 4.4645
7 near_far:5 near_far:6 4.4645
8 near_far:6 near_far:7 4.4645
9 near_far:7 near_far:8 4.4645
10 near_far:8 near_far:9 4.4645
11 near_far:9 near_far:10 4.4645
12 near_far:10 near_far:11 4.4645
13 near_far:11 near_far:12 4.4645
14 near_far:12 near_far:13 4.4645
15 near_far:13 u2:A 4.4645
*END
