// Written by extractcalc unseen: the unseen loads of sg13g2_a21oi_1/B1:Y/A1=0,A2=0/fall, one net a point, R in kOhm.
*SPEF "ieee 1481-1999"
*DESIGN "sg13g2_a21oi_1_B1_Y_A1_0_A2_0_fall"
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

*D_NET p04 208.954392
*CONN
*I dut:Y O
*CAP
1 dut:Y 208.954392
*END

*D_NET p05 1.28902817
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.28902817
*END

*D_NET p06 1.71109566
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.71109566
*END

*D_NET p07 7.993632
*CONN
*I dut:Y O
*CAP
1 dut:Y 7.993632
*END

*D_NET p08 272.405997
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.53491303
2 sink:A 270.871084
*RES
1 dut:Y sink:A 7.66818784
*END

*D_NET p09 280.2448
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 2.0190562
2 sink:A 278.225744
*RES
1 dut:Y sink:A 0.173086996
*END

*D_NET p10 294.001274
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 30.227304
2 sink:A 263.77397
*RES
1 dut:Y sink:A 0.460232052
*END

*D_NET p11 232.098571
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.714068936
2 sink:A 231.384502
*RES
1 dut:Y sink:A 1.48509828
*END

*D_NET p12 32.2212059
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 2.04248452
2 sink:A 30.1787214
*RES
1 dut:Y sink:A 0.494910233
*END

*D_NET p13 95.3304612
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.72304815
2 sink:A 93.6074131
*RES
1 dut:Y sink:A 2.02676477
*END

*D_NET p14 8.64749655
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 2.35839904
2 sink:A 6.28909751
*RES
1 dut:Y sink:A 1.60012582
*END

*D_NET p15 13.3716136
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.98202084
2 sink:A 11.3895927
*RES
1 dut:Y sink:A 0.130324658
*END

*D_NET p16 1.9308579
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.9308579
*END

*D_NET p17 0.919470995
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.919470995
*END

*D_NET p18 0.833669188
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.833669188
*END

