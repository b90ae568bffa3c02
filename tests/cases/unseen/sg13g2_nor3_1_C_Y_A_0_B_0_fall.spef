// Written by extractcalc unseen: the unseen loads of sg13g2_nor3_1/C:Y/A=0,B=0/fall, one net a point, R in kOhm.
*SPEF "ieee 1481-1999"
*DESIGN "sg13g2_nor3_1_C_Y_A_0_B_0_fall"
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

*D_NET p04 2.19965359
*CONN
*I dut:Y O
*CAP
1 dut:Y 2.19965359
*END

*D_NET p05 5.42808229
*CONN
*I dut:Y O
*CAP
1 dut:Y 5.42808229
*END

*D_NET p06 4.52815105
*CONN
*I dut:Y O
*CAP
1 dut:Y 4.52815105
*END

*D_NET p07 49.6397354
*CONN
*I dut:Y O
*CAP
1 dut:Y 49.6397354
*END

*D_NET p08 212.59977
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.791760634
2 sink:A 211.808009
*RES
1 dut:Y sink:A 4.71756701
*END

*D_NET p09 27.5640796
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.88801127
2 sink:A 25.6760683
*RES
1 dut:Y sink:A 4.84986337
*END

*D_NET p10 20.4248429
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.14546534
2 sink:A 19.2793776
*RES
1 dut:Y sink:A 2.14777278
*END

*D_NET p11 10.1625998
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.67768463
2 sink:A 8.48491512
*RES
1 dut:Y sink:A 0.528215164
*END

*D_NET p12 33.8606343
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 4.7977247
2 sink:A 29.0629096
*RES
1 dut:Y sink:A 0.118763262
*END

*D_NET p13 28.6644444
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 19.4496447
2 sink:A 9.2147997
*RES
1 dut:Y sink:A 1.07837231
*END

*D_NET p14 253.778885
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.752458276
2 sink:A 253.026427
*RES
1 dut:Y sink:A 3.24029176
*END

*D_NET p15 253.444364
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 3.02917556
2 sink:A 250.415189
*RES
1 dut:Y sink:A 0.85839294
*END

*D_NET p16 0.664012198
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.664012198
*END

*D_NET p17 0.532356817
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.532356817
*END

*D_NET p18 0.965082768
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.965082768
*END

