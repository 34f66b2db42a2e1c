// two_pin_a221oi: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "two_pin_a221oi"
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

*D_NET two_pin_a221oi 0.010823744

*CONN
*I u0:Y O *D sg13g2_a221oi_1
*I u1:A I *D sg13g2_inv_1

*CAP
1 u0:Y 0.005411872
2 u1:A 0.005411872

*RES
1 u0:Y u1:A 162.25216
*END
