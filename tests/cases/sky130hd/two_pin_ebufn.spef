// two_pin_ebufn: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "two_pin_ebufn"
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

*D_NET two_pin_ebufn 0.0011992

*CONN
*I u0:Z O *D sky130_fd_sc_hd__ebufn_4
*I u1:A I *D sky130_fd_sc_hd__inv_1

*CAP
1 u0:Z 0.0005996
2 u1:A 0.0005996

*RES
1 u0:Z u1:A 574.08
*END
