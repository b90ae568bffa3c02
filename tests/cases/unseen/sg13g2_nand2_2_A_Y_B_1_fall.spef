// Written by extractcalc unseen: the unseen loads of sg13g2_nand2_2/A:Y/B=1/fall, one net a point, R in kOhm.
*SPEF "ieee 1481-1999"
*DESIGN "sg13g2_nand2_2_A_Y_B_1_fall"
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

*D_NET p04 24.9094187
*CONN
*I dut:Y O
*CAP
1 dut:Y 24.9094187
*END

*D_NET p05 157.246825
*CONN
*I dut:Y O
*CAP
1 dut:Y 157.246825
*END

*D_NET p06 2.16350826
*CONN
*I dut:Y O
*CAP
1 dut:Y 2.16350826
*END

*D_NET p07 244.021712
*CONN
*I dut:Y O
*CAP
1 dut:Y 244.021712
*END

*D_NET p08 324.500338
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.09095981
2 sink:A 323.409379
*RES
1 dut:Y sink:A 5.51111772
*END

*D_NET p09 107.313125
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 14.0090335
2 sink:A 93.3040914
*RES
1 dut:Y sink:A 0.959718
*END

*D_NET p10 167.030539
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.43226975
2 sink:A 165.598269
*RES
1 dut:Y sink:A 1.17405789
*END

*D_NET p11 381.014897
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.16650092
2 sink:A 379.848396
*RES
1 dut:Y sink:A 4.96076227
*END

*D_NET p12 114.358789
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.31535986
2 sink:A 113.043429
*RES
1 dut:Y sink:A 0.226002551
*END

*D_NET p13 280.331587
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.768144881
2 sink:A 279.563442
*RES
1 dut:Y sink:A 1.10255252
*END

*D_NET p14 44.3648707
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 20.1727109
2 sink:A 24.1921598
*RES
1 dut:Y sink:A 0.217858536
*END

*D_NET p15 12.5099677
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.16126652
2 sink:A 11.3487012
*RES
1 dut:Y sink:A 0.53521645
*END

*D_NET p16 1.45989191
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.45989191
*END

*D_NET p17 1.4628356
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.4628356
*END

*D_NET p18 1.03084466
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.03084466
*END

