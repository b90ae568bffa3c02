// Written by extractcalc unseen: the unseen loads of sg13g2_a21oi_1/B1:Y/A1=0,A2=0/rise, one net a point, R in kOhm.
*SPEF "ieee 1481-1999"
*DESIGN "sg13g2_a21oi_1_B1_Y_A1_0_A2_0_rise"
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

*D_NET p04 245.960414
*CONN
*I dut:Y O
*CAP
1 dut:Y 245.960414
*END

*D_NET p05 17.278037
*CONN
*I dut:Y O
*CAP
1 dut:Y 17.278037
*END

*D_NET p06 10.0781446
*CONN
*I dut:Y O
*CAP
1 dut:Y 10.0781446
*END

*D_NET p07 9.04436314
*CONN
*I dut:Y O
*CAP
1 dut:Y 9.04436314
*END

*D_NET p08 211.841773
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.525483591
2 sink:A 211.31629
*RES
1 dut:Y sink:A 7.60188696
*END

*D_NET p09 12.1708885
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 6.68207583
2 sink:A 5.48881271
*RES
1 dut:Y sink:A 0.22740279
*END

*D_NET p10 276.835456
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.97302001
2 sink:A 274.862436
*RES
1 dut:Y sink:A 0.311797082
*END

*D_NET p11 11.2558709
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 2.13263647
2 sink:A 9.12323446
*RES
1 dut:Y sink:A 0.618954039
*END

*D_NET p12 175.905562
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 5.12571848
2 sink:A 170.779844
*RES
1 dut:Y sink:A 0.140576698
*END

*D_NET p13 18.1706868
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 7.25000216
2 sink:A 10.9206847
*RES
1 dut:Y sink:A 0.229568955
*END

*D_NET p14 91.6153487
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 5.96057817
2 sink:A 85.6547705
*RES
1 dut:Y sink:A 0.139445968
*END

*D_NET p15 35.4212268
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 3.93201374
2 sink:A 31.4892131
*RES
1 dut:Y sink:A 0.471714766
*END

*D_NET p16 1.83444398
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.83444398
*END

*D_NET p17 0.523490688
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.523490688
*END

*D_NET p18 1.49451003
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.49451003
*END

