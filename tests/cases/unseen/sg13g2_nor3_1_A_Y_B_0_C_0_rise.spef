// Written by extractcalc unseen: the unseen loads of sg13g2_nor3_1/A:Y/B=0,C=0/rise, one net a point, R in kOhm.
*SPEF "ieee 1481-1999"
*DESIGN "sg13g2_nor3_1_A_Y_B_0_C_0_rise"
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

*D_NET p04 4.17462926
*CONN
*I dut:Y O
*CAP
1 dut:Y 4.17462926
*END

*D_NET p05 1.1276402
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.1276402
*END

*D_NET p06 304.802972
*CONN
*I dut:Y O
*CAP
1 dut:Y 304.802972
*END

*D_NET p07 6.81652528
*CONN
*I dut:Y O
*CAP
1 dut:Y 6.81652528
*END

*D_NET p08 264.827745
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.85569446
2 sink:A 262.972051
*RES
1 dut:Y sink:A 3.60909825
*END

*D_NET p09 146.924199
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 48.4722489
2 sink:A 98.4519504
*RES
1 dut:Y sink:A 1.0126482
*END

*D_NET p10 118.154187
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 27.6396423
2 sink:A 90.5145442
*RES
1 dut:Y sink:A 0.119792223
*END

*D_NET p11 50.6619196
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.1794047
2 sink:A 49.4825149
*RES
1 dut:Y sink:A 0.151057522
*END

*D_NET p12 34.5164057
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 2.25472144
2 sink:A 32.2616843
*RES
1 dut:Y sink:A 3.4581418
*END

*D_NET p13 23.0613264
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 3.7055786
2 sink:A 19.3557478
*RES
1 dut:Y sink:A 0.105353751
*END

*D_NET p14 57.6725602
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 9.85976039
2 sink:A 47.8127998
*RES
1 dut:Y sink:A 0.210233909
*END

*D_NET p15 21.7905724
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 2.51496647
2 sink:A 19.2756059
*RES
1 dut:Y sink:A 0.153597772
*END

*D_NET p16 0.836482218
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.836482218
*END

*D_NET p17 0.963482617
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.963482617
*END

*D_NET p18 1.11726715
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.11726715
*END

*D_NET p19 0.52027
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.52027
*END

*D_NET p20 0.8
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.8
*END

*D_NET p21 0.52027
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.52027
*END

*D_NET p22 0.52027
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.52027
*END

*D_NET p23 0.52027
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.52027
*END

*D_NET p24 0.52027
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.52027
*END

