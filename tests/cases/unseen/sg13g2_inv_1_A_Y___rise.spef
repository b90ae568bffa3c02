// Written by extractcalc unseen: the unseen loads of sg13g2_inv_1/A:Y/-/rise, one net a point, R in kOhm.
*SPEF "ieee 1481-1999"
*DESIGN "sg13g2_inv_1_A_Y___rise"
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

*D_NET p04 298.874841
*CONN
*I dut:Y O
*CAP
1 dut:Y 298.874841
*END

*D_NET p05 17.4231549
*CONN
*I dut:Y O
*CAP
1 dut:Y 17.4231549
*END

*D_NET p06 204.852663
*CONN
*I dut:Y O
*CAP
1 dut:Y 204.852663
*END

*D_NET p07 164.580157
*CONN
*I dut:Y O
*CAP
1 dut:Y 164.580157
*END

*D_NET p08 262.056528
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.923023313
2 sink:A 261.133505
*RES
1 dut:Y sink:A 7.78084391
*END

*D_NET p09 7.9617507
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.92138139
2 sink:A 7.04036931
*RES
1 dut:Y sink:A 4.40705982
*END

*D_NET p10 44.3153266
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.60692719
2 sink:A 42.7083994
*RES
1 dut:Y sink:A 0.690786602
*END

*D_NET p11 71.3687704
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 36.989072
2 sink:A 34.3796984
*RES
1 dut:Y sink:A 9.00226479
*END

*D_NET p12 101.039241
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.16549358
2 sink:A 99.8737479
*RES
1 dut:Y sink:A 1.32886881
*END

*D_NET p13 139.069136
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 5.85636475
2 sink:A 133.212771
*RES
1 dut:Y sink:A 1.13605453
*END

*D_NET p14 9.8498627
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.626311184
2 sink:A 9.22355152
*RES
1 dut:Y sink:A 0.35086248
*END

*D_NET p15 52.2254766
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.84823443
2 sink:A 50.3772422
*RES
1 dut:Y sink:A 0.12410931
*END

*D_NET p16 1.91389035
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.91389035
*END

*D_NET p17 1.64138899
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.64138899
*END

*D_NET p18 1.1884141
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.1884141
*END

