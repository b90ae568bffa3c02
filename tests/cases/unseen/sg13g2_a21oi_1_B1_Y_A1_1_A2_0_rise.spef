// Written by extractcalc unseen: the unseen loads of sg13g2_a21oi_1/B1:Y/A1=1,A2=0/rise, one net a point, R in kOhm.
*SPEF "ieee 1481-1999"
*DESIGN "sg13g2_a21oi_1_B1_Y_A1_1_A2_0_rise"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET p00 0.5
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.5
*END

*D_NET p01 300
*CONN
*I dut:Y O
*CAP
1 dut:Y 300
*END

*D_NET p02 0.5
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.5
*END

*D_NET p03 300
*CONN
*I dut:Y O
*CAP
1 dut:Y 300
*END

*D_NET p04 210.575591
*CONN
*I dut:Y O
*CAP
1 dut:Y 210.575591
*END

*D_NET p05 15.5192126
*CONN
*I dut:Y O
*CAP
1 dut:Y 15.5192126
*END

*D_NET p06 31.6990274
*CONN
*I dut:Y O
*CAP
1 dut:Y 31.6990274
*END

*D_NET p07 45.4225668
*CONN
*I dut:Y O
*CAP
1 dut:Y 45.4225668
*END

*D_NET p08 232.039591
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.29498513
2 sink:A 230.744606
*RES
1 dut:Y sink:A 7.24441909
*END

*D_NET p09 192.032846
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.929768637
2 sink:A 191.103078
*RES
1 dut:Y sink:A 0.691263265
*END

*D_NET p10 17.8863149
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 6.42606768
2 sink:A 11.4602473
*RES
1 dut:Y sink:A 8.4560545
*END

*D_NET p11 53.3698325
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 46.1984323
2 sink:A 7.17140023
*RES
1 dut:Y sink:A 0.992657321
*END

*D_NET p12 49.6700457
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 41.2368686
2 sink:A 8.43317709
*RES
1 dut:Y sink:A 0.256175239
*END

*D_NET p13 9.58772903
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 4.4588589
2 sink:A 5.12887013
*RES
1 dut:Y sink:A 5.50815176
*END

*D_NET p14 39.3687863
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 32.7839324
2 sink:A 6.58485388
*RES
1 dut:Y sink:A 1.27051439
*END

*D_NET p15 17.8696731
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 2.0928972
2 sink:A 15.7767759
*RES
1 dut:Y sink:A 4.48940245
*END

*D_NET p16 1.93425826
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.93425826
*END

*D_NET p17 1.65360132
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.65360132
*END

*D_NET p18 1.48752608
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.48752608
*END

