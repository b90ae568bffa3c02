// Written by extractcalc unseen: the unseen loads of sg13g2_nand2_2/B:Y/A=1/fall, one net a point, R in kOhm.
*SPEF "ieee 1481-1999"
*DESIGN "sg13g2_nand2_2_B_Y_A_1_fall"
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

*D_NET p04 534.336988
*CONN
*I dut:Y O
*CAP
1 dut:Y 534.336988
*END

*D_NET p05 6.0530629
*CONN
*I dut:Y O
*CAP
1 dut:Y 6.0530629
*END

*D_NET p06 79.7661339
*CONN
*I dut:Y O
*CAP
1 dut:Y 79.7661339
*END

*D_NET p07 2.37877737
*CONN
*I dut:Y O
*CAP
1 dut:Y 2.37877737
*END

*D_NET p08 222.419341
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.0176232
2 sink:A 221.401718
*RES
1 dut:Y sink:A 6.86364129
*END

*D_NET p09 115.126954
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 57.1274968
2 sink:A 57.999457
*RES
1 dut:Y sink:A 0.134467782
*END

*D_NET p10 44.4768279
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 34.3411452
2 sink:A 10.1356826
*RES
1 dut:Y sink:A 1.89332278
*END

*D_NET p11 286.403082
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 14.0410803
2 sink:A 272.362001
*RES
1 dut:Y sink:A 0.493068179
*END

*D_NET p12 15.4716402
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.45518126
2 sink:A 14.0164589
*RES
1 dut:Y sink:A 3.58274704
*END

*D_NET p13 82.841943
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 51.9903797
2 sink:A 30.8515633
*RES
1 dut:Y sink:A 0.303988885
*END

*D_NET p14 207.99518
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 4.45016135
2 sink:A 203.545018
*RES
1 dut:Y sink:A 0.366099277
*END

*D_NET p15 37.4570893
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 12.8247662
2 sink:A 24.632323
*RES
1 dut:Y sink:A 6.2216574
*END

*D_NET p16 3.55770957
*CONN
*I dut:Y O
*CAP
1 dut:Y 3.55770957
*END

*D_NET p17 0.568329518
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.568329518
*END

*D_NET p18 2.83580213
*CONN
*I dut:Y O
*CAP
1 dut:Y 2.83580213
*END

