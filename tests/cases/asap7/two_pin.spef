// two_pin: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "two_pin"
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

*D_NET two_pin 0.002952672

*CONN
*I u0:Y O *D BUFx4_ASAP7_75t_SL
*I u1:A I *D INVx1_ASAP7_75t_SL

*CAP
1 u0:Y 0.001476336
2 u1:A 0.001476336

*RES
1 u0:Y u1:A 739.6976
*END
