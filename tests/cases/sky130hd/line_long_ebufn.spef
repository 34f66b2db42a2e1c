// line_long_ebufn: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "line_long_ebufn"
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

*1 line_long_ebufn
*2 u0
*3 u1

*D_NET *1 0.011992

*CONN
*I *2:Z O *D sky130_fd_sc_hd__ebufn_4
*I *3:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 *2:Z 0.00037475
2 *3:A 0.00037475
3 *1:1 0.0007495
4 *1:2 0.0007495
5 *1:3 0.0007495
6 *1:4 0.0007495
7 *1:5 0.0007495
8 *1:6 0.0007495
9 *1:7 0.0007495
10 *1:8 0.0007495
11 *1:9 0.0007495
12 *1:10 0.0007495
13 *1:11 0.0007495
14 *1:12 0.0007495
15 *1:13 0.0007495
16 *1:14 0.0007495
17 *1:15 0.0007495

*RES
1 *2:Z *1:1 0.3588
2 *1:1 *1:2 0.3588
3 *1:2 *1:3 0.3588
4 *1:3 *1:4 0.3588
5 *1:4 *1:5 0.3588
6 *1:5 *1:6 0.3588
7 *1:6 *1:7 0.3588
8 *1:7 *1:8 0.3588
9 *1:8 *1:9 0.3588
10 *1:9 *1:10 0.3588
11 *1:10 *1:11 0.3588
12 *1:11 *1:12 0.3588
13 *1:12 *1:13 0.3588
14 *1:13 *1:14 0.3588
15 *1:14 *1:15 0.3588
16 *1:15 *3:A 0.3588
*END
