// near_far_ebufn: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "near_far_ebufn"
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

*D_NET near_far_ebufn 0.012928125

*CONN
*I u0:Z O *D sky130_fd_sc_hd__ebufn_4
*I u1:A I *D sky130_fd_sc_hd__inv_1
*I u2:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 u0:Z 0.0004309375
2 u1:A 0.0004309375
3 u2:A 0.0004309375
4 near_far_ebufn:1 0.000861875
5 near_far_ebufn:2 0.0012928125
6 near_far_ebufn:3 0.000861875
7 near_far_ebufn:4 0.000861875
8 near_far_ebufn:5 0.000861875
9 near_far_ebufn:6 0.000861875
10 near_far_ebufn:7 0.000861875
11 near_far_ebufn:8 0.000861875
12 near_far_ebufn:9 0.000861875
13 near_far_ebufn:10 0.000861875
14 near_far_ebufn:11 0.000861875
15 near_far_ebufn:12 0.000861875
16 near_far_ebufn:13 0.000861875

*RES
1 u0:Z near_far_ebufn:1 4.4645
2 near_far_ebufn:1 near_far_ebufn:2 4.4645
3 near_far_ebufn:2 u1:A 4.4645
4 near_far_ebufn:2 near_far_ebufn:3 4.4645
5 near_far_ebufn:3 near_far_ebufn:4 4.4645
6 near_far_ebufn:4 near_far_ebufn:5 4.4645
7 near_far_ebufn:5 near_far_ebufn:6 4.4645
8 near_far_ebufn:6 near_far_ebufn:7 4.4645
9 near_far_ebufn:7 near_far_ebufn:8 4.4645
10 near_far_ebufn:8 near_far_ebufn:9 4.4645
11 near_far_ebufn:9 near_far_ebufn:10 4.4645
12 near_far_ebufn:10 near_far_ebufn:11 4.4645
13 near_far_ebufn:11 near_far_ebufn:12 4.4645
14 near_far_ebufn:12 near_far_ebufn:13 4.4645
15 near_far_ebufn:13 u2:A 4.4645
*END
