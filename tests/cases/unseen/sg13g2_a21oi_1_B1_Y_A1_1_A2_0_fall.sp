* Written by extractcalc unseen: the unseen loads of sg13g2_a21oi_1/B1:Y/A1=1,A2=0/fall as literal elements, in ohms and farads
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
c1 out 0 2.2718011756705163e-14
.ends
.subckt load_p05 out
c1 out 0 5.819813754284235e-15
.ends
.subckt load_p06 out
c1 out 0 1.0768127413550936e-15
.ends
.subckt load_p07 out
c1 out 0 3.203831717337312e-15
.ends
.subckt load_p08 out far
c1 out 0 1.4166975263865386e-15
r1 out far 4134.230326586034
c2 far 0 2.5882213414488574e-13
.ends
.subckt load_p09 out far
c1 out 0 9.442235155729759e-15
r1 out far 2983.275066069502
c2 far 0 3.320810481350097e-14
.ends
.subckt load_p10 out far
c1 out 0 1.0572059404959196e-15
r1 out far 1914.460619216186
c2 far 0 5.640439204987298e-15
.ends
.subckt load_p11 out far
c1 out 0 7.395468130451033e-15
r1 out far 3570.895747571073
c2 far 0 7.112557314418025e-14
.ends
.subckt load_p12 out far
c1 out 0 5.488571426185823e-15
r1 out far 9455.054131503593
c2 far 0 5.194865557654098e-15
.ends
.subckt load_p13 out far
c1 out 0 5.697268111682046e-16
r1 out far 1291.1315603675519
c2 far 0 2.1898051504884996e-13
.ends
.subckt load_p14 out far
c1 out 0 9.814198348815197e-16
r1 out far 234.54008860506903
c2 far 0 1.0040486185723207e-13
.ends
.subckt load_p15 out far
c1 out 0 3.573845690086634e-15
r1 out far 543.2194831406338
c2 far 0 1.8093997419548953e-14
.ends
.subckt load_p16 out
c1 out 0 1.094939222871508e-15
.ends
.subckt load_p17 out
c1 out 0 6.757545688738617e-16
.ends
.subckt load_p18 out
c1 out 0 9.265333113570028e-16
.ends
