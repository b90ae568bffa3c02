* Written by extractcalc unseen: the unseen loads of sg13g2_nor3_1/B:Y/A=0,C=0/rise as literal elements, in ohms and farads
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
c1 out 0 3.4664355657538307e-15
.ends
.subckt load_p05 out
c1 out 0 9.877329827242952e-15
.ends
.subckt load_p06 out
c1 out 0 9.578702840333734e-14
.ends
.subckt load_p07 out
c1 out 0 1.9155104157059933e-14
.ends
.subckt load_p08 out far
c1 out 0 5.605127600306318e-16
r1 out far 5688.1599800015565
c2 far 0 2.166183566827204e-13
.ends
.subckt load_p09 out far
c1 out 0 2.5902468494407252e-15
r1 out far 9938.318331651562
c2 far 0 1.1424656237603985e-14
.ends
.subckt load_p10 out far
c1 out 0 5.499390565539375e-16
r1 out far 1028.2809332284332
c2 far 0 6.825640548651039e-14
.ends
.subckt load_p11 out far
c1 out 0 1.5438962902712766e-15
r1 out far 1563.3969714328575
c2 far 0 2.657300765972622e-14
.ends
.subckt load_p12 out far
c1 out 0 3.281016700588088e-14
r1 out far 6921.854689554801
c2 far 0 8.919286636407005e-14
.ends
.subckt load_p13 out far
c1 out 0 4.621110376073642e-14
r1 out far 7520.033052806646
c2 far 0 1.864313349034008e-13
.ends
.subckt load_p14 out far
c1 out 0 1.0090090290761553e-14
r1 out far 6152.598370050787
c2 far 0 2.667250038851973e-13
.ends
.subckt load_p15 out far
c1 out 0 1.322362457816124e-14
r1 out far 217.49119666235845
c2 far 0 1.682306647831559e-14
.ends
.subckt load_p16 out
c1 out 0 7.344093633887167e-16
.ends
.subckt load_p17 out
c1 out 0 6.084624986091991e-16
.ends
.subckt load_p18 out
c1 out 0 1.4436417757098202e-15
.ends
