// Written by extractcalc unseen: the unseen loads of sg13g2_a21oi_1/A2:Y/A1=1,B1=0/rise, one net a point, R in kOhm.
*SPEF "ieee 1481-1999"
*DESIGN "sg13g2_a21oi_1_A2_Y_A1_1_B1_0_rise"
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

*D_NET p04 28.4426562
*CONN
*I dut:Y O
*CAP
1 dut:Y 28.4426562
*END

*D_NET p05 66.0147006
*CONN
*I dut:Y O
*CAP
1 dut:Y 66.0147006
*END

*D_NET p06 1.21210721
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.21210721
*END

*D_NET p07 0.637012221
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.637012221
*END

*D_NET p08 226.579268
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.634668001
2 sink:A 225.9446
*RES
1 dut:Y sink:A 5.73501852
*END

*D_NET p09 97.3497903
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 4.49780638
2 sink:A 92.851984
*RES
1 dut:Y sink:A 0.306587374
*END

*D_NET p10 17.3629929
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.05522086
2 sink:A 16.307772
*RES
1 dut:Y sink:A 7.67720053
*END

*D_NET p11 90.6901049
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 1.44157026
2 sink:A 89.2485347
*RES
1 dut:Y sink:A 0.774614975
*END

*D_NET p12 17.6579471
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 7.27094579
2 sink:A 10.3870013
*RES
1 dut:Y sink:A 0.154221627
*END

*D_NET p13 237.048016
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.503683841
2 sink:A 236.544332
*RES
1 dut:Y sink:A 4.64064442
*END

*D_NET p14 11.5710178
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 0.641156023
2 sink:A 10.9298618
*RES
1 dut:Y sink:A 0.13855876
*END

*D_NET p15 186.923236
*CONN
*I dut:Y O
*I sink:A I
*CAP
1 dut:Y 3.39668673
2 sink:A 183.52655
*RES
1 dut:Y sink:A 0.139885499
*END

*D_NET p16 1.2536314
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.2536314
*END

*D_NET p17 1.13233636
*CONN
*I dut:Y O
*CAP
1 dut:Y 1.13233636
*END

*D_NET p18 0.755414869
*CONN
*I dut:Y O
*CAP
1 dut:Y 0.755414869
*END

