// Written by extractcalc unseen: the unseen loads of sg13g2_nand2_2/A:Y/B=1/rise, one net a point, R in kOhm.
*SPEF "ieee 1481-1999"
*DESIGN "sg13g2_nand2_2_A_Y_B_1_rise"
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

*D_NET p04 0.640490804
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.640490804
*END

*D_NET p05 1.34299909
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.34299909
*END

*D_NET p06 0.994679722
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.994679722
*END

*D_NET p07 51.2722442
*CONN
*I dut:Y O
*CAP
1 dut:Y 51.2722442
*END

*D_NET p08 526.823073
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.117979
2 sink:A 525.705094
*RES
1 dut:Y sink:A 6.02785654
*END

*D_NET p09 103.427015
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 18.8780364
2 sink:A 84.5489786
*RES
1 dut:Y sink:A 0.338998378
*END

*D_NET p10 26.3468728
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 11.1829722
2 sink:A 15.1639005
*RES
1 dut:Y sink:A 1.06284999
*END

*D_NET p11 14.8253683
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 8.44563044
2 sink:A 6.37973787
*RES
1 dut:Y sink:A 0.125798867
*END

*D_NET p12 84.8286081
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 11.7981948
2 sink:A 73.0304132
*RES
1 dut:Y sink:A 2.08511467
*END

*D_NET p13 112.473408
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 13.6786561
2 sink:A 98.794752
*RES
1 dut:Y sink:A 0.641724307
*END

*D_NET p14 54.8988311
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 7.92308045
2 sink:A 46.9757506
*RES
1 dut:Y sink:A 4.88769078
*END

*D_NET p15 207.099263
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 5.60873354
2 sink:A 201.490529
*RES
1 dut:Y sink:A 0.340610502
*END

*D_NET p16 0.504020426
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.504020426
*END

*D_NET p17 1.29046807
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.29046807
*END

*D_NET p18 1.3052783
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.3052783
*END

