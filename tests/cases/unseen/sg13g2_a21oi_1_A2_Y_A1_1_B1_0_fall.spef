// Written by extractcalc unseen: the unseen loads of sg13g2_a21oi_1/A2:Y/A1=1,B1=0/fall, one net a point, R in kOhm.
*SPEF "ieee 1481-1999"
*DESIGN "sg13g2_a21oi_1_A2_Y_A1_1_B1_0_fall"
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

*D_NET p04 80.8414156
*CONN
*I dut:Y O
*CAP
1 dut:Y 80.8414156
*END

*D_NET p05 4.79385629
*CONN
*I dut:Y O
*CAP
1 dut:Y 4.79385629
*END

*D_NET p06 4.5291475
*CONN
*I dut:Y O
*CAP
1 dut:Y 4.5291475
*END

*D_NET p07 251.41268
*CONN
*I dut:Y O
*CAP
1 dut:Y 251.41268
*END

*D_NET p08 283.315816
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.30345824
2 sink:A 282.012358
*RES
1 dut:Y sink:A 3.4046619
*END

*D_NET p09 301.816347
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 5.39469798
2 sink:A 296.421649
*RES
1 dut:Y sink:A 0.215627779
*END

*D_NET p10 8.26402895
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.648503883
2 sink:A 7.61552507
*RES
1 dut:Y sink:A 3.80723809
*END

*D_NET p11 228.07826
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 9.50426267
2 sink:A 218.573997
*RES
1 dut:Y sink:A 0.145397602
*END

*D_NET p12 242.738044
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 3.08022736
2 sink:A 239.657816
*RES
1 dut:Y sink:A 2.04407379
*END

*D_NET p13 20.3293562
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 13.900581
2 sink:A 6.42877522
*RES
1 dut:Y sink:A 0.943966867
*END

*D_NET p14 57.9563816
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 7.98427839
2 sink:A 49.9721032
*RES
1 dut:Y sink:A 0.263628799
*END

*D_NET p15 128.71213
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.89299351
2 sink:A 126.819137
*RES
1 dut:Y sink:A 0.211044983
*END

*D_NET p16 1.44139257
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.44139257
*END

*D_NET p17 0.545060528
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.545060528
*END

*D_NET p18 0.675001743
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.675001743
*END

