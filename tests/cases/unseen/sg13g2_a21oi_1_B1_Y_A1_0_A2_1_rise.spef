// Written by extractcalc unseen: the unseen loads of sg13g2_a21oi_1/B1:Y/A1=0,A2=1/rise, one net a point, R in kOhm.
*SPEF "ieee 1481-1999"
*DESIGN "sg13g2_a21oi_1_B1_Y_A1_0_A2_1_rise"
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

*D_NET p04 2.01745881
*CONN
*I dut:Y O
*CAP
1 dut:Y 2.01745881
*END

*D_NET p05 3.60290321
*CONN
*I dut:Y O
*CAP
1 dut:Y 3.60290321
*END

*D_NET p06 0.578878794
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.578878794
*END

*D_NET p07 29.1086793
*CONN
*I dut:Y O
*CAP
1 dut:Y 29.1086793
*END

*D_NET p08 219.732051
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.88511215
2 sink:A 218.846939
*RES
1 dut:Y sink:A 8.76124504
*END

*D_NET p09 250.647359
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 26.624967
2 sink:A 224.022392
*RES
1 dut:Y sink:A 0.441913333
*END

*D_NET p10 272.779968
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 44.5819192
2 sink:A 228.198048
*RES
1 dut:Y sink:A 0.162444823
*END

*D_NET p11 12.2475013
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 2.03893763
2 sink:A 10.2085637
*RES
1 dut:Y sink:A 0.155765198
*END

*D_NET p12 86.4573773
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 9.55806478
2 sink:A 76.8993125
*RES
1 dut:Y sink:A 0.162368371
*END

*D_NET p13 53.4195785
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 38.6901165
2 sink:A 14.7294621
*RES
1 dut:Y sink:A 1.44198486
*END

*D_NET p14 70.5195378
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 26.5597185
2 sink:A 43.9598194
*RES
1 dut:Y sink:A 1.31894987
*END

*D_NET p15 53.3335835
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 4.28177918
2 sink:A 49.0518043
*RES
1 dut:Y sink:A 0.657855294
*END

*D_NET p16 0.706471488
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.706471488
*END

*D_NET p17 0.57737205
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.57737205
*END

*D_NET p18 0.890234619
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.890234619
*END

