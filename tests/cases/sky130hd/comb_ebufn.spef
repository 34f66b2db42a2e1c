// comb_ebufn: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "comb_ebufn"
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

*NAME_MAP

*1 comb_ebufn
*2 u0
*3 u1
*4 u2
*5 u3
*6 u4

*D_NET *1 10.3425

*CONN
*I *2:Z O *D sky130_fd_sc_hd__ebufn_4
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__inv_1
*I *6:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 *2:Z 0.4309375
2 *3:A 0.4309375
3 *4:A 0.4309375
4 *5:A 0.4309375
5 *6:A 0.4309375
6 *1:1 0.861875
7 *1:2 1.2928125
8 *1:3 0.861875
9 *1:4 1.2928125
10 *1:5 0.861875
11 *1:6 1.2928125
12 *1:7 0.861875
13 *1:8 0.861875

*RES
1 *2:Z *1:1 4.4645
2 *1:1 *1:2 4.4645
3 *1:2 *1:3 4.4645
4 *1:3 *1:4 4.4645
5 *1:4 *1:5 4.4645
6 *1:5 *1:6 4.4645
7 *1:6 *1:7 4.4645
8 *1:7 *1:8 4.4645
9 *1:2 *3:A 4.4645
10 *1:4 *4:A 4.4645
11 *1:6 *5:A 4.4645
12 *1:8 *6:A 4.4645
*END
