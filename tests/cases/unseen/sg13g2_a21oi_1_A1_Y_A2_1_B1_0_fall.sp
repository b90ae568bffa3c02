* Written by extractcalc unseen: the unseen loads of sg13g2_a21oi_1/A1:Y/A2=1,B1=0/fall as literal elements, in ohms and farads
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
c1 out 0 2.0485138483220313e-15
.ends
.subckt load_p05 out
c1 out 0 4.2189016342948e-14
.ends
.subckt load_p06 out
c1 out 0 1.5489796189996405e-14
.ends
.subckt load_p07 out
c1 out 0 1.0670239875572357e-13
.ends
.subckt load_p08 out far
c1 out 0 9.91546159883253e-16
r1 out far 9318.717653847096
c2 far 0 2.7286185525646346e-13
.ends
.subckt load_p09 out far
c1 out 0 6.72967225422389e-16
r1 out far 135.0749892460832
c2 far 0 2.958781470584638e-14
.ends
.subckt load_p10 out far
c1 out 0 2.2205753398189235e-14
r1 out far 187.1744130785261
c2 far 0 4.7360121911465525e-14
.ends
.subckt load_p11 out far
c1 out 0 2.820445195845426e-15
r1 out far 394.27724301055076
c2 far 0 1.7557622179788884e-14
.ends
.subckt load_p12 out far
c1 out 0 3.823228787618157e-14
r1 out far 1729.4404859477015
c2 far 0 2.2718468850124672e-13
.ends
.subckt load_p13 out far
c1 out 0 3.342517154978143e-15
r1 out far 248.4120140539284
c2 far 0 1.6604635548953978e-13
.ends
.subckt load_p14 out far
c1 out 0 6.020594914339366e-15
r1 out far 181.60307842293875
c2 far 0 5.590927642176138e-14
.ends
.subckt load_p15 out far
c1 out 0 5.735797915587699e-16
r1 out far 3552.0547442083275
c2 far 0 9.230316098638053e-14
.ends
.subckt load_p16 out
c1 out 0 6.500404104192925e-16
.ends
.subckt load_p17 out
c1 out 0 1.7270044314399197e-15
.ends
.subckt load_p18 out
c1 out 0 1.7396128315123461e-15
.ends
