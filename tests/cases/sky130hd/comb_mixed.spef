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

*D_NET comb_mixed 0.0103425

*CONN
*I u0:Y O *D sky130_fd_sc_hd__mux2i_1
*I u1:A I *D sky130_fd_sc_hd__inv_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u3:A I *D sky130_fd_sc_hd__inv_1
*I u4:A I *D sky130_fd_sc_hd__nand2_1

*CAP
1 u0:Y 0.0004309375
2 u1:A 0.0004309375
3 u2:A 0.0004309375
4 u3:A 0.0004309375
5 u4:A 0.0004309375
6 comb_mixed:1 0.000861875
7 comb_mixed:2 0.0012928125
8 comb_mixed:3 0.000861875
9 comb_mixed:4 0.0012928125
10 comb_mixed:5 0.000861875
11 comb_mixed:6 0.0012928125
12 comb_mixed:7 0.000861875
13 comb_mixed:8 0.000861875

*RES
1 u0:Y comb_mixed:1 4.4645
2 comb_mixed:1 comb_mixed:2 4.4645
3 comb_mixed:2 comb_mixed:3 4.4645
4 comb_mixed:3 comb_mixed:4 4.4645
5 comb_mixed:4 comb_mixed:5 4.4645
6 comb_mixed:5 comb_mixed:6 4.4645
7 comb_mixed:6 comb_mixed:7 4.4645
8 comb_mixed:7 comb_mixed:8 4.4645
9 comb_mixed:2 u1:A 4.4645
10 comb_mixed:4 u2:A 4.4645
11 comb_mixed:6 u3:A 4.4645
12 comb_mixed:8 u4:A 4.4645
*END
