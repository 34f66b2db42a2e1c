// tree_r2_ebufn: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "tree_r2_ebufn"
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

*D_NET tree_r2_ebufn 6.061956

*CONN
*I u0:Z O *D sky130_fd_sc_hd__ebufn_4
*I u1:A I *D sky130_fd_sc_hd__inv_1
*I u2:A I *D sky130_fd_sc_hd__inv_1
*I u3:A I *D sky130_fd_sc_hd__inv_1
*I u4:A I *D sky130_fd_sc_hd__inv_1
*I u5:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 u0:Z 0.788474
2 u1:A 0.2645735
3 u2:A 0.160393
4 u3:A 0.350766
5 u4:A 0.1701365
6 u5:A 0.326782
7 tree_r2_ebufn:1 0.430213
8 tree_r2_ebufn:2 0.679047
9 tree_r2_ebufn:3 0.398734
10 tree_r2_ebufn:4 0.7157725
11 tree_r2_ebufn:5 0.65956
12 tree_r2_ebufn:6 0.43471
13 tree_r2_ebufn:7 0.6827945

*RES
1 u0:Z tree_r2_ebufn:1 205.9512
2 tree_r2_ebufn:1 tree_r2_ebufn:2 205.9512
3 tree_r2_ebufn:2 u1:A 253.3128
4 tree_r2_ebufn:2 tree_r2_ebufn:3 190.8816
5 tree_r2_ebufn:3 tree_r2_ebufn:4 190.8816
6 tree_r2_ebufn:4 u2:A 153.5664
7 u0:Z tree_r2_ebufn:5 295.6512
8 tree_r2_ebufn:5 u3:A 335.8368
9 u0:Z tree_r2_ebufn:6 253.3128
10 tree_r2_ebufn:6 u4:A 162.8952
11 tree_r2_ebufn:4 tree_r2_ebufn:7 340.86
12 tree_r2_ebufn:7 u5:A 312.8736
*END
