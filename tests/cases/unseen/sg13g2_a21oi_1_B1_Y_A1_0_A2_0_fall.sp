* Written by extractcalc unseen: the unseen loads of sg13g2_a21oi_1/B1:Y/A1=0,A2=0/fall as literal elements, in ohms and farads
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
c1 out 0 2.0895439176456016e-13
.ends
.subckt load_p05 out
c1 out 0 1.2890281724983877e-15
.ends
.subckt load_p06 out
c1 out 0 1.7110956587624215e-15
.ends
.subckt load_p07 out
c1 out 0 7.993632003836251e-15
.ends
.subckt load_p08 out far
c1 out 0 1.534913026648977e-15
r1 out far 7668.187844771255
c2 far 0 2.708710841580676e-13
.ends
.subckt load_p09 out far
c1 out 0 2.0190561982811324e-15
r1 out far 173.08699634606648
c2 far 0 2.7822574409889496e-13
.ends
.subckt load_p10 out far
c1 out 0 3.022730403625746e-14
r1 out far 460.23205198698474
c2 far 0 2.6377397037285446e-13
.ends
.subckt load_p11 out far
c1 out 0 7.140689356004028e-16
r1 out far 1485.098278507024
c2 far 0 2.3138450195401153e-13
.ends
.subckt load_p12 out far
c1 out 0 2.04248451990394e-15
r1 out far 494.910233411258
c2 far 0 3.0178721400599857e-14
.ends
.subckt load_p13 out far
c1 out 0 1.7230481472070464e-15
r1 out far 2026.764765653788
c2 far 0 9.360741307772463e-14
.ends
.subckt load_p14 out far
c1 out 0 2.3583990369962378e-15
r1 out far 1600.125822399237
c2 far 0 6.2890975148496944e-15
.ends
.subckt load_p15 out far
c1 out 0 1.982020844207355e-15
r1 out far 130.32465778697465
c2 far 0 1.1389592721986248e-14
.ends
.subckt load_p16 out
c1 out 0 1.9308579022037054e-15
.ends
.subckt load_p17 out
c1 out 0 9.19470995407195e-16
.ends
.subckt load_p18 out
c1 out 0 8.336691884116827e-16
.ends
