* Written by extractcalc unseen: the unseen loads of sg13g2_nand2_2/A:Y/B=1/fall as literal elements, in ohms and farads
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
c1 out 0 2.490941873063157e-14
.ends
.subckt load_p05 out
c1 out 0 1.5724682505663617e-13
.ends
.subckt load_p06 out
c1 out 0 2.163508258967727e-15
.ends
.subckt load_p07 out
c1 out 0 2.4402171169150894e-13
.ends
.subckt load_p08 out far
c1 out 0 1.0909598090717861e-15
r1 out far 5511.117722450888
c2 far 0 3.2340937858509334e-13
.ends
.subckt load_p09 out far
c1 out 0 1.4009033541516991e-14
r1 out far 959.718000494519
c2 far 0 9.330409138420658e-14
.ends
.subckt load_p10 out far
c1 out 0 1.4322697521148209e-15
r1 out far 1174.0578921250792
c2 far 0 1.6559826894572097e-13
.ends
.subckt load_p11 out far
c1 out 0 1.1665009164663299e-15
r1 out far 4960.762269314801
c2 far 0 3.798483962568551e-13
.ends
.subckt load_p12 out far
c1 out 0 1.3153598595980955e-15
r1 out far 226.00255053740824
c2 far 0 1.1304342923936428e-13
.ends
.subckt load_p13 out far
c1 out 0 7.681448810242574e-16
r1 out far 1102.5525225608696
c2 far 0 2.7956344249934133e-13
.ends
.subckt load_p14 out far
c1 out 0 2.017271093552134e-14
r1 out far 217.85853633189555
c2 far 0 2.4192159763058614e-14
.ends
.subckt load_p15 out far
c1 out 0 1.1612665200557077e-15
r1 out far 535.2164502125356
c2 far 0 1.1348701182803054e-14
.ends
.subckt load_p16 out
c1 out 0 1.459891908541633e-15
.ends
.subckt load_p17 out
c1 out 0 1.4628355972594567e-15
.ends
.subckt load_p18 out
c1 out 0 1.030844657759256e-15
.ends
