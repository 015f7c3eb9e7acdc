// Written by acbench ladder
*SPEF "IEEE 1481-1998"
*DESIGN "lwire"
*DATE ""
*VENDOR "ArrivalCalc"
*PROGRAM "acbench ladder"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET w 0.1724
*CONN
*I drv:X O
*I rcv:A I
*CAP
1 drv:X 0.00862000
2 w:1 0.01724000
3 w:2 0.01724000
4 w:3 0.01724000
5 w:4 0.01724000
6 w:5 0.01724000
7 w:6 0.01724000
8 w:7 0.01724000
9 w:8 0.01724000
10 w:9 0.01724000
11 rcv:A 0.00862000
*RES
1 drv:X w:1 0.12056000
2 w:1 w:2 0.12056000
3 w:2 w:3 0.12056000
4 w:3 w:4 0.12056000
5 w:4 w:5 0.12056000
6 w:5 w:6 0.12056000
7 w:6 w:7 0.12056000
8 w:7 w:8 0.12056000
9 w:8 w:9 0.12056000
10 w:9 rcv:A 0.12056000
*END
