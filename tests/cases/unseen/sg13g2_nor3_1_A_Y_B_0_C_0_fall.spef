// Written by extractcalc unseen: the unseen loads of sg13g2_nor3_1/A:Y/B=0,C=0/fall, one net a point, R in kOhm.
*SPEF "ieee 1481-1999"
*DESIGN "sg13g2_nor3_1_A_Y_B_0_C_0_fall"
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

*D_NET p04 14.8895428
*CONN
*I dut:Y O
*CAP
1 dut:Y 14.8895428
*END

*D_NET p05 3.63948948
*CONN
*I dut:Y O
*CAP
1 dut:Y 3.63948948
*END

*D_NET p06 101.611906
*CONN
*I dut:Y O
*CAP
1 dut:Y 101.611906
*END

*D_NET p07 0.890425576
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.890425576
*END

*D_NET p08 274.920445
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.720236701
2 sink:A 274.200209
*RES
1 dut:Y sink:A 5.98984857
*END

*D_NET p09 171.609958
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 15.3192977
2 sink:A 156.29066
*RES
1 dut:Y sink:A 0.111724953
*END

*D_NET p10 73.9259093
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 12.3971286
2 sink:A 61.5287806
*RES
1 dut:Y sink:A 0.102866769
*END

*D_NET p11 18.465187
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.643418586
2 sink:A 17.8217684
*RES
1 dut:Y sink:A 4.97623731
*END

*D_NET p12 45.5007319
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 31.340856
2 sink:A 14.1598758
*RES
1 dut:Y sink:A 7.7912804
*END

*D_NET p13 14.5243792
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 9.09221236
2 sink:A 5.43216681
*RES
1 dut:Y sink:A 0.386620646
*END

*D_NET p14 45.8130249
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 17.9449698
2 sink:A 27.8680551
*RES
1 dut:Y sink:A 0.677434469
*END

*D_NET p15 87.4100915
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 8.42133059
2 sink:A 78.9887609
*RES
1 dut:Y sink:A 0.401792329
*END

*D_NET p16 1.10888233
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.10888233
*END

*D_NET p17 1.96442636
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.96442636
*END

*D_NET p18 0.603120574
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.603120574
*END

