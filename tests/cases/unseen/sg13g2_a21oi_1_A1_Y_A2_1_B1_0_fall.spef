// Written by extractcalc unseen: the unseen loads of sg13g2_a21oi_1/A1:Y/A2=1,B1=0/fall, one net a point, R in kOhm.
*SPEF "ieee 1481-1999"
*DESIGN "sg13g2_a21oi_1_A1_Y_A2_1_B1_0_fall"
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

*D_NET p04 2.04851385
*CONN
*I dut:Y O
*CAP
1 dut:Y 2.04851385
*END

*D_NET p05 42.1890163
*CONN
*I dut:Y O
*CAP
1 dut:Y 42.1890163
*END

*D_NET p06 15.4897962
*CONN
*I dut:Y O
*CAP
1 dut:Y 15.4897962
*END

*D_NET p07 106.702399
*CONN
*I dut:Y O
*CAP
1 dut:Y 106.702399
*END

*D_NET p08 273.853401
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.99154616
2 sink:A 272.861855
*RES
1 dut:Y sink:A 9.31871765
*END

*D_NET p09 30.2607819
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.672967225
2 sink:A 29.5878147
*RES
1 dut:Y sink:A 0.135074989
*END

*D_NET p10 69.5658753
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 22.2057534
2 sink:A 47.3601219
*RES
1 dut:Y sink:A 0.187174413
*END

*D_NET p11 20.3780674
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 2.8204452
2 sink:A 17.5576222
*RES
1 dut:Y sink:A 0.394277243
*END

*D_NET p12 265.416976
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 38.2322879
2 sink:A 227.184689
*RES
1 dut:Y sink:A 1.72944049
*END

*D_NET p13 169.388873
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 3.34251715
2 sink:A 166.046355
*RES
1 dut:Y sink:A 0.248412014
*END

*D_NET p14 61.9298713
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 6.02059491
2 sink:A 55.9092764
*RES
1 dut:Y sink:A 0.181603078
*END

*D_NET p15 92.8767408
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.573579792
2 sink:A 92.303161
*RES
1 dut:Y sink:A 3.55205474
*END

*D_NET p16 0.65004041
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.65004041
*END

*D_NET p17 1.72700443
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.72700443
*END

*D_NET p18 1.73961283
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.73961283
*END

