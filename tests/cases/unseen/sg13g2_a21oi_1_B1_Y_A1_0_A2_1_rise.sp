* Written by extractcalc unseen: the unseen loads of sg13g2_a21oi_1/B1:Y/A1=0,A2=1/rise as literal elements, in ohms and farads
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
c1 out 0 2.017458814984444e-15
.ends
.subckt load_p05 out
c1 out 0 3.60290320704023e-15
.ends
.subckt load_p06 out
c1 out 0 5.788787935748309e-16
.ends
.subckt load_p07 out
c1 out 0 2.910867933650334e-14
.ends
.subckt load_p08 out far
c1 out 0 8.851121495475804e-16
r1 out far 8761.245036400316
c2 far 0 2.1884693897330255e-13
.ends
.subckt load_p09 out far
c1 out 0 2.6624967049092833e-14
r1 out far 441.91333290467725
c2 far 0 2.2402239190196083e-13
.ends
.subckt load_p10 out far
c1 out 0 4.4581919190131936e-14
r1 out far 162.4448234123872
c2 far 0 2.281980484622367e-13
.ends
.subckt load_p11 out far
c1 out 0 2.0389376267475553e-15
r1 out far 155.76519794461186
c2 far 0 1.0208563713661475e-14
.ends
.subckt load_p12 out far
c1 out 0 9.558064779710821e-15
r1 out far 162.3683705814743
c2 far 0 7.689931249639381e-14
.ends
.subckt load_p13 out far
c1 out 0 3.8690116450638807e-14
r1 out far 1441.9848582286481
c2 far 0 1.4729462061474936e-14
.ends
.subckt load_p14 out far
c1 out 0 2.6559718462617194e-14
r1 out far 1318.949873491208
c2 far 0 4.3959819373786635e-14
.ends
.subckt load_p15 out far
c1 out 0 4.28177917835039e-15
r1 out far 657.8552939837534
c2 far 0 4.905180429444277e-14
.ends
.subckt load_p16 out
c1 out 0 7.064714876301747e-16
.ends
.subckt load_p17 out
c1 out 0 5.773720501875795e-16
.ends
.subckt load_p18 out
c1 out 0 8.90234618649777e-16
.ends
