// coupled_ebufn: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "coupled_ebufn"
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

*1 coupled_a_ebufn
*2 a0
*3 a1
*4 a2

*D_NET *1 0.01896125

*CONN
*I *2:Z O *D sky130_fd_sc_hd__ebufn_4
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 *2:Z 0.000172375
2 *3:A 0.0002585625
3 *4:A 0.0004309375
4 *1:1 0.0006033125
5 *1:2 0.000861875
6 *1:3 0.000861875
7 *1:4 0.000861875
8 *1:5 0.000861875
9 *1:6 0.000861875
10 *1:7 0.000861875
11 *1:8 0.000861875
12 *1:9 0.000861875
13 *1:10 0.000861875
14 *1:11 0.0011204375
15 *1:1 coupled_b_ebufn:1 0.0004309375
16 *1:2 coupled_b_ebufn:2 0.000861875
17 *1:3 coupled_b_ebufn:3 0.000861875
18 *1:4 coupled_b_ebufn:4 0.000861875
19 *1:5 coupled_b_ebufn:5 0.000861875
20 *1:6 coupled_b_ebufn:6 0.000861875
21 *1:7 coupled_b_ebufn:7 0.000861875
22 *1:8 coupled_b_ebufn:8 0.000861875
23 *1:9 coupled_b_ebufn:9 0.000861875
24 *1:10 coupled_b_ebufn:10 0.000861875
25 *1:11 coupled_b_ebufn:11 0.0004309375

*RES
1 *2:Z *1:1 0.0017858
2 *1:1 *1:2 0.0044645
3 *1:2 *1:3 0.0044645
4 *1:3 *1:4 0.0044645
5 *1:4 *1:5 0.0044645
6 *1:5 *1:6 0.0044645
7 *1:6 *1:7 0.0044645
8 *1:7 *1:8 0.0044645
9 *1:8 *1:9 0.0044645
10 *1:9 *1:10 0.0044645
11 *1:10 *1:11 0.0044645
12 *1:11 *3:A 0.0026787
13 *1:11 *4:A 0.0044645
*END

*D_NET coupled_b_ebufn 0.018099375

*CONN
*I b0:Z O *D sky130_fd_sc_hd__ebufn_4
*I b1:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 b0:Z 0.000172375
2 b1:A 0.0002585625
3 coupled_b_ebufn:1 0.0006033125
4 coupled_b_ebufn:2 0.000861875
5 coupled_b_ebufn:3 0.000861875
6 coupled_b_ebufn:4 0.000861875
7 coupled_b_ebufn:5 0.000861875
8 coupled_b_ebufn:6 0.000861875
9 coupled_b_ebufn:7 0.000861875
10 coupled_b_ebufn:8 0.000861875
11 coupled_b_ebufn:9 0.000861875
12 coupled_b_ebufn:10 0.000861875
13 coupled_b_ebufn:11 0.0006895
14 *1:1 coupled_b_ebufn:1 0.0004309375
15 *1:2 coupled_b_ebufn:2 0.000861875
16 *1:3 coupled_b_ebufn:3 0.000861875
17 *1:4 coupled_b_ebufn:4 0.000861875
18 *1:5 coupled_b_ebufn:5 0.000861875
19 *1:6 coupled_b_ebufn:6 0.000861875
20 *1:7 coupled_b_ebufn:7 0.000861875
21 *1:8 coupled_b_ebufn:8 0.000861875
22 *1:9 coupled_b_ebufn:9 0.000861875
23 *1:10 coupled_b_ebufn:10 0.000861875
24 *1:11 coupled_b_ebufn:11 0.0004309375

*RES
1 b0:Z coupled_b_ebufn:1 0.0017858
2 coupled_b_ebufn:1 coupled_b_ebufn:2 0.0044645
3 coupled_b_ebufn:2 coupled_b_ebufn:3 0.0044645
4 coupled_b_ebufn:3 coupled_b_ebufn:4 0.0044645
5 coupled_b_ebufn:4 coupled_b_ebufn:5 0.0044645
6 coupled_b_ebufn:5 coupled_b_ebufn:6 0.0044645
7 coupled_b_ebufn:6 coupled_b_ebufn:7 0.0044645
8 coupled_b_ebufn:7 coupled_b_ebufn:8 0.0044645
9 coupled_b_ebufn:8 coupled_b_ebufn:9 0.0044645
10 coupled_b_ebufn:9 coupled_b_ebufn:10 0.0044645
11 coupled_b_ebufn:10 coupled_b_ebufn:11 0.0044645
12 coupled_b_ebufn:11 b1:A 0.0026787
*END
