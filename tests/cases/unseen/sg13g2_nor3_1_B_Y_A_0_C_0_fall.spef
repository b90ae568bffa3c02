// Written by extractcalc unseen: the unseen loads of sg13g2_nor3_1/B:Y/A=0,C=0/fall, one net a point, R in kOhm.
*SPEF "ieee 1481-1999"
*DESIGN "sg13g2_nor3_1_B_Y_A_0_C_0_fall"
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

*D_NET p04 140.344698
*CONN
*I dut:Y O
*CAP
1 dut:Y 140.344698
*END

*D_NET p05 0.586560546
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.586560546
*END

*D_NET p06 220.667037
*CONN
*I dut:Y O
*CAP
1 dut:Y 220.667037
*END

*D_NET p07 48.0238564
*CONN
*I dut:Y O
*CAP
1 dut:Y 48.0238564
*END

*D_NET p08 211.782218
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.564514741
2 sink:A 211.217703
*RES
1 dut:Y sink:A 5.46266445
*END

*D_NET p09 7.59479454
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.701781514
2 sink:A 6.89301303
*RES
1 dut:Y sink:A 0.408757461
*END

*D_NET p10 272.576778
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 2.55436787
2 sink:A 270.02241
*RES
1 dut:Y sink:A 3.74570366
*END

*D_NET p11 62.040277
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 3.7422809
2 sink:A 58.2979961
*RES
1 dut:Y sink:A 0.312518112
*END

*D_NET p12 25.4131648
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 5.51019785
2 sink:A 19.9029669
*RES
1 dut:Y sink:A 0.906021324
*END

*D_NET p13 12.4079159
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 4.72984637
2 sink:A 7.67806954
*RES
1 dut:Y sink:A 0.252265288
*END

*D_NET p14 33.8132326
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 27.5738806
2 sink:A 6.23935201
*RES
1 dut:Y sink:A 2.19927025
*END

*D_NET p15 6.84334436
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.83922761
2 sink:A 5.00411675
*RES
1 dut:Y sink:A 0.109562999
*END

*D_NET p16 1.82266016
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.82266016
*END

*D_NET p17 0.797237127
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.797237127
*END

*D_NET p18 1.2018259
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.2018259
*END

