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

*D_NET fork 13.79

*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_1
*I u1:A I *D sky130_fd_sc_hd__inv_1
*I u2:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 u0:Y 0.4309375
2 u1:A 0.4309375
3 u2:A 0.4309375
4 fork:1 0.861875
5 fork:2 0.861875
6 fork:3 0.861875
7 fork:4 0.861875
8 fork:5 0.861875
9 fork:6 1.2928125
10 fork:7 0.861875
11 fork:8 0.861875
12 fork:9 0.861875
13 fork:10 0.861875
14 fork:11 0.861875
15 fork:12 0.861875
16 fork:13 0.861875
17 fork:14 0.861875

*RES
1 u0:Y fork:1 0.0044645
2 fork:1 fork:2 0.0044645
3 fork:2 fork:3 0.0044645
4 fork:3 fork:4 0.0044645
5 fork:4 fork:5 0.0044645
6 fork:5 fork:6 0.0044645
7 fork:6 fork:7 0.0044645
8 fork:7 fork:8 0.0044645
9 fork:8 fork:9 0.0044645
10 fork:9 fork:10 0.0044645
11 fork:10 u1:A 0.0044645
12 fork:6 fork:11 0.0044645
13 fork:11 fork:12 0.0044645
14 fork:12 fork:13 0.0044645
15 fork:13 fork:14 0.0044645
16 fork:14 u2:A 0.0044645
*END
