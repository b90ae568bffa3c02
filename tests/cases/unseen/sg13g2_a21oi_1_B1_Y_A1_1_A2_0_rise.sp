* Written by extractcalc unseen: the unseen loads of sg13g2_a21oi_1/B1:Y/A1=1,A2=0/rise as literal elements, in ohms and farads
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
c1 out 0 2.105755905661748e-13
.ends
.subckt load_p05 out
c1 out 0 1.551921260941303e-14
.ends
.subckt load_p06 out
c1 out 0 3.1699027387891305e-14
.ends
.subckt load_p07 out
c1 out 0 4.5422566814948626e-14
.ends
.subckt load_p08 out far
c1 out 0 1.2949851314664175e-15
r1 out far 7244.419088340863
c2 far 0 2.307446055351011e-13
.ends
.subckt load_p09 out far
c1 out 0 9.297686370794783e-16
r1 out far 691.2632651665388
c2 far 0 1.9110307774778024e-13
.ends
.subckt load_p10 out far
c1 out 0 6.426067684658034e-15
r1 out far 8456.054497527435
c2 far 0 1.1460247254022872e-14
.ends
.subckt load_p11 out far
c1 out 0 4.6198432309918364e-14
r1 out far 992.6573206874903
c2 far 0 7.171400232306599e-15
.ends
.subckt load_p12 out far
c1 out 0 4.123686862195564e-14
r1 out far 256.17523863033756
c2 far 0 8.433177088616904e-15
.ends
.subckt load_p13 out far
c1 out 0 4.458858900125971e-15
r1 out far 5508.151761747387
c2 far 0 5.12887012869098e-15
.ends
.subckt load_p14 out far
c1 out 0 3.278393238337204e-14
r1 out far 1270.5143878607162
c2 far 0 6.584853879876599e-15
.ends
.subckt load_p15 out far
c1 out 0 2.0928971975214947e-15
r1 out far 4489.40245278649
c2 far 0 1.5776775888805044e-14
.ends
.subckt load_p16 out
c1 out 0 1.9342582649860757e-15
.ends
.subckt load_p17 out
c1 out 0 1.653601323173877e-15
.ends
.subckt load_p18 out
c1 out 0 1.4875260752122289e-15
.ends
