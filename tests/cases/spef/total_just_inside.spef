// Written for the SPEF reader tests: a *D_NET total 0.99% above the 100 fF sum of its *CAP entries, inside the reader's 1%.
*SPEF "ieee 1481-1999"
*DESIGN "nokit_totals"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 KOHM

*NAME_MAP
*1 wire
*2 u1
*3 u2
*4 other

*D_NET *1 100.99
*CONN
*I *2:Y O
*I *3:A I
*CAP
1 *2:Y 10
2 *1:1 60
3 *3:A 20
4 *1:1 *4:1 6
5 *1:1 *1:2 4
*RES
1 *2:Y *1:1 1
2 *1:1 *1:2 1
3 *1:2 *3:A 1
*END
