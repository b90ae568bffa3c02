// Written by extractcalc unseen: the unseen loads of sg13g2_nor3_1/B:Y/A=0,C=0/rise, one net a point, R in kOhm.
*SPEF "ieee 1481-1999"
*DESIGN "sg13g2_nor3_1_B_Y_A_0_C_0_rise"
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

*D_NET p01 312.162162
*CONN
*I dut:Y O
*CAP
1 dut:Y 312.162162
*END

*D_NET p02 0.5
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.5
*END

*D_NET p03 312.162162
*CONN
*I dut:Y O
*CAP
1 dut:Y 312.162162
*END

*D_NET p04 3.46643557
*CONN
*I dut:Y O
*CAP
1 dut:Y 3.46643557
*END

*D_NET p05 9.87732983
*CONN
*I dut:Y O
*CAP
1 dut:Y 9.87732983
*END

*D_NET p06 95.7870284
*CONN
*I dut:Y O
*CAP
1 dut:Y 95.7870284
*END

*D_NET p07 19.1551042
*CONN
*I dut:Y O
*CAP
1 dut:Y 19.1551042
*END

*D_NET p08 217.178869
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.56051276
2 sink:A 216.618357
*RES
1 dut:Y sink:A 5.68815998
*END

*D_NET p09 14.0149031
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 2.59024685
2 sink:A 11.4246562
*RES
1 dut:Y sink:A 9.93831833
*END

*D_NET p10 68.8063445
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.549939057
2 sink:A 68.2564055
*RES
1 dut:Y sink:A 1.02828093
*END

*D_NET p11 28.1169039
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.54389629
2 sink:A 26.5730077
*RES
1 dut:Y sink:A 1.56339697
*END

*D_NET p12 122.003033
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 32.810167
2 sink:A 89.1928664
*RES
1 dut:Y sink:A 6.92185469
*END

*D_NET p13 232.642439
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 46.2111038
2 sink:A 186.431335
*RES
1 dut:Y sink:A 7.52003305
*END

*D_NET p14 276.815094
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 10.0900903
2 sink:A 266.725004
*RES
1 dut:Y sink:A 6.15259837
*END

*D_NET p15 30.0466911
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 13.2236246
2 sink:A 16.8230665
*RES
1 dut:Y sink:A 0.217491197
*END

*D_NET p16 0.734409363
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.734409363
*END

*D_NET p17 0.608462499
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.608462499
*END

*D_NET p18 1.44364178
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.44364178
*END

