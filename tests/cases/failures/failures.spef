*SPEF "IEEE 1481-1998"
*DESIGN "failures"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM

*D_NET n0 50
*CONN
*I d0:Y O
*I r0:A I
*CAP
1 d0:Y 25
2 r0:A 25
*RES
1 d0:Y r0:A 200
*END
