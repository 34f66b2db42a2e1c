// fork_ebufn: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "fork_ebufn"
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

*D_NET fork_ebufn 13.79

*CONN
*I u0:Z O *D sky130_fd_sc_hd__ebufn_4
*I u1:A I *D sky130_fd_sc_hd__inv_1
*I u2:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 u0:Z 0.4309375
2 u1:A 0.4309375
3 u2:A 0.4309375
4 fork_ebufn:1 0.861875
5 fork_ebufn:2 0.861875
6 fork_ebufn:3 0.861875
7 fork_ebufn:4 0.861875
8 fork_ebufn:5 0.861875
9 fork_ebufn:6 1.2928125
10 fork_ebufn:7 0.861875
11 fork_ebufn:8 0.861875
12 fork_ebufn:9 0.861875
13 fork_ebufn:10 0.861875
14 fork_ebufn:11 0.861875
15 fork_ebufn:12 0.861875
16 fork_ebufn:13 0.861875
17 fork_ebufn:14 0.861875

*RES
1 u0:Z fork_ebufn:1 0.0044645
2 fork_ebufn:1 fork_ebufn:2 0.0044645
3 fork_ebufn:2 fork_ebufn:3 0.0044645
4 fork_ebufn:3 fork_ebufn:4 0.0044645
5 fork_ebufn:4 fork_ebufn:5 0.0044645
6 fork_ebufn:5 fork_ebufn:6 0.0044645
7 fork_ebufn:6 fork_ebufn:7 0.0044645
8 fork_ebufn:7 fork_ebufn:8 0.0044645
9 fork_ebufn:8 fork_ebufn:9 0.0044645
10 fork_ebufn:9 fork_ebufn:10 0.0044645
11 fork_ebufn:10 u1:A 0.0044645
12 fork_ebufn:6 fork_ebufn:11 0.0044645
13 fork_ebufn:11 fork_ebufn:12 0.0044645
14 fork_ebufn:12 fork_ebufn:13 0.0044645
15 fork_ebufn:13 fork_ebufn:14 0.0044645
16 fork_ebufn:14 u2:A 0.0044645
*END
