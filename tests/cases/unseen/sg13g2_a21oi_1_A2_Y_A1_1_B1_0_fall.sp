* Written by extractcalc unseen: the unseen loads of sg13g2_a21oi_1/A2:Y/A1=1,B1=0/fall as literal elements, in ohms and farads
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
c1 out 0 8.084141558270621e-14
.ends
.subckt load_p05 out
c1 out 0 4.793856290224404e-15
.ends
.subckt load_p06 out
c1 out 0 4.529147500515558e-15
.ends
.subckt load_p07 out
c1 out 0 2.514126803610076e-13
.ends
.subckt load_p08 out far
c1 out 0 1.3034582421266846e-15
r1 out far 3404.661899483377
c2 far 0 2.820123581038857e-13
.ends
.subckt load_p09 out far
c1 out 0 5.394697977345926e-15
r1 out far 215.62777919254194
c2 far 0 2.964216493707308e-13
.ends
.subckt load_p10 out far
c1 out 0 6.485038828846122e-16
r1 out far 3807.2380907267125
c2 far 0 7.615525067315506e-15
.ends
.subckt load_p11 out far
c1 out 0 9.504262673314121e-15
r1 out far 145.39760213734954
c2 far 0 2.1857399739435422e-13
.ends
.subckt load_p12 out far
c1 out 0 3.080227361917221e-15
r1 out far 2044.07378590227
c2 far 0 2.396578163588804e-13
.ends
.subckt load_p13 out far
c1 out 0 1.3900580993719044e-14
r1 out far 943.9668668509528
c2 far 0 6.428775221361754e-15
.ends
.subckt load_p14 out far
c1 out 0 7.984278391671018e-15
r1 out far 263.62879906169223
c2 far 0 4.9972103193093896e-14
.ends
.subckt load_p15 out far
c1 out 0 1.8929935114660047e-15
r1 out far 211.0449834341714
c2 far 0 1.26819136924657e-13
.ends
.subckt load_p16 out
c1 out 0 1.4413925731507202e-15
.ends
.subckt load_p17 out
c1 out 0 5.450605284225489e-16
.ends
.subckt load_p18 out
c1 out 0 6.750017431065753e-16
.ends
