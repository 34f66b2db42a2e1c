// inline_ebufn: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "inline_ebufn"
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

*NAME_MAP

*1 inline_ebufn
*2 u0
*3 u1
*4 u2

*D_NET *1 12.4417

*CONN
*I *2:Z O *D sky130_fd_sc_hd__ebufn_4
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 *2:Z 0.37475
2 *3:A 0.7379692308
3 *4:A 0.3632192308
4 *1:1 0.7495
5 *1:2 0.7495
6 *1:3 0.7495
7 *1:4 0.7264384615
8 *1:5 0.7264384615
9 *1:6 0.7264384615
10 *1:7 0.7264384615
11 *1:8 0.7264384615
12 *1:9 0.7264384615
13 *1:10 0.7264384615
14 *1:11 0.7264384615
15 *1:12 0.7264384615
16 *1:13 0.7264384615
17 *1:14 0.7264384615
18 *1:15 0.7264384615

*RES
1 *2:Z *1:1 0.3588
2 *1:1 *1:2 0.3588
3 *1:2 *1:3 0.3588
4 *1:3 *3:A 0.3588
5 *3:A *1:4 0.34776
6 *1:4 *1:5 0.34776
7 *1:5 *1:6 0.34776
8 *1:6 *1:7 0.34776
9 *1:7 *1:8 0.34776
10 *1:8 *1:9 0.34776
11 *1:9 *1:10 0.34776
12 *1:10 *1:11 0.34776
13 *1:11 *1:12 0.34776
14 *1:12 *1:13 0.34776
15 *1:13 *1:14 0.34776
16 *1:14 *1:15 0.34776
17 *1:15 *4:A 0.34776
*END
