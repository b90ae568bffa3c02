// Written for the parasitics tests: a two-segment ladder in KOHM and FF, whose twin in OHM is ladder_ohm.spef.
*SPEF "ieee 1481-1999"
*DESIGN "nokit_ladder"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 in
*2 wire
*3 u1
*4 u2

*PORTS
in I

*D_NET *1 3
*CONN
*P in I
*I *3:A I *D sg13g2_inv_1
*CAP
1 *1:1 1
2 *1:1 *2:1 2
*RES
1 in *1:1 0.1
2 *1:1 *3:A 0.1
*END

*D_NET *2 35
*CONN
*I *3:Y O *D sg13g2_inv_1
*I *4:A I *D sg13g2_inv_1
*CAP
1 *3:Y 5
2 *2:1 18
3 *4:A 10
4 *2:1 *1:1 2
*RES
1 *3:Y *2:1 2
2 *2:1 *4:A 3
*END
