// Written by extractcalc unseen: the unseen loads of sg13g2_inv_1/A:Y/-/fall, one net a point, R in kOhm.
*SPEF "ieee 1481-1999"
*DESIGN "sg13g2_inv_1_A_Y___fall"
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

*D_NET p04 5.48817336
*CONN
*I dut:Y O
*CAP
1 dut:Y 5.48817336
*END

*D_NET p05 1.04431893
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.04431893
*END

*D_NET p06 10.7193396
*CONN
*I dut:Y O
*CAP
1 dut:Y 10.7193396
*END

*D_NET p07 274.3363
*CONN
*I dut:Y O
*CAP
1 dut:Y 274.3363
*END

*D_NET p08 233.419836
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.521849804
2 sink:A 232.897986
*RES
1 dut:Y sink:A 3.89797329
*END

*D_NET p09 11.8885998
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 6.07734626
2 sink:A 5.81125357
*RES
1 dut:Y sink:A 0.523567934
*END

*D_NET p10 31.8692036
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.898993137
2 sink:A 30.9702104
*RES
1 dut:Y sink:A 8.25575637
*END

*D_NET p11 106.896008
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.37006022
2 sink:A 105.525948
*RES
1 dut:Y sink:A 0.929601649
*END

*D_NET p12 126.373206
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.09038278
2 sink:A 125.282823
*RES
1 dut:Y sink:A 1.56375577
*END

*D_NET p13 37.3568662
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 2.18529828
2 sink:A 35.1715679
*RES
1 dut:Y sink:A 0.263701607
*END

*D_NET p14 15.216601
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.27108589
2 sink:A 13.9455151
*RES
1 dut:Y sink:A 8.68707894
*END

*D_NET p15 92.6589537
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 17.2925743
2 sink:A 75.3663794
*RES
1 dut:Y sink:A 0.33626232
*END

*D_NET p16 0.804805543
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.804805543
*END

*D_NET p17 0.741932835
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.741932835
*END

*D_NET p18 0.563087979
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.563087979
*END

