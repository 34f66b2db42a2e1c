// line_short_ebufn: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "line_short_ebufn"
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

*D_NET line_short_ebufn 3.4475

*CONN
*I u0:Z O *D sky130_fd_sc_hd__ebufn_4
*I u1:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 u0:Z 0.4309375
2 u1:A 0.4309375
3 line_short_ebufn:1 0.861875
4 line_short_ebufn:2 0.861875
5 line_short_ebufn:3 0.861875

*RES
1 u0:Z line_short_ebufn:1 4.4645
2 line_short_ebufn:1 line_short_ebufn:2 4.4645
3 line_short_ebufn:2 line_short_ebufn:3 4.4645
4 line_short_ebufn:3 u1:A 4.4645
*END
