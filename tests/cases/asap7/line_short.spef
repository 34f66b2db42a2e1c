// line_short: written by tools/gen_nets.tcl from its own description (seed 1)
*SPEF "IEEE 1481-1998"
*DESIGN "line_short"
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

*D_NET line_short 3.46646

*CONN
*I u0:Y O *D BUFx4_ASAP7_75t_SL
*I u1:A I *D INVx1_ASAP7_75t_SL

*CAP
1 u0:Y 0.4333075
2 u1:A 0.4333075
3 line_short:1 0.866615
4 line_short:2 0.866615
5 line_short:3 0.866615

*RES
1 u0:Y line_short:1 161.5755
2 line_short:1 line_short:2 161.5755
3 line_short:2 line_short:3 161.5755
4 line_short:3 u1:A 161.5755
*END
