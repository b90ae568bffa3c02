// Written by extractcalc unseen: the unseen loads of sg13g2_nor3_1/C:Y/A=0,B=0/rise, one net a point, R in kOhm.
*SPEF "ieee 1481-1999"
*DESIGN "sg13g2_nor3_1_C_Y_A_0_B_0_rise"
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

*D_NET p04 0.576230668
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.576230668
*END

*D_NET p05 16.0289025
*CONN
*I dut:Y O
*CAP
1 dut:Y 16.0289025
*END

*D_NET p06 17.0169121
*CONN
*I dut:Y O
*CAP
1 dut:Y 17.0169121
*END

*D_NET p07 2.42702835
*CONN
*I dut:Y O
*CAP
1 dut:Y 2.42702835
*END

*D_NET p08 248.046469
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.607186127
2 sink:A 247.439283
*RES
1 dut:Y sink:A 3.61045824
*END

*D_NET p09 18.4797276
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.652846782
2 sink:A 17.8268808
*RES
1 dut:Y sink:A 0.149134876
*END

*D_NET p10 91.6893663
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 9.93930525
2 sink:A 81.7500611
*RES
1 dut:Y sink:A 1.12325155
*END

*D_NET p11 207.942647
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.942752391
2 sink:A 206.999894
*RES
1 dut:Y sink:A 7.62136065
*END

*D_NET p12 58.2492267
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.60554554
2 sink:A 57.6436812
*RES
1 dut:Y sink:A 0.798605078
*END

*D_NET p13 95.9143527
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 8.56528716
2 sink:A 87.3490655
*RES
1 dut:Y sink:A 0.204969676
*END

*D_NET p14 56.4051585
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.61646688
2 sink:A 54.7886916
*RES
1 dut:Y sink:A 0.399763541
*END

*D_NET p15 245.916729
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 5.22667409
2 sink:A 240.690055
*RES
1 dut:Y sink:A 0.526888149
*END

*D_NET p16 1.15690584
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.15690584
*END

*D_NET p17 0.781787396
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.781787396
*END

*D_NET p18 1.80749206
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.80749206
*END

