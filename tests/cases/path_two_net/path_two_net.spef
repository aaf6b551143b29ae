*SPEF "IEEE 1481-1998"
*DESIGN "path_two_net"
*DATE ""
*VENDOR "ufleak"
*PROGRAM "ufleak paths"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
in I
out O

*D_NET n1 3.75
*CONN
*I u1:Y O
*I u2:A I
*CAP
1 u1:Y 1.5
2 u2:A 2.25
*RES
1 u1:Y u2:A 75
*END

*D_NET out 2
*CONN
*I u2:Y O
*P out O
*CAP
1 u2:Y 0.8
2 out 1.2
*RES
1 u2:Y out 40
*END
