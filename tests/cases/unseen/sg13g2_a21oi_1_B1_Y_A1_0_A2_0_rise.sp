* Written by extractcalc unseen: the unseen loads of sg13g2_a21oi_1/B1:Y/A1=0,A2=0/rise as literal elements, in ohms and farads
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
c1 out 0 2.4596041383755896e-13
.ends
.subckt load_p05 out
c1 out 0 1.7278036977302118e-14
.ends
.subckt load_p06 out
c1 out 0 1.0078144605833564e-14
.ends
.subckt load_p07 out
c1 out 0 9.044363138136924e-15
.ends
.subckt load_p08 out far
c1 out 0 5.254835910628339e-16
r1 out far 7601.886963045708
c2 far 0 2.1131628977715674e-13
.ends
.subckt load_p09 out far
c1 out 0 6.682075834223897e-15
r1 out far 227.40278951675808
c2 far 0 5.488812705322849e-15
.ends
.subckt load_p10 out far
c1 out 0 1.9730200065763143e-15
r1 out far 311.79708200659496
c2 far 0 2.7486243565484565e-13
.ends
.subckt load_p11 out far
c1 out 0 2.132636472278129e-15
r1 out far 618.9540392950743
c2 far 0 9.123234458093842e-15
.ends
.subckt load_p12 out far
c1 out 0 5.1257184778622606e-15
r1 out far 140.57669760438623
c2 far 0 1.707798437225308e-13
.ends
.subckt load_p13 out far
c1 out 0 7.250002160213903e-15
r1 out far 229.56895507790614
c2 far 0 1.0920684680043932e-14
.ends
.subckt load_p14 out far
c1 out 0 5.960578165166769e-15
r1 out far 139.44596788066806
c2 far 0 8.565477050954143e-14
.ends
.subckt load_p15 out far
c1 out 0 3.9320137397291745e-15
r1 out far 471.71476591058143
c2 far 0 3.1489213108792e-14
.ends
.subckt load_p16 out
c1 out 0 1.8344439767981954e-15
.ends
.subckt load_p17 out
c1 out 0 5.234906884663602e-16
.ends
.subckt load_p18 out
c1 out 0 1.4945100255359723e-15
.ends
