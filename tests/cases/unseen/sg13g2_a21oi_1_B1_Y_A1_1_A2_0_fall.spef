// Written by extractcalc unseen: the unseen loads of sg13g2_a21oi_1/B1:Y/A1=1,A2=0/fall, one net a point, R in kOhm.
*SPEF "ieee 1481-1999"
*DESIGN "sg13g2_a21oi_1_B1_Y_A1_1_A2_0_fall"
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

*D_NET p04 22.7180118
*CONN
*I dut:Y O
*CAP
1 dut:Y 22.7180118
*END

*D_NET p05 5.81981375
*CONN
*I dut:Y O
*CAP
1 dut:Y 5.81981375
*END

*D_NET p06 1.07681274
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.07681274
*END

*D_NET p07 3.20383172
*CONN
*I dut:Y O
*CAP
1 dut:Y 3.20383172
*END

*D_NET p08 260.238832
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.41669753
2 sink:A 258.822134
*RES
1 dut:Y sink:A 4.13423033
*END

*D_NET p09 42.65034
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 9.44223516
2 sink:A 33.2081048
*RES
1 dut:Y sink:A 2.98327507
*END

*D_NET p10 6.69764515
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.05720594
2 sink:A 5.6404392
*RES
1 dut:Y sink:A 1.91446062
*END

*D_NET p11 78.5210413
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 7.39546813
2 sink:A 71.1255731
*RES
1 dut:Y sink:A 3.57089575
*END

*D_NET p12 10.683437
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 5.48857143
2 sink:A 5.19486556
*RES
1 dut:Y sink:A 9.45505413
*END

*D_NET p13 219.550242
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.569726811
2 sink:A 218.980515
*RES
1 dut:Y sink:A 1.29113156
*END

*D_NET p14 101.386282
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.981419835
2 sink:A 100.404862
*RES
1 dut:Y sink:A 0.234540089
*END

*D_NET p15 21.6678431
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 3.57384569
2 sink:A 18.0939974
*RES
1 dut:Y sink:A 0.543219483
*END

*D_NET p16 1.09493922
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.09493922
*END

*D_NET p17 0.675754569
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.675754569
*END

*D_NET p18 0.926533311
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.926533311
*END

