* Written by extractcalc unseen: the unseen loads of sg13g2_nor3_1/C:Y/A=0,B=0/rise as literal elements, in ohms and farads
.subckt load_p00 out
c1 out 0 5e-16
.ends
.subckt load_p01 out
c1 out 0 3.1216216216216214e-13
.ends
.subckt load_p02 out
c1 out 0 5e-16
.ends
.subckt load_p03 out
c1 out 0 3.1216216216216214e-13
.ends
.subckt load_p04 out
c1 out 0 5.762306680875099e-16
.ends
.subckt load_p05 out
c1 out 0 1.6028902461751493e-14
.ends
.subckt load_p06 out
c1 out 0 1.701691211202839e-14
.ends
.subckt load_p07 out
c1 out 0 2.4270283455410657e-15
.ends
.subckt load_p08 out far
c1 out 0 6.071861269555685e-16
r1 out far 3610.458240411492
c2 far 0 2.4743928295621667e-13
.ends
.subckt load_p09 out far
c1 out 0 6.528467817833538e-16
r1 out far 149.1348755027455
c2 far 0 1.7826880812346394e-14
.ends
.subckt load_p10 out far
c1 out 0 9.939305254111979e-15
r1 out far 1123.2515534525521
c2 far 0 8.175006107426631e-14
.ends
.subckt load_p11 out far
c1 out 0 9.42752391129563e-16
r1 out far 7621.3606549062315
c2 far 0 2.0699989448353797e-13
.ends
.subckt load_p12 out far
c1 out 0 6.055455397047855e-16
r1 out far 798.6050782265592
c2 far 0 5.764368115398046e-14
.ends
.subckt load_p13 out far
c1 out 0 8.565287159536825e-15
r1 out far 204.96967629870025
c2 far 0 8.734906551053568e-14
.ends
.subckt load_p14 out far
c1 out 0 1.6164668822206752e-15
r1 out far 399.76354121914005
c2 far 0 5.4788691603065925e-14
.ends
.subckt load_p15 out far
c1 out 0 5.226674092280443e-15
r1 out far 526.8881492171305
c2 far 0 2.40690055012316e-13
.ends
.subckt load_p16 out
c1 out 0 1.1569058417745403e-15
.ends
.subckt load_p17 out
c1 out 0 7.817873964677017e-16
.ends
.subckt load_p18 out
c1 out 0 1.8074920612663278e-15
.ends
