* Written by extractcalc unseen: the unseen loads of sg13g2_nor3_1/C:Y/A=0,B=0/fall as literal elements, in ohms and farads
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
c1 out 0 2.19965358989714e-15
.ends
.subckt load_p05 out
c1 out 0 5.4280822862297955e-15
.ends
.subckt load_p06 out
c1 out 0 4.528151049211514e-15
.ends
.subckt load_p07 out
c1 out 0 4.963973536019947e-14
.ends
.subckt load_p08 out far
c1 out 0 7.917606338554664e-16
r1 out far 4717.5670072276735
c2 far 0 2.1180800945926165e-13
.ends
.subckt load_p09 out far
c1 out 0 1.888011267275744e-15
r1 out far 4849.863367428371
c2 far 0 2.567606832556609e-14
.ends
.subckt load_p10 out far
c1 out 0 1.1454653433913054e-15
r1 out far 2147.772783217118
c2 far 0 1.9279377558961597e-14
.ends
.subckt load_p11 out far
c1 out 0 1.6776846338252181e-15
r1 out far 528.2151636028345
c2 far 0 8.484915118702153e-15
.ends
.subckt load_p12 out far
c1 out 0 4.7977247039577666e-15
r1 out far 118.76326170247037
c2 far 0 2.9062909588411215e-14
.ends
.subckt load_p13 out far
c1 out 0 1.9449644682610305e-14
r1 out far 1078.3723066461123
c2 far 0 9.214799696095676e-15
.ends
.subckt load_p14 out far
c1 out 0 7.524582760744558e-16
r1 out far 3240.2917569122365
c2 far 0 2.5302642675166126e-13
.ends
.subckt load_p15 out far
c1 out 0 3.0291755614895166e-15
r1 out far 858.3929403089144
c2 far 0 2.5041518851685504e-13
.ends
.subckt load_p16 out
c1 out 0 6.64012198023634e-16
.ends
.subckt load_p17 out
c1 out 0 5.32356816768694e-16
.ends
.subckt load_p18 out
c1 out 0 9.650827677489235e-16
.ends
