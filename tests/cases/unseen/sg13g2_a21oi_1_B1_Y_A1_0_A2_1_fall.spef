// Written by extractcalc unseen: the unseen loads of sg13g2_a21oi_1/B1:Y/A1=0,A2=1/fall, one net a point, R in kOhm.
*SPEF "ieee 1481-1999"
*DESIGN "sg13g2_a21oi_1_B1_Y_A1_0_A2_1_fall"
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

*D_NET p04 152.737567
*CONN
*I dut:Y O
*CAP
1 dut:Y 152.737567
*END

*D_NET p05 65.5086835
*CONN
*I dut:Y O
*CAP
1 dut:Y 65.5086835
*END

*D_NET p06 2.07679935
*CONN
*I dut:Y O
*CAP
1 dut:Y 2.07679935
*END

*D_NET p07 2.64249149
*CONN
*I dut:Y O
*CAP
1 dut:Y 2.64249149
*END

*D_NET p08 239.677706
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.18081
2 sink:A 238.496896
*RES
1 dut:Y sink:A 4.94883844
*END

*D_NET p09 98.3440654
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 18.886919
2 sink:A 79.4571464
*RES
1 dut:Y sink:A 0.347562785
*END

*D_NET p10 157.795683
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.623111949
2 sink:A 157.172571
*RES
1 dut:Y sink:A 9.00268981
*END

*D_NET p11 62.6702321
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.05892905
2 sink:A 61.611303
*RES
1 dut:Y sink:A 0.296634793
*END

*D_NET p12 96.5462392
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.540385553
2 sink:A 96.0058537
*RES
1 dut:Y sink:A 0.223334589
*END

*D_NET p13 10.931062
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.37995854
2 sink:A 9.55110348
*RES
1 dut:Y sink:A 8.13044448
*END

*D_NET p14 75.1727857
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 2.40270468
2 sink:A 72.7700811
*RES
1 dut:Y sink:A 0.197585915
*END

*D_NET p15 10.7429925
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.30785558
2 sink:A 9.43513689
*RES
1 dut:Y sink:A 2.98919487
*END

*D_NET p16 1.8042274
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.8042274
*END

*D_NET p17 1.12962596
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.12962596
*END

*D_NET p18 0.803735991
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.803735991
*END

