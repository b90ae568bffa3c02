// Written by extractcalc unseen: the unseen loads of sg13g2_nand2_2/B:Y/A=1/rise, one net a point, R in kOhm.
*SPEF "ieee 1481-1999"
*DESIGN "sg13g2_nand2_2_B_Y_A_1_rise"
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

*D_NET p01 583.783784
*CONN
*I dut:Y O
*CAP
1 dut:Y 583.783784
*END

*D_NET p02 0.5
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.5
*END

*D_NET p03 583.783784
*CONN
*I dut:Y O
*CAP
1 dut:Y 583.783784
*END

*D_NET p04 25.7693265
*CONN
*I dut:Y O
*CAP
1 dut:Y 25.7693265
*END

*D_NET p05 8.93594444
*CONN
*I dut:Y O
*CAP
1 dut:Y 8.93594444
*END

*D_NET p06 40.2271652
*CONN
*I dut:Y O
*CAP
1 dut:Y 40.2271652
*END

*D_NET p07 0.607897363
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.607897363
*END

*D_NET p08 373.467476
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.642594562
2 sink:A 372.824882
*RES
1 dut:Y sink:A 7.48839319
*END

*D_NET p09 30.509622
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.788004524
2 sink:A 29.7216175
*RES
1 dut:Y sink:A 6.2559344
*END

*D_NET p10 46.9923118
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 41.6552951
2 sink:A 5.33701671
*RES
1 dut:Y sink:A 0.118604609
*END

*D_NET p11 62.9348477
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 4.25170143
2 sink:A 58.6831463
*RES
1 dut:Y sink:A 0.189107123
*END

*D_NET p12 90.7248952
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 30.45137
2 sink:A 60.2735251
*RES
1 dut:Y sink:A 0.551955291
*END

*D_NET p13 110.477932
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 82.0430751
2 sink:A 28.4348567
*RES
1 dut:Y sink:A 8.67275031
*END

*D_NET p14 99.9880161
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 10.0777432
2 sink:A 89.9102729
*RES
1 dut:Y sink:A 2.31450225
*END

*D_NET p15 25.3912028
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.51785843
2 sink:A 23.8733444
*RES
1 dut:Y sink:A 0.521141504
*END

*D_NET p16 1.47417462
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.47417462
*END

*D_NET p17 0.816008368
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.816008368
*END

*D_NET p18 3.43218329
*CONN
*I dut:Y O
*CAP
1 dut:Y 3.43218329
*END

