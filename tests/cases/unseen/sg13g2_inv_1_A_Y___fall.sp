* Written by extractcalc unseen: the unseen loads of sg13g2_inv_1/A:Y/-/fall as literal elements, in ohms and farads
.subckt load_p00 out
c1 out 0 5e-16
.ends
.subckt load_p01 out
c1 out 0 3e-13
.ends
.subckt load_p02 out
c1 out 0 5e-16
.ends
.subckt load_p03 out
c1 out 0 3e-13
.ends
.subckt load_p04 out
c1 out 0 5.488173358249601e-15
.ends
.subckt load_p05 out
c1 out 0 1.0443189290066683e-15
.ends
.subckt load_p06 out
c1 out 0 1.0719339609855865e-14
.ends
.subckt load_p07 out
c1 out 0 2.7433629966717214e-13
.ends
.subckt load_p08 out far
c1 out 0 5.2184980401249645e-16
r1 out far 3897.973286903891
c2 far 0 2.328979864162435e-13
.ends
.subckt load_p09 out far
c1 out 0 6.077346256085028e-15
r1 out far 523.5679343870047
c2 far 0 5.8112535710319966e-15
.ends
.subckt load_p10 out far
c1 out 0 8.989931374568474e-16
r1 out far 8255.756371115422
c2 far 0 3.097021044791056e-14
.ends
.subckt load_p11 out far
c1 out 0 1.3700602170822893e-15
r1 out far 929.6016491241728
c2 far 0 1.0552594795216734e-13
.ends
.subckt load_p12 out far
c1 out 0 1.0903827807066112e-15
r1 out far 1563.7557703821806
c2 far 0 1.252828229938764e-13
.ends
.subckt load_p13 out far
c1 out 0 2.1852982772096295e-15
r1 out far 263.7016066396763
c2 far 0 3.517156790415624e-14
.ends
.subckt load_p14 out far
c1 out 0 1.2710858863102042e-15
r1 out far 8687.078937244192
c2 far 0 1.3945515064588349e-14
.ends
.subckt load_p15 out far
c1 out 0 1.7292574320050454e-14
r1 out far 336.26231963297494
c2 far 0 7.536637937767319e-14
.ends
.subckt load_p16 out
c1 out 0 8.048055425140926e-16
.ends
.subckt load_p17 out
c1 out 0 7.419328348393578e-16
.ends
.subckt load_p18 out
c1 out 0 5.630879788157215e-16
.ends
