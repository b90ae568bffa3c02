* Written by extractcalc unseen: the unseen loads of sg13g2_a21oi_1/A1:Y/A2=1,B1=0/rise as literal elements, in ohms and farads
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
c1 out 0 3.548618147697627e-15
.ends
.subckt load_p05 out
c1 out 0 3.6040587069141346e-15
.ends
.subckt load_p06 out
c1 out 0 2.896730580994628e-13
.ends
.subckt load_p07 out
c1 out 0 6.639306179173356e-14
.ends
.subckt load_p08 out far
c1 out 0 1.398339064490285e-15
r1 out far 3543.703341296629
c2 far 0 2.455520522245149e-13
.ends
.subckt load_p09 out far
c1 out 0 5.1797654458803224e-15
r1 out far 4066.0867094075948
c2 far 0 1.6382144097858367e-14
.ends
.subckt load_p10 out far
c1 out 0 2.033158316072957e-14
r1 out far 104.75102731209842
c2 far 0 2.640091613966076e-13
.ends
.subckt load_p11 out far
c1 out 0 6.020280930372547e-16
r1 out far 1481.9293791325551
c2 far 0 9.383677159851619e-15
.ends
.subckt load_p12 out far
c1 out 0 4.679632159757751e-14
r1 out far 4571.4047676499795
c2 far 0 1.0859304902275105e-13
.ends
.subckt load_p13 out far
c1 out 0 1.657452535573837e-14
r1 out far 837.3830406339857
c2 far 0 3.556390422576103e-14
.ends
.subckt load_p14 out far
c1 out 0 1.0541019697556063e-15
r1 out far 482.5333674535533
c2 far 0 1.5557983597643517e-14
.ends
.subckt load_p15 out far
c1 out 0 2.4083534781327017e-14
r1 out far 3678.5764702767196
c2 far 0 5.9632402225030645e-15
.ends
.subckt load_p16 out
c1 out 0 7.321143850441737e-16
.ends
.subckt load_p17 out
c1 out 0 5.7738230750121e-16
.ends
.subckt load_p18 out
c1 out 0 1.1009595928139342e-15
.ends
