* Written by extractcalc unseen: the unseen loads of sg13g2_nor3_1/B:Y/A=0,C=0/fall as literal elements, in ohms and farads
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
c1 out 0 1.4034469767053323e-13
.ends
.subckt load_p05 out
c1 out 0 5.865605463735197e-16
.ends
.subckt load_p06 out
c1 out 0 2.2066703653288706e-13
.ends
.subckt load_p07 out
c1 out 0 4.8023856390915585e-14
.ends
.subckt load_p08 out far
c1 out 0 5.64514741448118e-16
r1 out far 5462.664452377407
c2 far 0 2.1121770347690176e-13
.ends
.subckt load_p09 out far
c1 out 0 7.017815142016199e-16
r1 out far 408.757460675596
c2 far 0 6.893013026449969e-15
.ends
.subckt load_p10 out far
c1 out 0 2.554367871888566e-15
r1 out far 3745.7036638644004
c2 far 0 2.700224097026346e-13
.ends
.subckt load_p11 out far
c1 out 0 3.742280895779637e-15
r1 out far 312.5181124880508
c2 far 0 5.829799609228328e-14
.ends
.subckt load_p12 out far
c1 out 0 5.510197850065582e-15
r1 out far 906.0213236991397
c2 far 0 1.9902966920057118e-14
.ends
.subckt load_p13 out far
c1 out 0 4.729846371699447e-15
r1 out far 252.26528806399773
c2 far 0 7.678069543635987e-15
.ends
.subckt load_p14 out far
c1 out 0 2.7573880607032068e-14
r1 out far 2199.270251357774
c2 far 0 6.239352005756587e-15
.ends
.subckt load_p15 out far
c1 out 0 1.8392276067373014e-15
r1 out far 109.56299886067642
c2 far 0 5.0041167518801635e-15
.ends
.subckt load_p16 out
c1 out 0 1.8226601592635146e-15
.ends
.subckt load_p17 out
c1 out 0 7.9723712669140765e-16
.ends
.subckt load_p18 out
c1 out 0 1.2018258988002037e-15
.ends
