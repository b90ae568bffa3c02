* Written by extractcalc unseen: the unseen loads of sg13g2_nand2_2/B:Y/A=1/rise as literal elements, in ohms and farads
.subckt load_p00 out
c1 out 0 5e-16
.ends
.subckt load_p01 out
c1 out 0 5.837837837837837e-13
.ends
.subckt load_p02 out
c1 out 0 5e-16
.ends
.subckt load_p03 out
c1 out 0 5.837837837837837e-13
.ends
.subckt load_p04 out
c1 out 0 2.576932646721337e-14
.ends
.subckt load_p05 out
c1 out 0 8.93594443604588e-15
.ends
.subckt load_p06 out
c1 out 0 4.0227165199155693e-14
.ends
.subckt load_p07 out
c1 out 0 6.078973626226493e-16
.ends
.subckt load_p08 out far
c1 out 0 6.425945618137587e-16
r1 out far 7488.393188230281
c2 far 0 3.728248817044478e-13
.ends
.subckt load_p09 out far
c1 out 0 7.880045244314996e-16
r1 out far 6255.934396233564
c2 far 0 2.972161750891556e-14
.ends
.subckt load_p10 out far
c1 out 0 4.165529511906162e-14
r1 out far 118.60460931064254
c2 far 0 5.3370167088946196e-15
.ends
.subckt load_p11 out far
c1 out 0 4.251701425657898e-15
r1 out far 189.10712306584873
c2 far 0 5.86831462889921e-14
.ends
.subckt load_p12 out far
c1 out 0 3.045137003200789e-14
r1 out far 551.9552913663905
c2 far 0 6.027352514896417e-14
.ends
.subckt load_p13 out far
c1 out 0 8.204307509321069e-14
r1 out far 8672.750310585074
c2 far 0 2.8434856716061465e-14
.ends
.subckt load_p14 out far
c1 out 0 1.0077743246809923e-14
r1 out far 2314.5022497815417
c2 far 0 8.99102728890799e-14
.ends
.subckt load_p15 out far
c1 out 0 1.517858433514718e-15
r1 out far 521.14150372981
c2 far 0 2.3873344359639154e-14
.ends
.subckt load_p16 out
c1 out 0 1.4741746183367858e-15
.ends
.subckt load_p17 out
c1 out 0 8.160083680420228e-16
.ends
.subckt load_p18 out
c1 out 0 3.4321832878336766e-15
.ends
