// Written for the SPEF reader tests: a resistance written with a decimal comma.
*SPEF "ieee 1481-1999"
*DESIGN "nokit_errors"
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

*D_NET *1 3
*CONN
*I *2:Y O
*I *3:A I
*CAP
1 *1:1 3
*RES
1 *2:Y *1:1 1
2 *1:1 *3:A 1,5
*END
