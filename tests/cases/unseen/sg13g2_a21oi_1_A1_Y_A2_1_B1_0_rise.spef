// Written by extractcalc unseen: the unseen loads of sg13g2_a21oi_1/A1:Y/A2=1,B1=0/rise, one net a point, R in kOhm.
*SPEF "ieee 1481-1999"
*DESIGN "sg13g2_a21oi_1_A1_Y_A2_1_B1_0_rise"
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

*D_NET p04 3.54861815
*CONN
*I dut:Y O
*CAP
1 dut:Y 3.54861815
*END

*D_NET p05 3.60405871
*CONN
*I dut:Y O
*CAP
1 dut:Y 3.60405871
*END

*D_NET p06 289.673058
*CONN
*I dut:Y O
*CAP
1 dut:Y 289.673058
*END

*D_NET p07 66.3930618
*CONN
*I dut:Y O
*CAP
1 dut:Y 66.3930618
*END

*D_NET p08 246.950391
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.39833906
2 sink:A 245.552052
*RES
1 dut:Y sink:A 3.54370334
*END

*D_NET p09 21.5619095
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 5.17976545
2 sink:A 16.3821441
*RES
1 dut:Y sink:A 4.06608671
*END

*D_NET p10 284.340745
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 20.3315832
2 sink:A 264.009161
*RES
1 dut:Y sink:A 0.104751027
*END

*D_NET p11 9.98570525
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.602028093
2 sink:A 9.38367716
*RES
1 dut:Y sink:A 1.48192938
*END

*D_NET p12 155.389371
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 46.7963216
2 sink:A 108.593049
*RES
1 dut:Y sink:A 4.57140477
*END

*D_NET p13 52.1384296
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 16.5745254
2 sink:A 35.5639042
*RES
1 dut:Y sink:A 0.837383041
*END

*D_NET p14 16.6120856
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.05410197
2 sink:A 15.5579836
*RES
1 dut:Y sink:A 0.482533367
*END

*D_NET p15 30.046775
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 24.0835348
2 sink:A 5.96324022
*RES
1 dut:Y sink:A 3.67857647
*END

*D_NET p16 0.732114385
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.732114385
*END

*D_NET p17 0.577382308
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.577382308
*END

*D_NET p18 1.10095959
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.10095959
*END

